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
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in pinnumber=3}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in pinnumber=4}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out pinnumber=5}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out pinnumber=6}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=in pinnumber=7}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in pinnumber=8}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in pinnumber=9}
B 5 -102.5 57.5 -97.5 62.5 {name=vcp dir=in pinnumber=10}
B 5 -102.5 77.5 -97.5 82.5 {name=vcn dir=in pinnumber=11}
T {@symname} -30 -25 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
T {vref} -75 -6 0 0 0.2 0.2 {}
T {vbp} -75 14 0 0 0.2 0.2 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
T {vcp} -75 54 0 0 0.2 0.2 {}
T {vcn} -75 74 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
