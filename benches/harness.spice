* source, load and logic-output loads around the stage
* the deck supplies vdd, vcm, vind (differential input), vpre (the next stage's previous residue),
* phi1, phi2 and its own instance of the stage, wired to inp, inn, outp, outn, d1 and d0

bsrcp srcp 0 v=v(vcm)+v(vind)/2
bsrcn srcn 0 v=v(vcm)-v(vind)/2
rsrcp srcp inp 200
rsrcn srcn inn 200

bprep prep 0 v=v(vcm)+v(vpre)/2
bpren pren 0 v=v(vcm)-v(vpre)/2
vvicmnext vicmnext 0 0.3
xload vdd 0 outp outn phi2 phi1 vicmnext prep pren next_stage

cd1 d1 0 5f
cd0 d0 0 5f
