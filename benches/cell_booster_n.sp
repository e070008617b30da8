Pulsett booster_n alone: low-frequency gain around replicas of the ota_core NMOS cascodes
.include ../build/bench/cell_bias.spice
.param vdd=1.8
.param sink_l=1.2

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u

xdut vdd 0 sn_p sn_n gnn gnp vrefn vbp vbn vcp vcn booster_n

* ota_core's sinks (M4, M5) and NMOS cascodes (M6, M7), the drains on kit resistors
xsp sn_p vbnc 0 0 sky130_fd_pr__nfet_01v8 L={sink_l} W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0.00725 nrs=0.00725
xsn sn_n vbnc 0 0 sky130_fd_pr__nfet_01v8 L={sink_l} W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 nrd=0.00725 nrs=0.00725
xcp drain_p gnp sn_p 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121
xcn drain_n gnn sn_n 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121
xrp drain_p far_p 0 sky130_fd_pr__res_high_po W=0.69 L=1
xrn drain_n far_n 0 sky130_fd_pr__res_high_po W=0.69 L=1

* differential drive at the far ends of the drain resistors
vdq far_p vcm dc 0 ac 0.5
vdr far_n vcm dc 0 ac -0.5

.control
set num_threads=1
ac dec 5 1 10
set acplot = $curplot
let gain = (v(gnp) - v(gnn))/(v(sn_p) - v(sn_n))
let gain_db = db(mag(gain[0]))

* levels that the gain relies on
op
let sense_v = (v(sn_p) + v(sn_n))/2
let out_v = (v(gnp) + v(gnn))/2
let drain_v = (v(drain_p) + v(drain_n))/2
let head = v(vdd) - 0.2
echo sense_v = $&sense_v
echo out_v = $&out_v
echo drain_v = $&drain_v
let ok = (sense_v gt 0.12) * (sense_v lt 0.5) * (out_v gt 0.2) * (out_v lt head)
echo levels_ok = $&ok

* a gain read at a wrong operating point is printed as zero
let booster_n_db = {$acplot}.gain_db * ok
echo booster_n_db = $&booster_n_db
rusage time
.endc
.end
