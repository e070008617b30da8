switch on-resistance over the signal range
.param vdd=1.8

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* every gate is closed and carries 1 mV from its own source
vx x 0 0.81
vtin ain x 1m
vtref aref x 1m
vtfb afb x 1m
vtout aout x 1m
* the input switch's well sits at vrefp in the mdac
vwell well 0 {vdd/2+0.3}
xin ain x en enb well 0 sw_in
xref aref x en enb vdd 0 sw_ref
xfb afb x en enb vdd 0 sw_fb
xout aout x en enb vdd 0 sw_out

vy y 0 0.3
vttop atop y 1m
xtop atop y en 0 sw_top

.control
set num_threads=1
op
let supply = v(vdd)
let high = supply/2 + 0.3

* the sweep spans 0.51 V and the corner's own vcm +/- 0.3 V
dc vx 0.51 $&high 0.01
let r_in = 1m/abs(i(vtin))
let r_ref = 1m/abs(i(vtref))
let r_fb = 1m/abs(i(vtfb))
let r_out = 1m/abs(i(vtout))
let ron_in_ohm = vecmax(r_in)
let ron_ref_ohm = vecmax(r_ref)
let ron_fb_ohm = vecmax(r_fb)
let ron_out_ohm = vecmax(r_out)
print ron_in_ohm ron_ref_ohm ron_fb_ohm ron_out_ohm

dc vy 0.2 0.4 0.01
let r_top = 1m/abs(i(vttop))
let ron_top_ohm = vecmax(r_top)
print ron_top_ohm
rusage time
.endc
.end
