v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 0 -80 0 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in pinnumber=3}
B 5 97.5 -72.5 102.5 -67.5 {name=vbp dir=out pinnumber=4}
B 5 97.5 -52.5 102.5 -47.5 {name=vbn dir=out pinnumber=5}
B 5 97.5 -32.5 102.5 -27.5 {name=vbnc dir=out pinnumber=6}
B 5 97.5 -12.5 102.5 -7.5 {name=vcp dir=out pinnumber=7}
B 5 97.5 7.5 102.5 12.5 {name=vcn dir=out pinnumber=8}
B 5 97.5 27.5 102.5 32.5 {name=vrefn dir=out pinnumber=9}
B 5 97.5 47.5 102.5 52.5 {name=vrefp dir=out pinnumber=10}
B 5 97.5 67.5 102.5 72.5 {name=vicm dir=out pinnumber=11}
T {@symname} -70 -60 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
T {vbp} 75 -76 0 1 0.2 0.2 {}
T {vbn} 75 -56 0 1 0.2 0.2 {}
T {vbnc} 75 -36 0 1 0.2 0.2 {}
T {vcp} 75 -16 0 1 0.2 0.2 {}
T {vcn} 75 4 0 1 0.2 0.2 {}
T {vrefn} 75 24 0 1 0.2 0.2 {}
T {vrefp} 75 44 0 1 0.2 0.2 {}
T {vicm} 75 64 0 1 0.2 0.2 {}
