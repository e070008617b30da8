v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top-plate switch, lvt nmos} -200 -260 0 0 0.5 0.5 {}
T {MN1: 441 ohm worst at 0.2-0.4 V
(ss 85 C), small for injection} 80 40 0 0 0.25 0.25 {}
N -30 0 -200 0 {lab=a}
N 30 0 200 0 {lab=b}
N 0 40 0 100 {lab=en}
N 0 100 -200 100 {lab=en}
N 0 0 0 -40 {lab=vss}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 100 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 180 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 3 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -40 3 1 {name=l1 sig_type=std_logic lab=vss}
