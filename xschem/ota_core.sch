v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded-cascode ota core, fully differential, with boosted cascodes} -500 -1020 0 0 0.5 0.5 {}
T {cmfb share, 10 fingers} -325 -792 0 1 0.2 0.2 {}
T {fixed share, 7 bias fingers} -25 -792 0 1 0.2 0.2 {}
T {tail 200 uA, 40 bias fingers} 455 -792 0 1 0.2 0.2 {}
T {fixed share, 7 bias fingers} 1025 -792 0 0 0.2 0.2 {}
T {cmfb share, 10 fingers} 1325 -792 0 0 0.2 0.2 {}
T {vdsat 0.12 V for the high swing end} -25 -612 0 1 0.2 0.2 {}
T {gm 1.3 mS at 100 uA, well on tail} 305 -612 0 1 0.2 0.2 {}
T {gm 1.3 mS at 100 uA, well on tail} 695 -612 0 0 0.2 0.2 {}
T {vdsat 0.12 V for the high swing end} 1025 -612 0 0 0.2 0.2 {}
T {vdsat 0.09 V for the low swing end} -25 -372 0 1 0.2 0.2 {}
T {vdsat 0.09 V for the low swing end} 1025 -372 0 0 0.2 0.2 {}
T {sink 200 uA, L 1.2 lowers gm and flicker} -25 -152 0 1 0.2 0.2 {}
T {sink 200 uA, L 1.2 lowers gm and flicker} 1025 -152 0 0 0.2 0.2 {}
N -500 -900 1280 -900 {}
N -500 0 980 0 {}
N -280 -830 -280 -900 {}
N 20 -830 20 -900 {}
N 500 -830 500 -900 {}
N 980 -830 980 -900 {}
N 1280 -830 1280 -900 {}
N -280 -800 -230 -800 {}
N 20 -800 70 -800 {}
N 500 -800 550 -800 {}
N 980 -800 930 -800 {}
N 1280 -800 1230 -800 {}
N -500 -800 -320 -800 {}
N 20 -770 20 -650 {}
N -280 -770 -280 -710 {}
N -500 -710 20 -710 {}
N 980 -770 980 -650 {}
N 1280 -770 1280 -710 {}
N 980 -710 1500 -710 {}
N 500 -770 500 -650 {}
N 350 -650 650 -650 {}
N 350 -620 390 -620 {}
N 390 -620 390 -650 {}
N 650 -620 610 -620 {}
N 610 -620 610 -650 {}
N -500 -620 -20 -620 {}
N 20 -620 70 -620 {}
N 980 -620 930 -620 {}
N 20 -590 20 -410 {}
N 20 -500 60 -500 {}
N 980 -590 980 -410 {}
N 980 -500 1500 -500 {}
N -500 -380 -20 -380 {}
N 20 -380 70 -380 {}
N 980 -380 930 -380 {}
N 20 -350 20 -190 {}
N -500 -270 20 -270 {}
N 20 -270 350 -270 {}
N 350 -590 350 -270 {}
N 980 -350 980 -190 {}
N 980 -270 1500 -270 {}
N 650 -270 980 -270 {}
N 650 -590 650 -270 {}
N -500 -160 -20 -160 {}
N 20 -160 70 -160 {}
N 980 -160 930 -160 {}
N 20 -130 20 0 {}
N 980 -130 980 0 {}
C {devices/iopin.sym} -500 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -500 -500 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1500 -540 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 1500 -500 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -500 -850 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -500 -160 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -500 -800 0 0 {name=p9 lab=vctrl}
C {devices/ipin.sym} -500 -380 0 0 {name=p10 lab=gn_p}
C {devices/ipin.sym} -500 -430 0 0 {name=p11 lab=gn_n}
C {devices/ipin.sym} -500 -620 0 0 {name=p12 lab=gp_p}
C {devices/ipin.sym} -500 -670 0 0 {name=p13 lab=gp_n}
C {devices/iopin.sym} -500 -270 0 1 {name=p14 lab=sn_p}
C {devices/iopin.sym} 1500 -270 0 0 {name=p15 lab=sn_n}
C {devices/iopin.sym} -500 -710 0 1 {name=p16 lab=sp_p}
C {devices/iopin.sym} 1500 -710 0 0 {name=p17 lab=sp_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 -800 0 0 {name=M1
L=0.6
W=140
nf=40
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
W=120
nf=24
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
W=120
nf=24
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
L=1.2
W=40
nf=20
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
L=1.2
W=40
nf=20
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
W=24
nf=6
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
W=24
nf=6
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
W=80
nf=16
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
W=80
nf=16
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
W=24.5
nf=7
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
W=24.5
nf=7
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
C {sky130_fd_pr/pfet_01v8.sym} -300 -800 0 0 {name=M12
L=0.6
W=35
nf=10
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 1 {name=M13
L=0.6
W=35
nf=10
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
C {devices/lab_pin.sym} -230 -800 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -800 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 -800 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -800 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -620 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -620 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 70 -380 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -380 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -160 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l15 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 310 -620 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 690 -620 0 1 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l18 sig_type=std_logic lab=gp_n}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l19 sig_type=std_logic lab=gn_n}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l20 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 460 -650 0 0 {name=l22 sig_type=std_logic lab=tail}
