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
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 0 100 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -72.5 -97.5 -67.5 {name=outp dir=in pinnumber=3}
B 5 -102.5 -52.5 -97.5 -47.5 {name=outn dir=in pinnumber=4}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in pinnumber=5}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=out pinnumber=7}
B 5 -102.5 27.5 -97.5 32.5 {name=p1 dir=in pinnumber=8}
B 5 -102.5 47.5 -97.5 52.5 {name=p1b dir=in pinnumber=9}
B 5 -102.5 67.5 -97.5 72.5 {name=p2 dir=in pinnumber=10}
B 5 -102.5 87.5 -97.5 92.5 {name=p2b dir=in pinnumber=11}
T {@symname} -15 -60 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {outp} -75 -76 0 0 0.2 0.2 {}
T {outn} -75 -56 0 0 0.2 0.2 {}
T {vcm} -75 -26 0 0 0.2 0.2 {}
T {vref} -75 -6 0 0 0.2 0.2 {}
T {p1} -75 24 0 0 0.2 0.2 {}
T {p1b} -75 44 0 0 0.2 0.2 {}
T {p2} -75 64 0 0 0.2 0.2 {}
T {p2b} -75 84 0 0 0.2 0.2 {}
T {vctrl} 75 -4 0 1 0.2 0.2 {}
