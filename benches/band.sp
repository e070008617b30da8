Pulsett stage: sub-ADC thresholds moved out to +/- Vref/2 and in to 0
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

* the ladder's own references set the thresholds: span vref gives +/- vref/4, 2 vref gives
* +/- vref/2, and zero span puts both thresholds at 0
vspan span 0 pwl(0 0.6 298.5n 0.6 299.5n 1.2 698.5n 1.2 699.5n 0)
blrefp lrefp 0 v=v(vcm)+v(span)/2
blrefn lrefn 0 v=v(vcm)-v(span)/2
xladder lrefp lrefn thp thn 0 ladder

* two warm-up conversions, the offset at 0 V, then 5 mV on either side of each moved threshold,
* so a threshold that lies farther out than a quarter of the reference gives a code and a
* residue outside the band
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0 298.5n 0 299.5n 0.305
+ 398.5n 0.305 399.5n -0.305 498.5n -0.305 499.5n 0.295 598.5n 0.295 599.5n -0.295
+ 698.5n -0.295 699.5n 0.005 798.5n 0.005 799.5n -0.005)
vpre vpre 0 pwl(0 0.6 99.2n 0.6 99.7n -0.6 199.2n -0.6 199.7n 0.6 299.2n 0.6 299.7n -0.6
+ 399.2n -0.6 399.7n 0.6 499.2n 0.6 499.7n -0.6 599.2n -0.6 599.7n 0.6 699.2n 0.6 699.7n -0.6
+ 799.2n -0.6 799.7n 0.6)

* the stage sits at the instance path that it has in pulsett, where cmfb_start.spice reaches
* its cmfb
.subckt band_stage vdd vss inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 thp thn
xstage vdd vss inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 thp thn stage
.ends band_stage
xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 thp thn band_stage

.control
set num_threads=1
save v(srcp) v(srcn) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd) v(thp) v(thn) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn)
+ v(outp) v(outn) v(vcm) v(xdut.xstage.xmdac.xamp.vctrl) v(xdut.xstage.xmdac.xamp.xopen.vbp)
tran 0.05n 900n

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

let vind = v(srcp)-v(srcn)
let vrefd = v(vrefp)-v(vrefn)
let thd = v(thp)-v(thn)
* the next stage's charge is read halfway between its top plates opening and its bottom-plate
* switches starting to open. The edges of those large switches move the voltage across the
* floating capacitors, but not the top-plate charge that the next stage converts.
meas tran supply_start find v(vdd) at=899e-9
let half = 0.5*supply_start
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
foreach k 2 3 4 5 6 7 8
  let tin = $k*100e-9+40e-9
  let tcode = $k*100e-9+90e-9
  let tfall = $k*100e-9+97e-9
  meas tran ttop when v(xload.p1)=$&half fall=1 td=$&tfall
  meas tran tbottom when v(xload.p1db)=$&half rise=1 td=$&tfall
  let tfreeze = (ttop+tbottom)/2
  meas tran vin_$k find vind at=$&tin
  meas tran th_$k find thd at=$&tin
  meas tran res_$k find held at=$&tfreeze
  meas tran d1_$k find v(d1) at=$&tcode
  meas tran d0_$k find v(d0) at=$&tcode
  meas tran vref_$k find vrefd at=$&tcode
  meas tran supply_$k find v(vdd) at=$&tcode
end
rusage time
.endc
.end
