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
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=vcp}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail 10 uA} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 360 170 0 1 {name=l5 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 uA, weak inversion for gm} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 700 170 0 1 {name=l9 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 660 200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {5 uA, weak inversion for gm} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=M4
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
C {devices/lab_pin.sym} 1040 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l15 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {source 20 uA} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l19 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {source 20 uA} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l21 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {density of the bias cascode} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M7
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
C {devices/lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {density of the bias cascode} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 440 0 0 {name=M8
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 440 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 360 470 0 1 {name=l31 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 360 440 0 1 {name=l32 sig_type=std_logic lab=vss}
T {density of the bias cascode} 280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=M9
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
C {devices/lab_pin.sym} 700 410 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 660 440 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 700 470 0 1 {name=l35 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 700 440 0 1 {name=l36 sig_type=std_logic lab=vss}
T {density of the bias cascode} 620 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 0 {name=M10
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
C {devices/lab_pin.sym} 1040 410 0 1 {name=l37 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink 10 uA} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=M11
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l41 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {sink 10 uA} 1300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=M12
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
C {devices/lab_pin.sym} 1720 410 0 1 {name=l45 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cmfb tail 10 uA} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M13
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
C {devices/lab_pin.sym} 20 650 0 1 {name=l49 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} -20 680 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 710 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 680 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cmfb tail 10 uA} -60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 680 0 0 {name=M14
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
C {devices/lab_pin.sym} 360 650 0 1 {name=l53 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 320 680 0 0 {name=l54 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 360 710 0 1 {name=l55 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 360 680 0 1 {name=l56 sig_type=std_logic lab=vss}
T {senses inp, gm 100 uS} 280 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 680 0 0 {name=M15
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
C {devices/lab_pin.sym} 700 650 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 680 0 0 {name=l58 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 710 0 1 {name=l59 sig_type=std_logic lab=ct1}
C {devices/lab_pin.sym} 700 680 0 1 {name=l60 sig_type=std_logic lab=vss}
T {reference side, current dumped} 620 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 680 0 0 {name=M16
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
C {devices/lab_pin.sym} 1040 650 0 1 {name=l61 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 710 0 1 {name=l63 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 1040 680 0 1 {name=l64 sig_type=std_logic lab=vss}
T {senses inn, gm 100 uS} 960 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 680 0 0 {name=M17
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
C {devices/lab_pin.sym} 1380 650 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l66 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l67 sig_type=std_logic lab=ct2}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l68 sig_type=std_logic lab=vss}
T {reference side, current dumped} 1300 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 680 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 650 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1700 710 0 1 {name=l70 sig_type=std_logic lab=vss}
T {cc 11 fF, ugf 300 MHz} 1640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 890 0 1 {name=l71 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 950 0 1 {name=l72 sig_type=std_logic lab=vss}
T {cc 11 fF, ugf 300 MHz} -60 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 920 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 890 0 1 {name=l73 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 340 950 0 1 {name=l74 sig_type=std_logic lab=vss}
T {fold wiring} 280 970 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 920 0 0 {name=C4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 890 0 1 {name=l75 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 680 950 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fold wiring} 620 970 0 0 0.2 0.2 {}
