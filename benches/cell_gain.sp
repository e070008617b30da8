Pulsett amplifier cells: low-frequency gain of ota_core and of each booster in the amplifier
.include ../spice/amplifier.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u

* amplification phase held: cmfb sense capacitors on the outputs
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xdut vdd 0 ibias vcm inp inn outp outn vicm p1 p1b p2 p2b amplifier

* open loop, the inputs at vicm with a differential ac drive, next-stage load on the outputs
vip inp vicm dc 0 ac 0.5
vin inn vicm dc 0 ac -0.5
xclp outp vcm sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xcln outn vcm sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1

* The frozen cmfb holds no DC level, so its control node is set through 1 Gohm by a slow
* loop on the output common mode. Its gain to the outputs is near 60 dB, which leaves the
* common mode within a few mV of vdd/2 with a loop gain of 10.
rh xdut.vctrl h 1e9
bh h 0 v = 0.7 + 10*((v(outp)+v(outn))/2 - {vdd/2})

.control
set num_threads=1
ac dec 5 1 10
set acplot = $curplot
let ota = (v(outp) - v(outn))/(v(inp) - v(inn))
let boost_n = (v(xdut.gn_p) - v(xdut.gn_n))/(v(xdut.xopen.sn_p) - v(xdut.xopen.sn_n))
let boost_p = (v(xdut.gp_p) - v(xdut.gp_n))/(v(xdut.xopen.sp_p) - v(xdut.xopen.sp_n))
let ota_db = db(mag(ota[0]))
let boost_n_db = db(mag(boost_n[0]))
let boost_p_db = db(mag(boost_p[0]))

* levels that the gains rely on
op
let ocm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let sn_v = (v(xdut.xopen.sn_p) + v(xdut.xopen.sn_n))/2
let sp_v = v(vdd) - (v(xdut.xopen.sp_p) + v(xdut.xopen.sp_n))/2
let gn_v = (v(xdut.gn_p) + v(xdut.gn_n))/2
let gp_v = (v(xdut.gp_p) + v(xdut.gp_n))/2
let head = v(vdd) - 0.2
echo ocm_mv = $&ocm_mv
echo sn_v = $&sn_v
echo vdd_minus_sp_v = $&sp_v
echo gn_v = $&gn_v
echo gp_v = $&gp_v
let ok = (abs(ocm_mv) lt 50) * (sn_v gt 0.15) * (sn_v lt 0.4) * (sp_v gt 0.15) * (sp_v lt 0.4)
let ok = ok * (gn_v gt 0.2) * (gn_v lt head) * (gp_v gt 0.2) * (gp_v lt head)
echo levels_ok = $&ok

* a gain read at a wrong operating point is printed as zero
let ota_core_db = {$acplot}.ota_db * ok
let booster_n_db = {$acplot}.boost_n_db * ok
let booster_p_db = {$acplot}.boost_p_db * ok
echo ota_core_db = $&ota_core_db
echo booster_n_db = $&booster_n_db
echo booster_p_db = $&booster_p_db
rusage time
.endc
.end
