Pulsett stage: Vds - Vdsat of every ota_core device at full-swing residues, loop closed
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
vphi1 phi1 0 pulse(0 {vdd} 0 1n 1n 46n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 1n 1n 46n 100n)
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* two warm-up conversions, then +0.6 V and -0.6 V for residues of +/-0.6 V, the full swing
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0.6 298.5n 0.6 299.5n -0.6)
vpre vpre 0 pwl(0 0.6 99.2n 0.6 99.7n -0.6 299.2n -0.6 299.7n 0.6)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
* scripts/swing_bench.py types in every ota_core transistor of the netlist that it is given
set devices = ( DEVICES )
* device parameters by name; ngspice reads $device[...] as a list index
set vds = "[vds]"
set vdsat = "[vdsat]"
save v(outp) v(outn) v(phi1) v(phi2) v(vdd) v(vcm) v(xdut.xstage.xmdac.xamp.vctrl)
+ v(xdut.xstage.xmdac.xamp.xopen.vbp)
foreach device $devices
  save @m.$device$vds @m.$device$vdsat
end
tran 0.05n 400n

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
  echo error: the cmfb does not start from its settled charge, so no conversion is scored
  quit 1
end

* the lowest margin of any device at each instant; scripts/swing_bench.py reads it over the
* settled part of each amplification phase and over each sampling phase
let outd = v(outp)-v(outn)
let worst = 10 + 0*outd
foreach device $devices
  let margin = abs(@m.$device$vds)-abs(@m.$device$vdsat)
  let lower = margin lt worst
  let worst = lower*margin + (1-lower)*worst
end
meas tran outd_2 find outd at=296.8e-9
meas tran outd_3 find outd at=396.8e-9
wrdata swing.txt outd worst v(phi1) v(phi2) v(vdd)
rusage time
.endc
.end
