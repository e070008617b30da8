v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p2d dir=in pinnumber=1}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=ref dir=out pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=refb dir=out pinnumber=4}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout pinnumber=5}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout pinnumber=6}
T {p2d} -55 -30 0 0 0.2 0.2 {}
T {sel} -55 10 0 0 0.2 0.2 {}
T {ref} 55 -30 0 1 0.2 0.2 {}
T {refb} 55 10 0 1 0.2 0.2 {}
T {vdd} 5 -45 0 0 0.15 0.15 {}
T {vss} 5 32.5 0 0 0.15 0.15 {}
T {@name} 5 -65 0 0 0.2 0.2 {}
T {@symname} 10 52 0 0 0.2 0.2 {}
