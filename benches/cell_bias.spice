* bias network of the amplifier as top-level kit devices, for the testbenches of one drawn cell
* The devices repeat those of the bias cell, so a cell bench holds no other cell of the project.
* The deck supplies vdd and the 10 uA current into ibias.
xb1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb2 bp0 ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb3 bp0 bp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0.0414 nrs=0.0414
xb4 vcn bp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0.0414 nrs=0.0414
xb5 vcn vcn vrefn 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xr1 0 vrefn 0 sky130_fd_pr__res_high_po W=0.35 L=22
xr2 vrefp vdd 0 sky130_fd_pr__res_high_po W=0.35 L=24
xb6 vcp vcp vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 nrd=0.0439 nrs=0.0439
xb7 vcp ibias 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb8 vbn bp0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0.0414 nrs=0.0414
xb9 vbn vcn xn 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xb10 xn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb11 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xb12 vbp vcp xp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 nrd=0.0439 nrs=0.0439
xb13 xp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0.0414 nrs=0.0414
xr3 sv vdd 0 sky130_fd_pr__res_high_po W=0.35 L=68
xb14 vicm vicm sv sv sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242
xb15 vicm vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
