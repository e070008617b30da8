v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dynamic comparator, strongarm latch with an sr latch behind it} -960 -820 0 0 0.6 0.6 {}
T {input isolation} -960 -700 0 0 0.4 0.4 {}
T {input quad and latch} -440 -700 0 0 0.4 0.4 {}
T {buffers and nor latch} 640 -700 0 0 0.4 0.4 {}
T {R1-R4: 2.2 kohm, 1.1 ns
with the gate capacitor} -960 30 0 0 0.25 0.25 {}
T {C1-C4: 0.5 pF, equal
on all four gates} -780 30 0 0 0.25 0.25 {}
T {M1-M4: lvt, area for
7 mV offset sigma} -440 -110 0 0 0.25 0.25 {}
T {M5: tail switch,
wide for fast start} 120 -110 0 0 0.25 0.25 {}
T {M6, M7: n cross
pair, regeneration gm} -60 -350 0 0 0.2 0.2 {}
T {M8, M9: p cross
pair, restores
high side} -60 -530 0 0 0.2 0.2 {}
T {M10-M13: reset to
vdd while clk low} -600 -420 0 0 0.25 0.25 {}
T {I1, I2: equal small
loads on outn, outp} 640 30 0 0 0.25 0.25 {}
T {G1, G2: nor latch,
drives the encoder} 1100 30 0 0 0.25 0.25 {}
N -960 -620 1640 -620 {lab=vdd}
N -960 0 1640 0 {lab=vss}
N -960 -500 -890 -500 {lab=inp}
N -830 -500 -760 -500 {lab=ginp}
N -760 -500 -700 -500 {lab=ginp}
N -760 -440 -620 -440 {lab=vss}
N -960 -360 -890 -360 {lab=inn}
N -830 -360 -760 -360 {lab=ginn}
N -760 -360 -700 -360 {lab=ginn}
N -760 -300 -620 -300 {lab=vss}
N -960 -220 -890 -220 {lab=thp}
N -830 -220 -760 -220 {lab=gthp}
N -760 -220 -700 -220 {lab=gthp}
N -760 -160 -620 -160 {lab=vss}
N -960 -80 -890 -80 {lab=thn}
N -830 -80 -760 -80 {lab=gthn}
N -760 -80 -700 -80 {lab=gthn}
N -760 -20 -620 -20 {lab=vss}
N -620 -440 -620 0 {lab=vss}
N -300 -470 -300 -620 {lab=vdd}
N -120 -470 -120 -620 {lab=vdd}
N 120 -470 120 -620 {lab=vdd}
N 300 -470 300 -620 {lab=vdd}
N -440 -320 -440 -620 {lab=vdd}
N 440 -320 440 -620 {lab=vdd}
N -120 -410 -120 -350 {lab=outn}
N 120 -410 120 -350 {lab=outp}
N -80 -440 -80 -320 {lab=outp}
N 80 -440 80 -320 {lab=outn}
N -300 -410 -300 -370 {lab=outn}
N -300 -370 -120 -370 {lab=outn}
N -120 -370 80 -370 {lab=outn}
N 300 -410 300 -390 {lab=outp}
N 300 -390 120 -390 {lab=outp}
N 120 -390 -80 -390 {lab=outp}
N -440 -260 -120 -260 {lab=dp}
N -120 -290 -120 -260 {lab=dp}
N -120 -230 -120 -260 {lab=dp}
N -340 -230 -340 -260 {lab=dp}
N 120 -260 440 -260 {lab=dn}
N 120 -290 120 -260 {lab=dn}
N 120 -230 120 -260 {lab=dn}
N 340 -230 340 -260 {lab=dn}
N -340 -140 340 -140 {lab=tail}
N -340 -170 -340 -140 {lab=tail}
N -120 -170 -120 -140 {lab=tail}
N 120 -170 120 -140 {lab=tail}
N 340 -170 340 -140 {lab=tail}
N 0 -110 0 -140 {lab=tail}
N 0 -50 0 0 {lab=vss}
N 680 -450 680 -620 {lab=vdd}
N 680 -50 680 0 {lab=vss}
N 640 -420 640 -80 {lab=outn}
N 640 -250 620 -250 {lab=outn}
N 680 -390 680 -110 {lab=set}
N 680 -300 720 -300 {lab=set}
N 860 -450 860 -620 {lab=vdd}
N 860 -50 860 0 {lab=vss}
N 820 -420 820 -80 {lab=outp}
N 820 -200 800 -200 {lab=outp}
N 860 -390 860 -110 {lab=clear}
N 860 -250 1000 -250 {lab=clear}
N 1060 -420 1000 -420 {lab=clear}
N 1060 -80 1000 -80 {lab=clear}
N 1000 -420 1000 -80 {lab=clear}
N 1100 -450 1100 -620 {lab=vdd}
N 1100 -390 1100 -360 {lab=G1_stack}
N 1100 -300 1100 -110 {lab=q}
N 1280 -110 1280 -200 {lab=q}
N 1280 -200 1100 -200 {lab=q}
N 1100 -50 1100 0 {lab=vss}
N 1280 -50 1280 0 {lab=vss}
N 1140 -330 1340 -330 {lab=qb}
N 1320 -80 1340 -80 {lab=qb}
N 1340 -330 1340 -80 {lab=qb}
N 1280 -200 1400 -200 {lab=q}
N 1600 -330 1400 -330 {lab=q}
N 1420 -80 1400 -80 {lab=q}
N 1400 -330 1400 -80 {lab=q}
N 1400 -330 1400 -470 {lab=q}
N 1400 -470 1800 -470 {lab=q}
N 1640 -450 1640 -620 {lab=vdd}
N 1640 -390 1640 -360 {lab=G2_stack}
N 1640 -300 1640 -110 {lab=qb}
N 1460 -110 1460 -260 {lab=qb}
N 1460 -160 1640 -160 {lab=qb}
N 1460 -260 1340 -260 {lab=qb}
N 1640 -160 1800 -160 {lab=qb}
N 1640 -50 1640 0 {lab=vss}
N 1460 -50 1460 0 {lab=vss}
C {devices/iopin.sym} -960 -620 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -960 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -960 -500 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -960 -360 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -960 -220 0 0 {name=p5 lab=thp}
C {devices/ipin.sym} -960 -80 0 0 {name=p6 lab=thn}
C {devices/ipin.sym} -960 120 0 0 {name=p7 lab=clk}
C {devices/opin.sym} 1800 -470 0 0 {name=p8 lab=q}
C {devices/opin.sym} 1800 -160 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/res_high_po.sym} -860 -500 3 0 {name=R1 W=1 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -480 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -470 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -500 0 1 {name=l1 sig_type=std_logic lab=ginp}
C {sky130_fd_pr/res_high_po.sym} -860 -360 3 0 {name=R2 W=1 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -340 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -330 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -360 0 1 {name=l2 sig_type=std_logic lab=ginn}
C {sky130_fd_pr/res_high_po.sym} -860 -220 3 0 {name=R3 W=1 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -190 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -220 0 1 {name=l3 sig_type=std_logic lab=gthp}
C {sky130_fd_pr/res_high_po.sym} -860 -80 3 0 {name=R4 W=1 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -60 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -50 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -80 0 1 {name=l4 sig_type=std_logic lab=gthn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -200 0 0 {name=M1
L=0.5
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
C {devices/lab_pin.sym} -380 -200 0 0 {name=l5 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 1 {name=M2
L=0.5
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
C {devices/lab_pin.sym} -80 -200 0 1 {name=l7 sig_type=std_logic lab=gthn}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -200 0 1 {name=M3
L=0.5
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
C {devices/lab_pin.sym} 380 -200 0 1 {name=l9 sig_type=std_logic lab=ginn}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M4
L=0.5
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
C {devices/lab_pin.sym} 80 -200 0 0 {name=l11 sig_type=std_logic lab=gthp}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -80 0 0 {name=M5
L=0.15
W=8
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
C {devices/lab_pin.sym} -40 -80 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -320 0 1 {name=M6
L=0.15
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
C {devices/lab_pin.sym} -120 -320 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=M7
L=0.15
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
C {devices/lab_pin.sym} 120 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 1 {name=M8
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} -120 -440 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=M9
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 120 -440 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -320 -440 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -440 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -300 -440 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -440 0 1 {name=M11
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -460 -290 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -290 0 0 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -440 -290 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -290 0 1 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -290 0 1 {name=l25 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 -290 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -200 -370 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 240 -390 0 0 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} -240 -260 0 0 {name=l29 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 280 -260 0 0 {name=l30 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} -200 -140 0 0 {name=l31 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 660 -420 0 0 {name=MPI1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -420 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 -80 0 0 {name=MNI1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 680 -80 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l35 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 840 -420 0 0 {name=MPI2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -420 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MNI2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 860 -80 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 960 -250 0 0 {name=l39 sig_type=std_logic lab=clear}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=MPG1a
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -330 0 1 {name=MPG1b
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -80 0 0 {name=MNG1a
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 1 {name=MNG1b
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1100 -370 0 0 {name=l44 sig_type=std_logic lab=G1_stack}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -420 0 1 {name=MPG2a
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 1680 -420 0 1 {name=l45 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -330 0 0 {name=MPG2b
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -80 0 1 {name=MNG2a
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l48 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -80 0 0 {name=MNG2b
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1640 -370 0 0 {name=l51 sig_type=std_logic lab=G2_stack}
