v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock generator: switch phases, comparator clock and reference drives} -400 -260 0 0 0.6 0.6 {}
T {phase 1} -200 -70 0 0 0.35 0.35 {}
T {phase 1 delayed, p1d drives four sw_in; the two L 0.6 stages set 0.55 ns, 0.36 ns at ff -40 C} -200 430 0 0 0.35 0.35 {}
T {phase 2} -200 930 0 0 0.35 0.35 {}
T {phase 2 delayed, p2d drives two sw_fb; six L 0.6 stages, longer than p1d} -200 1430 0 0 0.35 0.35 {}
T {comparator clock} -200 1930 0 0 0.35 0.35 {}
T {reference switch drives, p2d and the select} -200 2460 0 0 0.35 0.35 {}
T {input buffer,
bench edge 1 ns} 30 125 0 0 0.18 0.18 {}
T {fanout 3 taper} 190 125 0 0 0.18 0.18 {}
T {drives p-side
gates} 350 125 0 0 0.18 0.18 {}
T {sw_top, sw_out
and cmfb n gates} 510 125 0 0 0.18 0.18 {}
T {restores
edge rate} 330 625 0 0 0.18 0.18 {}
T {fanout 4 taper} 490 625 0 0 0.18 0.18 {}
T {switch p gates,
0.1-0.2 ns edge} 650 625 0 0 0.18 0.18 {}
T {switch n gates,
lags the p gates} 810 625 0 0 0.18 0.18 {}
T {input buffer,
bench edge 1 ns} 30 1125 0 0 0.18 0.18 {}
T {fanout 3 taper} 190 1125 0 0 0.18 0.18 {}
T {drives p-side
gates} 350 1125 0 0 0.18 0.18 {}
T {sw_top, sw_out
and cmfb n gates} 510 1125 0 0 0.18 0.18 {}
T {phi2d runs four stages longer than phi1d, so the output of this stage
is released only after the next stage, clocked by the same cell on
swapped phases, has opened its bottom plates.
p2d only has to fall late, so it rises with phi2 through the nor, and
the loop closes about 3 ns earlier at slow_cold.} 700 1020 0 0 0.25 0.25 {}
T {nor: rises with
phi2, falls late} 870 1750 0 0 0.18 0.18 {}
T {fanout 4 taper} 1230 1625 0 0 0.18 0.18 {}
T {switch p gates,
0.1-0.2 ns edge} 1390 1625 0 0 0.18 0.18 {}
T {switch n gates,
lags the p gates} 1550 1625 0 0 0.18 0.18 {}
T {fires on the
fall of p1} 30 2125 0 0 0.18 0.18 {}
T {two comparator
clocks} 190 2125 0 0 0.18 0.18 {}
T {the comparators fire as the top plates open, before the input
switches start to open on p1d, while the input pins are quiet} 400 2040 0 0 0.25 0.25 {}
N -400 200 -20 200 {lab=phi1}
N -200 0 500 0 {lab=vdd}
N -200 400 500 400 {lab=vss}
N 20 200 140 200 {lab=p1_n0}
N 180 200 300 200 {lab=p1_n1}
N 340 200 460 200 {lab=p1b}
N 500 200 1800 200 {lab=p1}
N -200 500 800 500 {lab=vdd}
N -200 900 800 900 {lab=vss}
N -60 700 0 700 {lab=p1_n1}
N 40 660 40 500 {lab=vdd}
N 40 740 40 900 {lab=vss}
N 160 660 160 500 {lab=vdd}
N 160 740 160 900 {lab=vss}
N 80 700 120 700 {lab=p1d_s1}
N 200 700 280 700 {lab=p1d_s2}
N 320 700 440 700 {lab=p1d_o1}
N 480 700 600 700 {lab=p1d_o2}
N 640 700 760 700 {lab=p1db}
N 800 700 1800 700 {lab=p1d}
N -400 1200 -20 1200 {lab=phi2}
N -200 1000 500 1000 {lab=vdd}
N -200 1400 500 1400 {lab=vss}
N 20 1200 140 1200 {lab=p2_n0}
N 180 1200 300 1200 {lab=p2_n1}
N 340 1200 460 1200 {lab=p2b}
N 500 1200 1800 1200 {lab=p2}
N -200 1500 1540 1500 {lab=vdd}
N -200 1900 1540 1900 {lab=vss}
N -60 1700 0 1700 {lab=p2_n1}
N 40 1660 40 1500 {lab=vdd}
N 40 1740 40 1900 {lab=vss}
N 160 1660 160 1500 {lab=vdd}
N 160 1740 160 1900 {lab=vss}
N 280 1660 280 1500 {lab=vdd}
N 280 1740 280 1900 {lab=vss}
N 400 1660 400 1500 {lab=vdd}
N 400 1740 400 1900 {lab=vss}
N 520 1660 520 1500 {lab=vdd}
N 520 1740 520 1900 {lab=vss}
N 640 1660 640 1500 {lab=vdd}
N 640 1740 640 1900 {lab=vss}
N 80 1700 120 1700 {lab=p2d_s1}
N 200 1700 240 1700 {lab=p2d_s2}
N 320 1700 360 1700 {lab=p2d_s3}
N 440 1700 480 1700 {lab=p2d_s4}
N 560 1700 600 1700 {lab=p2d_s5}
N 680 1700 730 1700 {lab=p2d_s6}
N 800 1580 730 1580 {lab=p2d_s6}
N 800 1820 730 1820 {lab=p2d_s6}
N 730 1580 730 1820 {lab=p2d_s6}
N 840 1550 840 1500 {lab=vdd}
N 840 1610 840 1640 {lab=p2da_stack}
N 840 1700 840 1790 {lab=p2d_o1}
N 1040 1790 1040 1740 {lab=p2d_o1}
N 1040 1740 840 1740 {lab=p2d_o1}
N 1040 1740 1180 1740 {lab=p2d_o1}
N 840 1850 840 1900 {lab=vss}
N 1040 1850 1040 1900 {lab=vss}
N 1220 1700 1340 1700 {lab=p2d_o2}
N 1380 1700 1500 1700 {lab=p2db}
N 1540 1700 1800 1700 {lab=p2d}
N -200 2000 180 2000 {lab=vdd}
N -200 2400 180 2400 {lab=vss}
N -60 2200 -20 2200 {lab=p1b}
N 20 2200 140 2200 {lab=cmpclk_n}
N 180 2200 1800 2200 {lab=cmpclk}
N -400 2620 320 2620 {lab=selp}
N 480 2580 1800 2580 {lab=refp}
N 480 2620 1800 2620 {lab=refpb}
N -400 2860 320 2860 {lab=sel0}
N 480 2820 1800 2820 {lab=ref0}
N 480 2860 1800 2860 {lab=ref0b}
N -400 3100 320 3100 {lab=selm}
N 480 3060 1800 3060 {lab=refm}
N 480 3100 1800 3100 {lab=refmb}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 3220 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=phi1}
C {devices/ipin.sym} -400 1200 0 0 {name=p4 lab=phi2}
C {devices/ipin.sym} -400 2620 0 0 {name=p5 lab=selp}
C {devices/ipin.sym} -400 2860 0 0 {name=p6 lab=sel0}
C {devices/ipin.sym} -400 3100 0 0 {name=p7 lab=selm}
C {devices/opin.sym} 1800 200 0 0 {name=p8 lab=p1}
C {devices/opin.sym} 1800 260 0 0 {name=p9 lab=p1b}
C {devices/opin.sym} 1800 700 0 0 {name=p10 lab=p1d}
C {devices/opin.sym} 1800 760 0 0 {name=p11 lab=p1db}
C {devices/opin.sym} 1800 1200 0 0 {name=p12 lab=p2}
C {devices/opin.sym} 1800 1260 0 0 {name=p13 lab=p2b}
C {devices/opin.sym} 1800 1700 0 0 {name=p14 lab=p2d}
C {devices/opin.sym} 1800 1760 0 0 {name=p15 lab=p2db}
C {devices/opin.sym} 1800 2200 0 0 {name=p16 lab=cmpclk}
C {devices/opin.sym} 1800 2580 0 0 {name=p17 lab=refp}
C {devices/opin.sym} 1800 2620 0 0 {name=p18 lab=refpb}
C {devices/opin.sym} 1800 2820 0 0 {name=p19 lab=ref0}
C {devices/opin.sym} 1800 2860 0 0 {name=p20 lab=ref0b}
C {devices/opin.sym} 1800 3060 0 0 {name=p21 lab=refm}
C {devices/opin.sym} 1800 3100 0 0 {name=p22 lab=refmb}
C {devices/lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 500 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 900 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1000 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 1400 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 1500 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 1900 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 2000 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 2400 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 80 200 0 0 {name=l11 sig_type=std_logic lab=p1_n0}
C {devices/lab_wire.sym} 260 200 0 0 {name=l12 sig_type=std_logic lab=p1_n1}
C {devices/lab_wire.sym} 420 200 0 0 {name=l13 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -60 700 0 0 {name=l14 sig_type=std_logic lab=p1_n1}
C {devices/lab_wire.sym} 110 700 0 0 {name=l15 sig_type=std_logic lab=p1d_s1}
C {devices/lab_wire.sym} 260 700 0 0 {name=l16 sig_type=std_logic lab=p1d_s2}
C {devices/lab_wire.sym} 420 700 0 0 {name=l17 sig_type=std_logic lab=p1d_o1}
C {devices/lab_wire.sym} 580 700 0 0 {name=l18 sig_type=std_logic lab=p1d_o2}
C {devices/lab_wire.sym} 740 700 0 0 {name=l19 sig_type=std_logic lab=p1db}
C {devices/lab_wire.sym} 80 1200 0 0 {name=l20 sig_type=std_logic lab=p2_n0}
C {devices/lab_wire.sym} 260 1200 0 0 {name=l21 sig_type=std_logic lab=p2_n1}
C {devices/lab_wire.sym} 420 1200 0 0 {name=l22 sig_type=std_logic lab=p2b}
C {devices/lab_pin.sym} -60 1700 0 0 {name=l23 sig_type=std_logic lab=p2_n1}
C {devices/lab_wire.sym} 110 1700 0 0 {name=l24 sig_type=std_logic lab=p2d_s1}
C {devices/lab_wire.sym} 230 1700 0 0 {name=l25 sig_type=std_logic lab=p2d_s2}
C {devices/lab_wire.sym} 350 1700 0 0 {name=l26 sig_type=std_logic lab=p2d_s3}
C {devices/lab_wire.sym} 470 1700 0 0 {name=l27 sig_type=std_logic lab=p2d_s4}
C {devices/lab_wire.sym} 590 1700 0 0 {name=l28 sig_type=std_logic lab=p2d_s5}
C {devices/lab_wire.sym} 720 1700 0 0 {name=l29 sig_type=std_logic lab=p2d_s6}
C {devices/lab_wire.sym} 840 1630 0 0 {name=l30 sig_type=std_logic lab=p2da_stack}
C {devices/lab_wire.sym} 1140 1740 0 0 {name=l31 sig_type=std_logic lab=p2d_o1}
C {devices/lab_wire.sym} 1320 1700 0 0 {name=l32 sig_type=std_logic lab=p2d_o2}
C {devices/lab_wire.sym} 1480 1700 0 0 {name=l33 sig_type=std_logic lab=p2db}
C {devices/lab_pin.sym} 880 1670 0 1 {name=l34 sig_type=std_logic lab=p2_n1}
C {devices/lab_pin.sym} 1080 1820 0 1 {name=l35 sig_type=std_logic lab=p2_n1}
C {devices/lab_pin.sym} -60 2200 0 0 {name=l36 sig_type=std_logic lab=p1b}
C {devices/lab_wire.sym} 120 2200 0 0 {name=l37 sig_type=std_logic lab=cmpclk_n}
C {clock_delay_stage.sym} 40 700 0 0 {name=xp1ds1}
C {clock_delay_stage.sym} 160 700 0 0 {name=xp1ds2}
C {clock_delay_stage.sym} 40 1700 0 0 {name=xp2ds1}
C {clock_delay_stage.sym} 160 1700 0 0 {name=xp2ds2}
C {clock_delay_stage.sym} 280 1700 0 0 {name=xp2ds3}
C {clock_delay_stage.sym} 400 1700 0 0 {name=xp2ds4}
C {clock_delay_stage.sym} 520 1700 0 0 {name=xp2ds5}
C {clock_delay_stage.sym} 640 1700 0 0 {name=xp2ds6}
C {clock_ref_drive.sym} 400 2600 0 0 {name=xrefp}
C {devices/lab_pin.sym} 320 2580 0 0 {name=l38 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 400 2530 3 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2670 3 0 {name=l40 sig_type=std_logic lab=vss}
C {clock_ref_drive.sym} 400 2840 0 0 {name=xref0}
C {devices/lab_pin.sym} 320 2820 0 0 {name=l41 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 400 2770 3 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 2910 3 0 {name=l43 sig_type=std_logic lab=vss}
C {clock_ref_drive.sym} 400 3080 0 0 {name=xrefm}
C {devices/lab_pin.sym} 320 3060 0 0 {name=l44 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 400 3010 3 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 3150 3 0 {name=l46 sig_type=std_logic lab=vss}
N 20 50 20 0 {lab=vdd}
N 20 350 20 400 {lab=vss}
N -20 80 -20 320 {lab=phi1}
N 20 110 20 290 {lab=p1_n0}
N 180 50 180 0 {lab=vdd}
N 180 350 180 400 {lab=vss}
N 140 80 140 320 {lab=p1_n0}
N 180 110 180 290 {lab=p1_n1}
N 340 50 340 0 {lab=vdd}
N 340 350 340 400 {lab=vss}
N 300 80 300 320 {lab=p1_n1}
N 340 110 340 290 {lab=p1b}
N 500 50 500 0 {lab=vdd}
N 500 350 500 400 {lab=vss}
N 460 80 460 320 {lab=p1b}
N 500 110 500 290 {lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPp1in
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNp1in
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 80 0 0 {name=MPp1a
L=0.15
W=4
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
C {devices/lab_pin.sym} 180 80 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 320 0 0 {name=MNp1a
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
C {devices/lab_pin.sym} 180 320 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 80 0 0 {name=MPp1b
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 80 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=MNp1b
L=0.15
W=4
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
C {devices/lab_pin.sym} 340 320 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 80 0 0 {name=MPp1c
L=0.15
W=4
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
C {devices/lab_pin.sym} 500 80 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MNp1c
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
C {devices/lab_pin.sym} 500 320 0 1 {name=l108 sig_type=std_logic lab=vss}
N 320 550 320 500 {lab=vdd}
N 320 850 320 900 {lab=vss}
N 280 580 280 820 {lab=p1d_s2}
N 320 610 320 790 {lab=p1d_o1}
N 480 550 480 500 {lab=vdd}
N 480 850 480 900 {lab=vss}
N 440 580 440 820 {lab=p1d_o1}
N 480 610 480 790 {lab=p1d_o2}
N 640 550 640 500 {lab=vdd}
N 640 850 640 900 {lab=vss}
N 600 580 600 820 {lab=p1d_o2}
N 640 610 640 790 {lab=p1db}
N 800 550 800 500 {lab=vdd}
N 800 850 800 900 {lab=vss}
N 760 580 760 820 {lab=p1db}
N 800 610 800 790 {lab=p1d}
C {sky130_fd_pr/pfet_01v8.sym} 300 580 0 0 {name=MPp1da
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
C {devices/lab_pin.sym} 320 580 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 820 0 0 {name=MNp1da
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
C {devices/lab_pin.sym} 320 820 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 580 0 0 {name=MPp1db
L=0.15
W=10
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
C {devices/lab_pin.sym} 480 580 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 820 0 0 {name=MNp1db
L=0.15
W=5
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
C {devices/lab_pin.sym} 480 820 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 580 0 0 {name=MPp1dc
L=0.15
W=40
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
C {devices/lab_pin.sym} 640 580 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=MNp1dc
L=0.15
W=20
nf=5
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
C {devices/lab_pin.sym} 640 820 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 580 0 0 {name=MPp1de
L=0.15
W=16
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
C {devices/lab_pin.sym} 800 580 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 820 0 0 {name=MNp1de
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
C {devices/lab_pin.sym} 800 820 0 1 {name=l208 sig_type=std_logic lab=vss}
N 20 1050 20 1000 {lab=vdd}
N 20 1350 20 1400 {lab=vss}
N -20 1080 -20 1320 {lab=phi2}
N 20 1110 20 1290 {lab=p2_n0}
N 180 1050 180 1000 {lab=vdd}
N 180 1350 180 1400 {lab=vss}
N 140 1080 140 1320 {lab=p2_n0}
N 180 1110 180 1290 {lab=p2_n1}
N 340 1050 340 1000 {lab=vdd}
N 340 1350 340 1400 {lab=vss}
N 300 1080 300 1320 {lab=p2_n1}
N 340 1110 340 1290 {lab=p2b}
N 500 1050 500 1000 {lab=vdd}
N 500 1350 500 1400 {lab=vss}
N 460 1080 460 1320 {lab=p2b}
N 500 1110 500 1290 {lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MPp2in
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
C {devices/lab_pin.sym} 20 1080 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MNp2in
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
C {devices/lab_pin.sym} 20 1320 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 1080 0 0 {name=MPp2a
L=0.15
W=4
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
C {devices/lab_pin.sym} 180 1080 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 1320 0 0 {name=MNp2a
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
C {devices/lab_pin.sym} 180 1320 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1080 0 0 {name=MPp2b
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=MNp2b
L=0.15
W=4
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
C {devices/lab_pin.sym} 340 1320 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1080 0 0 {name=MPp2c
L=0.15
W=4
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
C {devices/lab_pin.sym} 500 1080 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 1320 0 0 {name=MNp2c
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
C {devices/lab_pin.sym} 500 1320 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1580 0 0 {name=MPp2daa
L=0.15
W=4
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
C {devices/lab_pin.sym} 840 1580 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1670 0 1 {name=MPp2dab
L=0.15
W=4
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
C {devices/lab_pin.sym} 840 1670 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 1820 0 0 {name=MNp2daa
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
C {devices/lab_pin.sym} 840 1820 0 1 {name=l403 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1820 0 1 {name=MNp2dab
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
C {devices/lab_pin.sym} 1040 1820 0 0 {name=l404 sig_type=std_logic lab=vss}
N 1220 1550 1220 1500 {lab=vdd}
N 1220 1850 1220 1900 {lab=vss}
N 1180 1580 1180 1820 {lab=p2d_o1}
N 1220 1610 1220 1790 {lab=p2d_o2}
N 1380 1550 1380 1500 {lab=vdd}
N 1380 1850 1380 1900 {lab=vss}
N 1340 1580 1340 1820 {lab=p2d_o2}
N 1380 1610 1380 1790 {lab=p2db}
N 1540 1550 1540 1500 {lab=vdd}
N 1540 1850 1540 1900 {lab=vss}
N 1500 1580 1500 1820 {lab=p2db}
N 1540 1610 1540 1790 {lab=p2d}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1580 0 0 {name=MPp2db
L=0.15
W=6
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
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MNp2db
L=0.15
W=3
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
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1580 0 0 {name=MPp2dc
L=0.15
W=20
nf=5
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
C {devices/lab_pin.sym} 1380 1580 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=MNp2dc
L=0.15
W=10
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
C {devices/lab_pin.sym} 1380 1820 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1580 0 0 {name=MPp2de
L=0.15
W=6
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
C {devices/lab_pin.sym} 1540 1580 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1820 0 0 {name=MNp2de
L=0.15
W=3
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
C {devices/lab_pin.sym} 1540 1820 0 1 {name=l410 sig_type=std_logic lab=vss}
N 20 2050 20 2000 {lab=vdd}
N 20 2350 20 2400 {lab=vss}
N -20 2080 -20 2320 {lab=p1b}
N 20 2110 20 2290 {lab=cmpclk_n}
N 180 2050 180 2000 {lab=vdd}
N 180 2350 180 2400 {lab=vss}
N 140 2080 140 2320 {lab=cmpclk_n}
N 180 2110 180 2290 {lab=cmpclk}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPcka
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
C {devices/lab_pin.sym} 20 2080 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MNcka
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
C {devices/lab_pin.sym} 20 2320 0 1 {name=l502 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 2080 0 0 {name=MPckb
L=0.15
W=6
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
C {devices/lab_pin.sym} 180 2080 0 1 {name=l503 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 2320 0 0 {name=MNckb
L=0.15
W=3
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
C {devices/lab_pin.sym} 180 2320 0 1 {name=l504 sig_type=std_logic lab=vss}
