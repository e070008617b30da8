Pulsett stage: full-scale residue steps with the amplification phase stretched to 300 ns
.include ../spice/pulsett.spice
.include load.spice
.include harness.spice
.param vdd=1.8
.param vref=0.6

vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvrefp vrefp 0 {vdd/2+vref/2}
vvrefn vrefn 0 {vdd/2-vref/2}
iibias vdd ibias 10u
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* six ordinary conversions, then +0.59 V and -0.59 V each with phi2 high for 300 ns
vphi1 phi1 0 pwl(0 0 1n {vdd} 47n {vdd} 48n 0 100n 0 101n {vdd} 147n {vdd} 148n 0
+ 200n 0 201n {vdd} 247n {vdd} 248n 0 300n 0 301n {vdd} 347n {vdd} 348n 0
+ 400n 0 401n {vdd} 447n {vdd} 448n 0 500n 0 501n {vdd} 547n {vdd} 548n 0
+ 600n 0 601n {vdd} 647n {vdd} 648n 0 953n 0 954n {vdd} 1000n {vdd} 1001n 0)
vphi2 phi2 0 pwl(0 0 50n 0 51n {vdd} 97n {vdd} 98n 0 150n 0 151n {vdd} 197n {vdd} 198n 0
+ 250n 0 251n {vdd} 297n {vdd} 298n 0 350n 0 351n {vdd} 397n {vdd} 398n 0
+ 450n 0 451n {vdd} 497n {vdd} 498n 0 550n 0 551n {vdd} 597n {vdd} 598n 0
+ 650n 0 651n {vdd} 950n {vdd} 951n 0 1003n 0 1004n {vdd} 1303n {vdd} 1304n 0)
vind vind 0 pwl(0 0.3 98.5n 0.3 99.5n -0.3 198.5n -0.3 199.5n 0.3 298.5n 0.3 299.5n -0.3
+ 398.5n -0.3 399.5n 0.3 498.5n 0.3 499.5n -0.3
+ 598.5n -0.3 599.5n 0.59 951.5n 0.59 952.5n -0.59)
vpre vpre 0 pwl(0 0.6 99.2n 0.6 99.7n -0.6 199.2n -0.6 199.7n 0.6 299.2n 0.6 299.7n -0.6
+ 399.2n -0.6 399.7n 0.6 499.2n 0.6 499.7n -0.6 599.2n -0.6 599.7n -0.6 951.2n -0.6 951.7n 0.6)

xdut vdd 0 inp inn vrefp vrefn vcm ibias phi1 phi2 rst_n outp outn d1 d0 pulsett

.control
set num_threads=1
save v(outp) v(outn) v(phi2) v(vdd)
tran 0.05n 1306n
meas tran supply find v(vdd) at=10e-9
let half = supply/2

* each step runs from the phi2 rise to 1 ns before its fall
meas tran step1_start when v(phi2)=$&half rise=7
meas tran step1_fall when v(phi2)=$&half fall=7
meas tran step2_start when v(phi2)=$&half rise=8
meas tran step2_fall when v(phi2)=$&half fall=8
let step1_end = step1_fall-1e-9
let step2_end = step2_fall-1e-9
print step1_end step2_end
let dout = v(outp)-v(outn)
wrdata settle.txt dout
rusage time
.endc
.end
