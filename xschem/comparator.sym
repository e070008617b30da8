v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -80 50 -70 60 {}
L 4 -70 60 -80 70 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=2}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in pinnumber=3}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=thp dir=in pinnumber=5}
B 5 -102.5 17.5 -97.5 22.5 {name=thn dir=in pinnumber=6}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in pinnumber=7}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out pinnumber=8}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out pinnumber=9}
T {vdd} 5 -77.5 0 0 0.2 0.2 {}
T {vss} 5 62.5 0 0 0.2 0.2 {}
T {inp} -75 -67.5 0 0 0.2 0.2 {}
T {inn} -75 -47.5 0 0 0.2 0.2 {}
T {thp} -75 -7.5 0 0 0.2 0.2 {}
T {thn} -75 12.5 0 0 0.2 0.2 {}
T {clk} -65 52.5 0 0 0.2 0.2 {}
T {q} 75 -27.5 0 1 0.2 0.2 {}
T {qb} 75 12.5 0 1 0.2 0.2 {}
T {@symname} 0 -35 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
