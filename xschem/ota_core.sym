v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout pinnumber=2}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in pinnumber=3}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inn dir=in pinnumber=4}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=out pinnumber=5}
B 5 117.5 -82.5 122.5 -77.5 {name=outn dir=out pinnumber=6}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbp dir=in pinnumber=7}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbnc dir=in pinnumber=8}
B 5 -122.5 -2.5 -117.5 2.5 {name=vctrl dir=in pinnumber=9}
B 5 -122.5 77.5 -117.5 82.5 {name=gn_p dir=in pinnumber=10}
B 5 -122.5 97.5 -117.5 102.5 {name=gn_n dir=in pinnumber=11}
B 5 -122.5 37.5 -117.5 42.5 {name=gp_p dir=in pinnumber=12}
B 5 -122.5 57.5 -117.5 62.5 {name=gp_n dir=in pinnumber=13}
B 5 117.5 77.5 122.5 82.5 {name=sn_p dir=inout pinnumber=14}
B 5 117.5 97.5 122.5 102.5 {name=sn_n dir=inout pinnumber=15}
B 5 117.5 37.5 122.5 42.5 {name=sp_p dir=inout pinnumber=16}
B 5 117.5 57.5 122.5 62.5 {name=sp_n dir=inout pinnumber=17}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
T {vdd} 5 -117 0 0 0.2 0.2 {}
T {vss} 5 103 0 0 0.2 0.2 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
T {inn} -95 -86 0 0 0.2 0.2 {}
T {vbp} -95 -46 0 0 0.2 0.2 {}
T {vbnc} -95 -26 0 0 0.2 0.2 {}
T {vctrl} -95 -6 0 0 0.2 0.2 {}
T {gp_p} -95 34 0 0 0.2 0.2 {}
T {gp_n} -95 54 0 0 0.2 0.2 {}
T {gn_p} -95 74 0 0 0.2 0.2 {}
T {gn_n} -95 94 0 0 0.2 0.2 {}
T {outp} 95 -106 0 1 0.2 0.2 {}
T {outn} 95 -86 0 1 0.2 0.2 {}
T {sp_p} 95 34 0 1 0.2 0.2 {}
T {sp_n} 95 54 0 1 0.2 0.2 {}
T {sn_p} 95 74 0 1 0.2 0.2 {}
T {sn_n} 95 94 0 1 0.2 0.2 {}
