Pulsett sw_top alone: largest on-resistance over the top-plate range 0.2 to 0.4 V
.param vdd=1.8

vsup vdd 0 {vdd}
ven en 0 {vdd}

* the gate is closed and carries 1 mV from its own source
vy y 0 0.3
vtest a y 1m
xdut a y en 0 sw_top

.control
set num_threads=1
dc vy 0.2 0.4 0.01
let r_top = 1m/abs(i(vtest))
let ron_top_ohm = vecmax(r_top)

* levels that the figure relies on
let gate_v = v(en)[0] - v(vdd)[0]
let drop_mv = 1000*(v(a)[0] - v(y)[0])
let low_v = v(y)[0]
let high_v = v(y)[length(v(y)) - 1]
echo gate_minus_vdd_v = $&gate_v
echo drop_mv = $&drop_mv
echo range_v = $&low_v $&high_v
let ok = (abs(gate_v) lt 1e-6) * (abs(drop_mv - 1) lt 1e-6) * (abs(low_v - 0.2) lt 1e-6) * (abs(high_v - 0.4) lt 1e-6)
if ok = 0
  echo levels off
  quit 1
end
print ron_top_ohm
rusage time
.endc
.end
