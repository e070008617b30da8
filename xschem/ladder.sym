v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
L 4 0 -40 0 -30 {}
L 4 0 -30 -7.5 -27.5 {}
L 4 -7.5 -27.5 7.5 -22.5 {}
L 4 7.5 -22.5 -7.5 -17.5 {}
L 4 -7.5 -17.5 7.5 -12.5 {}
L 4 7.5 -12.5 0 -10 {}
L 4 0 -10 0 10 {}
L 4 0 10 -7.5 12.5 {}
L 4 -7.5 12.5 7.5 17.5 {}
L 4 7.5 17.5 -7.5 22.5 {}
L 4 -7.5 22.5 7.5 27.5 {}
L 4 7.5 27.5 0 30 {}
L 4 0 30 0 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vrefp dir=inout pinnumber=1}
B 5 -82.5 37.5 -77.5 42.5 {name=vrefn dir=inout pinnumber=2}
B 5 77.5 -22.5 82.5 -17.5 {name=thp dir=out pinnumber=3}
B 5 77.5 17.5 82.5 22.5 {name=thn dir=out pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout pinnumber=5}
T {vrefp} -55 -50 0 0 0.2 0.2 {}
T {vrefn} -55 30 0 0 0.2 0.2 {}
T {thp} 55 -30 0 1 0.2 0.2 {}
T {thn} 55 10 0 1 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
