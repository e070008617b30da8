Pulsett stage: conversions at 10 MS/s into the next stage's sampling network
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
.param vdd=1.8
.param vref=0.6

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

* input: six warm-up conversions for the bias and CMFB, the offset conversion at 0 V, then six
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0.3 298.5n 0.3 299.5n -0.3
+ 398.5n -0.3 399.5n 0.3 498.5n 0.3 499.5n 0.0 698.5n 0.0 699.5n 0.59 798.5n 0.59 799.5n -0.59
+ 898.5n -0.59 899.5n 0.17 998.5n 0.17 999.5n -0.17 1098.5n -0.17 1099.5n 0.4
+ 1198.5n 0.4 1199.5n -0.1)

* next stage holds the opposite full-scale residue from its previous cycle
vpre vpre 0 pwl(0 0.6 99.2n 0.6 99.7n -0.6 199.2n -0.6 199.7n 0.6 299.2n 0.6 299.7n -0.6
+ 399.2n -0.6 399.7n 0.6 499.2n 0.6 499.7n -0.6 599.2n -0.6 599.7n 0.6 699.2n 0.6 699.7n -0.6
+ 799.2n -0.6 799.7n 0.6 899.2n 0.6 899.7n -0.6 999.2n -0.6 999.7n 0.6 1099.2n 0.6 1099.7n -0.6
+ 1199.2n -0.6 1199.7n 0.6)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(srcp) v(srcn) v(outp) v(outn) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd) v(vcm) v(phi1) v(phi2) v(xload.p1) v(xload.p1db)
+ v(xload.bp) v(xload.tp) v(xload.bn) v(xload.tn) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm)
tran 0.05n 1300n

* conversions 6 (offset) to 12
let vind = v(srcp)-v(srcn)
let vrefd = v(vrefp)-v(vrefn)
* the next stage's charge is read halfway between its top plates opening and its bottom-plate
* switches starting to open. The edges of those large switches move the voltage across the
* floating capacitors, but not the top-plate charge that the next stage converts.
meas tran supply_start find v(vdd) at=1299e-9
let half = 0.5*supply_start
let held = (v(xload.bp)-v(xload.tp))-(v(xload.bn)-v(xload.tn))
foreach k 6 7 8 9 10 11 12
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

* the output common mode is read over every phase from the offset conversion on, by the
* residue measurement
let dout = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
wrdata levels.txt dout vocm v(vcm) v(phi1) v(phi2) v(vdd)

* supply and reference power over the seven scored conversions
let drawn = -v(vdd)*i(vvdd)-v(vrefp)*i(vvrefp)-v(vrefn)*i(vvrefn)-v(vcm)*i(vvcm)
meas tran drawn_avg avg drawn from=600e-9 to=1300e-9
let power_mw = drawn_avg*1e3
print power_mw
rusage time
.endc
.end
