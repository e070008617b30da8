v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -8.5 {}
L 4 0 8.5 0 40 {}
A 4 17.5 0 2.5 360 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in pinnumber=1}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out pinnumber=2}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout pinnumber=3}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout pinnumber=4}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {L 0.6} 5 20 0 0 0.15 0.15 {}
