Pulsett amplifier open-loop differential DC gain in the flip-around loop, through the MDAC's switches
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include load.spice
.param vdd=1.8
.param vref=0.6

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u
vsrc src 0 {vdd/2}
vvicmnext vicmnext 0 0.3
vprep prep 0 {vdd/2}
vpren pren 0 {vdd/2}

* the reference pair carries the differential drive, so D = +1 selects it
vvrefp vrefp 0 dc {vdd/2+vref/2} ac 0.5
vvrefn vrefn 0 dc {vdd/2-vref/2} ac -0.5

* held in the amplification phase, cmfb clocks running
vp1 p1 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vp1b p1b 0 pulse({vdd} 0 50n 0.2n 0.2n 46.8n 100n)
vp2 p2 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vp2b p2b 0 pulse(0 {vdd} 47n 0.2n 0.2n 52.6n 100n)

xdut vdd 0 ibias vcm inp inn outp outn vicm p1 p1b p2 p2b amplifier
rsp src sp 200
rsn src sn 200
xnet vdd 0 vcm vrefp vrefn vicm sp sn inn inp outp outn 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd mdac_network
xload vdd 0 outp outn vdd 0 vicmnext prep pren next_stage

* The frozen phase leaves the top plates with no DC path. 1 Gohm to vicm holds them within a
* millivolt against junction leakage at 85 C, where 1 Tohm let them drift by half a volt.
rip inp vicm 1e9
rin inn vicm 1e9

* The cmfb control node is held at the value the transient settles at, trimmed by the output
* common mode, because its gain to the outputs is near 60 dB and the transient value alone
* puts the op point at a rail. The inductor is a short at DC. It is 1 MH in the transient, where
* it passes under a picoampere, and 1e15 H from the operating point on, which is open at the
* 10 Hz where the gain is read, so there only the cmfb's own capacitors close the loop.
lh xdut.vctrl h 1e6
bh h 0 v = v(hb) + v(ks)*((v(outp)+v(outn))/2 - v(ht))
vhb hb 0 dc 0.7
vht ht 0 dc {vdd/2}
vks ks 0 dc 0

.control
set num_threads=1
save v(vdd) v(xdut.vctrl) v(outp) v(outn) v(inp) v(inn) v(vicm)
tran 0.1n 2u
meas tran hold find v(xdut.vctrl) at=1945n
let ocmt = (v(outp)+v(outn))/2
meas tran ocm find ocmt at=1945n
alter vhb dc = $&hold
alter vht dc = $&ocm
alter vks dc = 1
alter lh = 1e15
op

* levels that the gain rests on: output common mode at half the supply, top plates at vicm
let ocm_mv = 1e3*((v(outp)+v(outn))/2 - v(vdd)/2)
let top_mv = 1e3*((v(inp)+v(inn))/2 - v(vicm))
echo levels: vicm $&v(vicm) V / output cm $&ocm_mv mV / top plates $&top_mv mV / vctrl $&v(xdut.vctrl) V
let off = (abs(ocm_mv) gt 50) + (abs(top_mv) gt 5)
if off gt 0
  echo error: the operating point is off its levels, so no gain is printed
  quit 1
end

ac dec 10 10 1k
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(mag(gain[0]))
echo gain_db = $&gain_db
rusage time
.endc
.end
