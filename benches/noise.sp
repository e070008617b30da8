Pulsett stage: input-referred noise estimate from .noise of the sampling and amplification phases
.include ../spice/pulsett.spice
.include load.spice
.param vdd=1.8
.param vref=0.6

* ngspice has no periodic noise analysis, so each phase is frozen with its switches held, and
* the noise sampled at the end of it is the integral of the .noise output spectrum
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
iibiasa vdd ibiasa 10u
iibiasb vdd ibiasb 10u
vvicmnext vicmnext 0 0.3
vprep prep 0 {vdd/2}
vpren pren 0 {vdd/2}

* sampling phase: input through 200 ohm per side, phi1 and phi1d held high
vinp srcp 0 dc {vdd/2} ac 1
vinn srcn 0 dc {vdd/2}
rsrcp srcp ina 200
rsrcn srcn inb 200
xa vdd 0 ibiasa vcm vrefp vrefn ina inb outap outan vdd 0 vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd mdac

* amplification phase at D = 0: phi2, phi2d and the vcm reference held high, into the next
* stage in its sampling phase
vinb srcb 0 dc {vdd/2}
rsrcbp srcb inbp 200
rsrcbn srcb inbn 200
xb vdd 0 ibiasb vcm vrefp vrefn inbp inbn outbp outbn 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd vdd 0 0 vdd mdac
xloadb vdd 0 outbp outbn vdd 0 vicmnext prep pren next_stage

* frozen nodes are held at their DC level through 1 GH, which is noiseless and open above
* 100 Hz; 1 Tohm alone let about 0.5 pA of leakage pull the top plates to 0.17 V at 85 C
ltopp xb.sump xb.vicm 1e9
ltopn xb.sumn xb.vicm 1e9

* the switched-capacitor cmfb settles where vctrl - vbp equals the output common mode less vcm
lctrla xa.xamp.vctrl hca 1e9
bctrla hca 0 v = v(xa.xamp.xopen.vbp) + (v(outap)+v(outan))/2 - v(vcm)
lctrlb xb.xamp.vctrl hcb 1e9
bctrlb hcb 0 v = v(xb.xamp.xopen.vbp) + (v(outbp)+v(outbn))/2 - v(vcm)

* charge probes: the charge on each top-plate node over its own stage's Cs + Cf, which is the
* input-referred voltage that the next phase transfers; gains are set from the ac runs below
eqa1 qa1 0 xa.sump xa.sumn 1
eqa2 qa2 qa1 xa.xnet.bsp xa.xnet.bsn -0.5
eqa qa qa2 xa.xnet.bfp xa.xnet.bfn -0.5
eqb1 qb1 0 xloadb.tp xloadb.tn 1
eqb qb qb1 xloadb.bp xloadb.bn -1

* differential test currents into the top plates, for their total capacitance
itesta xa.sumn xa.sump dc 0 ac 0
itestb xloadb.tn xloadb.tp dc 0 ac 0

* Cs and Cf of the positive half from two loose copies of the array, each with one bottom plate
* driven and its summing node held; the drawn array's own units are renumbered by extraction
xprobes tops holds drives holds holds holds 0 cap_array
vtops tops 0 dc 0 ac 0
vholds holds 0 dc 0 ac 0
vdrives drives 0 dc 0 ac 1
xprobef topf holdf holdf drivef holdf holdf 0 cap_array
vtopf topf 0 dc 0 ac 0
vholdf holdf 0 dc 0 ac 0
vdrivef drivef 0 dc 0 ac 1

.control
set num_threads=1
op

* levels that the estimate relies on
let vicm = v(xb.vicm)
let sum_mv = 1e3*max(abs(v(xb.sump)-vicm), abs(v(xb.sumn)-vicm))
let pair_vds = min(v(xb.xamp.xopen.xcore.tail)-v(xb.xamp.xopen.sn_n), v(xb.xamp.xopen.xcore.tail)-v(xb.xamp.xopen.sn_p))
let vocm_a_mv = 1e3*((v(outap)+v(outan))/2 - v(vcm))
let vocm_b_mv = 1e3*((v(outbp)+v(outbn))/2 - v(vcm))
print vicm v(xb.sump) v(xb.sumn) sum_mv pair_vds vocm_a_mv vocm_b_mv
set level_faults = 0
if sum_mv gt 20
  set level_faults = 1
end
if pair_vds lt 0.35
  set level_faults = 1
end
if abs(vocm_a_mv) gt 50
  set level_faults = 1
end
if abs(vocm_b_mv) gt 50
  set level_faults = 1
end

* probe gains from the capacitors and the total top-plate capacitance at 1 MHz
alter @vinp[acmag] = 0
alter @itesta[acmag] = 1
alter @itestb[acmag] = 1
ac lin 1 1meg 1meg
let cs = imag(i(vtops))/(2*pi*1e6)
let cf = imag(i(vtopf))/(2*pi*1e6)
let cnext = @c.xloadb.xcp1.c1[capacitance] + @c.xloadb.xcp2.c1[capacitance] + @c.xloadb.xcp3.c1[capacitance] + @c.xloadb.xcp4.c1[capacitance]
let ctop_a = imag(2/v(xa.sump,xa.sumn))/(2*pi*1e6)
let ctop_b = imag(2/v(xloadb.tp,xloadb.tn))/(2*pi*1e6)
let ctop_a_ff = ctop_a*1e15
let ctop_b_ff = ctop_b*1e15
let cs_cf_ff = (cs+cf)*1e15
let cnext_ff = cnext*1e15
print ctop_a_ff cs_cf_ff ctop_b_ff cnext_ff
let gain_a = ctop_a/(cs+cf)
let gain_as = -cs/(cs+cf)
let gain_af = -cf/(cs+cf)
let gain_b = ctop_b/cnext
alter @eqa1[gain] = $&gain_a
alter @eqa2[gain] = $&gain_as
alter @eqa[gain] = $&gain_af
alter @eqb1[gain] = $&gain_b
alter @itesta[acmag] = 0
alter @itestb[acmag] = 0
alter @vinp[acmag] = 1

* sampled charge at the input
noise v(qa) vinp dec 20 1k 100g
setplot noise2
let sampled = onoise_total

* amplification and the next stage's own sampling, by the charge on the next stage's top
* plates, referred to the input by the stage gain of 2
noise v(qb) vinp dec 20 1k 100g
setplot noise4
let amplified = onoise_total/2
let sampled = noise2.sampled

let sampled_uv = sampled*1e6
let amplified_uv = amplified*1e6
print sampled_uv amplified_uv
if $level_faults eq 0
  let input_uv = sqrt(sampled^2 + amplified^2)*1e6
  print input_uv
else
  echo "operating point off: no estimate"
end
rusage time
.endc
.end
