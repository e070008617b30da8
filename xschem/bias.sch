v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier bias: mirror gates, cascode replicas, cascode references and the sampling common mode} -400 -860 0 0 0.5 0.5 {}
T {plain pmos diode} 335 -624 0 1 0.2 0.2 {}
T {10 uA into the diode} 695 -592 0 1 0.2 0.2 {}
T {10 uA for the vcn stack} 1295 -592 0 1 0.2 0.2 {}
T {unit W/L over 7.8:
vrefp 1.6 unit vdsat down} 1655 -642 0 1 0.2 0.2 {}
T {20 uA, feeds the follower and M6} 2255 -592 0 1 0.2 0.2 {}
T {10 uA into the vbn mirror} 2615 -592 0 1 0.2 0.2 {}
T {two unit fingers of every source} 2975 -624 0 1 0.2 0.2 {}
T {20 uA into the core sink leg} 3335 -592 0 1 0.2 0.2 {}
T {tail vds 0.75 V at slow corners} 3755 -560 0 0 0.2 0.2 {}
T {follower at core sink
density, 10 uA} 975 -342 0 1 0.2 0.2 {}
T {replica of every
nmos cascode} 1295 -342 0 1 0.2 0.2 {}
T {follower at unit density,
well on source} 1935 -342 0 1 0.2 0.2 {}
T {replica of every
pmos cascode} 2255 -390 0 1 0.2 0.2 {}
T {holds M10 at the sink vds} 2670 -320 0 0 0.2 0.2 {}
T {holds M13 at the source vds} 3030 -320 0 0 0.2 0.2 {}
T {holds M26 at the sink vds} 3390 -320 0 0 0.2 0.2 {}
T {pair density,
well on source} 3695 -390 0 1 0.2 0.2 {}
T {takes the 10 uA input} -25 -92 0 1 0.2 0.2 {}
T {10 uA into the pmos diode} 335 -92 0 1 0.2 0.2 {}
T {core sink W/L over 7:
vrefn 1.4 sink vdsat} 695 -92 0 1 0.2 0.2 {}
T {20 uA, takes the
follower and M5} 1295 -92 0 1 0.2 0.2 {}
T {10 uA out of the diode} 1655 -92 0 1 0.2 0.2 {}
T {10 uA for the vcp stack} 2255 -92 0 1 0.2 0.2 {}
T {unit finger of every sink} 2615 -92 0 1 0.2 0.2 {}
T {10 uA out of the vbp mirror} 2975 -92 0 1 0.2 0.2 {}
T {two fingers of the core sinks} 3335 -92 0 1 0.2 0.2 {}
T {10 uA replica current} 3695 -92 0 1 0.2 0.2 {}
T {1 pF holds vicm
for the top plates} 3885 -150 0 0 0.2 0.2 {}
N -400 -700 3740 -700 {}
N -400 0 3870 0 {}
N 380 -630 380 -700 {}
N 740 -630 740 -700 {}
N 1340 -630 1340 -700 {}
N 1700 -630 1700 -700 {}
N 2300 -630 2300 -700 {}
N 2660 -630 2660 -700 {}
N 3020 -630 3020 -700 {}
N 3380 -630 3380 -700 {}
N 3740 -630 3740 -700 {}
N 1020 -380 1020 -700 {}
N 20 -70 20 0 {}
N 380 -70 380 0 {}
N 740 -70 740 0 {}
N 1340 -70 1340 0 {}
N 1700 -70 1700 0 {}
N 2300 -70 2300 0 {}
N 2660 -70 2660 0 {}
N 3020 -70 3020 0 {}
N 3380 -70 3380 0 {}
N 3740 -70 3740 0 {}
N 1980 -320 1980 0 {}
N 3870 -170 3870 0 {}
N 380 -600 430 -600 {}
N 740 -600 790 -600 {}
N 1340 -600 1390 -600 {}
N 1700 -600 1750 -600 {}
N 2300 -600 2350 -600 {}
N 2660 -600 2710 -600 {}
N 3020 -600 3070 -600 {}
N 3380 -600 3430 -600 {}
N 1020 -350 1070 -350 {}
N 1340 -350 1390 -350 {}
N 1980 -350 2030 -350 {}
N 2300 -350 2350 -350 {}
N 2660 -350 2710 -350 {}
N 3020 -350 3070 -350 {}
N 3380 -350 3430 -350 {}
N 20 -100 70 -100 {}
N 380 -100 430 -100 {}
N 740 -100 790 -100 {}
N 1340 -100 1390 -100 {}
N 1700 -100 1750 -100 {}
N 2300 -100 2350 -100 {}
N 2660 -100 2710 -100 {}
N 3020 -100 3070 -100 {}
N 3380 -100 3430 -100 {}
N 3740 -100 3790 -100 {}
N -400 -350 20 -350 {}
N 20 -350 20 -130 {}
N -20 -100 -50 -100 {}
N -50 -100 -50 -160 {}
N -50 -160 20 -160 {}
N 340 -100 320 -100 {}
N 320 -100 320 -160 {}
N 320 -160 20 -160 {}
N 380 -570 380 -130 {}
N 340 -600 310 -600 {}
N 310 -600 310 -540 {}
N 310 -540 380 -540 {}
N 380 -350 420 -350 {}
N 740 -570 740 -130 {}
N 700 -100 670 -100 {}
N 670 -100 670 -160 {}
N 670 -160 740 -160 {}
N 740 -350 980 -350 {}
N 1020 -320 1020 -250 {}
N 1020 -250 1340 -250 {}
N 1340 -570 1340 -380 {}
N 1300 -350 1270 -350 {}
N 1270 -350 1270 -400 {}
N 1270 -400 1340 -400 {}
N 1340 -480 1380 -480 {}
N 1340 -320 1340 -130 {}
N 1340 -200 1380 -200 {}
N 1700 -570 1700 -130 {}
N 1660 -600 1630 -600 {}
N 1630 -600 1630 -540 {}
N 1630 -540 1700 -540 {}
N 1700 -350 1940 -350 {}
N 1980 -380 1980 -500 {}
N 1980 -500 2300 -500 {}
N 2300 -570 2300 -380 {}
N 2260 -350 2230 -350 {}
N 2230 -350 2230 -300 {}
N 2230 -300 2300 -300 {}
N 2300 -320 2300 -130 {}
N 2300 -200 2340 -200 {}
N 2300 -440 2340 -440 {}
N 2660 -570 2660 -380 {}
N 2660 -520 2700 -520 {}
N 2660 -320 2660 -130 {}
N 2620 -100 2570 -100 {}
N 2570 -100 2570 -475 {}
N 2570 -475 2660 -475 {}
N 3020 -570 3020 -380 {}
N 3020 -320 3020 -130 {}
N 2980 -600 2930 -600 {}
N 2930 -600 2930 -250 {}
N 2930 -250 3020 -250 {}
N 3020 -200 3060 -200 {}
N 3380 -570 3380 -380 {}
N 3380 -520 3420 -520 {}
N 3380 -320 3380 -130 {}
N 3340 -100 3290 -100 {}
N 3290 -100 3290 -475 {}
N 3290 -475 3380 -475 {}
N 3740 -570 3740 -380 {}
N 3740 -350 3760 -350 {}
N 3760 -350 3760 -400 {}
N 3760 -400 3740 -400 {}
N 3700 -350 3670 -350 {}
N 3670 -350 3670 -300 {}
N 3670 -300 3740 -300 {}
N 3740 -320 3740 -130 {}
N 3740 -260 4050 -260 {}
N 3870 -260 3870 -230 {}
C {devices/iopin.sym} -400 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -350 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 4050 -620 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 4050 -580 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 4050 -540 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} 4050 -500 0 0 {name=p7 lab=vcp}
C {devices/opin.sym} 4050 -460 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} 4050 -420 0 0 {name=p9 lab=vrefn}
C {devices/opin.sym} 4050 -380 0 0 {name=p10 lab=vrefp}
C {devices/opin.sym} 4050 -260 0 0 {name=p11 lab=vicm}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 360 -600 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -600 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -350 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=M16
L=0.6
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=M17
L=1.2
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=M18
L=4.2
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8.sym} 2280 -600 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8.sym} 1960 -350 0 0 {name=M21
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
C {sky130_fd_pr/pfet_01v8.sym} 1680 -600 0 0 {name=M22
L=0.6
W=0.9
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 0 {name=M23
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -350 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 2280 -100 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 -600 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -350 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -350 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=M13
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
C {sky130_fd_pr/res_high_po.sym} 3740 -600 0 0 {name=R3
W=0.35
L=68
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -350 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 3720 -100 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 3360 -600 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 -350 0 0 {name=M25
L=0.25
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 3360 -100 0 0 {name=M26
L=1.2
W=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3870 -200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 430 -600 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 790 -600 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1390 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1750 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2350 -600 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2710 -600 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3070 -600 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3430 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -350 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1390 -350 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2030 -350 0 1 {name=l11 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2350 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2710 -350 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3070 -350 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3430 -350 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 790 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1390 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1750 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2350 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2710 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3070 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3430 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3790 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l27 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l28 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2260 -600 0 0 {name=l29 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2620 -600 0 0 {name=l30 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 3340 -600 0 0 {name=l31 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l32 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2620 -350 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3340 -350 0 0 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1380 -480 0 1 {name=l35 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2980 -350 0 0 {name=l36 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2340 -200 0 1 {name=l37 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2340 -440 0 1 {name=l53 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2260 -100 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3700 -100 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2700 -520 0 1 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3060 -200 0 1 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3420 -520 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l46 sig_type=std_logic lab=vrefn}
C {devices/lab_wire.sym} 860 -350 0 0 {name=l47 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 1820 -350 0 0 {name=l48 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 2660 -230 0 0 {name=l49 sig_type=std_logic lab=xn}
C {devices/lab_wire.sym} 3020 -470 0 0 {name=l50 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 3380 -230 0 0 {name=l51 sig_type=std_logic lab=xnc}
C {devices/lab_wire.sym} 3740 -480 0 0 {name=l52 sig_type=std_logic lab=sv}
