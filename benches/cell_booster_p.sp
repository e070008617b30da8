Pulsett booster_p alone: low-frequency gain around replicas of the ota_core PMOS cascodes
.include ../build/bench/cell_bias.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u

xdut vdd 0 sp_p sp_n gpn gpp vrefp vbp vbn vcp vcn booster_p

* ota_core's PMOS sources (M10 with M12) and cascodes (M8, M9), the drains on kit resistors
xsp sp_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=59.5 nf=17 ad=9.135 as=9.135 pd=68.22 ps=68.22 nrd=0.00487 nrs=0.00487
xsn sp_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=59.5 nf=17 ad=9.135 as=9.135 pd=68.22 ps=68.22 nrd=0.00487 nrs=0.00487
xcp drain_p gpp sp_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00362 nrs=0.00362
xcn drain_n gpn sp_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.00362 nrs=0.00362
xrp drain_p far_p 0 sky130_fd_pr__res_high_po W=0.35 L=2
xrn drain_n far_n 0 sky130_fd_pr__res_high_po W=0.35 L=2

* differential drive at the far ends of the drain resistors
vdq far_p vcm dc 0 ac 0.5
vdr far_n vcm dc 0 ac -0.5

.control
set num_threads=1
ac dec 5 1 10
set acplot = $curplot
let gain = (v(gpp) - v(gpn))/(v(sp_p) - v(sp_n))
let gain_db = db(mag(gain[0]))

* levels that the gain relies on
op
let sense_v = v(vdd) - (v(sp_p) + v(sp_n))/2
let out_v = (v(gpp) + v(gpn))/2
let drain_v = (v(drain_p) + v(drain_n))/2
let head = v(vdd) - 0.2
echo vdd_minus_sense_v = $&sense_v
echo out_v = $&out_v
echo drain_v = $&drain_v
let ok = (sense_v gt 0.12) * (sense_v lt 0.5) * (out_v gt 0.2) * (out_v lt head)
echo levels_ok = $&ok

* a gain read at a wrong operating point is printed as zero
let booster_p_db = {$acplot}.gain_db * ok
echo booster_p_db = $&booster_p_db
rusage time
.endc
.end
