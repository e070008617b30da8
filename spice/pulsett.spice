* pulsett: the stage with its threshold ladder

.include amplifier.spice
.include mdac.spice
.include stage.spice
.include ../build/logic/decision.spice

.subckt pulsett vdd vss inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0
xstage vdd vss inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 thp thn stage
xladder vrefp vrefn thp thn vss ladder
cwthp thp 0 5f
cwthn thn 0 5f
.ends pulsett
