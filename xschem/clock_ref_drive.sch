v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference switch drive, p2d and select} -300 -120 0 0 0.5 0.5 {}
T {MPG, MNG: nand,
light load on
the select} 120 190 0 0 0.22 0.22 {}
T {MPRa, MNRa:
drives two
sw_ref n gates} 410 120 0 0 0.22 0.22 {}
T {MPRb, MNRb:
drives two
sw_ref p gates} 570 120 0 0 0.22 0.22 {}
N -300 0 560 0 {lab=vdd}
N -300 400 560 400 {lab=vss}
N 20 50 20 0 {lab=vdd}
N 220 50 220 0 {lab=vdd}
N 400 50 400 0 {lab=vdd}
N 560 50 560 0 {lab=vdd}
N 20 350 20 400 {lab=vss}
N 400 350 400 400 {lab=vss}
N 560 350 560 400 {lab=vss}
N -20 80 -20 230 {lab=p2d}
N -300 180 -20 180 {lab=p2d}
N -300 320 -20 320 {lab=sel}
N 20 260 20 290 {lab=stack}
N 20 110 20 200 {lab=ref_n}
N 220 110 220 150 {lab=ref_n}
N 220 150 20 150 {lab=ref_n}
N 220 150 360 150 {lab=ref_n}
N 360 80 360 320 {lab=ref_n}
N 400 110 400 290 {lab=ref}
N 400 200 520 200 {lab=ref}
N 520 80 520 320 {lab=ref}
N 560 110 560 290 {lab=refb}
N 560 200 760 200 {lab=refb}
C {devices/ipin.sym} -300 180 0 0 {name=p1 lab=p2d}
C {devices/ipin.sym} -300 320 0 0 {name=p2 lab=sel}
C {devices/opin.sym} 760 260 0 0 {name=p3 lab=ref}
C {devices/opin.sym} 760 200 0 0 {name=p4 lab=refb}
C {devices/iopin.sym} -300 0 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 400 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MPGa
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MPGb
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
C {devices/lab_pin.sym} 180 80 0 0 {name=l2 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 220 80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=MNGa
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNGb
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 275 0 0 {name=l6 sig_type=std_logic lab=stack}
C {devices/lab_wire.sym} 300 150 0 0 {name=l7 sig_type=std_logic lab=ref_n}
C {devices/lab_wire.sym} 480 200 0 0 {name=l8 sig_type=std_logic lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 0 {name=MPRa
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
C {devices/lab_pin.sym} 400 80 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 320 0 0 {name=MNRa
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
C {devices/lab_pin.sym} 400 320 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 80 0 0 {name=MPRb
L=0.15
W=24
nf=6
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
C {devices/lab_pin.sym} 560 80 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=MNRb
L=0.15
W=12
nf=3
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
C {devices/lab_pin.sym} 560 320 0 1 {name=l12 sig_type=std_logic lab=vss}
