v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=vcp}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=vcn}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=vrefn}
C {devices/opin.sym} -400 240 0 0 {name=p9 lab=vrefp}
C {devices/opin.sym} -400 270 0 0 {name=p10 lab=vicm}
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {takes the 10 uA input} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=M2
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
C {devices/lab_pin.sym} 360 170 0 1 {name=l5 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 320 200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 360 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into the pmos diode} 280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 200 0 0 {name=M3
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
C {devices/lab_pin.sym} 700 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 200 0 0 {name=l10 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 700 230 0 1 {name=l11 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 700 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {plain pmos diode} 620 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=M4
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
C {devices/lab_pin.sym} 1040 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l14 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l15 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {10 uA for the vcn stack} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 1380 170 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica of every nmos cascode} 1300 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=R1
W=0.35
L=22
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l21 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {10 uA x 22 kohm sets sink vds} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R2
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 470 0 1 {name=l25 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {10 uA x 24 kohm sets source vds} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M6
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
C {devices/lab_pin.sym} 360 410 0 1 {name=l27 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 320 440 0 0 {name=l28 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 360 470 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 360 440 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {replica of every pmos cascode} 280 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=M7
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
C {devices/lab_pin.sym} 700 410 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 660 440 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 700 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 440 0 1 {name=l34 sig_type=std_logic lab=vss}
T {10 uA for the vcp stack} 620 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=M8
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
C {devices/lab_pin.sym} 1040 410 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l36 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {10 uA into the vbn mirror} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 440 0 0 {name=M9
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
C {devices/lab_pin.sym} 1380 410 0 1 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l40 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l42 sig_type=std_logic lab=vss}
T {holds M10 at the sink vds} 1300 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=M10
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
C {devices/lab_pin.sym} 1720 410 0 1 {name=l43 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l46 sig_type=std_logic lab=vss}
T {unit finger of every sink} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 650 0 1 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 680 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 710 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 680 0 1 {name=l50 sig_type=std_logic lab=vss}
T {10 uA out of the vbp mirror} -60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 680 0 0 {name=M12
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
C {devices/lab_pin.sym} 360 650 0 1 {name=l51 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 320 680 0 0 {name=l52 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 360 710 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 680 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {holds M13 at the source vds} 280 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 680 0 0 {name=M13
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
C {devices/lab_pin.sym} 700 650 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 680 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 700 710 0 1 {name=l57 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 700 680 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {two unit fingers of every source} 620 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 680 0 0 {name=R3
W=0.35
L=68
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l60 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l61 sig_type=std_logic lab=vss}
T {tail vds 0.75 V at slow corners} 960 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 680 0 0 {name=M14
L=0.35
W=12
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
C {devices/lab_pin.sym} 1380 650 0 1 {name=l62 sig_type=std_logic lab=sv}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l63 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1380 710 0 1 {name=l64 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1380 680 0 1 {name=l65 sig_type=std_logic lab=sv}
T {pair density, well on source} 1300 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 680 0 0 {name=M15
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
C {devices/lab_pin.sym} 1720 650 0 1 {name=l66 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1680 680 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 710 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 680 0 1 {name=l69 sig_type=std_logic lab=vss}
T {10 uA replica current} 1640 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 920 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 890 0 1 {name=l70 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 0 950 0 1 {name=l71 sig_type=std_logic lab=vss}
T {1 pF holds vicm for the top plates} -60 970 0 0 0.2 0.2 {}
