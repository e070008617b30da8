Pulsett amplifier open-loop differential DC gain in the flip-around loop
.include ../spice/amplifier.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
ib vdd ibias 10u

* held in the amplification phase, cmfb clocks running
vp1 p1 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
vp1b p1b 0 pulse({vdd} 0 50n 0.2n 0.2n 46.8n 100n)
vp2 p2 0 pulse({vdd} 0 47n 0.2n 0.2n 52.6n 100n)
vp2b p2b 0 pulse(0 {vdd} 47n 0.2n 0.2n 52.6n 100n)

xdut vdd 0 ibias vcm inp inn outp outn vicm p1 p1b p2 p2b amplifier

* flip-around network and next-stage load, differential drive on the Cs bottom plates
vdp bp vcm dc 0 ac 0.5
vdn bn vcm dc 0 ac -0.5
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xcsp inp bp sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xcsn inn bn sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xclp outp vcm sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
xcln outn vcm sky130_fd_pr__cap_mim_m3_1 W=13.8 L=13.8 MF=1
cwp outp 0 50f
cwn outn 0 50f

* top plates follow vicm through 1 kohm in the transient, float on 1 Tohm for ac
rip inp vicm 1k
rin inn vicm 1k

* The cmfb control node is held through 1 Gohm at the value the transient settles at,
* trimmed by the output common mode, because its gain to the outputs is near 60 dB and
* the transient value alone puts the op point at a rail.
rh xdut.vctrl h 1e9
bh h 0 v = v(hb) + v(ks)*((v(outp)+v(outn))/2 - v(ht))
vhb hb 0 dc 0.7
vht ht 0 dc {vdd/2}
vks ks 0 dc 0

.control
set num_threads=1
save v(xdut.vctrl) v(outp) v(outn) v(inp) v(inn)
tran 0.1n 2u
meas tran hold find v(xdut.vctrl) at=1945n
meas tran ocm find v(outp) at=1945n
alter vhb dc = $&hold
alter vht dc = $&ocm
alter vks dc = 1
alter rip = 1e12
alter rin = 1e12
op
echo ocm_v = $&v(outp)

ac dec 10 10 1k
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(mag(gain[0]))
echo gain_db = $&gain_db
rusage time
.endc
.end
