Pulsett feedback factor of the amplification phase at D = 0 and the amplifier's input capacitance in it
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include load.spice
.param vdd=1.8
.param vref=0.6

vsup vdd 0 {vdd}
vcmref vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
ib vdd ibias 10u
vsrc src 0 {vdd/2}
vvicmnext vicmnext 0 0.3
vprep prep 0 {vdd/2}
vpren pren 0 {vdd/2}

* outputs driven; the amplifier's inputs hang on the summing nodes through sensing sources
xamp vdd 0 ibias vcm ampp ampn outp outn vicm 0 vdd vdd 0 amplifier
vsensep sump ampp dc 0 ac 0
vsensen sumn ampn dc 0 ac 0
voutp outp 0 dc {vdd/2} ac 0.5
voutn outn 0 dc {vdd/2} ac 0.5 180
rsrcp src inp 200
rsrcn src inn 200
xnet vdd 0 vcm vrefp vrefn vicm inp inn sumn sump outp outn 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd vdd 0 0 vdd mdac_network
xload vdd 0 outp outn vdd 0 vicmnext prep pren next_stage

* differential charge into the summing nodes, for their total capacitance with the outputs held
iinjp 0 sump dc 0 ac 0
iinjn 0 sumn dc 0 ac 0

* the frozen top plates hold their level through 1 Gohm, open at 1 MHz
rtopp sump vicm 1e9
rtopn sumn vicm 1e9

.control
set num_threads=1
op
let top_mv = 1e3*abs(v(sump)-v(vicm))
let top_mv_n = 1e3*abs(v(sumn)-v(vicm))
echo top_mv = $&top_mv
echo top_mv_n = $&top_mv_n
if top_mv gt 5
  echo error: the summing nodes stand off vicm
  quit 1
end
if top_mv_n gt 5
  echo error: the summing nodes stand off vicm
  quit 1
end

ac lin 1 1meg 1meg
let beta = mag(v(sump)-v(sumn))
echo beta = $&beta

* outputs held, summing nodes driven: each side's total and the amplifier's share
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @iinjp[acmag] = 1u
alter @iinjn[acmag] = -1u
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let swing = v(sump) - v(sumn)
let total_ff = 1e15*imag(2e-6/swing)/omega
let cin_ff = 1e15*imag((i(vsensep) - i(vsensen))/swing)/omega
echo sum_total_ff = $&total_ff
echo cin_ff = $&cin_ff
.endc
.end
