v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock delay-line stage, long-channel inverter} -200 -120 0 0 0.5 0.5 {}
T {MP, MN: L 0.6 sets
the stage delay} 40 130 0 0 0.25 0.25 {}
N -200 0 20 0 {lab=vdd}
N -200 400 20 400 {lab=vss}
N 20 50 20 0 {lab=vdd}
N 20 350 20 400 {lab=vss}
N -20 80 -20 320 {lab=in}
N 20 110 20 290 {lab=out}
N -200 200 -20 200 {lab=in}
N 20 200 200 200 {lab=out}
C {devices/iopin.sym} -200 0 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 400 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} -200 200 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 200 0 0 {name=p2 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP
L=0.6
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
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN
L=0.6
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
C {devices/lab_pin.sym} 20 320 0 1 {name=l2 sig_type=std_logic lab=vss}
