Pulsett sw_ref alone: largest on-resistance of the reference switch over 0.51 V to vdd/2 + 0.3 V
.param vdd=1.8

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* the gate is closed and carries 1 mV from its own source
vx x 0 0.81
vtest a x 1m
xdut a x en enb vdd 0 sw_ref

.control
set num_threads=1
op
let high = v(vdd)/2 + 0.3
set high = "$&high"

* the sweep spans 0.51 V and the corner's own vcm +/- 0.3 V
dc vx 0.51 $high 0.01
let r = 1m/abs(i(vtest))
let ron_ref_ohm = vecmax(r)

* levels that the figure relies on
let en_minus_vdd_v = v(en)[0] - v(vdd)[0]
let enb_v = v(enb)[0]
let drop_mv = 1000*(v(a)[0] - v(x)[0])
let low_v = v(x)[0]
let high_v = v(x)[length(v(x)) - 1]
echo en_minus_vdd_v = $&en_minus_vdd_v
echo enb_v = $&enb_v
echo drop_mv = $&drop_mv
echo range_v = $&low_v $&high_v
let ok = (abs(en_minus_vdd_v) lt 1e-6) * (abs(enb_v) lt 1e-6) * (abs(drop_mv - 1) lt 1e-6)
let ok = ok * (abs(low_v - 0.51) lt 1e-6) * (abs(high_v - $high) lt 6e-3)
if ok = 0
  echo levels off
  quit 1
end
print ron_ref_ohm
rusage time
.endc
.end
