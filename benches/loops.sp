Pulsett amplifier loop gains by Tian injection in both phases, through the MDAC's switches
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include load.spice
.param vdd=1.8
.param vref=0.6

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
ib2 vdd ib2 10u
ib1 vdd ib1 10u
vsrc src 0 {vdd/2}
vvicmnext vicmnext 0 0.3
vprep prep 0 {vdd/2}
vpren pren 0 {vdd/2}

* cmfb clocks: x2 starts in phi2, x1 in phi1
vca ca 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vcab cab 0 pulse(0 {vdd} 47n 0.2n 0.2n 52.6n 100n)
vcb cb 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vcbb cbb 0 pulse({vdd} 0 50n 0.2n 0.2n 46.8n 100n)

* amplification phase at D = 0: Cf closed, Cs on vcm, into the next stage in its sampling
* phase; the loop breaks at the amplifier outputs
x2 vdd 0 ib2 vcm i2p i2n o2p o2n vicm2 cb cbb ca cab g2np g2nn g2pp g2pn b2np b2nn b2pp b2pn c2 c2f amplifier_open
vm2p o2p l2p dc 0 ac 0
vm2n o2n l2n dc 0 ac 0
im2p 0 o2p dc 0 ac 0
im2n 0 o2n dc 0 ac 0
rs2p src s2p 200
rs2n src s2n 200
xn2 vdd 0 vcm vrefp vrefn vicm2 s2p s2n i2n i2p l2p l2n 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd vdd 0 0 vdd mdac_network
xload2 vdd 0 l2p l2n vdd 0 vicmnext prep pren next_stage

* The frozen phase leaves the top plates with no DC path. 1 Gohm to vicm holds them within a
* millivolt against junction leakage at 85 C, where 1 Tohm let them drift by half a volt, and
* is open above a few hundred hertz.
ri2p i2p vicm2 1e9
ri2n i2n vicm2 1e9

* sampling phase: Cs and Cf on the input, top plates on vicm, outputs shorted, the next
* stage holding its charge
x1 vdd 0 ib1 vcm i1p i1n o1p o1n vicm1 ca cab cb cbb g1np g1nn g1pp g1pn b1np b1nn b1pp b1pn c1 c1f amplifier_open
rs1p src s1p 200
rs1n src s1n 200
xn1 vdd 0 vcm vrefp vrefn vicm1 s1p s1n i1n i1p o1p o1n vdd 0 vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd mdac_network
xload1 vdd 0 o1p o1n 0 vdd vicmnext prep pren next_stage

* loop breaks: driver side first, injection and sensing there
vbn2p b2np g2np dc 0 ac 0
vbn2n b2nn g2nn dc 0 ac 0
ibn2p 0 b2np dc 0 ac 0
ibn2n 0 b2nn dc 0 ac 0
vbp2p b2pp g2pp dc 0 ac 0
vbp2n b2pn g2pn dc 0 ac 0
ibp2p 0 b2pp dc 0 ac 0
ibp2n 0 b2pn dc 0 ac 0
vcm2 c2f c2 dc 0 ac 0
icm2 0 c2f dc 0 ac 0
vbn1p b1np g1np dc 0 ac 0
vbn1n b1nn g1nn dc 0 ac 0
ibn1p 0 b1np dc 0 ac 0
ibn1n 0 b1nn dc 0 ac 0
vbp1p b1pp g1pp dc 0 ac 0
vbp1n b1pn g1pn dc 0 ac 0
ibp1p 0 b1pp dc 0 ac 0
ibp1n 0 b1pn dc 0 ac 0
vcm1 c1f c1 dc 0 ac 0
icm1 0 c1f dc 0 ac 0

* The switched-capacitor cmfb settles where vctrl - vbp equals the output common mode less vcm,
* so the operating point holds each control node there through an inductor. 1e15 H is a short
* at DC and open from 10 Hz up, so the loops are measured through the cmfb's own capacitors.
lh2 c2f h2 1e15
bh2 h2 0 v = v(x2.vbp) + (v(o2p)+v(o2n))/2 - v(vcm)
lh1 c1f h1 1e15
bh1 h1 0 v = v(x1.vbp) + (v(o1p)+v(o1n))/2 - v(vcm)

.control
set num_threads=1
save v(vdd) v(c2f) v(c1f) v(o2p) v(o2n) v(o1p) v(o1n) v(i2p) v(i2n) v(vicm2) v(i1p) v(i1n) v(vicm1)
+ v(x2.sn_p) v(x2.sn_n) v(x2.sp_p) v(x2.sp_n) v(x1.sn_p) v(x1.sn_n) v(x1.sp_p) v(x1.sp_n)
+ v(x2.vrefn) v(x2.vrefp)
+ v(b2np) v(g2np) vbn2p#branch v(b2nn) v(g2nn) vbn2n#branch v(b2pp) v(g2pp) vbp2p#branch
+ v(b2pn) v(g2pn) vbp2n#branch vcm2#branch v(b1np) v(g1np) vbn1p#branch v(b1nn) v(g1nn)
+ vbn1n#branch v(b1pp) v(g1pp) vbp1p#branch v(b1pn) v(g1pn) vbp1n#branch vcm1#branch vm2p#branch
+ vm2n#branch v(x2.vbp) v(x1.vbp)
op

* levels that the margins rest on: output common mode at half the supply, top plates at
* vicm, the cascode sources at the booster references
let ocm_phi2_mv = 1e3*((v(o2p)+v(o2n))/2 - v(vdd)/2)
let ocm_phi1_mv = 1e3*((v(o1p)+v(o1n))/2 - v(vdd)/2)
let top_phi2_mv = 1e3*((v(i2p)+v(i2n))/2 - v(vicm2))
let top_phi1_mv = 1e3*((v(i1p)+v(i1n))/2 - v(vicm1))
let sn_phi2_mv = 1e3*((v(x2.sn_p)+v(x2.sn_n))/2 - v(x2.vrefn))
let sp_phi2_mv = 1e3*((v(x2.sp_p)+v(x2.sp_n))/2 - v(x2.vrefp))
let sn_phi1_mv = 1e3*((v(x1.sn_p)+v(x1.sn_n))/2 - v(x2.vrefn))
let sp_phi1_mv = 1e3*((v(x1.sp_p)+v(x1.sp_n))/2 - v(x2.vrefp))
echo levels: vicm $&v(vicm2) V / output cm $&ocm_phi2_mv and $&ocm_phi1_mv mV / top plates $&top_phi2_mv and $&top_phi1_mv mV
echo levels: cascode sources from their references / nmos $&sn_phi2_mv and $&sn_phi1_mv mV / pmos $&sp_phi2_mv and $&sp_phi1_mv mV
echo levels: cmfb control $&v(c2f) and $&v(c1f) V
let off = (abs(ocm_phi2_mv) gt 50) + (abs(ocm_phi1_mv) gt 50) + (abs(top_phi2_mv) gt 5) + (abs(top_phi1_mv) gt 5)
let off = off + (abs(sn_phi2_mv) gt 100) + (abs(sp_phi2_mv) gt 100) + (abs(sn_phi1_mv) gt 100) + (abs(sp_phi1_mv) gt 100)
if off gt 0
  echo error: the operating point is off its levels, so no margin is printed
  quit 1
end

* main differential loop, amplification phase only
alter @vm2p[acmag] = 1
alter @vm2n[acmag] = 1
alter @vm2n[acphase] = 180
ac dec 40 10 20g
set pa = $curplot
let vxa = (v(o2p) - v(o2n))/2
let ixa = (vm2p#branch - vm2n#branch)/2
alter @vm2p[acmag] = 0
alter @vm2n[acmag] = 0
alter @im2p[acmag] = 1
alter @im2n[acmag] = 1
alter @im2n[acphase] = 180
ac dec 40 10 20g
let vxb = (v(o2p) - v(o2n))/2
let ixb = (vm2p#branch - vm2n#branch)/2
let t = -1/(1 - 1/(2*({$pa}.ixa*vxb - {$pa}.vxa*ixb) + {$pa}.vxa + ixb))
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_main.txt tdb tph
meas ac ugf_main_hz when tdb=0 fall=last
meas ac ph_main find tph when tdb=0 fall=last
let pm_main_deg = 180 + ph_main
echo pm_main_deg = $&pm_main_deg
set ugf_main = $&ugf_main_hz
alter @im2p[acmag] = 0
alter @im2n[acmag] = 0

* cmfb loop, both phases at once
alter @vcm2[acmag] = 1
alter @vcm1[acmag] = 1
ac dec 40 10 20g
set pa = $curplot
let vxa2 = v(c2f)
let ixa2 = vcm2#branch
let vxa1 = v(c1f)
let ixa1 = vcm1#branch
alter @vcm2[acmag] = 0
alter @vcm1[acmag] = 0
alter @icm2[acmag] = 1
alter @icm1[acmag] = 1
ac dec 40 10 20g
let t2 = -1/(1 - 1/(2*({$pa}.ixa2*v(c2f) - {$pa}.vxa2*vcm2#branch) + {$pa}.vxa2 + vcm2#branch))
let t1 = -1/(1 - 1/(2*({$pa}.ixa1*v(c1f) - {$pa}.vxa1*vcm1#branch) + {$pa}.vxa1 + vcm1#branch))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
wrdata loop_cm_phi2.txt t2db t2ph
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
wrdata loop_cm_phi1.txt t1db t1ph
meas ac ugf_cm_phi2_hz when t2db=0 fall=last
meas ac ph_cm2 find t2ph when t2db=0 fall=last
meas ac ugf_cm_phi1_hz when t1db=0 fall=last
meas ac ph_cm1 find t1ph when t1db=0 fall=last
let pm_cm_phi2_deg = 180 + ph_cm2
let pm_cm_phi1_deg = 180 + ph_cm1
echo pm_cm_phi2_deg = $&pm_cm_phi2_deg
echo pm_cm_phi1_deg = $&pm_cm_phi1_deg
let pm_cm_deg = min(pm_cm_phi2_deg, pm_cm_phi1_deg)
echo pm_cm_deg = $&pm_cm_deg
alter @icm2[acmag] = 0
alter @icm1[acmag] = 0

* booster_n differential loop, both phases at once, and the sensed-node pole
alter @vbn2p[acmag] = 1
alter @vbn2n[acmag] = 1
alter @vbn2n[acphase] = 180
alter @vbn1p[acmag] = 1
alter @vbn1n[acmag] = 1
alter @vbn1n[acphase] = 180
ac dec 40 10 20g
set pa = $curplot
let vxa2 = (v(b2np) - v(b2nn))/2
let ixa2 = (vbn2p#branch - vbn2n#branch)/2
let vxa1 = (v(b1np) - v(b1nn))/2
let ixa1 = (vbn1p#branch - vbn1n#branch)/2
let hs = (v(x2.sn_p) - v(x2.sn_n))/(v(g2np) - v(g2nn))
let hsdb = db(hs/hs[0])
meas ac pole_nsense_hz when hsdb=-3 fall=1
set pole_n = $&pole_nsense_hz
alter @vbn2p[acmag] = 0
alter @vbn2n[acmag] = 0
alter @ibn2p[acmag] = 1
alter @ibn2n[acmag] = 1
alter @ibn2n[acphase] = 180
alter @vbn1p[acmag] = 0
alter @vbn1n[acmag] = 0
alter @ibn1p[acmag] = 1
alter @ibn1n[acmag] = 1
alter @ibn1n[acphase] = 180
ac dec 40 10 20g
let vxb = (v(b2np) - v(b2nn))/2
let ixb = (vbn2p#branch - vbn2n#branch)/2
let t2 = -1/(1 - 1/(2*({$pa}.ixa2*vxb - {$pa}.vxa2*ixb) + {$pa}.vxa2 + ixb))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
wrdata loop_booster_n_phi2.txt t2db t2ph
meas ac ugf_booster_n_phi2_hz when t2db=0 fall=last
meas ac ph_ndm2 find t2ph when t2db=0 fall=last
let pm_booster_n_phi2_deg = 180 + ph_ndm2
echo pm_booster_n_phi2_deg = $&pm_booster_n_phi2_deg
let vxb = (v(b1np) - v(b1nn))/2
let ixb = (vbn1p#branch - vbn1n#branch)/2
let t1 = -1/(1 - 1/(2*({$pa}.ixa1*vxb - {$pa}.vxa1*ixb) + {$pa}.vxa1 + ixb))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
wrdata loop_booster_n_phi1.txt t1db t1ph
meas ac ugf_booster_n_phi1_hz when t1db=0 fall=last
meas ac ph_ndm1 find t1ph when t1db=0 fall=last
let pm_booster_n_phi1_deg = 180 + ph_ndm1
echo pm_booster_n_phi1_deg = $&pm_booster_n_phi1_deg
let pm_booster_n_deg = min(pm_booster_n_phi2_deg, pm_booster_n_phi1_deg)
echo pm_booster_n_deg = $&pm_booster_n_deg
echo ugf_booster_n_hz = $&ugf_booster_n_phi2_hz
let window_n_low = ugf_booster_n_phi2_hz/(2*$ugf_main)
let window_n_high = ugf_booster_n_phi2_hz/(0.4*$pole_n)
echo booster_n_over_2ugf_main = $&window_n_low
echo booster_n_over_04pole = $&window_n_high
alter @ibn2p[acmag] = 0
alter @ibn2n[acmag] = 0
alter @ibn1p[acmag] = 0
alter @ibn1n[acmag] = 0

* booster_n common-mode loop, both phases at once
alter @vbn2p[acmag] = 1
alter @vbn2n[acmag] = 1
alter @vbn2n[acphase] = 0
alter @vbn1p[acmag] = 1
alter @vbn1n[acmag] = 1
alter @vbn1n[acphase] = 0
ac dec 40 10 20g
set pa = $curplot
let vxa2 = (v(b2np) + v(b2nn))/2
let ixa2 = (vbn2p#branch + vbn2n#branch)/2
let vxa1 = (v(b1np) + v(b1nn))/2
let ixa1 = (vbn1p#branch + vbn1n#branch)/2
alter @vbn2p[acmag] = 0
alter @vbn2n[acmag] = 0
alter @ibn2p[acmag] = 1
alter @ibn2n[acmag] = 1
alter @ibn2n[acphase] = 0
alter @vbn1p[acmag] = 0
alter @vbn1n[acmag] = 0
alter @ibn1p[acmag] = 1
alter @ibn1n[acmag] = 1
alter @ibn1n[acphase] = 0
ac dec 40 10 20g
let vxb = (v(b2np) + v(b2nn))/2
let ixb = (vbn2p#branch + vbn2n#branch)/2
let t2 = -1/(1 - 1/(2*({$pa}.ixa2*vxb - {$pa}.vxa2*ixb) + {$pa}.vxa2 + ixb))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
wrdata loop_booster_n_cm_phi2.txt t2db t2ph
meas ac ugf_booster_n_cm_phi2_hz when t2db=0 fall=last
meas ac ph_ncm2 find t2ph when t2db=0 fall=last
let pm_booster_n_cm_phi2_deg = 180 + ph_ncm2
echo pm_booster_n_cm_phi2_deg = $&pm_booster_n_cm_phi2_deg
let vxb = (v(b1np) + v(b1nn))/2
let ixb = (vbn1p#branch + vbn1n#branch)/2
let t1 = -1/(1 - 1/(2*({$pa}.ixa1*vxb - {$pa}.vxa1*ixb) + {$pa}.vxa1 + ixb))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
wrdata loop_booster_n_cm_phi1.txt t1db t1ph
meas ac ugf_booster_n_cm_phi1_hz when t1db=0 fall=last
meas ac ph_ncm1 find t1ph when t1db=0 fall=last
let pm_booster_n_cm_phi1_deg = 180 + ph_ncm1
echo pm_booster_n_cm_phi1_deg = $&pm_booster_n_cm_phi1_deg
let pm_booster_n_cm_deg = min(pm_booster_n_cm_phi2_deg, pm_booster_n_cm_phi1_deg)
echo pm_booster_n_cm_deg = $&pm_booster_n_cm_deg
alter @ibn2p[acmag] = 0
alter @ibn2n[acmag] = 0
alter @ibn1p[acmag] = 0
alter @ibn1n[acmag] = 0

* booster_p differential loop, both phases at once, and the sensed-node pole
alter @vbp2p[acmag] = 1
alter @vbp2n[acmag] = 1
alter @vbp2n[acphase] = 180
alter @vbp1p[acmag] = 1
alter @vbp1n[acmag] = 1
alter @vbp1n[acphase] = 180
ac dec 40 10 20g
set pa = $curplot
let vxa2 = (v(b2pp) - v(b2pn))/2
let ixa2 = (vbp2p#branch - vbp2n#branch)/2
let vxa1 = (v(b1pp) - v(b1pn))/2
let ixa1 = (vbp1p#branch - vbp1n#branch)/2
let hs = (v(x2.sp_p) - v(x2.sp_n))/(v(g2pp) - v(g2pn))
let hsdb = db(hs/hs[0])
meas ac pole_psense_hz when hsdb=-3 fall=1
set pole_p = $&pole_psense_hz
alter @vbp2p[acmag] = 0
alter @vbp2n[acmag] = 0
alter @ibp2p[acmag] = 1
alter @ibp2n[acmag] = 1
alter @ibp2n[acphase] = 180
alter @vbp1p[acmag] = 0
alter @vbp1n[acmag] = 0
alter @ibp1p[acmag] = 1
alter @ibp1n[acmag] = 1
alter @ibp1n[acphase] = 180
ac dec 40 10 20g
let vxb = (v(b2pp) - v(b2pn))/2
let ixb = (vbp2p#branch - vbp2n#branch)/2
let t2 = -1/(1 - 1/(2*({$pa}.ixa2*vxb - {$pa}.vxa2*ixb) + {$pa}.vxa2 + ixb))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
wrdata loop_booster_p_phi2.txt t2db t2ph
meas ac ugf_booster_p_phi2_hz when t2db=0 fall=last
meas ac ph_pdm2 find t2ph when t2db=0 fall=last
let pm_booster_p_phi2_deg = 180 + ph_pdm2
echo pm_booster_p_phi2_deg = $&pm_booster_p_phi2_deg
let vxb = (v(b1pp) - v(b1pn))/2
let ixb = (vbp1p#branch - vbp1n#branch)/2
let t1 = -1/(1 - 1/(2*({$pa}.ixa1*vxb - {$pa}.vxa1*ixb) + {$pa}.vxa1 + ixb))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
wrdata loop_booster_p_phi1.txt t1db t1ph
meas ac ugf_booster_p_phi1_hz when t1db=0 fall=last
meas ac ph_pdm1 find t1ph when t1db=0 fall=last
let pm_booster_p_phi1_deg = 180 + ph_pdm1
echo pm_booster_p_phi1_deg = $&pm_booster_p_phi1_deg
let pm_booster_p_deg = min(pm_booster_p_phi2_deg, pm_booster_p_phi1_deg)
echo pm_booster_p_deg = $&pm_booster_p_deg
echo ugf_booster_p_hz = $&ugf_booster_p_phi2_hz
let window_p_low = ugf_booster_p_phi2_hz/(2*$ugf_main)
let window_p_high = ugf_booster_p_phi2_hz/(0.4*$pole_p)
echo booster_p_over_2ugf_main = $&window_p_low
echo booster_p_over_04pole = $&window_p_high
alter @ibp2p[acmag] = 0
alter @ibp2n[acmag] = 0
alter @ibp1p[acmag] = 0
alter @ibp1n[acmag] = 0

* booster_p common-mode loop, both phases at once
alter @vbp2p[acmag] = 1
alter @vbp2n[acmag] = 1
alter @vbp2n[acphase] = 0
alter @vbp1p[acmag] = 1
alter @vbp1n[acmag] = 1
alter @vbp1n[acphase] = 0
ac dec 40 10 20g
set pa = $curplot
let vxa2 = (v(b2pp) + v(b2pn))/2
let ixa2 = (vbp2p#branch + vbp2n#branch)/2
let vxa1 = (v(b1pp) + v(b1pn))/2
let ixa1 = (vbp1p#branch + vbp1n#branch)/2
alter @vbp2p[acmag] = 0
alter @vbp2n[acmag] = 0
alter @ibp2p[acmag] = 1
alter @ibp2n[acmag] = 1
alter @ibp2n[acphase] = 0
alter @vbp1p[acmag] = 0
alter @vbp1n[acmag] = 0
alter @ibp1p[acmag] = 1
alter @ibp1n[acmag] = 1
alter @ibp1n[acphase] = 0
ac dec 40 10 20g
let vxb = (v(b2pp) + v(b2pn))/2
let ixb = (vbp2p#branch + vbp2n#branch)/2
let t2 = -1/(1 - 1/(2*({$pa}.ixa2*vxb - {$pa}.vxa2*ixb) + {$pa}.vxa2 + ixb))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
wrdata loop_booster_p_cm_phi2.txt t2db t2ph
meas ac ugf_booster_p_cm_phi2_hz when t2db=0 fall=last
meas ac ph_pcm2 find t2ph when t2db=0 fall=last
let pm_booster_p_cm_phi2_deg = 180 + ph_pcm2
echo pm_booster_p_cm_phi2_deg = $&pm_booster_p_cm_phi2_deg
let vxb = (v(b1pp) + v(b1pn))/2
let ixb = (vbp1p#branch + vbp1n#branch)/2
let t1 = -1/(1 - 1/(2*({$pa}.ixa1*vxb - {$pa}.vxa1*ixb) + {$pa}.vxa1 + ixb))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
wrdata loop_booster_p_cm_phi1.txt t1db t1ph
meas ac ugf_booster_p_cm_phi1_hz when t1db=0 fall=last
meas ac ph_pcm1 find t1ph when t1db=0 fall=last
let pm_booster_p_cm_phi1_deg = 180 + ph_pcm1
echo pm_booster_p_cm_phi1_deg = $&pm_booster_p_cm_phi1_deg
let pm_booster_p_cm_deg = min(pm_booster_p_cm_phi2_deg, pm_booster_p_cm_phi1_deg)
echo pm_booster_p_cm_deg = $&pm_booster_p_cm_deg
alter @ibp2p[acmag] = 0
alter @ibp2n[acmag] = 0
alter @ibp1p[acmag] = 0
alter @ibp1n[acmag] = 0
rusage time
.endc
.end
