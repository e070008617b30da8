v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain booster of the nmos cascodes: folded cascode with pmos input and cmfb pairs} -850 -1020 0 0 0.5 0.5 {}
T {cmfb tail 16 uA: +/-8 uA of range, 6 sigma of the imbalance} -545 -792 0 1 0.2 0.2 {}
T {9 uA} -25 -792 0 1 0.2 0.2 {}
T {tail 10 uA} 455 -792 0 1 0.2 0.2 {}
T {9 uA} 1025 -792 0 0 0.2 0.2 {}
T {cmfb tail 16 uA: +/-8 uA of range, 6 sigma of the imbalance} 1545 -792 0 0 0.2 0.2 {}
T {reference side, current dumped} -645 -612 0 1 0.2 0.2 {}
T {senses inn, 8 uA} -355 -612 0 0 0.2 0.2 {}
T {density of the bias cascode} -25 -612 0 1 0.2 0.2 {}
T {5 uA, near weak inversion for gm} 305 -612 0 1 0.2 0.2 {}
T {5 uA, near weak inversion for gm} 695 -612 0 0 0.2 0.2 {}
T {density of the bias cascode} 1025 -612 0 0 0.2 0.2 {}
T {senses inp, 8 uA} 1355 -612 0 1 0.2 0.2 {}
T {reference side, current dumped} 1645 -612 0 0 0.2 0.2 {}
T {cc 11 fF, ugf 400 MHz} 175 -400 0 0 0.2 0.2 {}
T {clamp: holds outp above vcn - vth while the main pair slews} -735 -500 0 1 0.2 0.2 {}
T {clamp: holds outn above vcn - vth while the main pair slews} 1735 -500 0 0 0.2 0.2 {}
T {cc 11 fF, ugf 400 MHz} 825 -400 0 1 0.2 0.2 {}
T {density of the bias cascode} -25 -372 0 1 0.2 0.2 {}
T {density of the bias cascode} 1025 -372 0 0 0.2 0.2 {}
T {sink 22 uA, centres the cmfb pairs} -25 -152 0 1 0.2 0.2 {}
T {sink 22 uA, centres the cmfb pairs} 1025 -152 0 0 0.2 0.2 {}
N -850 -900 1500 -900 {}
N -850 0 1600 0 {}
N -500 -830 -500 -900 {}
N 20 -830 20 -900 {}
N 500 -830 500 -900 {}
N 980 -830 980 -900 {}
N 1500 -830 1500 -900 {}
N -500 -800 -450 -800 {}
N 20 -800 70 -800 {}
N 500 -800 550 -800 {}
N 980 -800 930 -800 {}
N 1500 -800 1450 -800 {}
N -850 -800 -540 -800 {}
N -600 -650 -400 -650 {}
N -500 -770 -500 -650 {}
N -600 -620 -560 -620 {}
N -560 -620 -560 -650 {}
N -400 -620 -440 -620 {}
N -440 -620 -440 -650 {}
N -850 -620 -640 -620 {}
N -600 -590 -600 0 {}
N -400 -590 -400 -270 {}
N -400 -270 20 -270 {}
N 20 -770 20 -650 {}
N 20 -620 70 -620 {}
N 350 -650 650 -650 {}
N 500 -770 500 -650 {}
N 350 -620 390 -620 {}
N 390 -620 390 -650 {}
N 650 -620 610 -620 {}
N 610 -620 610 -650 {}
N 350 -590 350 -270 {}
N 20 -270 350 -270 {}
N 650 -590 650 -270 {}
N 650 -270 980 -270 {}
N 980 -770 980 -650 {}
N 980 -620 930 -620 {}
N 1400 -650 1600 -650 {}
N 1500 -770 1500 -650 {}
N 1400 -620 1440 -620 {}
N 1440 -620 1440 -650 {}
N 1600 -620 1560 -620 {}
N 1560 -620 1560 -650 {}
N 1400 -590 1400 -270 {}
N 980 -270 1400 -270 {}
N 1600 -590 1600 0 {}
N 20 -590 20 -410 {}
N 20 -500 160 -500 {}
N 160 -500 160 -470 {}
N 160 -410 160 -360 {}
N 980 -590 980 -410 {}
N 980 -500 840 -500 {}
N 840 -500 840 -470 {}
N 840 -410 840 -360 {}
N 20 -380 70 -380 {}
N 980 -380 930 -380 {}
N 20 -350 20 -190 {}
N 980 -350 980 -190 {}
N 20 -160 70 -160 {}
N 980 -160 930 -160 {}
N 20 -130 20 0 {}
N 980 -130 980 0 {}
N -680 -450 -680 -480 {}
N -680 -390 -680 -360 {}
N -680 -420 -640 -420 {}
N -720 -420 -760 -420 {}
N 1680 -450 1680 -480 {}
N 1680 -390 1680 -360 {}
N 1680 -420 1640 -420 {}
N 1720 -420 1760 -420 {}
C {devices/iopin.sym} -850 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -850 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -850 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -850 -500 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1850 -540 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1850 -500 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -850 -620 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -850 -800 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -850 -360 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -850 -440 0 0 {name=p10 lab=vcp}
C {devices/ipin.sym} -850 -400 0 0 {name=p11 lab=vcn}
C {sky130_fd_pr/pfet_01v8.sym} 480 -800 0 0 {name=M1
L=0.6
W=7
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 670 -620 0 1 {name=M2
L=0.35
W=10
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 -620 0 0 {name=M3
L=0.35
W=10
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=M4
L=0.6
W=4.4
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 1 {name=M5
L=0.6
W=4.4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -380 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -380 0 1 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -620 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -620 0 1 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M10
L=0.6
W=6.3
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 1 {name=M11
L=0.6
W=6.3
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -800 0 1 {name=M12
L=0.6
W=11.2
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} -520 -800 0 0 {name=M13
L=0.6
W=11.2
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -620 0 0 {name=M14
L=0.35
W=4.8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -620 0 1 {name=M15
L=0.35
W=4.8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -620 0 1 {name=M16
L=0.35
W=4.8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -620 0 0 {name=M17
L=0.35
W=4.8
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -440 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -440 0 1 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 -800 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -800 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 -800 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 -800 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -620 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -620 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -380 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -360 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -360 -620 0 1 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 310 -620 0 0 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 690 -620 0 1 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1360 -620 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1640 -620 0 1 {name=l24 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 460 -650 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -520 -650 0 0 {name=l32 sig_type=std_logic lab=ct2}
C {devices/lab_wire.sym} 1540 -650 0 0 {name=l33 sig_type=std_logic lab=ct1}
C {devices/lab_wire.sym} 20 -710 0 0 {name=l34 sig_type=std_logic lab=ap}
C {devices/lab_wire.sym} 980 -710 0 0 {name=l35 sig_type=std_logic lab=an}
C {devices/lab_wire.sym} -200 -270 0 0 {name=l36 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 1200 -270 0 0 {name=l37 sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -420 0 0 {name=M18
L=0.25
W=4
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -420 0 1 {name=M19
L=0.25
W=4
nf=2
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
C {devices/lab_pin.sym} -680 -480 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -680 -360 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -640 -420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -760 -420 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -360 0 0 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -420 0 1 {name=l45 sig_type=std_logic lab=vcn}
