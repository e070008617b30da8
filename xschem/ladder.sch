v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold ladder, +/- vref/4 taps} -300 -500 0 0 0.5 0.5 {}
T {R1-R8: units of 770 ohm, 98 uA.
kickback settles on a tap through
three units, so the string current
brings it back to a few tenths of
a millivolt before the next decision} -400 -280 0 0 0.25 0.25 {}
T {C1-C4: two make 1.6 pF a tap,
take the kickback} 280 180 0 0 0.25 0.25 {}
N 0 -310 0 -360 {lab=vrefp}
N 0 -360 -300 -360 {lab=vrefp}
N 0 -250 0 -230 {lab=tap1}
N 0 -170 0 -150 {lab=tap2}
N 0 -90 0 -70 {lab=thp}
N 0 -10 0 10 {lab=tap4}
N 0 70 0 90 {lab=thn}
N 0 150 0 170 {lab=tap6}
N 0 230 0 250 {lab=tap7}
N 0 310 0 360 {lab=vrefn}
N 0 360 -300 360 {lab=vrefn}
N 0 -80 280 -80 {lab=thp}
N 280 -80 480 -80 {lab=thp}
N 480 -80 640 -80 {lab=thp}
N 280 -20 480 -20 {lab=vss}
N 480 -20 520 -20 {lab=vss}
N 0 80 280 80 {lab=thn}
N 280 80 480 80 {lab=thn}
N 480 80 640 80 {lab=thn}
N 280 140 480 140 {lab=vss}
N 480 140 520 140 {lab=vss}
C {devices/iopin.sym} -300 -360 0 1 {name=p1 lab=vrefp}
C {devices/iopin.sym} -300 360 0 1 {name=p2 lab=vrefn}
C {devices/opin.sym} 640 -80 0 0 {name=p3 lab=thp}
C {devices/opin.sym} 640 80 0 0 {name=p4 lab=thn}
C {devices/iopin.sym} -300 440 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -280 0 0 {name=R1 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R2 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=R3 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=R4 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=R5 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R6 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R7 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R8 W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 280 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 0 -240 0 0 {name=l9 sig_type=std_logic lab=tap1}
C {devices/lab_wire.sym} 0 -160 0 0 {name=l10 sig_type=std_logic lab=tap2}
C {devices/lab_wire.sym} 0 0 0 0 {name=l11 sig_type=std_logic lab=tap4}
C {devices/lab_wire.sym} 0 160 0 0 {name=l12 sig_type=std_logic lab=tap6}
C {devices/lab_wire.sym} 0 240 0 0 {name=l13 sig_type=std_logic lab=tap7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -50 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -50 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 110 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 110 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 140 0 1 {name=l15 sig_type=std_logic lab=vss}
