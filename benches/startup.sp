Pulsett stage: supply ramp from zero in 1 us with clocks and bias running, then conversions
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
.param vdd=1.8
.param vref=0.6

* references and phases follow the ramping supply
vvdd vdd 0 pwl(0 0 1u {vdd})
bvcm vcm 0 v=v(vdd)/2
bvrefp vrefp 0 v=v(vdd)/2+{vref/2}*v(vdd)/{vdd}
bvrefn vrefn 0 v=v(vdd)/2-{vref/2}*v(vdd)/{vdd}
iibias vdd ibias 10u
vclk1 clk1 0 pulse(0 1 0 1n 1n 46n 100n)
vclk2 clk2 0 pulse(0 1 50n 1n 1n 46n 100n)
bphi1 phi1 0 v=v(vdd)*v(clk1)
bphi2 phi2 0 v=v(vdd)*v(clk2)
brst rst_n 0 v=v(vdd)*v(rstlevel)
vrstlevel rstlevel 0 pwl(0 0 950n 0 951n 1)

* offset conversion at 1.0 us, then +0.59, -0.59 and +0.17 V
vind vind 0 pwl(0 0 1098.5n 0 1099.5n 0.59 1198.5n 0.59 1199.5n -0.59 1298.5n -0.59 1299.5n 0.17)
vpre vpre 0 pwl(0 0.6 1099.2n 0.6 1099.7n -0.6 1199.2n -0.6 1199.7n 0.6 1299.2n 0.6 1299.7n -0.6)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(srcp) v(srcn) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn)
tran 0.05n 1400n

let vind = v(srcp)-v(srcn)
let vrefd = v(vrefp)-v(vrefn)
* the next stage's charge is read halfway between its top plates opening and its bottom-plate
* switches starting to open. The edges of those large switches move the voltage across the
* floating capacitors, but not the top-plate charge that the next stage converts.
meas tran supply_start find v(vdd) at=1399e-9
let half = 0.5*supply_start
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
foreach k 10 11 12 13
  let tin = $k*100e-9+40e-9
  let tcode = $k*100e-9+90e-9
  let tfall = $k*100e-9+97e-9
  meas tran ttop when v(xload.p1)=$&half fall=1 td=$&tfall
  meas tran tbottom when v(xload.p1db)=$&half rise=1 td=$&tfall
  let tfreeze = (ttop+tbottom)/2
  meas tran vin_$k find vind at=$&tin
  meas tran res_$k find held at=$&tfreeze
  meas tran d1_$k find v(d1) at=$&tcode
  meas tran d0_$k find v(d0) at=$&tcode
  meas tran vref_$k find vrefd at=$&tcode
  meas tran supply_$k find v(vdd) at=$&tcode
end
rusage time
.endc
.end
