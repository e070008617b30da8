decision logic on the kit cells, transient at typical

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/decision.spice

.param supply = 1.8
.temp 27

vdd vdd 0 {supply}
vss vss 0 0

* 1 ns edges, phi2 rising at 50 ns + k 100 ns, h and l 2.5 ns ahead of it
vphi2 phi2 0 pwl(0 0 49.5n 0 50.5n {supply} 96.5n {supply} 97.5n 0
+ 149.5n 0 150.5n {supply} 196.5n {supply} 197.5n 0 249.5n 0 250.5n {supply} 296.5n {supply} 297.5n 0
+ 349.5n 0 350.5n {supply} 396.5n {supply} 397.5n 0 449.5n 0 450.5n {supply} 496.5n {supply} 497.5n 0
+ 549.5n 0 550.5n {supply} 596.5n {supply} 597.5n 0)
vrst rst_n 0 pwl(0 0 19.5n 0 20.5n {supply} 459.5n {supply} 460.5n 0 469.5n 0 470.5n {supply})
vh h 0 pwl(0 0 47n 0 48n {supply} 147n {supply} 148n 0 347n 0 348n {supply} 547n {supply} 548n 0)
vl l 0 pwl(0 0 47n 0 48n {supply} 247n {supply} 248n 0 447n 0 448n {supply} 547n {supply} 548n 0)

xdut vdd vss h l phi2 rst_n selp sel0 selm d1 d0 decision

* wire and gate loads of clock_gen and the output pins
cselp selp 0 5f
csel0 sel0 0 5f
cselm selm 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

.control
set num_threads=1
save vdd h l phi2 rst_n selp sel0 selm d1 d0
tran 10p 600n

* measures run on a 10 ps grid, so checks can index it
linearize vdd selp sel0 selm d1 d0
let level = v(vdd)[0]
let checks = 0
let failures = 0

* levels, one row a check time: selp sel0 selm d1 d0
compose at values 10n 30n 49n 90n 145n 149n 190n 249n 290n 349n 390n 449n 455n 465n 475n 549n 590n
compose want_selp values 0 0 1 1 1 0 0 0 0 0 0 1 1 0 1 0 0
compose want_sel0 values 1 0 0 0 0 1 1 0 0 1 1 0 0 1 0 0 0
compose want_selm values 0 1 0 0 0 0 0 1 1 0 0 0 0 0 0 1 1
compose want_d1 values 0 0 0 1 1 1 0 0 0 0 0 0 1 0 0 0 0
compose want_d0 values 1 1 1 0 0 0 1 1 0 0 1 1 0 1 1 1 0

let k = 0
while k lt length(at)
  let i = floor(at[k]/10p + 0.5)
  let miss = (abs(v(selp)[i] - level*want_selp[k]) gt 0.1*level)
  let miss = miss + (abs(v(sel0)[i] - level*want_sel0[k]) gt 0.1*level)
  let miss = miss + (abs(v(selm)[i] - level*want_selm[k]) gt 0.1*level)
  let miss = miss + (abs(v(d1)[i] - level*want_d1[k]) gt 0.1*level)
  let miss = miss + (abs(v(d0)[i] - level*want_d0[k]) gt 0.1*level)
  let checks = checks + 5
  let failures = failures + miss
  let k = k + 1
end

* h, l to select, 50 % to 50 %
let half = level/2
let sel = vector(12)*0 - 1
meas tran t0 trig at=47.5n targ v(selp) val=half td=47n rise=1
let sel[0] = t0
meas tran t1 trig at=47.5n targ v(selm) val=half td=47n fall=1
let sel[1] = t1
meas tran t2 trig at=147.5n targ v(selp) val=half td=147n fall=1
let sel[2] = t2
meas tran t3 trig at=147.5n targ v(sel0) val=half td=147n rise=1
let sel[3] = t3
meas tran t4 trig at=247.5n targ v(sel0) val=half td=247n fall=1
let sel[4] = t4
meas tran t5 trig at=247.5n targ v(selm) val=half td=247n rise=1
let sel[5] = t5
meas tran t6 trig at=347.5n targ v(selm) val=half td=347n fall=1
let sel[6] = t6
meas tran t7 trig at=347.5n targ v(sel0) val=half td=347n rise=1
let sel[7] = t7
meas tran t8 trig at=447.5n targ v(sel0) val=half td=447n fall=1
let sel[8] = t8
meas tran t9 trig at=447.5n targ v(selp) val=half td=447n rise=1
let sel[9] = t9
meas tran t10 trig at=547.5n targ v(selp) val=half td=547n fall=1
let sel[10] = t10
meas tran t11 trig at=547.5n targ v(selm) val=half td=547n rise=1
let sel[11] = t11

* phi2 to d1, d0
let clk = vector(9)*0 - 1
meas tran c0 trig at=50n targ v(d1) val=half td=49.5n rise=1
let clk[0] = c0
meas tran c1 trig at=50n targ v(d0) val=half td=49.5n fall=1
let clk[1] = c1
meas tran c2 trig at=150n targ v(d1) val=half td=149.5n fall=1
let clk[2] = c2
meas tran c3 trig at=150n targ v(d0) val=half td=149.5n rise=1
let clk[3] = c3
meas tran c4 trig at=250n targ v(d0) val=half td=249.5n fall=1
let clk[4] = c4
meas tran c5 trig at=350n targ v(d0) val=half td=349.5n rise=1
let clk[5] = c5
meas tran c6 trig at=450n targ v(d1) val=half td=449.5n rise=1
let clk[6] = c6
meas tran c7 trig at=450n targ v(d0) val=half td=449.5n fall=1
let clk[7] = c7
meas tran c8 trig at=550n targ v(d0) val=half td=549.5n fall=1
let clk[8] = c8

* rst_n to d1, d0 and the select
let rst = vector(3)*0 - 1
meas tran r0 trig at=460n targ v(d1) val=half td=459.5n fall=1
let rst[0] = r0
meas tran r1 trig at=460n targ v(d0) val=half td=459.5n rise=1
let rst[1] = r1
meas tran r2 trig at=460n targ v(sel0) val=half td=459.5n rise=1
let rst[2] = r2

* a delay that was not found stays at -1 s. The threshold sits well below zero
* because a fast gate can cross its 50 % point a little before its input does.
let missing = length(sel)*mean(sel lt -0.5) + length(clk)*mean(clk lt -0.5) + length(rst)*mean(rst lt -0.5)
let failures = failures + missing
let checks = checks + length(sel) + length(clk) + length(rst)

let sel_max_ps = maximum(sel)/1p
let sel_min_ps = minimum(sel)/1p
let clk_max_ps = maximum(clk)/1p
let clk_min_ps = minimum(clk)/1p
let rst_max_ps = maximum(rst)/1p
echo "select_delay_max_ps = $&sel_max_ps"
echo "select_delay_min_ps = $&sel_min_ps"
echo "clk_to_d_max_ps = $&clk_max_ps"
echo "clk_to_d_min_ps = $&clk_min_ps"
echo "reset_delay_max_ps = $&rst_max_ps"
echo "checks = $&checks"
echo "failures = $&failures"

if checks ne 109
  echo "error: expected 109 checks"
  quit 1
end
if failures gt 0
  quit 1
end
quit 0
.endc

.end
