v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -60 100 -60 {}
L 4 120 -40 100 -40 {}
L 4 120 -20 100 -20 {}
L 4 0 80 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sump dir=inout pinnumber=1}
B 5 117.5 -62.5 122.5 -57.5 {name=sumn dir=inout pinnumber=2}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bsp dir=inout pinnumber=3}
B 5 -122.5 -22.5 -117.5 -17.5 {name=bfp dir=inout pinnumber=4}
B 5 117.5 -42.5 122.5 -37.5 {name=bsn dir=inout pinnumber=5}
B 5 117.5 -22.5 122.5 -17.5 {name=bfn dir=inout pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=7}
T {@symname} -40 20 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {sump} -95 -66 0 0 0.2 0.2 {}
T {bsp} -95 -46 0 0 0.2 0.2 {}
T {bfp} -95 -26 0 0 0.2 0.2 {}
T {sumn} 95 -66 0 1 0.2 0.2 {}
T {bsn} 95 -46 0 1 0.2 0.2 {}
T {bfn} 95 -26 0 1 0.2 0.2 {}
T {vss} 5 63 0 0 0.2 0.2 {}
