* next_stage: the following stage's sampling network, on swapped phases
* phi1 here is the next stage's own sampling phase, which is this stage's phi2. In its other
* phase the capacitors are charged to prep - pren, so this stage starts from that charge.

.subckt next_stage vdd vss inp inn phi1 phi2 vicm prep pren
xclock vdd vss phi1 phi2 vss vdd vss p1 p1b p1d p1db p2 p2b p2d p2db cmpclk
+ refp refpb ref0 ref0b refm refmb clock_gen

* Cs and Cf of the next stage, 2 x 200 fF per side
xcp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcp4 tp bp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1
xcn4 tn bn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 mf=1

* sampling
xsinp inp bp p1d p1db vdd vss sw_in
xsinn inn bn p1d p1db vdd vss sw_in
xstopp tp vicm p1 vss sw_top
xstopn tn vicm p1 vss sw_top

* previous charge
xsprep bp prep ref0 ref0b vdd vss sw_ref
xspren bn pren ref0 ref0b vdd vss sw_ref
xsholdp tp vicm p2 vss sw_top
xsholdn tn vicm p2 vss sw_top

cwinp inp 0 20f
cwinn inn 0 20f
.ends next_stage
