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

* the frozen phi2 leaves the top plates with no DC path
rtopp xb.sump xb.vicm 1e12
rtopn xb.sumn xb.vicm 1e12

* a frozen switched-capacitor CMFB holds no DC level, so each control node is set through
* 1 Gohm by a slow loop on the output common mode, which is out of the way above 10 kHz
rha xa.xamp.vctrl ha 1e9
bha ha 0 v = v(hba) + v(ks)*((v(outap)+v(outan))/2 - v(hta))
vhba hba 0 dc 0.7
vhta hta 0 dc {vdd/2}
rhb xb.xamp.vctrl hb 1e9
bhb hb 0 v = v(hbb) + v(ks)*((v(outbp)+v(outbn))/2 - v(htb))
vhbb hbb 0 dc 0.7
vhtb htb 0 dc {vdd/2}
vks ks 0 dc 1

* differential probes across the sampled capacitors
eap ap 0 xa.bsp xa.sump 1
ean an 0 xa.bsn xa.sumn 1
ebp bp 0 xloadb.bp xloadb.tp 1
ebn bn 0 xloadb.bn xloadb.tn 1

.control
set num_threads=1
op
print v(outap) v(outan) v(outbp) v(outbn)

* sampled kT/C at the input
noise v(ap,an) vinp dec 20 1k 100g
setplot noise2
let sampled = onoise_total

* amplification and the next stage's sampling, referred to the input by the stage gain of 2
noise v(bp,bn) vinp dec 20 1k 100g
setplot noise4
let amplified = onoise_total/2
let sampled = noise2.sampled

let input_uv = sqrt(sampled^2 + amplified^2)*1e6
let sampled_uv = sampled*1e6
let amplified_uv = amplified*1e6
print sampled_uv amplified_uv input_uv
rusage time
.endc
.end
