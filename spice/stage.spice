* stage: mdac, sub-ADC comparators, decision logic and clock generation

.subckt stage vdd vss inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 thp thn
xclock vdd vss phi1 phi2 selp sel0 selm p1 p1b p1d p1db p2 p2b p2d p2db cmpclk
+ refp refpb ref0 ref0b refm refmb clock_gen
xmdac vdd vss ibias vcm vrefp vrefn inp inn outp outn p1 p1b p1d p1db p2 p2b p2d p2db
+ refp refpb ref0 ref0b refm refmb mdac

* the low comparator sees the thresholds crossed, so it trips at -Vref/4
xcmphigh vdd vss inp inn thp thn cmpclk high highb comparator
xcmplow vdd vss inp inn thn thp cmpclk low lowb comparator
xlogic vdd vss high low p2 rst_n selp sel0 selm d1 d0 decision

* estimated wire loads
cwhigh high 0 5f
cwlow low 0 5f
cwselp selp 0 5f
cwsel0 sel0 0 5f
cwselm selm 0 5f
cwcmpclk cmpclk 0 10f
.ends stage
