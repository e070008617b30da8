Pulsett stage: full-scale residue steps with the amplification phase stretched to 300 ns
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
.include cmfb_start.spice
.param vdd=1.8
.param vref=0.6

vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
iibias vdd ibias 10u
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* two ordinary conversions from the settled cmfb charge, then +0.59 V and -0.59 V each with
* phi2 high for 300 ns
vphi1 phi1 0 pwl(0 0 1n {vdd} 47n {vdd} 48n 0 100n 0 101n {vdd} 147n {vdd} 148n 0
+ 200n 0 201n {vdd} 247n {vdd} 248n 0 553n 0 554n {vdd} 600n {vdd} 601n 0)
vphi2 phi2 0 pwl(0 0 50n 0 51n {vdd} 97n {vdd} 98n 0 150n 0 151n {vdd} 197n {vdd} 198n 0
+ 250n 0 251n {vdd} 550n {vdd} 551n 0 603n 0 604n {vdd} 903n {vdd} 904n 0)
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0.59 551.5n 0.59 552.5n -0.59)
vpre vpre 0 pwl(0 0.6 99.2n 0.6 99.7n -0.6 551.2n -0.6 551.7n 0.6)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(outp) v(outn) v(phi2) v(vdd) v(vcm) v(xdut.xstage.xmdac.xamp.vctrl)
+ v(xdut.xstage.xmdac.xamp.xopen.vbp)
tran 0.05n 906n

* the cmfb's start: control node and output common mode in the operating point, and the output
* common mode at the end of the first sampling phase
let start_ctrl = v(xdut.xstage.xmdac.xamp.vctrl)-v(xdut.xstage.xmdac.xamp.xopen.vbp)
let start_cm = (v(outp)+v(outn))/2-v(vcm)
meas tran start_ctrl_v find start_ctrl at=0
meas tran start_cm_v find start_cm at=0
meas tran first_cm_v find start_cm at=46e-9
let start_ctrl_mv = start_ctrl_v*1e3
let start_cm_mv = start_cm_v*1e3
let first_cm_mv = first_cm_v*1e3
print start_ctrl_mv start_cm_mv first_cm_mv
let off = (abs(start_ctrl_mv-start_cm_mv) gt 1) + (abs(start_cm_mv) gt 100) + (abs(first_cm_mv) gt 100)
if off gt 0
  echo error: the cmfb does not start from its settled charge, so no step is read
  quit 1
end
meas tran supply find v(vdd) at=10e-9
let half = supply/2

* each step runs from the phi2 rise to 1 ns before its fall
meas tran step1_start when v(phi2)=$&half rise=3
meas tran step1_fall when v(phi2)=$&half fall=3
meas tran step2_start when v(phi2)=$&half rise=4
meas tran step2_fall when v(phi2)=$&half fall=4
let step1_end = step1_fall-1e-9
let step2_end = step2_fall-1e-9
print step1_end step2_end
let dout = v(outp)-v(outn)
wrdata settle.txt dout
rusage time
.endc
.end
