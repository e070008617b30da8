v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitor array of the mdac: Cs and Cf of each half, 100 fF units} -200 -560 0 0 0.5 0.5 {}
T {Cs, positive half: 4 x 100 fF units of 6.9 um,
400 fF for the kT/C budget, 0.034% sigma on four} -60 -60 0 0 0.25 0.25 {}
T {Cf, positive half: four units as Cs,
so that the gain of 2 is a count of units} 540 -60 0 0 0.25 0.25 {}
T {Cs, negative half: as the positive half,
mirrored in the layout} 1140 -60 0 0 0.25 0.25 {}
T {Cf, negative half: four units as Cs} 1740 -60 0 0 0.25 0.25 {}
T {dummy ring of 24 units in the layout, both plates on vss; LVS drops them as shorted} -200 60 0 0 0.25 0.25 {}
N 0 -230 0 -300 {lab=sump}
N 0 -170 0 -100 {lab=bsp}
N 120 -230 120 -300 {lab=sump}
N 120 -170 120 -100 {lab=bsp}
N 240 -230 240 -300 {lab=sump}
N 240 -170 240 -100 {lab=bsp}
N 360 -230 360 -300 {lab=sump}
N 360 -170 360 -100 {lab=bsp}
N -60 -300 360 -300 {lab=sump}
N -60 -100 360 -100 {lab=bsp}
N 600 -230 600 -300 {lab=sump}
N 600 -170 600 -100 {lab=bfp}
N 720 -230 720 -300 {lab=sump}
N 720 -170 720 -100 {lab=bfp}
N 840 -230 840 -300 {lab=sump}
N 840 -170 840 -100 {lab=bfp}
N 960 -230 960 -300 {lab=sump}
N 960 -170 960 -100 {lab=bfp}
N 540 -300 960 -300 {lab=sump}
N 540 -100 960 -100 {lab=bfp}
N 1200 -230 1200 -300 {lab=sumn}
N 1200 -170 1200 -100 {lab=bsn}
N 1320 -230 1320 -300 {lab=sumn}
N 1320 -170 1320 -100 {lab=bsn}
N 1440 -230 1440 -300 {lab=sumn}
N 1440 -170 1440 -100 {lab=bsn}
N 1560 -230 1560 -300 {lab=sumn}
N 1560 -170 1560 -100 {lab=bsn}
N 1140 -300 1560 -300 {lab=sumn}
N 1140 -100 1560 -100 {lab=bsn}
N 1800 -230 1800 -300 {lab=sumn}
N 1800 -170 1800 -100 {lab=bfn}
N 1920 -230 1920 -300 {lab=sumn}
N 1920 -170 1920 -100 {lab=bfn}
N 2040 -230 2040 -300 {lab=sumn}
N 2040 -170 2040 -100 {lab=bfn}
N 2160 -230 2160 -300 {lab=sumn}
N 2160 -170 2160 -100 {lab=bfn}
N 1740 -300 2160 -300 {lab=sumn}
N 1740 -100 2160 -100 {lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=Csp1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -200 0 0 {name=Csp2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -200 0 0 {name=Csp3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -200 0 0 {name=Csp4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l1 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l2 sig_type=std_logic lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=Cfp1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -200 0 0 {name=Cfp2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -200 0 0 {name=Cfp3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -200 0 0 {name=Cfp4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l3 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l4 sig_type=std_logic lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=Csn1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -200 0 0 {name=Csn2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -200 0 0 {name=Csn3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -200 0 0 {name=Csn4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l5 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l6 sig_type=std_logic lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=Cfn1 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -200 0 0 {name=Cfn2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -200 0 0 {name=Cfn3 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -200 0 0 {name=Cfn4 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l7 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l8 sig_type=std_logic lab=bfn}
C {devices/iopin.sym} -200 200 0 0 {name=p1 lab=sump}
C {devices/iopin.sym} -60 200 0 0 {name=p2 lab=sumn}
C {devices/iopin.sym} 80 200 0 0 {name=p3 lab=bsp}
C {devices/iopin.sym} 220 200 0 0 {name=p4 lab=bfp}
C {devices/iopin.sym} 360 200 0 0 {name=p5 lab=bsn}
C {devices/iopin.sym} 500 200 0 0 {name=p6 lab=bfn}
C {devices/iopin.sym} 640 200 0 0 {name=p7 lab=vss}
