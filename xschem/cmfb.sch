v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor common-mode feedback of the core outputs} -300 -1160 0 0 0.5 0.5 {}
T {lvt, conducts at vcm
at slow_cold} 175 -892 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 525 -892 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 775 -892 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 1125 -892 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 175 -592 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 525 -592 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 775 -592 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 1125 -592 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 175 -392 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 525 -392 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 775 -392 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 1125 -392 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 175 -92 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 525 -92 0 0 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 775 -92 0 1 0.2 0.2 {}
T {lvt, conducts at vcm
at slow_cold} 1125 -92 0 0 0.2 0.2 {}
T {54 fF sense,
0.9 pF load} 1315 -705 0 0 0.2 0.2 {}
T {54 fF sense,
0.9 pF load} 1315 -235 0 0 0.2 0.2 {}
T {twice the sense,
error a third a period} 665 -722 0 0 0.2 0.2 {}
T {twice the sense,
error a third a period} 665 -230 0 0 0.2 0.2 {}
N -300 -1000 1300 -1000 {}
N -300 -960 350 -960 {}
N 350 -960 350 -930 {}
N 220 -930 480 -930 {}
N 220 -870 480 -870 {}
N 350 -870 350 -840 {}
N 220 -900 270 -900 {}
N 480 -900 430 -900 {}
N 350 -840 950 -840 {}
N 820 -930 1080 -930 {}
N 820 -870 1080 -870 {}
N 950 -930 950 -1000 {}
N 950 -870 950 -840 {}
N 820 -900 870 -900 {}
N 1080 -900 1030 -900 {}
N 650 -840 650 -790 {}
N 650 -730 650 -680 {}
N 350 -680 950 -680 {}
N 220 -630 480 -630 {}
N 220 -570 480 -570 {}
N 350 -630 350 -680 {}
N 350 -570 350 -540 {}
N 350 -540 -300 -540 {}
N 220 -600 270 -600 {}
N 480 -600 430 -600 {}
N 820 -630 1080 -630 {}
N 820 -570 1080 -570 {}
N 950 -630 950 -680 {}
N 950 -570 950 -500 {}
N 820 -600 870 -600 {}
N 1080 -600 1030 -600 {}
N 1300 -1000 1300 -780 {}
N 1300 -720 1300 -500 {}
N 950 -500 1500 -500 {}
N 820 -430 1080 -430 {}
N 820 -370 1080 -370 {}
N 950 -430 950 -500 {}
N 950 -370 950 -320 {}
N 820 -400 870 -400 {}
N 1080 -400 1030 -400 {}
N 220 -430 480 -430 {}
N 220 -370 480 -370 {}
N 350 -430 350 -460 {}
N 350 -370 350 -320 {}
N 220 -400 270 -400 {}
N 480 -400 430 -400 {}
N 350 -320 950 -320 {}
N 650 -320 650 -270 {}
N 650 -210 650 -160 {}
N 350 -160 950 -160 {}
N 220 -130 480 -130 {}
N 220 -70 480 -70 {}
N 350 -130 350 -160 {}
N 350 -70 350 -40 {}
N 220 -100 270 -100 {}
N 480 -100 430 -100 {}
N 820 -130 1080 -130 {}
N 820 -70 1080 -70 {}
N 950 -130 950 -160 {}
N 950 -70 950 0 {}
N 820 -100 870 -100 {}
N 1080 -100 1030 -100 {}
N -300 0 1300 0 {}
N 1300 -500 1300 -280 {}
N 1300 -220 1300 0 {}
C {devices/iopin.sym} -300 -1100 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 100 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -1000 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -960 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -300 -540 0 0 {name=p6 lab=vref}
C {devices/opin.sym} 1500 -500 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -300 -440 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -300 -400 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -300 -360 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -300 -320 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -750 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 2 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -760 0 0 {name=C3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -240 2 0 {name=C4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -900 0 0 {name=M1
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -900 2 0 {name=M2
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 2 1 {name=M3
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 1 {name=M4
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -900 0 0 {name=M5
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -900 2 0 {name=M6
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 2 1 {name=M7
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 1 {name=M8
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 2 1 {name=M9
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 1 {name=M10
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=M11
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 2 0 {name=M12
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 2 1 {name=M13
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 1 {name=M14
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=M15
L=0.15
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 2 0 {name=M16
L=0.35
W=1
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -900 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -900 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -900 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -900 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -600 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -600 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l17 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 -900 0 1 {name=l18 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l19 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 -900 0 1 {name=l20 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l21 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l22 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l23 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 -600 0 1 {name=l24 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l25 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l26 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l27 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l28 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l29 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l30 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l32 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 350 -460 0 1 {name=l33 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 350 -40 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_wire.sym} 520 -840 0 0 {name=l35 sig_type=std_logic lab=t1}
C {devices/lab_wire.sym} 520 -680 0 0 {name=l36 sig_type=std_logic lab=b1}
C {devices/lab_wire.sym} 520 -320 0 0 {name=l37 sig_type=std_logic lab=b2}
C {devices/lab_wire.sym} 520 -160 0 0 {name=l38 sig_type=std_logic lab=t2}
