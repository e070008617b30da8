Pulsett stage: 256 conversions of a continuous near-Nyquist tone into the next stage's sampling network
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
.param vdd=1.8
.param vref=0.6

* 127 cycles in 256 conversions at -0.5 dBFS; conversion k (from 0) samples the phase
* 2 pi 127 k / 256 + 0.3 where phi1 falls, after six warm-up conversions
.param tone_amplitude=0.56637
.param tone_frequency=4.9609375e6
.param tone_phase=0.3
.param tone_start=647.5e-9

* supplies, references and bias
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
iibias vdd ibias 10u

* phases, 50% points at 0.5, 47.5 and 50.5, 97.5 ns
vphi1 phi1 0 pulse(0 {vdd} 0 1n 1n 46n 100n)
vphi2 phi2 0 pulse(0 {vdd} 50n 1n 1n 46n 100n)
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* ngspice's parameter expressions know no pi
vind vind 0 sin(0 {tone_amplitude} {tone_frequency} 0 0
+ {(tone_phase-2*3.14159265358979*tone_frequency*tone_start)*180/3.14159265358979})

* next stage holds the opposite full-scale residue from its previous cycle
vpre vpre 0 pulse(0.6 -0.6 99.2n 0.5n 0.5n 99.5n 200n)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(srcp) v(srcn) v(outp) v(outn) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd) v(vcm) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn)
tran 0.05n 26200n

* held residue read as the stage bench reads it, halfway between the next stage's top plates
* opening and its bottom-plate switches starting to open
let vind = v(srcp)-v(srcn)
let vrefd = v(vrefp)-v(vrefn)
meas tran supply_start find v(vdd) at=26199e-9
let half = 0.5*supply_start
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
let vocm = (v(outp)+v(outn))/2
let k = 6
while k lt 262
  let tin = k*100e-9+47.5e-9
  let tcode = k*100e-9+90e-9
  let tcm = k*100e-9+96e-9
  let tfall = k*100e-9+97e-9
  meas tran ttop when v(xload.p1)=$&half fall=1 td=$&tfall
  meas tran tbottom when v(xload.p1db)=$&half rise=1 td=$&tfall
  let tfreeze = (ttop+tbottom)/2
  let name = k-6
  meas tran vin_$&name find vind at=$&tin
  meas tran res_$&name find held at=$&tfreeze
  meas tran d1_$&name find v(d1) at=$&tcode
  meas tran d0_$&name find v(d0) at=$&tcode
  meas tran vref_$&name find vrefd at=$&tcode
  meas tran supply_$&name find v(vdd) at=$&tcode
  meas tran vocm_$&name find vocm at=$&tcm
  meas tran vcm_$&name find v(vcm) at=$&tcm
  let k = k+1
end
rusage time
.endc
.end
