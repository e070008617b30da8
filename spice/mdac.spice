* mdac: flip-around 1.5-bit multiplying DAC with bottom-plate sampling

.subckt mdac vdd vss ibias vcm vrefp vrefn inp inn outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db refp refpb ref0 ref0b refm refmb

* the summing node of the positive half drives the inverting input, so the loop is negative
xamp vdd vss ibias vcm sumn sump outp outn vicm p1 p1b p2 p2b amplifier
xnet vdd vss vcm vrefp vrefn vicm inp inn sump sumn outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db refp refpb ref0 ref0b refm refmb mdac_network
.ends mdac

* capacitors and switches around the amplifier, apart so that the loop benches can close
* the amplifier's loops through them
.subckt mdac_network vdd vss vcm vrefp vrefn vicm inp inn sump sumn outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db refp refpb ref0 ref0b refm refmb

* Cs and Cf of both halves, 4 x 100 fF units each, with their dummies and shield on vss
xcaps sump sumn bsp bfp bsn bfn vss cap_array

* sampling in phi1
* the input switches' p wells sit at vrefp, the top of the signal range, so the p halves see less
* body effect and conduct from lower levels; no p+ junction is forward biased within the range
xsinsp inp bsp p1d p1db vrefp vss sw_in
xsinfp inp bfp p1d p1db vrefp vss sw_in
xsinsn inn bsn p1d p1db vrefp vss sw_in
xsinfn inn bfn p1d p1db vrefp vss sw_in
xstopp sump vicm p1 vss sw_top
xstopn sumn vicm p1 vss sw_top
* the outputs stay shorted until Cf closes the loop, or the open-loop amplifier rails in the gap
xshort outp outn p2db p2d vdd vss sw_out

* amplification in phi2
xsfbp bfp outp p2d p2db vdd vss sw_fb
xsfbn bfn outn p2d p2db vdd vss sw_fb
xsrefpp bsp vrefp refp refpb vdd vss sw_ref
xsrefzp bsp vcm ref0 ref0b vdd vss sw_ref
xsrefmp bsp vrefn refm refmb vdd vss sw_ref
xsrefpn bsn vrefn refp refpb vdd vss sw_ref
xsrefzn bsn vcm ref0 ref0b vdd vss sw_ref
xsrefmn bsn vrefp refm refmb vdd vss sw_ref

* estimated wire loads
cwsump sump 0 8f
cwsumn sumn 0 8f
cwbsp bsp 0 6f
cwbsn bsn 0 6f
cwbfp bfp 0 6f
cwbfn bfn 0 6f
cwoutp outp 0 15f
cwoutn outn 0 15f
cwvicm vicm 0 10f
.ends mdac_network
