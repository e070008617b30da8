v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -20 0 {}
L 4 20 0 60 0 {}
L 4 -20 -20 -20 0 {}
L 4 -20 0 20 -20 {}
L 4 20 -20 20 0 {}
L 4 -20 -20 20 0 {}
L 4 -20 0 -20 20 {}
L 4 -20 20 20 0 {}
L 4 20 0 20 20 {}
L 4 -20 0 20 20 {}
L 4 0 -60 0 -20.625 {}
L 4 0 10 0 60 {}
L 4 40 -60 40 -40 {}
L 4 40 40 40 60 {}
A 4 0 -15.625 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout pinnumber=1}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=en dir=in pinnumber=3}
B 5 -2.5 -62.5 2.5 -57.5 {name=enb dir=in pinnumber=4}
B 5 37.5 -62.5 42.5 -57.5 {name=well dir=inout pinnumber=5}
B 5 37.5 57.5 42.5 62.5 {name=vss dir=inout pinnumber=6}
T {a} -55 -15 0 0 0.2 0.2 {}
T {b} 55 -15 0 1 0.2 0.2 {}
T {en} 5 35 0 0 0.2 0.2 {}
T {enb} -5 -50 0 1 0.2 0.2 {}
T {well} 45 -55 0 0 0.15 0.15 {}
T {vss} 45 42.5 0 0 0.15 0.15 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
