Pulsett stage: sub-ADC thresholds, bracketed by a ramp of conversions 5 mV apart
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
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

* two warm-up conversions, then pairs at +/- 137.5 to 162.5 mV; the comparators do not wait
* for the amplifier's common mode to settle
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0.1375 298.5n 0.1375
+ 299.5n -0.1375 398.5n -0.1375 399.5n 0.1425 498.5n 0.1425 499.5n -0.1425 598.5n -0.1425
+ 599.5n 0.1475 698.5n 0.1475 699.5n -0.1475 798.5n -0.1475 799.5n 0.1525 898.5n 0.1525
+ 899.5n -0.1525 998.5n -0.1525 999.5n 0.1575 1098.5n 0.1575 1099.5n -0.1575 1198.5n -0.1575
+ 1199.5n 0.1625 1298.5n 0.1625 1299.5n -0.1625 1398.5n -0.1625)
vpre vpre 0 0

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(srcp) v(srcn) v(d1) v(d0) v(vdd) v(phi2) v(xdut.thp) v(xdut.thn)
+ v(xdut.xstage.xcmphigh.set) v(xdut.xstage.xcmphigh.clear) v(xdut.xstage.xcmplow.set) v(xdut.xstage.xcmplow.clear)
tran 0.05n 1400n

let vind = v(srcp)-v(srcn)
let thd = v(xdut.thp)-v(xdut.thn)
meas tran supply find v(vdd) at=1399e-9
let half = 0.5*supply

* a decision is complete when one output of the latch's input pair has risen
let decided_high = v(xdut.xstage.xcmphigh.set)+v(xdut.xstage.xcmphigh.clear)
let decided_low = v(xdut.xstage.xcmplow.set)+v(xdut.xstage.xcmplow.clear)
let margin = 1

* each bracket closes on the largest input that kept D = 0 and the smallest that did not
let high_below = 0
let high_above = 1
let low_below = -1
let low_above = 0
foreach k 2 3 4 5 6 7 8 9 10 11 12 13
  let tin = $k*100e-9+40e-9
  let tcode = $k*100e-9+90e-9
  meas tran vin_$k find vind at=$&tin
  meas tran d1_$k find v(d1) at=$&tcode
  meas tran d0_$k find v(d0) at=$&tcode
  let tgap = $k*100e-9+47e-9
  meas tran tphi2 when v(phi2)=$&half rise=1 td=$&tgap
  meas tran thigh when decided_high=$&half rise=1 td=$&tgap
  meas tran tlow when decided_low=$&half rise=1 td=$&tgap
  if tphi2-thigh lt margin
    let margin = tphi2-thigh
  end
  if tphi2-tlow lt margin
    let margin = tphi2-tlow
  end
  if vin_$k gt 0
    if d1_$k gt half
      if vin_$k lt high_above
        let high_above = vin_$k
      end
    else
      if vin_$k gt high_below
        let high_below = vin_$k
      end
    end
  else
    if d0_$k lt half and d1_$k lt half
      if vin_$k gt low_below
        let low_below = vin_$k
      end
    else
      if vin_$k lt low_above
        let low_above = vin_$k
      end
    end
  end
end
meas tran ladder_mv find thd at=1340e-9
let ladder_mv = ladder_mv*1e3
let threshold_high_mv = (high_below+high_above)*500
let threshold_low_mv = (low_below+low_above)*500
let bracket_high_mv = (high_above-high_below)*1e3
let bracket_low_mv = (low_above-low_below)*1e3
let decision_margin_ns = margin*1e9
print ladder_mv threshold_high_mv bracket_high_mv threshold_low_mv bracket_low_mv
print decision_margin_ns
rusage time
.endc
.end
