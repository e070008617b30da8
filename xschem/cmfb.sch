v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=vref}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=vctrl}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=vctrl}
T {54 fF sense, 0.9 pF load} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 340 230 0 1 {name=l4 sig_type=std_logic lab=vctrl}
T {54 fF sense, 0.9 pF load} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 1 {name=l5 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 680 230 0 1 {name=l6 sig_type=std_logic lab=b1}
T {54 fF refresh, equal to sense} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l7 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l8 sig_type=std_logic lab=b2}
T {54 fF refresh, equal to sense} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 200 0 0 {name=M1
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l11 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l14 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l17 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 440 0 0 {name=l18 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l20 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M4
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l21 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 320 440 0 0 {name=l22 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 360 470 0 1 {name=l23 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 360 440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=M5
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
C {devices/lab_pin.sym} 700 410 0 1 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 660 440 0 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 700 470 0 1 {name=l27 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 700 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} 620 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 440 0 0 {name=M6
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
C {devices/lab_pin.sym} 1040 410 0 1 {name=l29 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l30 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 440 0 0 {name=M7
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l33 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l34 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l35 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} 1300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 440 0 0 {name=M8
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
C {devices/lab_pin.sym} 1720 410 0 1 {name=l37 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l38 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l39 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 680 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 650 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 680 0 0 {name=l42 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 710 0 1 {name=l43 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 680 0 1 {name=l44 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} -60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 680 0 0 {name=M10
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
C {devices/lab_pin.sym} 360 650 0 1 {name=l45 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 320 680 0 0 {name=l46 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 360 710 0 1 {name=l47 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 680 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 280 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 680 0 0 {name=M11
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
C {devices/lab_pin.sym} 700 650 0 1 {name=l49 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 660 680 0 0 {name=l50 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 700 710 0 1 {name=l51 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 700 680 0 1 {name=l52 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} 620 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 680 0 0 {name=M12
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
C {devices/lab_pin.sym} 1040 650 0 1 {name=l53 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l54 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 1040 710 0 1 {name=l55 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1040 680 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 960 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 680 0 0 {name=M13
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
C {devices/lab_pin.sym} 1380 650 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l58 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l59 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l60 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} 1300 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 680 0 0 {name=M14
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
C {devices/lab_pin.sym} 1720 650 0 1 {name=l61 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l62 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 1720 710 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 1640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 920 0 0 {name=M15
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
C {devices/lab_pin.sym} 20 890 0 1 {name=l65 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 920 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 950 0 1 {name=l67 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 920 0 1 {name=l68 sig_type=std_logic lab=vss}
T {lvt, conducts at vcm at slow_cold} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 920 0 0 {name=M16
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
C {devices/lab_pin.sym} 360 890 0 1 {name=l69 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 920 0 0 {name=l70 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} 360 950 0 1 {name=l71 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 360 920 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {lvt, conducts at vcm at slow_cold} 280 970 0 0 0.2 0.2 {}
