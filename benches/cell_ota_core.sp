Pulsett ota_core alone: low-frequency open-loop gain with its cascode gates on the bias references
.include ../build/bench/cell_bias.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u

* no booster: the cascode gates sit at the references that bias gives the boosters' own cascodes
xdut vdd 0 inp inn outp outn vbp vbnc vctrl vcn vcn vcp vcp sn_p sn_n sp_p sp_n ota_core

vip inp vicm dc 0 ac 0.5
vin inn vicm dc 0 ac -0.5

* The cmfb is not in this bench. Its control node is set in the operating point by a loop on
* the output common mode through 1e15 H, which is a short at DC and open at the 1 Hz where the
* gain is read, so no ideal amplifier holds the common mode there.
lh vctrl h 1e15
bh h 0 v = 0.7 + 10*((v(outp)+v(outn))/2 - {vdd/2})

.control
set num_threads=1
ac dec 5 1 10
set acplot = $curplot
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(mag(gain[0]))

* levels that the gain relies on
op
let ocm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let fold_v = (v(sn_p) + v(sn_n))/2
let source_v = v(vdd) - (v(sp_p) + v(sp_n))/2
let tail_v = v(vdd) - v(xdut.tail)
echo ocm_mv = $&ocm_mv
echo fold_v = $&fold_v
echo vdd_minus_sp_v = $&source_v
echo vdd_minus_tail_v = $&tail_v
echo vctrl_v = $&v(vctrl)
let ok = (abs(ocm_mv) lt 50) * (fold_v gt 0.12) * (fold_v lt 0.5) * (source_v gt 0.12) * (source_v lt 0.5)
echo levels_ok = $&ok

* a gain read at a wrong operating point is printed as zero
let ota_core_db = {$acplot}.gain_db * ok
echo ota_core_db = $&ota_core_db
rusage time
.endc
.end
