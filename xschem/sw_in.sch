v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input sampling switch, lvt transmission gate} -200 -400 0 0 0.5 0.5 {}
T {MP1: well at vrefp, the top of
the range; 223 ohm worst at ss -40 C} 80 -190 0 0 0.25 0.25 {}
T {MN1: n half, carries the low and
middle range at a twentieth of the
p half's channel charge} 80 150 0 0 0.25 0.25 {}
N -30 -130 -50 -130 {lab=a}
N -50 -130 -50 130 {lab=a}
N -50 130 -30 130 {lab=a}
N 30 -130 50 -130 {lab=b}
N 50 -130 50 130 {lab=b}
N 50 130 30 130 {lab=b}
N -50 0 -200 0 {lab=a}
N 50 0 200 0 {lab=b}
N 0 -170 0 -220 {lab=enb}
N 0 -220 -200 -220 {lab=enb}
N 0 170 0 220 {lab=en}
N 0 220 -200 220 {lab=en}
N 0 -130 0 -100 {lab=well}
N 0 130 0 100 {lab=vss}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -220 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=well}
C {devices/iopin.sym} -200 300 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 1 0 {name=MP1
L=0.35
W=72
nf=12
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
C {devices/lab_pin.sym} 0 -100 3 0 {name=l1 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 3 0 {name=MN1
L=0.15
W=96
nf=24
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
C {devices/lab_pin.sym} 0 100 3 1 {name=l2 sig_type=std_logic lab=vss}
