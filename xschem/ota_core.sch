v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=vctrl}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=gn_p}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=gn_n}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=gp_p}
C {devices/ipin.sym} -400 360 0 0 {name=p13 lab=gp_n}
C {devices/iopin.sym} -400 390 0 0 {name=p14 lab=sn_p}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=sn_n}
C {devices/iopin.sym} -400 450 0 0 {name=p16 lab=sp_p}
C {devices/iopin.sym} -400 480 0 0 {name=p17 lab=sp_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail 200 uA, 40 bias fingers} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 360 170 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=sn_n}
C {devices/lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=tail}
T {gm 1.3 mS at 100 uA, well on tail} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 700 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 230 0 1 {name=l11 sig_type=std_logic lab=sn_p}
C {devices/lab_pin.sym} 700 200 0 1 {name=l12 sig_type=std_logic lab=tail}
T {gm 1.3 mS at 100 uA, well on tail} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M4
L=0.6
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
C {devices/lab_pin.sym} 1040 170 0 1 {name=l13 sig_type=std_logic lab=sn_p}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {sink 200 uA, vdsat 0.15 V} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=M5
L=0.6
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l17 sig_type=std_logic lab=sn_n}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink 200 uA, vdsat 0.15 V} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=M6
L=0.25
W=16
nf=4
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 sig_type=std_logic lab=gn_p}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l23 sig_type=std_logic lab=sn_p}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {vdsat 0.1 V for the low swing end} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M7
L=0.25
W=16
nf=4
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=gn_n}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=sn_n}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {vdsat 0.1 V for the low swing end} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M8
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l29 sig_type=std_logic lab=sp_p}
C {devices/lab_pin.sym} 320 440 0 0 {name=l30 sig_type=std_logic lab=gp_p}
C {devices/lab_pin.sym} 360 470 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 440 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {vdsat 0.12 V for the high swing end} 280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 440 0 0 {name=M9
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
C {devices/lab_pin.sym} 700 410 0 1 {name=l33 sig_type=std_logic lab=sp_n}
C {devices/lab_pin.sym} 660 440 0 0 {name=l34 sig_type=std_logic lab=gp_n}
C {devices/lab_pin.sym} 700 470 0 1 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {vdsat 0.12 V for the high swing end} 620 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=M10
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
C {devices/lab_pin.sym} 1040 410 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l39 sig_type=std_logic lab=sp_p}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {fixed share, 7 bias fingers} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=M11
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l43 sig_type=std_logic lab=sp_n}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {fixed share, 7 bias fingers} 1300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=M12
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
C {devices/lab_pin.sym} 1720 410 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l46 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l47 sig_type=std_logic lab=sp_p}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {cmfb share, 10 fingers} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 650 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 680 0 0 {name=l50 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 710 0 1 {name=l51 sig_type=std_logic lab=sp_n}
C {devices/lab_pin.sym} 20 680 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {cmfb share, 10 fingers} -60 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 680 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 650 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 710 0 1 {name=l54 sig_type=std_logic lab=vss}
T {tail and well wiring} 280 730 0 0 0.2 0.2 {}
