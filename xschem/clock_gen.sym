v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -142.5 -97.5 -137.5 {name=phi1 dir=in pinnumber=3}
B 5 -102.5 -62.5 -97.5 -57.5 {name=phi2 dir=in pinnumber=4}
B 5 -102.5 57.5 -97.5 62.5 {name=selp dir=in pinnumber=5}
B 5 -102.5 77.5 -97.5 82.5 {name=sel0 dir=in pinnumber=6}
B 5 -102.5 97.5 -97.5 102.5 {name=selm dir=in pinnumber=7}
B 5 97.5 -142.5 102.5 -137.5 {name=p1 dir=out pinnumber=8}
B 5 97.5 -122.5 102.5 -117.5 {name=p1b dir=out pinnumber=9}
B 5 97.5 -102.5 102.5 -97.5 {name=p1d dir=out pinnumber=10}
B 5 97.5 -82.5 102.5 -77.5 {name=p1db dir=out pinnumber=11}
B 5 97.5 -62.5 102.5 -57.5 {name=p2 dir=out pinnumber=12}
B 5 97.5 -42.5 102.5 -37.5 {name=p2b dir=out pinnumber=13}
B 5 97.5 -22.5 102.5 -17.5 {name=p2d dir=out pinnumber=14}
B 5 97.5 -2.5 102.5 2.5 {name=p2db dir=out pinnumber=15}
B 5 97.5 17.5 102.5 22.5 {name=cmpclk dir=out pinnumber=16}
B 5 97.5 37.5 102.5 42.5 {name=refp dir=out pinnumber=17}
B 5 97.5 57.5 102.5 62.5 {name=refpb dir=out pinnumber=18}
B 5 97.5 77.5 102.5 82.5 {name=ref0 dir=out pinnumber=19}
B 5 97.5 97.5 102.5 102.5 {name=ref0b dir=out pinnumber=20}
B 5 97.5 117.5 102.5 122.5 {name=refm dir=out pinnumber=21}
B 5 97.5 137.5 102.5 142.5 {name=refmb dir=out pinnumber=22}
T {vdd} 5 -155 0 0 0.15 0.15 {}
T {vss} 5 142.5 0 0 0.15 0.15 {}
T {phi1} -75 -147.5 0 0 0.2 0.2 {}
T {phi2} -75 -67.5 0 0 0.2 0.2 {}
T {selp} -75 52.5 0 0 0.2 0.2 {}
T {sel0} -75 72.5 0 0 0.2 0.2 {}
T {selm} -75 92.5 0 0 0.2 0.2 {}
T {p1} 75 -147.5 0 1 0.2 0.2 {}
T {p1b} 75 -127.5 0 1 0.2 0.2 {}
T {p1d} 75 -107.5 0 1 0.2 0.2 {}
T {p1db} 75 -87.5 0 1 0.2 0.2 {}
T {p2} 75 -67.5 0 1 0.2 0.2 {}
T {p2b} 75 -47.5 0 1 0.2 0.2 {}
T {p2d} 75 -27.5 0 1 0.2 0.2 {}
T {p2db} 75 -7.5 0 1 0.2 0.2 {}
T {cmpclk} 75 12.5 0 1 0.2 0.2 {}
T {refp} 75 32.5 0 1 0.2 0.2 {}
T {refpb} 75 52.5 0 1 0.2 0.2 {}
T {ref0} 75 72.5 0 1 0.2 0.2 {}
T {ref0b} 75 92.5 0 1 0.2 0.2 {}
T {refm} 75 112.5 0 1 0.2 0.2 {}
T {refmb} 75 132.5 0 1 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} 5 -195 0 0 0.2 0.2 {}
