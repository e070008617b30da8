v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain booster of the pmos cascodes: folded cascode with nmos input and cmfb pairs} -900 -1020 0 0 0.5 0.5 {}
T {source 20 uA} -25 -732 0 1 0.2 0.2 {}
T {source 20 uA} 1025 -732 0 0 0.2 0.2 {}
T {density of the bias cascode} -25 -512 0 1 0.2 0.2 {}
T {density of the bias cascode} 1025 -512 0 0 0.2 0.2 {}
T {cc 11 fF, ugf 300 MHz} 175 -358 0 0 0.2 0.2 {}
T {cc 11 fF, ugf 300 MHz} 825 -358 0 1 0.2 0.2 {}
T {reference side, current dumped} -685 -272 0 1 0.2 0.2 {}
T {senses inn, gm 100 uS} -315 -272 0 0 0.2 0.2 {}
T {density of the bias cascode} -25 -272 0 1 0.2 0.2 {}
T {5 uA, weak inversion for gm} 305 -272 0 1 0.2 0.2 {}
T {5 uA, weak inversion for gm} 695 -272 0 0 0.2 0.2 {}
T {density of the bias cascode} 1025 -272 0 0 0.2 0.2 {}
T {senses inp, gm 100 uS} 1315 -272 0 1 0.2 0.2 {}
T {reference side, current dumped} 1685 -272 0 0 0.2 0.2 {}
T {cmfb tail 10 uA} -545 -92 0 1 0.2 0.2 {}
T {sink 10 uA} -25 -92 0 1 0.2 0.2 {}
T {tail 10 uA} 455 -92 0 1 0.2 0.2 {}
T {sink 10 uA} 1025 -92 0 0 0.2 0.2 {}
T {cmfb tail 10 uA} 1545 -92 0 0 0.2 0.2 {}
N -900 -900 1640 -900 {}
N -900 0 1500 0 {}
N 20 -770 20 -900 {}
N 980 -770 980 -900 {}
N 20 -740 70 -740 {}
N 980 -740 930 -740 {}
N 20 -710 20 -550 {}
N 980 -710 980 -550 {}
N 20 -520 70 -520 {}
N 980 -520 930 -520 {}
N 20 -490 20 -310 {}
N 20 -460 160 -460 {}
N 160 -460 160 -430 {}
N 160 -370 160 -330 {}
N 980 -490 980 -310 {}
N 980 -460 840 -460 {}
N 840 -460 840 -430 {}
N 840 -370 840 -330 {}
N 20 -280 70 -280 {}
N 980 -280 930 -280 {}
N 20 -250 20 -130 {}
N 980 -250 980 -130 {}
N -900 -280 -680 -280 {}
N -640 -310 -640 -900 {}
N -640 -250 -360 -250 {}
N -500 -130 -500 -250 {}
N -640 -280 -590 -280 {}
N -360 -280 -410 -280 {}
N -360 -310 -360 -630 {}
N -360 -630 20 -630 {}
N 350 -250 650 -250 {}
N 500 -130 500 -250 {}
N 350 -280 400 -280 {}
N 650 -280 600 -280 {}
N 350 -310 350 -630 {}
N 20 -630 350 -630 {}
N 650 -310 650 -630 {}
N 650 -630 980 -630 {}
N 1360 -250 1640 -250 {}
N 1500 -130 1500 -250 {}
N 1360 -280 1410 -280 {}
N 1640 -280 1590 -280 {}
N 1360 -310 1360 -630 {}
N 980 -630 1360 -630 {}
N 1640 -310 1640 -900 {}
N -900 -100 -540 -100 {}
N -500 -70 -500 0 {}
N 20 -70 20 0 {}
N 500 -70 500 0 {}
N 980 -70 980 0 {}
N 1500 -70 1500 0 {}
N -500 -100 -450 -100 {}
N 20 -100 70 -100 {}
N 500 -100 550 -100 {}
N 980 -100 930 -100 {}
N 1500 -100 1450 -100 {}
C {devices/iopin.sym} -900 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -460 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -900 -420 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1900 -460 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1900 -420 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -900 -280 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -900 -740 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -900 -100 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -900 -520 0 0 {name=p10 lab=vcp}
C {devices/ipin.sym} -900 -360 0 0 {name=p11 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=M1
L=0.6
W=2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 -280 0 1 {name=M2
L=0.25
W=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 -280 0 0 {name=M3
L=0.25
W=6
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -740 0 0 {name=M4
L=0.6
W=14
nf=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -740 0 1 {name=M5
L=0.6
W=14
nf=4
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -520 0 0 {name=M6
L=0.35
W=6.6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -520 0 1 {name=M7
L=0.35
W=6.6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=M8
L=0.25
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -280 0 1 {name=M9
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M10
L=0.6
W=2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 1 {name=M11
L=0.6
W=2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -100 0 1 {name=M12
L=0.6
W=2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -520 -100 0 0 {name=M13
L=0.6
W=2
nf=1
ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')"
as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')"
pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')"
ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')"
nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -280 0 0 {name=M14
L=0.25
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -280 0 1 {name=M15
L=0.25
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 -280 0 1 {name=M16
L=0.25
W=1.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -280 0 0 {name=M17
L=0.25
W=1.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -400 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -400 0 1 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 70 -740 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -740 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -520 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -520 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -280 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -280 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -590 -280 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -410 -280 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1410 -280 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1590 -280 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -450 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 -100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 550 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 -100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -740 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -320 -280 0 1 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 690 -280 0 1 {name=l28 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1680 -280 0 1 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 160 -460 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 -460 0 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 520 -250 2 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -480 -250 2 0 {name=l38 sig_type=std_logic lab=ct2}
C {devices/lab_wire.sym} 1520 -250 2 0 {name=l39 sig_type=std_logic lab=ct1}
C {devices/lab_wire.sym} 20 -190 0 0 {name=l40 sig_type=std_logic lab=ap}
C {devices/lab_wire.sym} 980 -190 0 0 {name=l41 sig_type=std_logic lab=an}
C {devices/lab_wire.sym} -200 -630 0 0 {name=l42 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 1200 -630 0 0 {name=l43 sig_type=std_logic lab=fn}
