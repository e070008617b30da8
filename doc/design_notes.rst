Design notes
============

Each failure met while designing Pulsett, with its cause and the fix. Runs named here are
schematic simulations unless a note says otherwise.

Stage timing
------------

Held residue moved when phi2 fell
   With the prototype amplifier at typical the output settled to 0.5798 V for a +0.59 V
   input, yet the next stage held 0.5912 V, a 0.9 %FS error (stage bench, schematic). This
   stage's Cf switch opened on p2d at the same instant as the next stage's bottom-plate
   switches, which are driven by the same clock_gen delay on swapped phases. Released open
   loop, the output ran 0.25 V away and pushed charge through the top-plate parasitics of the
   next stage's capacitors. clock_gen now delays p2d by six inverter stages against two for
   p1d, so this stage releases its output only after the next stage's bottom plates are open.

Held residue read after the next stage's bottom plates started to open
   Read 1.5 ns after phi2 fell, the voltage across the next stage's capacitors still carried
   about 7 mV of the charge that its own 36/132 um bottom-plate switches inject as they open,
   with both plates floating. Read as the p gate of those switches passed 10% of the supply,
   it still carried 0.9 mV of their gate edge, a systematic +0.15% gain error that used most
   of the mismatch budget (stage and mismatch benches, schematic). Neither changes the
   top-plate charge that a real next stage converts. The benches now read the held residue
   halfway between the next stage's top-plate gate falling and its bottom-plate p gate
   rising, about 0.25 ns from either edge at typical. The worst error of the stage bench at
   typical went from 0.94 %FS (both faults) to 0.0037 %FS, which matches the 29 uV static
   error that 1/(A beta) gives at 93.6 dB.

Outputs railed in the non-overlap gap
   The settle bench showed each amplification phase starting from a differential output of
   -1.5 V rather than 0 (typical, schematic). The output short opened on p1, but Cf closed
   the loop only on p2d about 4 ns later, and in between the amplifier ran open loop and
   railed, so every step slewed 2.1 V. The short is now driven by p2db and stays closed
   whenever Cf is open. The step now starts within 20 mV of 0.

Output common mode and swing read at one instant
   The stage bench read the output common mode 96 ns into each period and the swing bench read
   each device 0.7 ns before phi2 fell, so neither saw the excursions while the residue slews.
   Both now read every phase in the waveform from the offset conversion on
   (``measure/levels.py``): the amplification phase from the instant the residue is within 1%
   of its final value (or 1 mV), and the sampling phase from the instant the output short has
   brought the differential output within the same band of its final value. What lies before
   those instants is printed as ``vocm_slew_mv`` and ``margin_slew_mv`` and gates nothing. On
   the drawn core (stage and swing benches, commit 9bd7cd9, schematic booster_n of the previous
   form) the whole sampling phase read 52 to 160 mV of common-mode error and a swing margin
   down to -117 mV at fast_cold, all within the first 2 to 6 ns of phi1. There the top plates
   are reset, the open-loop amplifier is kicked, and its folding nodes part by up to 0.8 V
   before the loops recover. The next stage does not sample in that time.

   Tying both outputs to vcm in phi1 through two more sw_out cells was tried (stage bench,
   scratch netlist). It held the sampling phase within 4 to 26 mV at typical, slow_hot and
   fast_cold, but it left 54 mV at the first instant of one sampling phase at slow_cold, cost
   1.5 ns of settling at slow_cold, and leaves the common-mode loop in phi1 with no unity-gain
   crossing for the loops bench to read. It was not kept.

Benches read the stage before the CMFB had settled
   With three warm-up conversions the output common mode of the first scored conversions read
   0.80 V against 0.90 V at typical (97 mV, stage bench, schematic). With two, the swing bench
   found the output common mode at 0.50 V at slow_cold and an NMOS cascode 172 mV into triode,
   and the settle bench read 51.5 ns there. The switched-capacitor CMFB starts from whatever
   charge the operating point leaves on its capacitors and halves its error each period.
   Every stage bench now runs six warm-up conversions before it scores one. The output
   common-mode error at typical fell to 11 mV, the slow_cold swing margin to +100 mV and the
   slow_cold settling time to 28.5 ns.

CMFB start at vbp railed the operating point
   To shorten the warm-up, the operating point held the CMFB's control node at vbp and its
   refresh capacitors between vcm and vbp. The output common mode then sat 717 mV above vcm at
   typical and 570 mV below it at slow_cold (stage bench, extracted core), and the CMFB took
   its six periods again. The switched-capacitor CMFB settles where vctrl - vbp equals the
   output's offset from vcm, and that offset, -17 to +25 mV over the corners, times the 60 dB
   from the control node to the outputs is far more than the output range. The start
   (``benches/cmfb_start.spice``) now holds the control node at vbp plus the output common mode
   less vcm, as the noise bench does. The operating point then gives vctrl - vbp of 6.4 mV at
   typical and -2.2 mV at slow_cold, equal to the output's offset, and the output common mode at
   the end of the first sampling phase is 8.9 and 13.6 mV below vcm, the charge that the CMFB's
   own switches leave. Held through 1 MH inductors, the stage transient at typical stopped at
   498.5 ns with a time step too small on the control node, so each hold is a behavioural
   1 mS conductance that is zero from the first time step on. The band bench at slow_cold then
   found a second operating point with the output common mode 186 mV high, which the bench's
   check of the start stopped on. The outputs now start the search at half the supply
   (``.nodeset``), which gives the -2.2 mV solution there as in the stage bench.

Two warm-up conversions left the stage's slow state behind
   From the settled CMFB charge the output common mode at the end of each sampling phase is
   within 0.9 mV of its final value after two periods, but the control node still drifts by
   about 0.2 mV a period after five, and some figures follow it. With two warm-up conversions
   the stage bench read the output common-mode error at typical as 32.77 mV against 34.42 mV
   with six, both from the settled charge, a tenth of the row's margin. In the agreement bench
   the first full-scale pair cut to 15 ns held 0.10 and 0.06 mV less error, which moved the
   row's figure from 0.089 to 0.193 mV. In the mismatch bench at slow_hot the offset conversion
   of one sample moved by 0.19 mV and a scored error by 0.0134 %FS, and with four warm-up
   conversions still by 0.0048 %FS (extracted core, three samples). Each bench keeps the fewest
   warm-up conversions whose figures stay within 5% of their margin of the six-conversion run:
   four in the stage bench, two in the settle, band and swing benches and in the model bench's
   block simulation, and six in the mismatch bench and in the agreement bench's conversions.
   The startup bench still starts from zero. The figures of each run are in the README
   (Verification cost).

Comparator thresholds outside +/-Vref/4 in the stage
   At typical the stage put out D = 0 for inputs of +/-0.21 V and D = +/-1 only at
   +/-0.23 V, so both thresholds lay 60 to 80 mV outside +/-0.15 V (a ramp of conversions
   20 mV apart, scratch deck on the schematic). The ladder was not the cause: its taps stayed
   within 8 mV of 150 mV while the comparators decided. The comparators fired 0.13 ns after
   the p gates of the input switches started to open, with their gates hung directly on the
   stage's input pins, which the source feeds through 200 ohm. In the first 0.2 ns of the
   decision the pins carried the switches' turn-off charge (+118 mV common mode) and then the
   comparators' own kickback (-55 mV common mode), while the ladder taps, held by 1.6 pF, moved
   far less, so the input pair ran at a lower common mode than the threshold pair. The
   comparator far from its threshold also decides first, and its kickback shrank the
   differential input that the other one saw (by 22 mV at 0.2 V). Both effects move a
   threshold outward. Firing 0.85 ns later brought the thresholds in by only 20 mV.

   Each gate of each comparator's input quad now sits behind its own 2.2 kohm (res_high_po) and
   0.5 pF (cap_mim_m3_1). Neither the other comparator's kickback nor the switch charge reaches
   a gate through the shared pins, and all four gates take the same kick when the tail switch
   closes. The comparators fire on the fall of p1, once the top plates have frozen the charge
   and before the input switches start to open on p1d. Both parts are needed. With filters on
   the input gates alone the thresholds lay 2.5 to 7.5 mV inside 150 mV at typical, and with
   filters on all four gates but the old clock more than 7.5 mV inside, because the switch
   charge still reached the input gates and not the threshold gates (scratch decks on the
   schematic, with an ideal 2 kohm and 0.5 pF in each filter).

Threshold common mode left over from the last decision
   With the filters in place the band bench, now with inputs 5 mV either side of each moved
   threshold, failed at slow_hot: +/-0.305 V gave D = 0 against thresholds moved to +/-0.3 V
   (schematic). At the decision the threshold gates sat 3.7 mV above the input gates in common
   mode. Each decision kicks both ladder taps down and each reset kicks them back up, and their
   common mode settles through three string units into the taps' 2.6 pF, about 20 ns at the
   high resistor corner, so a few millivolts were left 47 ns later. A threshold pair 3.7 mV
   above the input pair in common mode moves the threshold by about 1.9% of itself, 5.5 mV at
   0.3 V. The ladder's units are now 770 ohm (2 um by 3.5 um, the same area as before) and the
   string draws 98 uA at typical, which brings that time constant to about 6 ns. The stage's
   power at typical rose from 1.176 to 1.219 mW (stage bench, schematic).

Settling started 2.5 ns after phi2 rose
   At slow_cold the full-scale step settled in 28.5 ns (settle bench, schematic). Cf closes and
   the output short opens on p2d, which ran the whole six-stage delay line on its rising edge
   too and reached mid-supply 2.5 ns after phi2. Only its falling edge has to be late, to keep
   the output held until the next stage's bottom plates are open. The first gate of the p2d
   output chain is now a nor of the delayed and the undelayed phase, so p2d rises about 0.6 ns
   after phi2 and still falls at the end of the line. The comparators decide before phi2 rises,
   so the select is settled when the reference switches close. Settling at slow_cold fell to
   23.1 ns (settle bench, schematic), and the stage bench still met the function rows at
   slow_cold and fast_cold.

   The rest of the step is a tail of about 1 mV that decays over 10 to 15 ns. When the input
   switches open on p1d, their turn-off charge moves the floating bottom plates by 0.29 V
   differentially (it depends on the signal level), and the floating top plates follow by
   0.27 V. The amplifier is open loop with shorted outputs until p2d, so the pair switches over,
   the NMOS cascode sources part by up to 0.7 V, and booster_n's outputs swing by 0.8 V. The
   common mode of the cascode sources then dips to 0.13 V against 0.22 V and returns with the
   booster's common-mode loop, and the differential output follows it at full swing. This
   charge does not reach the sampled charge, which bottom-plate sampling protects, so it only
   costs time (slow_cold waveforms of the settle bench, schematic).

Amplifier
---------

Output common mode 0.7 V low after the supply ramp at a cold crossing
   At ss, 1.62 V, -40 C with low passives the first full-scale conversion after the supply
   ramp erred by 0.185 %FS (startup bench in ``make crossings``, schematic). The ramp left the
   output common mode at 0.10 V, and the switched-capacitor CMFB, whose refresh capacitors
   equalled its sense capacitors, took five periods to bring it back to 0.75 V, so the NMOS
   cascodes were still squeezed at the scored conversion. The refresh capacitors are now twice
   the sense capacitors (7.07 um square), so each period leaves a third of the error in place
   of a half. The same conversion errs by 0.036 %FS there and 0.031 %FS at slow_cold, and the
   common-mode loop keeps 70.9 degrees at slow_hot (startup and loops benches, extracted core).

Full-scale errors in two mismatch samples
   In a 40-sample mismatch run at slow_hot, samples 16 and 38 erred by 0.07 to 0.17 %FS at
   +/-0.59 V, with opposite signs for D = +1 and D = -1, and within 0.01 %FS at +/-0.17 V
   (schematic). The select was on time in both: the code was set 1 ns before phi2 rose and the
   reference switches closed once, on p2d. An output offset that takes one output past full
   swing is not the cause either: sample 38 holds 21.8 mV of offset and 0.604 V at +0.59 V, but
   sample 20 holds 21.4 mV and sample 21 -24.2 mV, and both stay within 0.04 %FS. The error
   comes from the amplifier's folding nodes. In a sample that passes (seed 1) booster_n holds
   the NMOS cascode sources of ota_core at 0.263 V. In sample 16 they sit at 0.180 and 0.192 V,
   63 to 75 mV below the booster's reference (bias vrefn, 0.255 V), so booster_n's CMFB has run
   out of range. In sample 38 the reference itself is low (0.214 V) and the nodes sit at 0.150
   and 0.175 V. The sinks are then at the edge of saturation. At the start of a full-scale
   amplification phase the slewing pair pulls one folding node to 13 mV, and the booster loops
   recover with a tail of about 10 ns that still moves the output by 1 to 2 mV at the hold.
   With the reference raised to 0.309 V in a scratch copy of sample 16 (bias R1 27 um long
   instead of 22 um), the nodes rose to 0.210 and 0.222 V and the worst error fell from 0.110
   to 0.049 %FS. The fix belongs to booster_n's CMFB range and the bias reference under
   mismatch, and is not made in this stage's own cells. It stands on the pending list.

Booster CMFB with a diode load had no headroom
   booster_n summed the reference side of its CMFB pairs into an NMOS diode at about 0.77 V,
   while the sense pairs' common source sat near 0.84 V. The reference devices went into
   triode and the folding node rose to 0.47 V. The sense-side drains now feed the booster's
   folding nodes directly and the reference side goes to the rail.

Booster CMFB range too small
   5 uA CMFB tails could not absorb about 1.5 uA of systematic imbalance. The tails are 10 uA
   and the output-branch sources are sized (9 uA in booster_n) so the sense pair sits in the
   middle of its range.

booster_n's common-mode control out of range under mismatch and slow after the slew
   In mismatch sample 4 of the 40-sample run at slow_hot (extracted core, commit c493f88) the
   full-scale conversion erred by 0.34 %FS. booster_n's sense pair took its whole 10 uA tail and
   held ota_core's NMOS cascode sources at 0.19 V against a 0.34 V reference. Each side's
   sense pair must supply the sink current less the output-branch source and half the input
   pair, so every mismatch of the sinks, the sources and the bias mirrors that feeds them lands
   on it. A 40-sample operating-point run of bias and booster_n alone at slow_hot (scratch deck
   around replicas of ota_core's sinks and cascodes, schematic) gave a sense current of
   5.3 uA of 10.5 uA with a sigma of 1.08 uA, so the range was about 5 sigma each way, and the
   sinks alone spread by 1.95 uA (10%).

   Without mismatch, at slow_cold, the same loop recovered slowly from every full-scale step.
   The table gives the settle bench's two steps (slow_cold, schematic booster_n with the
   extracted ota_core and booster_p; probes of the folding nodes sn_p and sn_n, the booster
   outputs gn_p and gn_n and the output common mode). In the non-overlap gap the input
   switches' turn-off charge kicks the open-loop amplifier, so the folding nodes part by
   0.35 V and booster_n drives one cascode gate down. When phi2 starts the main pair slews the
   other way, one folding node collapses to 0.02 V, and booster_n drives the other cascode gate
   towards ground, to 0.30 V, while its partner stops at the upper rail, 0.38 V above its
   level. The booster's common mode then sits 0.3 V low, both folding nodes fall under 0.2 V,
   the sinks leave saturation and the output common mode moves by 70 mV until the gate has
   climbed back on the 9 uA of the output branch, about 13 ns into phi2.

   The sense pairs now run on 16 uA tails with 4.8/0.35 um devices, and the sinks carry 22 uA
   so that each pair sits at half its tail. The same run gives 7.5 uA of 15.4 uA with a sigma of
   1.26 uA, 6 sigma to either end of the range. A wider tail alone (16 or 20 uA) left the
   recovery as it was, because the fall of the low cascode gate, not the common-mode gain, sets
   it. Each output of booster_n now has a clamp, an nfet_01v8_lvt of 4/0.25 um from vdd with
   its gate on vcn, which sources current once the cascode gate falls about a threshold below
   vcn and holds it there. It is off by 0.4 to 0.5 V at every corner when the loop is settled,
   so it takes nothing from the booster's gain (dc_gain 94.3 dB at slow_hot, schematic
   booster_n).

   The first three columns come from the settle bench with probes on the amplifier's nodes at
   commits c493f88 and 9bd7cd9, with ota_core and booster_p extracted and the other cells as
   schematics. The last is the same probe on commit ce8190a, with booster_n redrawn and the
   capacitor array and the switch cells drawn too. With them the slow_cold steps settle sooner
   still, which was not split further by cell.

   ``make mismatch40`` on commit 43d6a7b, every drawn cell extracted, at slow_hot on the unchanged
   seed base, holds all 40 samples within 0.1 %FS, the worst at 0.0314 %FS (sample 19). Its
   first 20 samples are the CI's. Drawing the cells drew every sample afresh, so sample 4 of
   this run is not the sample that failed before (Mismatch sample 4 with the new booster_n,
   below).

   .. list-table::
      :header-rows: 1

      * - slow_cold, two full-scale steps
        - before, extracted booster_n
        - before, schematic booster_n
        - after, schematic booster_n
        - after, every drawn cell extracted
      * - settling to 0.6 mV (ns)
        - 27.26, 27.62
        - 28.26, 28.51
        - 25.26, 25.01
        - 19.59, 19.30
      * - lower folding node, least level (V)
        - 0.029, 0.032
        - 0.018, 0.020
        - 0.011, 0.012
        - 0.072, 0.076
      * - folding node back above 0.2 V (ns into phi2)
        - 12.5, 12.9
        - 13.1, 13.4
        - 11.2, 11.3
        - 10.1, 10.3
      * - output common mode back within 20 mV (ns)
        - 17.7, 17.9
        - 18.7, 18.9
        - 16.4, 16.0
        - 13.3, 13.4
      * - booster output common mode, least level (V)
        - 0.728, 0.711
        - 0.665, 0.651
        - 0.689, 0.687
        - 0.760, 0.749

Bias cascode in triode at slow_cold
   The cascoded pull-down that sets vbp left its cascode at Vds 0.14 V against a Vdsat of
   0.11 V, because vbp is only 0.39 V there. The cascode was removed. The plain mirror's 6%
   current error is absorbed by the CMFB loops.

CMFB control node read from a transient railed the operating point
   The gain from the CMFB control node to the output common mode is near 60 dB, so holding
   the node at the value a transient settled at put the .op output at 0.28 V. The AC
   benches hold the node through 1 Gohm with a source trimmed by the output common mode,
   which is out of the way above 10 kHz. The noise bench uses an inductor instead (see
   Noise).

Floating top plates shifted the input common mode in the gain bench
   In the frozen phi2 transient, the output common mode moved while the CMFB settled and
   pulled the inputs by 0.34 V through Cf. The dc_gain bench holds the top plates to vicm
   through 1 kohm for its transient and floats them on 1 Tohm for the AC run.

Output common-mode offset of +48 mV
   The switched-capacitor CMFB leaves an output error equal to the gate shift that the
   controlled PMOS sources need, and a 10/10 finger split between fixed and controlled
   sources needed a large one. The split is 7 fixed to 10 controlled fingers, and the error is
   -17 to +25 mV over the corners (amplifier alone, ideal-feedback testbench).

Swing margins too small at slow_hot
   With outputs at vcm +/- 0.3 V the NMOS cascodes kept 18 mV and the PMOS cascodes 46 mV.
   The replica resistors on vrefn and vrefp were lowered to 22 kohm and 24 kohm and the
   cascodes widened to 16 um (NMOS) and 80 um (PMOS).

booster_p unity gain below its window
   booster_p reached 224 MHz against 2 beta fu = 248 MHz at typical. Its compensation
   capacitor is 2 x 2 um and its input devices 6 um wide.

Input common mode is not 0.3 V at every corner
   The bias sets vicm from a replica of the input device under a resistor that holds the
   tail's Vds near 0.75 V, so vicm follows the supply: 0.32 V at slow_cold, 0.66 V at
   typical, 0.89 V at fast_cold. The tail keeps 554 mV or more above its Vdsat at every
   corner, which is what the plan's 0.3 V served. The top-plate switches are lvt NMOS with
   their gate at the supply, and still conduct at 0.9 V.

Noise
-----

Noise bench at a false operating point
   The frozen phi2 left the top plates on 1 Tohm, and at 85 C junction leakage pulled the
   summing node to 0.17 V against a vicm of 0.70 V. The input pair's Vds fell to 0.20 V and
   booster_n's noise reached the output through the pair's raised gds. The CMFB control node,
   held at a fixed 0.7 V, left the output common mode 64 to 71 mV high. Each frozen node now
   goes through a 1 GH inductor to its DC level (the top plates to vicm, the control node to
   vbp plus the output common-mode error, where the switched-capacitor CMFB settles). The
   inductor is noiseless and open above 100 Hz. At typical and 85 C the pair's Vds is now
   0.69 V and the output common mode 7 mV high. With this and the charge probes below, the
   estimate on the earlier sizes fell from 268.8 to 213.9 uV (noise bench, schematic).

Sampled noise read across Cs
   The probe across Cs alone counted the Cs-Cf difference mode, which no phase transfers, and
   missed the charge on the top-plate parasitic (the input pair's gates, the switch and the
   wiring, 151 fF per side at typical against 795 fF of Cs + Cf). Each phase is now read by
   the charge on its top-plate node over that stage's Cs + Cf. The sampled part is 116.0 uV
   at typical and 85 C where the probe across Cs read 126.3 uV. The top-plate switches give
   73.2 uV a side, the input pair 14.4 uV a side through its gates and the input switches
   under 6 uV each. kT/C on the whole top-plate node would give 121.6 uV. The estimate is
   lower because the kit's channel-noise model gives an on switch less than a resistor of
   the same conductance: one sw_top on 1 pF gives 65.3 uV against 70.3 uV for a resistor
   (scratch deck at tt and 85 C).

Noise led by the folding sinks
   With the operating point corrected, the amplification phase gave 369 uV at the next
   stage's capacitors at fast_cold and 85 C (184 uV referred to the input), led by
   ota_core's sinks M4 and M5 at 193 uV each, 121 uV of it flicker (noise bench,
   schematic). Their gm was 2.05 mS against the pair's 1.28 mS. The sinks are now
   40/1.2 um, which lowers gm to about 1.5 mS and the flicker part to 74 uV. The table
   below lists each contributor at fast_cold, the worst corner, before and after.

Longer sinks on the shared bias line slowed settling
   With every device on vbn moved to L 1.2 um, the slow_cold settling time rose from 28.5
   to 33.1 ns (settle bench, schematic). The sinks enter triode while the stage slews, and
   their larger gates kicked vbn by 10 mV. Through M11 and vbp the kick also moved the PMOS
   sources, and the common mode of the folding nodes recovered with a time constant near
   7 ns. The boosters and the bias mirrors are back on the 2/0.6 um unit, and the ota_core
   sinks take their own line vbnc from a 20 uA leg in bias (M24 to M26).

Wider booster_n pair lowered the sensed pole
   Doubling booster_n's input pair to 20 um lowered the pole of the node it senses from
   2.63 to 2.08 GHz and its loop margin at slow_cold from 67.6 to 59.0 degrees, for less
   than 1 uV of input noise (loops and noise benches, schematic). The pair is 10 um again.

Reference sink tied to vbn
   A first vrefn generator sank its 20 uA through a vbn device, so every kick on vbn
   reached vrefn about twice as large through the follower. The sink M16 and the PMOS
   source M20 now mirror the input current (gates on ibias and bp0).

Sink headroom against the low output swing
   A higher vrefn settles faster at slow_cold (30.2 ns at 1.3 times the sink's Vdsat, 28.6 ns
   at 1.4 times) but takes headroom from the NMOS cascodes, which kept 26 mV at slow_hot
   at full swing (swing bench, schematic). vrefn sits at about 1.4 times the core sink's
   Vdsat, and the NMOS cascodes are 24 um wide, so they keep 43 mV at slow_hot, and the
   settling time at slow_cold is 29.9 ns.

Bias references set by resistors
   vrefn and vrefp were 10 uA times kit res_high_po resistors, so they moved with the
   resistor corner while the devices they protect did not. The review of the first whole
   stage found that at ss, 1.8 V, 27 C with low passives the CMFB sources M12 and M13 kept
   12 mV at full swing, and that at ff, 1.62 V, 85 C with low passives the DC gain fell to
   80.9 dB. Each reference now comes from a diode at
   a fraction of the protected device's W/L driving a follower of the same type:

   .. list-table::
      :header-rows: 1

      * - Reference
        - Diode
        - Follower
        - Protected device
        - Level
      * - vrefn
        - M18, 1/4.2 um, core sink W/L over 7
        - M17, 2/1.2 um at 10 uA
        - ota_core M4, M5 (40/1.2 um at 200 uA)
        - (sqrt 7 - 1) times the sink's Vov, less the follower's body effect
      * - vrefp
        - M22, 0.9/0.6 um, source W/L over 7.8
        - M21, 7/0.6 um at 10 uA, well on its source
        - ota_core M10 to M13 (3.5/0.6 um a finger at 5 uA)
        - vdd less (sqrt 7.8 - 1) times the source's Vov

   The follower's source is held by a 20 uA mirror of the input current, and the replica
   cascode (M5 or M6) takes the other 10 uA. At the same two crossings the least margin at
   full swing is now 96.6 mV and 46.1 mV, and the DC gain at the second is 86.3 dB (swing
   and dc_gain benches on a scratch copy of the limits with those corners added,
   schematic). vicm keeps its resistor R3. The tail's Vds is 10 uA times R3, and even at
   ss, 1.62 V, -40 C with low passives the tail keeps 410 mV above its Vdsat at full swing
   (swing bench on the same scratch corners), so the resistor corner cannot take it out of
   saturation.

Noise contributors at fast_cold
   Output noise at the next stage's capacitors in the amplification phase, per device in
   uV rms, with the flicker part in parentheses (noise bench at ff, 1.98 V, 85 C, low
   passives, schematic, 1 kHz to 100 GHz). Before is the corrected bench on the earlier
   sizes. Referred to the input the amplification phase is half the total.

   .. list-table::
      :header-rows: 1

      * - Device, each of the pair
        - Before
        - After
      * - ota_core M4, M5 sinks
        - 193.4 (121.3)
        - 154.6 (74.1)
      * - next stage's top-plate switches
        - 91.7
        - 91.7
      * - booster_n M4, M5 sinks
        - 88.7 (50.3)
        - 89.9 (55.1)
      * - ota_core M2, M3 input pair
        - 72.0 (18.1)
        - 71.7 (17.9)
      * - ota_core M12, M13 CMFB sources
        - 47.6 (6.4)
        - 51.4 (7.6)
      * - ota_core M10, M11 fixed sources
        - 42.4 (5.8)
        - 43.7 (6.5)
      * - booster_n M10, M11 sources
        - 41.6 (5.9)
        - 36.7 (5.4)
      * - booster_n M2, M3 input pair
        - 28.1 (5.0)
        - 25.1 (4.2)
      * - amplification phase, total
        - 368.8
        - 329.5
      * - input-referred estimate (sampled, amplified)
        - 223.6 (126.5, 184.4)
        - 207.6 (126.4, 164.8)

   The estimate at 85 C is 197.3 uV at typical, 191.1 uV at the slow corners and 207.6 uV
   at fast_cold. The next stage's switches, the input pair and the sampled kT/C together
   set a floor near 151 uV at fast_cold. Putting booster_n's sinks on the longer unit would
   save about 4 uV more but adds to the kicks that set the slow_cold settling time, which
   is 0.1 ns inside the 30 ns stretch row.

Comparator, switches and clock generator
----------------------------------------

Comparator hysteresis of +/-11 mV
   The NAND set-reset latch loaded the StrongARM outputs directly, and its input capacitance
   depended on the held state. Matched inverters now buffer both outputs into a NOR latch,
   and the hysteresis is 0.5 mV.

Switch on-resistance read 8 to 10% low in the first sizing
   The first sizing used bare device lines without the nrd and nrs terms that the kit's
   xschem symbols write. The gates were resized on the netlisted cells (sw_in 36/132 um,
   sw_ref and sw_fb 28/114 um, n and p widths).

Extracted switches read apart from their schematics
   The first extraction of sw_top read 273.3 ohm at slow_cold against 308.2 ohm on the
   schematic, 11% low, while sw_ref read 297.7 against 289.2 ohm, 3% high (cell
   configurations). The kit's models add a diffusion resistance of rsh times nrd and nrs, with
   rsh near 466 ohm per square for the lvt NMOS, and Magic writes no nrd or nrs, so the models'
   own default of 0.14/w squares replaces the 0.29/W that the xschem symbols write. The models'
   threshold shift also grows with 1/w, where w is one finger's width in signoff's extraction
   but the whole device's in the schematic and in the stage's merged netlist. In sw_ref the
   second term wins at the slow_cold crossover. No change was made, since both are the kit's,
   and the table gives the three netlists. The cell configurations judge signoff's own
   extraction, finger by finger, and the stage benches the merged one.

   .. list-table::
      :header-rows: 1

      * - Cell, worst corner
        - Extracted, finger by finger (ohm)
        - Extracted and merged (ohm)
        - Schematic (ohm)
      * - sw_in, slow_cold
        - 223.96
        - 218.84
        - 223.41
      * - sw_ref and sw_fb, slow_cold
        - 297.66
        - 286.80
        - 289.21
      * - sw_out, slow_cold
        - 1266.78
        - 1228.7
        - 1240.1
      * - sw_top, slow_cold
        - 273.29
        - 273.29
        - 308.21
      * - sw_top, slow_hot
        - 405.82
        - 405.82
        - 440.75

Delay line too slow, then inverted
   Inverters at L 0.5 um loaded by 4 x 4 um MIM capacitors gave 2 ns at typical. The MIM loads
   were dropped and the two slow stages use L 0.6 um, for 0.55 ns at typical and 0.36 ns at
   fast_cold. An early version had an even number of inversions ahead of p1d, which made p1d
   the inverse of phi1. The line now starts from the non-inverted buffered node.

Duplicate device names in clock_gen
   The NAND and inverter helpers of the schematic script produced the same device names and
   ngspice stopped with "device already exists". The NANDs are named G*.

Sampling network
----------------

Third harmonic from the input tracking
   A near-Nyquist tone gave a third harmonic of -63.6 dBc and an SNDR of 63.4 dB at slow_hot on
   the 16-bit back end, and 58.7 dB on the 9-bit one (``make tone`` on commit eb1bb11, extracted
   core). The harmonic lay in quadrature with the tone, so it came from a delay that depends on
   the level. The sampling-path simulation of the model bench gave 751 ps from the source to the
   bottom plates at mid-scale and 676 ps at +/-0.6 V. A lag of tau(v) dv/dt whose delay falls by
   dtau from mid-scale to the peaks puts a third harmonic of about dtau w / 4 on the tone, so the
   75 ps gave about -64 dBc.

   Two parts made the 75 ps, as split in a scratch AC deck on the same netlist at slow_hot. The
   capacitance of each input pin rose from 2.75 pF at 0.51 V to 3.48 pF at 1.11 V. The
   comparators' 1.21 pF of it stayed constant, while the sampling network's share rose from 1.54
   to 2.26 pF. The p halves of sw_in (132/0.35 um, about 0.39 pF of channel each) turned on inside
   the signal range, and the n halves (36/0.15 um) turned off near its top. Through the 200 ohm
   source the even part of that change cost 42 ps. The other 35 ps came from the switches'
   on-resistance against the bottom-plate capacitance, which was largest at mid-scale where both
   halves conduct weakly.

   Two changes cut it. The p wells of the four input switches sit at vrefp, the top of the signal
   range, instead of vdd, so the p halves see less body effect and conduct from lower levels.
   That alone brought the worst on-resistance at slow_cold from 240.7 to 163.2 ohm. The room went
   to the n half. Per unit of conductance, an lvt NMOS at L 0.15 um holds about a twentieth of the
   channel charge of an lvt PMOS at its minimum L of 0.35 um, so sw_in is now 96/0.15 um (n) and
   72/0.35 um (p). The table gives the sizes that were tried, from scratch AC decks with the
   sampling-path simulation and a DC sweep of the switch. The harmonics are those of the lag
   tau(v) dv/dt over the tone, taken from the delays at the thirteen levels.

   .. list-table::
      :header-rows: 1

      * - n / p width (um)
        - p well
        - Delay at slow_hot, at mid-scale and its spread over the range (ps)
        - HD3, HD5 at slow_hot (dBc)
        - HD3 at typical (dBc)
        - Worst on-resistance at slow_cold (ohm)
      * - 36 / 132
        - vdd
        - 751, 75
        - -64.2, -80.5
        - -68.1
        - 240.7
      * - 36 / 132
        - vrefp
        - 769, 69
        - -65.5, -87.1
        - -72.6
        - 163.2
      * - 72 / 66
        - vdd
        - 676, 31
        - -77.4, -79.5
        - -129
        - 340.5
      * - 60 / 72
        - vrefp
        - 692, 38
        - -72.4, -84.8
        - -112.7
        - 240.1
      * - 84 / 72
        - vrefp
        - 697, 31
        - -77.1, -80.1
        - -88.2
        - 228.1
      * - 96 / 72
        - vrefp
        - 701, 29
        - -79.9, -78.9
        - -85.9
        - 223.4
      * - 108 / 72
        - vrefp
        - 706, 28
        - -83.4, -78.0
        - -84.6
        - 220.0
      * - 96 / 60
        - vrefp
        - 685, 25
        - -94.1, -76.0
        - -77.7
        - 264.9

   More n width trades the third harmonic for the fifth, and a smaller p half fails the 250 ohm
   row at slow_cold. At slow_cold the same estimate lies between -62 and -67 dBc for every size
   with the wells at vrefp (-65.8 dBc at 96/72 um), because the two halves cross over in weak
   inversion there, each near 0.5 to 1.5 kohm alone at 0.81 to 0.86 V. No row covers that
   corner's distortion.

   One more form was tried against the slow_cold figure: the p half's well follows the signal.
   In phi1 a small transmission gate (1/0.15 um n, 1/0.35 um p) ties the well of the p half to
   the input side, and when the switch is open a 1/0.35 um PMOS on en holds it at vrefp, so no
   junction is forward biased in either phase. The p half then has no body effect. The trial
   netlist carried the well's capacitance to the substrate as 30 fF per switch, estimated from
   Magic's 0.12 fF/um2 for n-well over the p half's well. The trial netlist was written by hand
   into ``build/track/sw_in_bulk.spice``::

      .subckt sw_in a b en enb well vss
      XMP1 a enb b pb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 nf=12 (junctions as in sw_in)
      XMN1 a en b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=24 (junctions as in sw_in)
      XMP2 pb enb a pb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
      XMN2 pb en a vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
      XMP3 pb en well pb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
      cwell pb vss 30f
      .ends

   Both rows of the table come from the commands below on commit 9367be8, with the drawn core,
   sw_ref, sw_fb, sw_top and sw_out extracted::

      python3 scripts/track_harmonics.py --config build/track
      python3 scripts/track_harmonics.py --config build/track/bulk --cell sw_in build/track/sw_in_bulk.spice
      signoff sim -j 2 build/track/track.toml track --corner slow_cold,slow_hot
      signoff sim -j 2 build/track/bulk/track.toml track --corner slow_cold,slow_hot
      signoff sim build/track/bulk/track.toml switches --corner slow_cold

   .. list-table::
      :header-rows: 1

      * - sw_in, 96 / 72 um
        - Delay at slow_cold, at mid-scale and its spread (ps)
        - HD3, HD5 at slow_cold (dBc)
        - Delay at slow_hot, at mid-scale and its spread (ps)
        - HD3, HD5 at slow_hot (dBc)
        - Worst on-resistance at slow_cold (ohm)
      * - well at vrefp
        - 740.7, 63.8
        - -65.0, -83.8
        - 735.9, 30.7
        - -81.0, -77.5
        - 223.4
      * - well on the signal in phi1
        - 733.6, 59.9
        - -65.5, -84.9
        - 714.8, 19.7
        - -95.4, -77.9
        - 200.9

   The form was a miss at slow_cold, and sw_in keeps its wells at vrefp. A scratch copy of the
   path deck that also printed the phase at the input pins showed why. At slow_cold the pins'
   own delay through the 200 ohm source moves by only 13 ps over the range (640.5 ps at
   mid-scale, 627.5 ps at +/-0.6 V), so about 50 ps of the spread lies between the pins and
   the bottom plates, in the on-resistance against the bottom-plate capacitance (100 ps at
   mid-scale, 58 ps at the peaks). Removing the body effect lowered the worst on-resistance by
   only 10% there, because near mid-scale the well at vrefp sits just 0.25 V above the p half's
   source, while the well's own capacitance added about 17 fF to each pin at mid-scale and
   widened the pins' spread to 20 ps. The form gains 14 dB at slow_hot, where no row misses.

   With 96/72 um and the wells at vrefp the tone gives a third harmonic of -77.8 dBc and an SFDR
   of 77.8 dB at slow_hot on the 16-bit back end (``make tone`` at slow_hot, extracted core, the
   change before its commit). On the 9-bit back end the SFDR is 68.8 dB, set by a quantisation
   spur at bin 17, while the harmonic there reads -70.7 dBc; an ideal stage gives 70.2 dB at this
   tone's phase. The switches bench gives 223.4 ohm at slow_cold for the input switch, and the
   stage bench at slow_hot 0.0118 %FS (0.0176 %FS before) and 1.134 mW.

   Three rows moved the wrong way and still hold. The runs below are single ``signoff sim`` runs
   on the extracted core, of the change before its commit and of the same bench on commit
   fa278c1.

   .. list-table::
      :header-rows: 1

      * - Row, corner
        - 36/132 um, wells on vdd
        - 96/72 um, wells on vrefp
      * - settling, slow_cold
        - 25.94 ns
        - 27.62 ns
      * - function, fast_cold
        - 0.0113 %FS
        - 0.0260 %FS
      * - noise, fast_cold at 85 C
        - 212.8 uV
        - 215.5 uV

   The full-scale step now starts 18 mV further from its final value 2 ns into phi2 and keeps
   0.47 mV of error at 28 ns against 0.13 mV (settle bench waveforms). The n halves now hold 2.7
   times the channel charge of the old ones at the low side, and the turn-off charge of the input
   switches reaches the floating bottom plates as they open (see Settling started 2.5 ns after
   phi2 rose), but that charge was not measured on its own. The fast_cold error grew in
   proportion to the residue, a gain error of about 0.03%, and it follows the next stage's copy of
   sw_in in the benches' load. With the old sizes in the load alone the same conversions err by
   at most 0.0132 %FS, and the voltage across the next stage's capacitors already carries the
   larger error where its top plates open, so the read instant is not the cause. The old noise
   figure is from the clean-clone run of commit e9988da.

   The p+ junctions of the input switches are reverse biased only up to vrefp, so an input or a
   Cf bottom plate above vrefp forward biases them, by 0.15 V at the 0.9 V overrange. The
   signal's displacement current through those junctions now flows into vrefp instead of vdd,
   with the two halves' currents in opposite directions. The next stage's copies of sw_in in the
   benches' load keep their wells on that stage's supply.

Stage model
-----------

Icarus rejects inout function arguments
   A normal(seed) helper around $dist_normal would not elaborate, so a macro draws in place.

$isunknown misread a known value in Icarus
   It returned 1 for {1, 0}, and the backend never counted a code. The check is written as
   (d1 ^ d0) !== 1'bx.

Conversion period of 101 ns
   A 1 ns read delay after each conversion stretched the period. The convert task starts
   1 ns after phi1 rises and keeps 100 ns.

Settling fit failed on an unsettled step
   The model's block simulation first ran two warm-up conversions, so the fitted step still
   carried the CMFB's start-up ringing and the fit missed the held error (0.141 mV simulated,
   -0.003 mV fitted at typical). The block simulation now runs six warm-up conversions into a
   next stage that holds the opposite residue, as the stage bench does, and the model settles
   with a slew segment, a damped ring and a doublet. Since the CMFB starts from its settled
   charge (Stage timing, "CMFB start at vbp railed the operating point") two warm-up
   conversions serve again, and the fit meets the held error at typical, slow_hot and slow_cold.

Rising and falling steps held different errors
   After the loop closed earlier and the sinks moved to their own bias leg, the model bench
   stopped at slow_hot with "the fitted settling does not follow the step: error at the hold
   0.1470 mV, fitted 0.2042 mV", and the agreement bench at typical the same way (whole
   signoff run, extracted core). The rising step held 0.147 mV of error and the falling one
   0.201 mV. The bench fitted the worse step and then held the one parameter set to both, so
   the 27 uV that the two steps share in the same direction of the output, a drift common to
   both, failed the 20 uV check. The model's settling is odd in the step and that shared part
   is an offset, which every comparison removes. The bench now fits half the difference of the
   two steps on one time axis. At slow_hot that step holds 0.174 mV and the fitted form
   0.176 mV, at typical 0.112 and 0.109 mV.

Settling fit with near-equal time constants
   When the two fitted time constants were close, least squares returned large opposite
   amplitudes. The doublet is held to at least twice the main time constant, and a fit that
   misses the simulated error at the hold by more than 50 uV fails the bench.

Agreement row could not fail
   The model was compared with the transistors on held residues at the normal phase, where the
   transistor errors at typical are at most 44 uV, and its freeze gain error was fitted on the
   same kind of held residues. The comparison now runs conversions with phi2 cut short while the
   residue still settles, at full scale (D = +/-1) and mid scale (D = 0), which no parameter is
   fitted on.

Model missed the settling-limited conversions by 9.6 mV
   On conversions cut to 12, 15 and 20 ns (typical, extracted core) the model's settling, fitted
   on one full-scale step, missed by up to 9.6 mV: a mid-scale conversion at 12 ns held 17.9 mV
   of error against the model's 8.3 mV. Two causes showed in the waveforms. At phi2's start the
   next stage's bottom plates, still at its previous reference, and the references' own charge
   move the output before the amplifier acts (-156 mV for a -0.6 V previous level, and 79 mV back
   for D = +/-1), so a 0.28 V residue travels 0.43 V. And one step's form does not carry to
   other sizes: the mid-scale tail is a clean 3.3 ns exponential, while the full-scale one
   decays faster and undershoots. The model now starts each step from the kicked level and
   settles on a table of rows, each fitted to a long step of the block simulation on a grid of
   travels, separately for D = 0 and D = +/-1, because a D = 0 step of the same travel settles
   more slowly through the reference switch at vcm. A step between two rows takes both, each slid
   along by the slew time of the difference in travel and weighted by distance. The miss fell to
   1.79 mV.

Held residue is not the output at the freeze
   The model read its output at the next stage's freeze instant, 0.57 ns after phi2 falls. While
   the output moves, the next stage's sampling network lags it, and a pair cut to 10 ns shows
   that the held residue equals the output 0.14 ns after phi2 falls. The hold delay is now that
   instant.

Rising full-scale steps lag falling ones
   The transistor errors at 12 ns were -28.66 mV and +27.24 mV for the two signs of the
   full-scale conversion: a rising step lags a falling one by 0.7 mV there, by 0.13 mV at 20 ns,
   and by almost nothing at mid scale. Each row now carries that lag as one decaying exponential
   fitted to half the sum of its two steps. With it, every conversion from 15 ns on agrees within
   0.21 mV (agreement bench at typical, commit 07ae95e). At 12 ns the full-scale conversions,
   still slewing with 28 mV to go, miss by 0.66 mV, so the agreement runs at 15, 17 and 20 ns,
   where the transistor errors still reach 8.4 mV.

Polynomial time constant missed the slow_cold crossover
   The tracking term first held tau(v) as an even polynomial up to v^6, fitted to the sampling
   path's delays at thirteen levels 0.1 V apart. With the resized input switches the model bench
   stopped at slow_cold with "the delay is not even and smooth in the input: misfit 7.92 ps"
   (``signoff sim`` of the model bench at four corners, extracted core). There the delay rises by
   8 ps from mid-scale to 0.1 V and then falls by 51 ps to 0.6 V, a bend that the two switch
   halves make where they cross over in weak inversion. The path is now simulated at 25 levels
   0.05 V apart, and the model interpolates its time constant between the thirteen values at
   \|v\| = 0, 0.05, ... 0.6 V. The model bench gave an SFDR of 77.0 dB at slow_hot and 65.9 dB at
   slow_cold with this table (4096-point tone, noise and offsets on).

Model blind to the capacitor ratio
   The model's freeze gain error was fitted on the held residues of a full-scale pair at
   D = +/-1 and vin = +/-0.6 V, where the residue (1 + r) vin - r Vref does not depend on the
   ratio r = Cs/Cf, and the model took r = 1. A unit of Cs drawn 7.9 um long left the model's
   SNDR where it was. The bench now fits r to the settled outputs of the whole grid through the
   finite gain: 1.0000 (agreement bench at typical) and 1.0174 with that unit (model bench at
   slow_hot), both on the extracted core at commit ce67ab2 and the model's ratio is r with the
   drawn mismatch on top.

Model bench stops on a slower amplifier
   Planting a circuit fault that must move a model figure, the bench stopped rather than print a
   low SNDR when every bias current was scaled by 1/2 or 2/3 through the ibias mirror, or when
   the input switch's n half was 1.5 um long (model bench at slow_hot, extracted core): its
   settling fit found a ring that starts on the far side of the final value, or missed its own
   step at the hold by more than 20 uV. A bench that stops is no catch for signoff's fault check.
   The planted fault was the long Cs unit above, which the bench measures, and the fit's reach on
   a much slower amplifier stays a limit of the settling table. Since the capacitors are drawn
   the fault is a bottom-plate wire load written onto sump (Layout, Circuit faults on the
   removed capacitor lines).

Settling fit started on the switches' spike
   With cap_array extracted in the stage, the model bench stopped at typical with "the fitted
   ringing starts on the far side of the final value (-7.365 mV)" (``signoff sim
   signoff/pulsett.toml model --corner typical`` at commit 81968bd). The step at vin = 0.4 V and
   D = 1 has a spike at phi2's start that crosses the final value for one point at 0.6 ns, and
   the fit started where the error first came under 10% of the step, so it fitted the whole
   slewing. The fit now starts where the error last comes under 10%. That step's fit moves to
   11.0 ns with a positive ringing amplitude of 21.1 mV, and the other five steps of the grid
   keep their fits to the digit (the same run's steps, refitted). The model bench at typical then
   gave an SNDR of 60.23 dB and an SFDR of 81.52 dB, with beta = 0.4070 and a capacitor ratio of
   0.999997 from the grid (the same command at commit eac9522, extracted core and cap_array).
   The agreement bench at typical gave 0.1158 mV (``signoff sim signoff/pulsett.toml agreement
   --corner typical``, same commit). At the other corners (``signoff sim signoff/pulsett.toml
   model --corner slow_cold,slow_hot,fast_cold -j 2``, same commit) the SNDR was 59.21, 60.01
   and 60.50 dB and the SFDR 65.33, 77.01 and 82.78 dB, so the stretch SFDR at slow_cold stays
   missed as on the pending list.

Model settled behind the transistors at full scale
   With booster_n's clamps and the drawn switches, the agreement bench at typical read 0.6874 mV
   against the specification's 0.3 mV (``signoff sim signoff/pulsett.toml agreement --corner
   typical`` at commit 4f38b1e, and 0.6891 mV in the whole run of commit 06dddf4). On the
   full-scale conversion cut to 15 ns the model erred by -18.87 mV and the transistors by
   -18.20 mV, and at 17 ns by -10.09 against -9.67 mV. The fitted row of the 0.6 V block step
   follows that step within 0.13 mV from 15 ns on, so the model missed in the table and not in
   the fit. The conversion, whose final value is 0.58 V, runs 0.17 ns (at 40 mV of error) to
   0.11 ns (at 4 mV) ahead of the 0.6 V step, and its kicked level lies within 0.2 mV of the
   step's, so it has 20 mV less to travel. The table slid it by only 0.04 ns. Each row counted
   its travel from its own step's kicked level, which rises by about a tenth of the final value
   across the grid (-76.8, -61.0 and -44.8 mV for 0.2, 0.4 and 0.6 V at D = +/-1), while the
   model starts every step of one reference from the grid's mean level. The full-scale row
   therefore stood 16 mV of travel from where the model put a step with the same final value,
   and the mid-scale row 13 mV.

   Each row's travel is now counted from the model's own start, so a conversion with a row's
   final value takes that row unchanged and one beside it is slid by the slew time of the
   difference in final value (0.21 ns for the full-scale conversions). The agreement bench at
   typical then gave 0.1677 mV (the same command at commit 336f644), with the model at -18.27
   against -18.20 mV at 15 ns. The largest difference left is 0.17 mV, on the full-scale
   conversion cut to 17 ns, where the interpolation still takes a tenth of the 0.4 V row and its
   slower tail. The model bench gave an SNDR of 60.09 dB at slow_hot and 58.98 dB at slow_cold
   (``signoff sim signoff/pulsett.toml model --corner slow_hot,slow_cold -j 2`` at commit
   d591fa5). The rows of the same run refitted offline with the bench's code of commit 4f38b1e
   gave the same SNDR and SFDR to the printed digit, because the steps have settled at the
   normal phase. The SFDR at slow_cold, 64.40 dB, stays under the stretch 70 dB as on the
   pending list. The runs at commits 4f38b1e, 336f644 and d591fa5 hold the extracted core,
   switches and capacitor array, with bias, cmfb, the comparators, the ladder and clock_gen as
   schematics. The agreement test's record, from commit 07ae95e, counts its rows from each
   step's own kick as the bench did then, so its table is no longer what the bench writes. Its
   full-scale row stands 16 mV from the model's start as well, and why that cost little on the
   earlier circuit was not run.

Decision logic
--------------

Yosys check failed on undriven outputs
   With the kit cells as black boxes Yosys did not know their pin directions, and
   ``check -assert`` reported the outputs as undriven. The typical Liberty is now read with
   ``read_liberty -lib`` before synthesis. In the Tcl script Yosys's ``rename`` clashes with
   Tcl's own and is called as ``yosys rename``.

JSON netlist held every kit cell
   ``write_json`` takes no module argument, so the file held all 429 kit cells. The script
   selects ``decision`` and writes with ``-selected``.

Encoder missed its 1 ns budget at the slow corner
   ABC does not size gates, and the drive-1 ``nor3b`` and ``nor2`` path to sel0 took 1.06 ns
   at ss_n40C_1v60 with the 5% derate (slack -0.06 ns). ABC now excludes the drive-0 and
   drive-1 cells, and the path has 0.26 ns of slack after routing.

Port buffers broke the select path
   The stock flow's input and output buffers added about 0.6 ns to the 1 ns select path, and
   repair then chained eight buffers ahead of the d0 register (slack -0.14 ns). Port buffering
   is off (``DONT_BUFFER_PORTS = 1``), which suits a block whose pins are wired straight to
   the stage's analog cells.

Floorplan failed with PDN-0185
   The stock met5 straps need a core wider than 27.2 um. The die is 60 um square.

Max-delay constraint read as negative slack
   ``set_max_delay`` counts the input delay of its start port, so a plain 1 ns bound from
   h and l, which arrive 97.5 ns into the period, read -97 ns. The constraint is written as
   97.5 ns plus 1 ns.

Reset held from time zero left the register unknown in RTL simulation
   The register never saw a reset edge and stayed x. Both Icarus benches start rst_n at 1
   or x and assert it afterwards.

Negative gate delay at fast_cold in the transistor check
   ``nor3b`` crossed its 50% point 8 ps before its input at fast_cold, which the deck's
   "measure not found" sentinel first counted as a failure. Missing measures now read -1 s
   and count as failures only below -0.5 s.

ngspice control-language traps in the transistor check
   ``>`` and ``<`` inside ``let`` are read as redirection, so comparisons use ``gt`` and
   ``lt``. Vectors made before ``linearize`` are not visible in the new plot. An undefined
   vector in ``if`` reads as false, so the deck also checks the exact count of checks (109).

Layout
------

ota_core, booster_n, booster_p, cap_array and the five switch cells are drawn by one Magic Tcl
script each in ``layout/``, and ``make layout`` writes ``build/layout/CELL.gds``. Each script is
complete in itself apart from the drawing primitives of ``layout/common/primitives.tcl``, which
it sources. sw_fb and sw_in are the same transmission gate as sw_ref at their own sizes, so
their scripts set the cell name, the sizes and the well net and source ``layout/sw_ref.tcl``.
It places
the PDK's own device generators (the sky130 procedures behind Magic's parameter dialog) at
coordinates that it computes row by row, and then draws the wires of each net as metal
rectangles and vias under a comment naming the net. The drawing primitives (a via, a metal1
stub, a track, a line, a guard ring, a single finger, a tied-off dummy, a dummy's tie) take the coordinates they
are given and choose no route. The sizes are variables at the top of each script, and LVS holds them to
the cell's xschem schematic.

Every device is split into units of two fingers, or of one finger where it has fewer than four
or where L is under 0.26 um, at which the generator would alternate its gate contacts. The units
of each matched pair (sinks, cascodes, sources, CMFB devices) alternate in ABBA order in one row.
The input pair of ota_core is a two-row common centroid, ABBA in one row and BAAB in the other,
with a dummy at both ends of each row. The booster pairs are ABBA rows with dummies. A pair's
dummy has its gate, source and drain on the pair's common source, so it draws no current and LVS
drops it.
A two-finger unit has its drain in the middle. Single-finger units are mirrored in turn, so that
neighbouring units face each other with the same net (source to source, drain to drain), and
each device of a pair has as many units of one orientation as of the other.

Dummies at the row ends
   Every other row of ota_core, booster_n and booster_p that holds matched devices also ends in
   a tied-off dummy at each side (unit name ``D``, grey in the pictures), so that no device of a
   pair has the row's edge, or the well edge beyond it, on one side only. A dummy is one finger
   of the row's model, width and length, 0.42 um from its neighbour like any unit, drawn by
   ``dummy`` in ``layout/common/primitives.tcl``: a metal1 plate under the diffusion joins its gate
   contact to both diffusion contacts, and both contacts go up to a tie track, vss in the NMOS
   rows and vdd in the PMOS rows. The dummies of booster_n's CMFB sense rows are tied to their
   own well's common source (ct1 or ct2) instead, because p+ at vdd inside a well at ct1 or ct2
   would be a forward-biased diode. Where a row had no such track one was added in a free slot
   (ota_core: vss between the NMOS cascodes' folding-node tracks, vdd between the PMOS cascodes'
   source tracks; booster_p: vss above the sense pairs, vdd and vss in the cascode rows;
   booster_n: vdd between the PMOS cascodes' output tracks, vss between the outputs of the NMOS
   cascode row). Gate, source and drain on one net make it a shorted dummy, which LVS drops and
   which needs no schematic line; merged by ``scripts/merge_fingers.py`` the dummies of a row
   become one device with its drain on its source, which ``scripts/swing_bench.py`` leaves out.
   The rows now read, left to right:

   - ota_core sinks: D (M4 M5 M5 M4) x5 D; NMOS cascodes: D (M6 M7 M7 M6) x3 D; PMOS cascodes:
     D (M8 M9 M9 M8) x4 D.
   - ota_core sources, fingers in brackets: D, M10(2) M11(1) M10(1) M11(2) M11(2) M10(2) M11(2)
     M10(2), then M12(2) M13(2) M13(2) M12(2) M12(1) M13(1) M13(1) M12(1) M12(2) M13(2) M13(2)
     M12(2), D. The steered pair is ABBA three times, the middle ABBA in single fingers mirrored
     about the centre, so M12 and M13 share a centroid; their earlier order, five two-finger
     units each, left them 0.50 um apart. M10 and M11 have seven fingers each, for which no
     order is symmetric; this one puts their centroids 0.03 um apart, against 0.48 um before.
     Their two single fingers both keep the drain on the left, as before.
   - booster_p sense pairs: D M14 M15 M17 M16 D; sources: D M4 M5 M5 M4 D; PMOS cascodes:
     D M6 M7 D; NMOS cascodes: D M8 M9 D; sinks: D M12 M10 M1 M11 M13 D. Its single-finger
     pairs cannot share a centroid in one row and stay mirror images about the row's centre.
   - booster_n sense pairs: D M14 M15 D in the ct1 well and D M16 M17 D in the ct2 well; sinks:
     D M4 M5 M5 M4 D; NMOS cascodes and output clamps: D M18 M18 M6 M7 M19 M19 D; PMOS
     cascodes: D M8 M9 D; sources: D M10 M11 M11 M10 D; tails: D M12 M13 M1 M1 M13 M12 D.
     The tails were M12 M13 M13 M12 M1 M1, with M1 at one end, and are now mirrored about the
     row's centre, so M12, M13 and M1 share a centroid. The clamps take vcn like the NMOS
     cascodes, so they share that row and its gate track, mirrored about the centre, and each
     clamp's inner finger faces the cascode drain of its own output. The row's tracks run fp,
     outp, vss, outn, fn and vdd from the bottom, so each output lies between its own side's
     folding node and vss, where outp used to run beside fn.

   W, L and finger counts are unchanged, and so are ota_core_gain and booster_p_gain at every
   corner, to the last digit: the kit's models take no edge or well-proximity term from the
   extraction, so what the dummies mend shows in no simulation. Only the wiring grows: ota_core
   from 660.0 to 673.3 fF (sp_p and sp_n by about 3 fF each, sn_p and sn_n by 1.5 fF) and
   booster_p from 133.5 to 150.5 fF, most of it on vdd and vss (its outputs by 0.5 fF each);
   the areas go from 6297 to 6647 and from 2561 to 2601 um2. On the new extractions the stage
   bench at slow_hot gives 0.01178 %FS, 2.434 mV and 1.1343 mW (0.01184 %FS, 2.475 mV and
   1.1343 mW before), and the loops bench at fast_cold pm_main 88.14, pm_cm 79.66,
   pm_booster_n 64.70, pm_booster_p 61.62, pm_booster_n_cm 93.46 and pm_booster_p_cm 87.33 deg
   (88.15, 79.84, 64.54, 61.95, 93.55 and 87.32 before).

   booster_n was redrawn with its dummies on its new schematic (sinks of 4.4 um, CMFB tails of
   11.2 um, sense devices of 4.8 um and the output clamps M18 and M19), so its figures move with
   the circuit as well as with the layout. ``signoff run signoff/booster_n.toml`` on commit
   706aa0a gives booster_n_gain 48.09, 45.50 and 48.96 dB at typical, slow_hot and fast_cold
   (extracted booster_n). The former layout on the former schematic gave 47.49, 44.91 and
   48.44 dB, from a scratch copy of that configuration which netlists the schematic of commit
   9bd7cd9 and draws the layout of commit 496a802. The area goes from 3442 to 3766 um2 and the
   wiring from 194.7 to 241.0 fF, most of it on vdd (68.2 to 96.4 fF) and vss (122.4 to
   152.2 fF). The stage bench at slow_hot (``signoff sim signoff/pulsett.toml stage --corner
   slow_hot`` on commit 4741dd2, every drawn cell extracted) gives 0.01003 %FS, 27.93 mV and
   1.1578 mW, against 0.00967 %FS, 32.44 mV and 1.1574 mW from a scratch copy of the
   configuration that simulates booster_n's schematic and the other drawn cells extracted.

Gate tracks run in metal2 below each row and source and drain tracks above it. Metal1 runs only
vertically, but for the gate bridges of two-finger units and the plates of the tied-off dummies.
Nets that join rows do so on vertical metal3 lines at the sides of the cell, and a port is
labelled on its metal3 line or, where it stays in one row, on its metal2 track. NMOS rows sit
inside a p-tap guard ring on vss. PMOS rows sit in n-wells with an n-tap guard ring, one well
for each body net: vdd, the pair's common source (tail) and, in booster_n, the common sources of
the two CMFB sense pairs (ct1, ct2).

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups, from the bottom
     - Lines at the left
     - Lines at the right
   * - ota_core
     - p-tap ring (sinks, NMOS cascodes), tail well (two pair rows), vdd well (PMOS cascodes,
       sources, tail device)
     - sn_p and sp_p, vss, sn_n and sp_n
     - tail, inp, inn beside the pair; vbp, outp, vdd, outn past the widest row
   * - booster_n
     - tail well (pair), ct1 well, ct2 well, p-tap ring (sinks, NMOS cascodes and output
       clamps), vdd well (PMOS cascodes, sources, CMFB tails and tail device)
     - inp, vref, inn
     - outp, ap, outn, an, vbp, vdd, fn, tail, fp, ct1, ct2, vss, then the capacitors
   * - booster_p
     - p-tap ring (sense pairs, pair), vdd well (sources, PMOS cascodes), p-tap ring (NMOS
       cascodes, sinks)
     - inp, inn
     - outp, ap, outn, an, fn, tail, fp, ct1, ct2, vdd, vss, then the capacitors

The inputs stay at the opposite side from the outputs in every cell. In each booster the two
cascode rows that drive the outputs face each other across the boundary of their groups, so the
output lines only span those two rows. The compensation capacitors sit right of the lines at the
height of the outputs, top plates to the output lines and bottom plates to vss on metal4. The
pictures ``doc/layout_ota_core.png``, ``doc/layout_booster_n.png`` and
``doc/layout_booster_p.png`` (``make layout-png``) shade the units of even-numbered devices red,
of odd-numbered devices blue and the dummies grey, so the ABBA and BAAB rows of each pair can be
read off.

Each switch cell places its n half and its p half side by side in one band: the NMOS fingers in
a p-tap guard ring on vss at the left, the PMOS fingers in their own n-well with an n-tap ring
at the right, 2 um apart. The well of sw_in is its ``well`` port (vrefp in the mdac), and that of
the other cells is vdd. The NMOS fingers at L 0.15 um are single-finger units, mirrored in turn,
and the PMOS fingers at L 0.35 um are two-finger units with the ``a`` terminal in the middle, so
that the input pin of sw_in and the bottom plate of sw_ref and sw_fb carry the smaller share of
the p junctions. The p fingers of sw_out are single and mirrored like the n half's, so that outp
and outn carry equal junctions. Each row ends on a dummy finger whose gate, source and drain are one metal1
piece down to its ring, on vss or on the well. Each gate track runs in metal2 below its row to
its port (en at the left, enb at the right). The two signal terminals are metal2 straps 0.6 um
wide above both rows, which take every contact column of their net in both halves and cross
the 2 um gap between the rings. sw_top is the n half alone. Every cell keeps its schematic's W,
L and number of fingers. The odd nineteenth finger of the p half of sw_ref and sw_fb is a
single-finger unit at the row's end.

.. list-table::
   :header-rows: 1

   * - Cell
     - n half, W / L (um), fingers
     - p half, W / L (um), units
     - Well
     - Area (um2)
   * - sw_in
     - 96 / 0.15, 24 of 4 um
     - 72 / 0.35, 6 of two 6 um fingers
     - well
     - 552.5
   * - sw_ref, sw_fb
     - 28 / 0.15, 7 of 4 um
     - 114 / 0.35, 9 of two 6 um fingers and one 6 um finger
     - vdd
     - 415.7
   * - sw_out
     - 8 / 0.15, 2 of 4 um
     - 24 / 0.35, 6 of 4 um
     - vdd
     - 186.0
   * - sw_top
     - 4 / 0.15, 1 of 4 um
     - none
     - none
     - 45.6

Magic extracts 36.3 fF between ``a`` and ``b`` of sw_in, 24.3 fF in sw_ref and sw_fb, 6.0 fF in
sw_out and 1.0 fF in sw_top. Nearly all of it lies between the neighbouring source and drain
contact columns of each finger, which the kit's generator covers with metal1 over their whole
height, and the schematic's device models hold none of it. It couples an open switch's two
sides. The pictures ``doc/layout_sw_in.png``, ``doc/layout_sw_ref.png``, ``doc/layout_sw_fb.png``,
``doc/layout_sw_out.png`` and ``doc/layout_sw_top.png`` show each device's units blue and the
dummies grey.

cap_array holds the sixteen 100 fF units of the MDAC (cap_mim_m3_1, 6.9 by 6.9 um) in two rows
of eight, inside a ring of 24 dummy units, so the array is 10 units wide and 4 high
(``layout/cap_array.tcl``, placed with the PDK's MIM generator through the ``cap`` primitive).
The positive half takes the left five columns and the negative half is its mirror image. In each
half the upper row reads Cf Cs Cs Cf and the lower row Cs Cf Cf Cs from the outer column
inwards, so Cs and Cf share one centroid. Every other column is mirrored, so that the top plates
of neighbouring units face each other and their bottom-plate contact columns face each other
too. No summing node then lies beside another unit's bottom plate, except across a row.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and route
   * - sump, sumn
     - metal5, one 2 um line up the middle of each column from its two units to the half's bus
       above the array
   * - bsp, bfp, bsn, bfn
     - metal2 under each row (Cs below the units' centre, Cf above), tapped by a via2 on each
       unit's bottom plate beside its MIM, and taken down to the ports below the array
   * - vss
     - metal4 frame, a 0.4 um line between rows and a 1 um line between the halves, every dummy's
       plates, and a p-tap ring around the array

The top plates and their metal5 lines only ever cross the metal4 shield, the dummies and their
own units. The bottom-plate tracks run under the units' metal3 plates. The picture
``doc/layout_cap_array.png`` shades Cs and Cf of the positive half red and blue, of the
negative half orange and green, and the dummies grey.

Each drawn cell has a configuration of kind analog with one row, from a testbench that holds
that cell alone, because a row of such a configuration needs every cell of its testbench drawn.
The bias network enters as top-level kit devices (``build/bench/cell_bias.spice``, made from
the bias cell's netlist). The replica sinks, sources and cascodes in the booster testbenches
are hand-written lines with the sizes of ota_core, and must follow them when ota_core changes.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Testbench
     - Limit
   * - ota_core
     - ota_core_gain
     - ota_core alone, cascode gates on the bias references (unboosted), gain at 1 Hz
     - at least 40 dB
   * - booster_n
     - booster_n_gain
     - booster_n around replicas of the ota_core sinks and NMOS cascodes, gain at 1 Hz
     - at least 40 dB
   * - booster_p
     - booster_p_gain
     - booster_p around replicas of the ota_core PMOS sources and cascodes, gain at 1 Hz
     - at least 40 dB
   * - cap_array
     - cap_array_ratio
     - cap_array alone, every net held by a source at vdd/2 (vss at 0) and each one driven in turn
       at 1 MHz, worse \|Cs/Cf - 1\| of the two halves
     - at most 0.05 %
   * - sw_in
     - sw_in_ron
     - sw_in alone, well at vdd/2 + 0.3 V, largest on-resistance over 0.51 V to vdd/2 + 0.3 V
     - at most 250 ohm
   * - sw_ref, sw_fb
     - sw_ref_ron, sw_fb_ron
     - the cell alone, largest on-resistance over 0.51 V to vdd/2 + 0.3 V
     - at most 300 ohm
   * - sw_out
     - sw_out_ron
     - sw_out alone, largest on-resistance over 0.51 V to vdd/2 + 0.3 V
     - at most 2 kohm
   * - sw_top
     - sw_top_ron
     - sw_top alone, largest on-resistance over 0.2 to 0.4 V
     - at most 500 ohm

The limits follow the plan's split of the DC gain into about 45 dB from the folded cascode and
40 dB from boosting. Each testbench prints the levels that its gain relies on and prints the gain
as zero when one of them is off.

The capacitor row reads each Cs and Cf as the current that its bottom-plate net drives into the
held summing node. It counts the units and every coupling between that net and the summing node,
routes included. Capacitance of the bottom plates to vss, to each other and to the other half is
not counted, because it does not enter the ratio. The bench prints no figure when a capacitance
lies more than 7% from four units at the corner's MIM density (``sw_cap_mim_ca`` and
``sw_cap_mim_dw`` of the kit), which a missing or misplaced unit exceeds. The window is wider
than the units' spread because extraction adds 20 fF to each (Extraction counts metal4 over the
MIM, below). The row holds no mismatch, so it judges the layout's own asymmetry. The units'
mismatch sigma of about 0.05% on Cs/Cf enters the stage's mismatch row.


The switch configurations add slow_cold to the three corners, because it is the worst corner of
every transmission gate. sw_in, sw_ref and sw_fb take the bars of the project's own rows. The
bar of sw_top comes from the lag that it adds to the sampled input against the comparators,
which sample the pins: R times the 0.8 pF of Cs and Cf on each side's top plates is 0.4 ns at
500 ohm, 7.5 mV of the sub-ADC's +/-150 mV redundancy for a full-scale 5 MHz input. The bar of
sw_out comes from the short in phi1, which must bring the outputs from the last residue of up to
0.6 V to each other through R C / 2, with about 0.5 pF on each output (an estimate); at 2 kohm
the residue is below 0.01 %FS after 4.3 ns of phi1's 46 ns. Each switch testbench prints its
gate drives, the 1 mV across the switch and the ends of its sweep, and stops with no figure when
one of them is off.

Figures on the extracted cells
   Single runs of ``signoff sim signoff/pulsett.toml BENCH --corner CORNER`` with ota_core,
   booster_n and booster_p extracted from the earlier channel-routed layout, in which every net
   ran out to its own metal3 line at the right of the cell (bias, cmfb and the other cells
   schematic), against the
   same runs with ``--schematic``, both with the ota_core sinks at 40/1.2 um on vbnc, the
   24/0.25 um NMOS cascodes and the tracking bias. The schematic cells have no wire-load
   capacitors inside them in either run.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Extracted
        - Schematic
      * - dc_gain
        - slow_hot
        - 94.12 dB
        - 93.86 dB
      * - pm_main, pm_cm
        - slow_hot
        - 83.3, 70.8 deg
        - 85.3, 72.3 deg
      * - pm_booster_n, pm_booster_p
        - slow_hot
        - 68.9, 64.5 deg
        - 70.1, 68.3 deg
      * - pm_booster_n_cm, pm_booster_p_cm
        - slow_hot
        - 89.8, 88.3 deg
        - 83.2, 86.6 deg
      * - pm_main, pm_cm
        - fast_cold
        - 83.1, 78.5 deg
        - 85.6, 79.3 deg
      * - pm_booster_n, pm_booster_p
        - fast_cold
        - 68.2, 62.9 deg
        - 69.4, 67.0 deg
      * - pm_booster_n_cm, pm_booster_p_cm
        - fast_cold
        - 89.7, 86.7 deg
        - 83.2, 85.6 deg
      * - settling
        - slow_cold
        - 30.14 ns
        - 29.91 ns
      * - stage error, output_cm, power
        - typical
        - 0.0139 %FS, 7.6 mV, 1.254 mW
        - 0.0063 %FS, 7.3 mV, 1.250 mW

   Extraction adds about 70 fF of wiring to each folding node (sn_p, sn_n) of ota_core and
   about 30 fF to each booster output. The sensed-node poles fall by 40 to 50%
   (pole_nsense 1.97 to 1.10 GHz at slow_hot, 3.26 to 1.69 GHz at fast_cold), and each
   booster's unity-gain frequency by about half (booster_n 451 to 217 MHz, booster_p 351 to
   213 MHz at fast_cold). Both boosters now sit below the plan's window of twice the main
   loop's unity gain: booster_n at 0.83 and booster_p at 0.81 of it at slow_hot, and 0.72 and
   0.71 at fast_cold, against 1.49, 1.21, 1.39 and 1.08 on the schematic. The margins and the
   40 ns settling row hold, while the 30 ns stretch row is missed by 0.14 ns. The loops bench
   as it now stands puts that same layout at 1.75 and 1.79 at slow_hot (below), so those ratios
   belong to an earlier state of the bench.

Wiring of the self-contained layouts
   The scripts now give each node only the wire it needs. The folding nodes of ota_core join
   their rows on short metal3 lines at the left edge, next to the rows, and the booster outputs
   join two facing cascode rows. The table gives the wiring capacitance of each net (the sum of
   the capacitors that Magic extracts from it to every other net, from ``signoff extract`` of
   each cell's configuration) for the channel-routed layout, for the self-contained one before
   the row-end dummies and for the present one with them.

   .. list-table::
      :header-rows: 1

      * - Cell
        - Nets
        - Channel-routed (fF)
        - Self-contained (fF)
        - With end dummies (fF)
      * - ota_core
        - sn_p, sn_n
        - 82.9, 85.9
        - 56.7, 56.1
        - 58.3, 57.5
      * - ota_core
        - sp_p, sp_n
        - 55.3, 62.7
        - 40.7, 46.1
        - 43.9, 49.1
      * - ota_core
        - gn_p, gn_n (booster_n outputs)
        - 14.4, 11.9
        - 5.0, 3.9
        - 5.3, 4.1
      * - ota_core
        - gp_p, gp_n (booster_p outputs)
        - 21.5, 17.6
        - 13.4, 11.0
        - 13.8, 11.3
      * - ota_core
        - outp, outn
        - 45.8, 55.5
        - 43.0, 46.8
        - 43.5, 47.1
      * - booster_n
        - outp, outn
        - 21.5, 21.7
        - 9.4, 10.4
        - 11.6, 13.2
      * - booster_n
        - fn, fp
        - 21.9, 24.6
        - 18.5, 19.3
        - 20.7, 20.7
      * - booster_p
        - outp, outn
        - 19.1, 19.1
        - 9.1, 10.3
        - 9.7, 10.8
      * - booster_p
        - fn, fp
        - 23.7, 25.4
        - 18.9, 19.1
        - 19.4, 20.1

   The last column of booster_n is the redrawn cell on its new schematic. The clamps' contact
   columns add about 2 fF to each output, most of it to vdd (outp 1.1 to 3.1 fF), and the vss
   track between the outputs takes outp to outn from 3.4 to 2.7 fF. outn stays 1.5 fF above
   outp, and its line stands 2.4 um further right, so each of its tracks is that much longer.

   Of what remains on each folding node of ota_core, about 22 fF is to tail, the net of the
   pair's source strips and of its n-well, and 14 to 16 fF is to vss, along the 74 um sink row
   (before the row-end dummies, which lengthen it by 4.4 um).

   The loops bench at slow_hot (``signoff sim signoff/pulsett.toml loops --corner slow_hot``,
   ota_core and both boosters extracted, the other cells schematic) was run once on each
   layout. The booster window asks for a booster unity gain of at least twice the main loop's
   (ratio at least 1) and at most 0.4 times the sensed-node pole (ratio at most 1).

   .. list-table::
      :header-rows: 1

      * - Figure (slow_hot)
        - Channel-routed
        - Present
      * - ugf_main, pm_main
        - 40.30 MHz, 88.0 deg
        - 40.34 MHz, 88.3 deg
      * - pm_cm
        - 77.2 deg
        - 77.1 deg
      * - pole_nsense, pole_psense
        - 1.09, 1.04 GHz
        - 1.25, 1.15 GHz
      * - ugf_booster_n, ugf_booster_p
        - 140.7, 144.3 MHz
        - 184.5, 162.7 MHz
      * - booster_n_over_2ugf_main, booster_p_over_2ugf_main
        - 1.75, 1.79
        - 2.29, 2.02
      * - booster_n_over_04pole, booster_p_over_04pole
        - 0.32, 0.35
        - 0.37, 0.35
      * - pm_booster_n, pm_booster_p
        - 70.0, 64.3 deg
        - 66.6, 63.6 deg
      * - pm_booster_n_cm, pm_booster_p_cm
        - 90.6, 88.4 deg
        - 93.1, 89.5 deg

   The present layout holds both boosters inside the window with a margin of 2.02 against 1 at
   the lower edge and 0.37 against 1 at the upper edge. The bench read hold levels of 0.561 and
   0.566 V and output common modes of 0.808 and 0.806 V for its amplifying and its sampling
   amplifier, the same to 0.1 mV on both layouts.

Extracted stage transient costs 2.5 times the schematic one
   The extracted cells carry one transistor for every finger (about 200 in ota_core against
   13 in the schematic) and their wiring capacitors. One stage transient at typical took
   237 s of ngspice analysis time extracted against 96 s on the schematic (stage bench, the
   two runs one after the other on a shared machine).

   The stage benches now simulate the same extraction with each device's parallel fingers
   merged into one multi-finger device (``scripts/merge_fingers.py``, ``make pex``): widths,
   junction areas and perimeters add, and every wiring capacitor stays. The stage transient at
   typical took 106 s, and its worst held-residue error was 0.0163 %FS against 0.0139 %FS
   finger by finger and 0.0063 %FS on the schematic (stage bench, typical).

Dummy with its gate on vss counted as a device
   The first booster_p dummies had source and drain on tail and the gate on vss. LVS found
   9 nfet_01v8_lvt against 8, because only a device with every end on one net is dropped as a
   shorted dummy. The dummy gates are now on the pair's common source too.

Metal3 below its minimum area
   A channel line that carried a single track was 0.38 by 0.6 um, 0.228 um\ :sup:`2` against
   0.24 (met3.6, Magic and KLayout). Every line now extends 0.4 um past its outer vias.

Magic commands called by their full name failed
   Inside the ``rows`` namespace, ``::box`` returned an empty error, because Magic dispatches a
   command by the name it is called with. The shared procedures call ``magic::box`` and
   ``magic::label``.

Gain error from an input line beside an output line
   With the first channel order, the metal3 line of inn ran beside that of outp for about
   25 um, and extraction gave 0.93 fF from inn to outp against 0.002 fF from inp to outn.
   That adds to one 400 fF feedback capacitor only, and the stage bench at typical read
   residues 0.12% low, an error of 0.058 %FS against 0.0037 %FS on the schematic (extracted
   ota_core, boosters and amplifier levels). The input lines of ota_core now join only the two
   pair rows, 22 um left of the output lines. Extraction of the present ota_core gives
   0.016 fF from inp to outn, 0.011 fF from inn to outn and none to outp.

Cell row on the whole amplifier could not pass
   The first cell testbench measured each booster's gain inside the amplifier. The analog
   configuration failed the row with "bias, cmfb has no layout yet" and judged it only on the
   schematic. The cell testbenches now hold the drawn cell alone, with the bias network as kit
   devices and replica cascodes as the load.

Script procedure that replaced a Magic command
   The first self-contained ota_core script defined a procedure ``snap`` for rounding to the
   5 nm grid. Magic has a ``snap`` command of its own, which its device generators call, and
   they stopped with "wrong # args". The rounding procedure is now ``on_grid``, and every
   procedure name in the scripts was checked with ``info commands`` inside Magic.

Sink row with eight fingers a side
   The first sink loop repeated its ABBA group ``sink_nf / 8`` times and drew 16 um of each
   sink against 40 um, which LVS reported. A group holds two two-finger units of each device,
   so the count is ``sink_nf / 4``.

MIM bottom plate near a metal3 line
   The booster capacitors placed 3 um right of the vss line left 0.47 um from their metal3
   bottom plate to the line, against 1.2 um (capm.2b_a, KLayout). They now sit 4 um right of
   it.

Port label on no drawn shape
   vref of booster_p stays on the metal2 track of the sense row, with no metal3 line, and its
   first label was given on metal3. signoff refused the extraction with "the port vref has no
   label on a drawn shape of the top cell". It is labelled on its metal2 track.

Planted fault that no longer applied
   The pair_finger_crossed patch was written against the channel-routed ota_core script and
   failed to apply to the new one, which signoff counts as an error and not as a caught fault.
   The patch was made again against the new script and is caught as lvs:ota_core.

Stage with the drawn switch cells
   Single runs of ``signoff sim signoff/pulsett.toml stage --corner typical`` and ``switches
   --corner slow_cold`` on commit 55ab10a, with the core and all five switch cells extracted
   and merged, against the same runs from a scratch copy of the configuration without the
   switch cells' ``[[cell]]`` entries, which simulates the switch schematics (the stage on
   commit 9f1a61e, whose switch schematics are the same). The held-residue error of every conversion fell by about 30%, in proportion to
   the residue. The cause was not isolated.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Switches extracted
        - Switch schematics
      * - stage error, typical
        - 0.01106 %FS
        - 0.01601 %FS
      * - output_cm, typical
        - 6.205 mV
        - 6.124 mV
      * - power, typical
        - 1.3072 mW
        - 1.2999 mW
      * - switch_ron_in, ref, fb at slow_cold
        - 218.84, 286.80, 286.80 ohm
        - 223.41, 289.21, 289.21 ohm

Dummy tie beside a ring via
   The first dummy tie of sw_top ran its metal1 down into the contact row on the lower side of
   the p-tap ring, 0.07 um from the metal1 pad of the ring's first via, which stands 0.045 um
   above the contact row (met1.2, Magic and KLayout). Each switch script now draws metal1 over
   the whole lower side of its rings, 0.32 um high, so that the pads and the ties merge.

Settling at slow_hot slower with the drawn switches
   With every leaf that is drawn now in the stage, the settle bench read 29.76 ns at slow_hot
   (``signoff sim signoff/pulsett.toml settle``, commit 05ec23c; 31.26 ns in the whole run on a clean clone of 06dddf4), against 23.59 ns with only the
   core drawn (commit c493f88), and the main loop's unity-gain frequency there fell from 42.0 to
   35.6 MHz (loops bench). Runs of the settle bench at slow_hot from scratch copies of the
   configuration, each with booster_n as a schematic without its clamps and one switch cell
   drawn, split the loss. The drawn sw_in costs most. In phi2 the open input switch of Cf hangs
   its extracted coupling between terminals (36 fF, which the schematic does not hold) and its
   drawn junctions on the output. Its n half is drawn as 24 single fingers, each with its own
   source and drain, so its junction areas are twice the schematic's (27.8 against 13.9 and
   15.1 um2). With every cell drawn (commit c9e7839), the settle bench at slow_hot read
   31.22 ns; a scratch copy of sw_in's merged extraction without the 36 fF read 30.36 ns, and one
   with the n half's junctions at the schematic's areas 30.21 ns. Fingers that share their
   diffusion in pairs would take back about a nanosecond. The stretch row of 30 ns is then met with 0.2 ns to spare at slow_hot, and the
   specification's 40 ns with 10 ns. No change is made to the switches, whose sizes the
   on-resistance rows and the third harmonic at slow_cold hold.

   .. list-table::
      :header-rows: 1

      * - Drawn switches in the stage (slow_hot, settle bench)
        - settle_ns
      * - none (cap_array drawn)
        - 23.43
      * - sw_ref alone
        - 24.73
      * - sw_fb alone
        - 24.91
      * - sw_in alone
        - 27.93
      * - all five
        - 31.02 (31.14 with the clamps, 29.76 with booster_n drawn)

Mismatch sample 4 with the new booster_n
   The 40-sample run's failing sample was rerun on commit c493f88 with only booster_n's schematic
   and layout replaced by the new ones (``signoff sim signoff/pulsett.toml mismatch --samples 5``
   at slow_hot, the same seed base). Sample 4 now errs by 0.0146 %FS, against 0.354 %FS before,
   and the other four stay within 0.025 %FS. The new booster_n draws its own mismatch in another
   order, so the sample holds the same draws for every cell but booster_n.

Switch units shaded as dummies
   layout/plot_layout.py took every name that was not M and a number for a dummy, so the
   switch pictures showed MN1 and MP1 grey. It now strips every leading capital, so that DN and
   DP stay dummies and MN1 and MP1 are shaded as device 1.

Capacitor array on the extracted stage
   The table gives cap_array's row and the extracted capacitances of each half from
   ``signoff run signoff/cap_array.toml`` at commit f6e3455. The two halves agree to the last
   digit printed.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Four units, kit (fF)
        - Cs, Cf extracted (fF)
        - \|Cs/Cf - 1\| (%)
      * - typical
        - 397.62
        - 417.508, 417.527
        - 0.0044
      * - slow_hot, slow_cold
        - 455.38
        - 475.264, 475.282
        - 0.0039
      * - fast_cold
        - 344.41
        - 364.297, 364.316
        - 0.0050

   The table below gives the capacitance of each summing node that lies outside the units, from
   the same extraction (the same on sumn with the halves exchanged). The 19.9 fF to each
   bottom-plate net of its own half is the overlap term of the next note, and counts in Cs and
   Cf alike.

   .. list-table::
      :header-rows: 1

      * - sump to
        - Extracted (fF)
      * - vss (shield, dummies, ring)
        - 27.96
      * - bsp, bfp
        - 19.888, 19.907
      * - sumn
        - 0.023
      * - bsn, bfn
        - 0.005, 0.021

   The feedback factor at D = 0 was read with ``benches/beta.sp`` through a scratch copy of the
   configuration (``build/beta/beta.toml``, signoff/pulsett.toml with ``name = "beta"`` and that
   deck as a bench) by ``signoff sim build/beta/beta.toml beta --corner typical,slow_cold``, at
   commit 351c905. The deck drives the outputs for beta and then each summing node for its total
   capacitance and the amplifier's input capacitance (Cin). The schematic column is the same run
   with spice/mdac.spice and signoff/pulsett.toml of commit 6bd055d, whose sixteen units are
   schematic lines.

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical, array extracted
        - typical, schematic units
        - slow_cold, array extracted
        - slow_cold, schematic units
      * - total capacitance of each summing node (fF)
        - 1025.8
        - 958.0
        - 1126.0
        - 1058.2
      * - Cin (fF)
        - 152.1
        - 152.1
        - 136.4
        - 136.4
      * - beta
        - 0.4070
        - 0.4151
        - 0.4221
        - 0.4303

   The array's 28 fF to vss is 2.7% of the summing node at typical and 2.5% at slow_cold, and
   without it beta would be 0.418 and 0.433. The rest of the node is Cs, Cf, Cin, the 8 fF wire
   load between the leaves and the top-plate switch. Against the schematic units beta falls by
   1.9% at both corners.

   The stage and settle benches were run once each on commit 9b5404d with the array extracted,
   and once each with the schematic units as above. The array leaves the function error at
   typical where it was and shortens the settling slightly, though beta falls. These runs do
   not separate the cause. The extracted Cf is 5% larger, and the array adds 13 to 14 fF from
   each bottom-plate net to vss.

   .. list-table::
      :header-rows: 1

      * - Command
        - Array extracted
        - Schematic units
      * - ``signoff sim signoff/pulsett.toml stage --corner typical``
        - 0.01586 %FS, 6.124 mV, 1.300 mW
        - 0.01601 %FS, 6.124 mV, 1.300 mW
      * - ``signoff sim signoff/pulsett.toml settle --corner slow_cold``
        - 27.11 ns
        - 27.62 ns

   At commit f6e3455 the stage bench at fast_cold gave 0.02593 %FS and 13.922 mV, and the loops
   bench at slow_hot, slow_cold and fast_cold gave worst margins of 88.12 deg (pm_main), 70.56
   (pm_cm), 64.59 (pm_booster_n), 61.95 (pm_booster_p), 92.17 (pm_booster_n_cm) and 87.32 deg
   (pm_booster_p_cm), with the array extracted. Single runs at commit 680e0fc at the README's worst corners gave a
   saturation margin of 49.48 mV (swing, slow_hot), a DC gain of 93.85 dB (dc_gain, slow_hot), a
   redundancy error of 0.02979 %FS (band, fast_cold) and a start-up error of 0.03015 %FS
   (startup, slow_cold). None of these was run with the schematic units. The mismatch bench at
   slow_hot (``signoff sim -j 2 signoff/pulsett.toml mismatch --corner slow_hot --samples 20``,
   commit 93429d2) held 19 of 20 samples within 0.1 %FS. Sample 4 erred by 0.29 %FS, the
   sample of booster_n's CMFB range on the pending list, and the worst of the others by
   0.042 %FS (sample 16).

   Both use the extracted ota_core and boosters. The stage transient took 269 s of analysis
   time with the array, on a machine with a load of about 15.

Extraction counts metal4 over the MIM
   The first extraction gave 417.3 fF for each group of four units against 397.6 fF from the
   kit's model. Magic's SKY130 rules take the metal4 of each top plate as overlapping the metal3
   bottom plate below the MIM (84 aF/um\ :sup:`2` and the fringe), about 5 fF a unit, although
   the MIM's own top plate lies between them and the kit's model already holds the device. The
   term is the same on every unit, so the ratio keeps it out, and it adds about 5% to Cs and Cf
   in every stage bench. The capacitor bench's window allows for it.

Shield lines beside the top plates
   The first array had a metal4 vss line 0.4 um from every side of every unit, between each top
   plate and its neighbour's bottom-plate contact column. It gave 36.8 fF from each summing node
   to vss, most of it sidewall to those lines. Mirroring every other column puts plate beside
   plate and contact column beside contact column, so the lines between columns are gone, the
   lines between rows are 0.4 um wide at 1.25 um from the plates, and the figure is 28.0 fF.

Bottom-plate contact columns too close
   With the columns mirrored at a 10.6 um pitch, the facing metal3 bottom plates stood 0.38 um
   apart against 0.4 um for metal3 over 3 um wide (met3.3d in Magic, m3.3cd in KLayout). Those
   columns now sit 10.8 um apart.

Metal3 pad of the ring's via stack below its minimum area
   The via2 and via3 that join the p-tap ring's metal2 strap to the metal4 frame left a metal3
   pad of 0.2 um\ :sup:`2` against 0.24 (met3.6). A 0.8 um square of metal3 is drawn there.

Circuit faults on the removed capacitor lines
   The two circuit faults of the stage configuration edited the sixteen unit lines of
   mdac_network, which cap_array replaced, so their patches no longer applied. signoff's
   extraction refuses a layout that does not match its schematic, so a slip in the drawn array
   cannot reach the stage benches and is caught by LVS in cap_array's own configuration (a Cf
   unit's top plate left off sump, ``cf_top_plate_open``). The stage faults are now a Cf input
   switch on inn (``cf_input_crossed``, function_typical) and the 6 fF wire load of bsp written
   onto sump (``cs_load_on_sump``, model_sndr), which raises Cs/Cf of that half by 1.4%. Each was
   run once on a copy of the project with its patch applied. The stage bench at typical gave
   49.19 %FS with the first (copy of commit 81968bd), and the model bench at typical gave an SNDR
   of 54.98 dB with the second (copy of commit eac9522), whose grid read a capacitor ratio of
   1.0072 over the two halves. signoff's own fault check of the stage configuration was not run.

Benches that read the capacitor units by name
   The noise bench took Cs and Cf from the capacitance parameters of the units xcsp1 to xcfp4
   of mdac_network, and the model bench's offset run took each unit's mismatch draw the same
   way. Inside the extracted cap_array the units are X0 to X39 in Magic's order, so both would
   have stopped. The noise bench now measures Cs and Cf on two loose copies of cap_array in the
   same deck, each with one bottom-plate net driven at 1 MHz and its summing node held, and
   printed cs_cf_ff = 835.04 and an input noise of 203.26 uV at typical and 85 C
   (``signoff sim signoff/pulsett.toml noise --corner typical`` at commit 11d88d6), and
   213.96 uV at fast_cold and 85 C, the row's worst corner, at commit 3a2319e. The model
   bench finds each unit by its two plates in the netlist of the run (``array_units`` in
   ``scripts/model_bench.py``). Its offset deck for copy 0, run by hand in ngspice with the
   typical header of a stage run and the extracted array, gave Cs/Cf errors of 1.19e-4 and
   1.24e-4 on the two halves under mismatch.

Loops transient stopped on the merged booster_n
   With the redrawn booster_n (commit 4741dd2, ``make``), ``signoff sim signoff/pulsett.toml
   loops --corner slow_hot`` stopped 1 ps into its transient with "Timestep too small", naming
   node ib2, so none of its rows was measured. The same bench ran at typical, slow_cold and
   fast_cold (pm_booster_n 65.01, 65.81 and 63.70 deg). At slow_hot it also ran from scratch
   copies of the configuration that simulate the finger-by-finger extraction, the merged netlist
   without its shorted dummies, and the merged netlist with the dummies' junction areas and
   perimeters set to zero. The last two gave the same figures to the last digit (pm_main 88.24,
   pm_booster_n 66.11 and pm_booster_n_cm 88.59 deg), so the dummies do nothing in the circuit,
   and the failure comes with the junction areas that Magic lumps on one dummy of each net
   (30.0 um2 and 220 um of perimeter on vdd, 11.6 um2 on ct1 and on ct2). The kit's FET model
   cards in libs.ref set rbodymod = 1, which puts each junction behind internal body
   resistors, and that is the likely way by which a device with every terminal on one net
   reaches the time step.
   ``scripts/merge_fingers.py`` now leaves out every device whose four terminals are one net,
   which is exact, because every junction lumped on it lies between that net and itself.

Amplifier schematics
--------------------

ota_core, booster_n, booster_p, bias and cmfb are drawn in xschem with wires, and each has a
symbol, which sets the port order of its subcircuit. Each netlist of a drawn cell was compared
with the one written from the former generated schematic, with continuation lines joined and
lines sorted, and the two are identical. Two drawing errors were found that way.

CMFB tails of booster_n over the wrong sense pairs
   The first drawing put M12 over the sense pair of inn (M16, M17) and M13 over that of inp, so
   M12 fed ct2 and M13 fed ct1. The two devices are the same size, so the circuit did not change,
   but benches and the layout refer to them by name. The two names were exchanged.

vrefp left unnamed in bias
   The body of the follower M21 was labelled vrefp on a stub of its own, and the node that M20,
   M21 and M6 share had no label, so xschem called it net1 and exited with status 10. A vrefp label
   on that node joins the two.

Operating points at typical
---------------------------

Read from the operating point of the noise bench's frozen amplification phase with the
temperature set to 27 C, outputs at vcm (tt, 1.8 V, schematic). Currents in uA, voltages in
V, magnitudes for PMOS devices. Every device is saturated. vrefn sits at 0.334 V, the
folding nodes at 0.343 V, vrefp at 1.532 V and the PMOS cascode sources at 1.542 V.

.. list-table:: ota_core
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 218
     - 1.125
     - 0.737
     - 0.164
   * - M2, M3 input pair
     - 109
     - 0.374
     - 0.717
     - 0.098
   * - M4, M5 sinks
     - 197
     - 0.801
     - 0.342
     - 0.199
   * - M6, M7 NMOS cascodes
     - 88
     - 0.676
     - 0.555
     - 0.085
   * - M8, M9 PMOS cascodes
     - 88
     - 0.442
     - 0.642
     - 0.108
   * - M10, M11 fixed sources
     - 36.1
     - 1.125
     - 0.256
     - 0.163
   * - M12, M13 CMFB sources
     - 52
     - 1.125
     - 0.256
     - 0.164

.. list-table:: booster_n
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 11.2
     - 1.125
     - 1.091
     - 0.164
   * - M2, M3 input pair
     - 5.6
     - 0.364
     - 0.373
     - 0.093
   * - M4, M5 sinks
     - 19.8
     - 0.766
     - 0.332
     - 0.144
   * - M6, M7 NMOS cascodes
     - 9.6
     - 0.753
     - 0.683
     - 0.120
   * - M8, M9 PMOS cascodes
     - 9.6
     - 0.482
     - 0.505
     - 0.124
   * - M10, M11 sources
     - 9.6
     - 1.125
     - 0.273
     - 0.165
   * - M12, M13 CMFB tails
     - 11.1
     - 1.125
     - 1.032
     - 0.164
   * - M14, M16 CMFB sense
     - 4.6
     - 0.423
     - 0.432
     - 0.144
   * - M15, M17 CMFB reference
     - 6.5
     - 0.432
     - 0.765
     - 0.149

.. list-table:: booster_p
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 10.6
     - 0.766
     - 0.879
     - 0.144
   * - M2, M3 input pair
     - 5.3
     - 0.662
     - 0.654
     - 0.059
   * - M4, M5 sources
     - 20.7
     - 1.125
     - 0.265
     - 0.163
   * - M6, M7 PMOS cascodes
     - 9.9
     - 0.491
     - 0.433
     - 0.130
   * - M8, M9 NMOS cascodes
     - 9.9
     - 0.754
     - 0.764
     - 0.121
   * - M10, M11 sinks
     - 9.9
     - 0.766
     - 0.332
     - 0.144
   * - M12, M13 CMFB tails
     - 10.5
     - 0.766
     - 0.802
     - 0.144
   * - M14, M16 CMFB sense
     - 5.5
     - 0.738
     - 0.729
     - 0.086
   * - M15, M17 CMFB reference
     - 5.0
     - 0.728
     - 0.995
     - 0.082

.. list-table:: bias, reference and core-sink legs
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M16 vrefn sink
     - 18.9
     - 0.762
     - 0.333
     - 0.141
   * - M17 vrefn follower
     - 9.2
     - 0.854
     - 1.464
     - 0.189
   * - M18 vrefn diode
     - 9.6
     - 1.187
     - 1.186
     - 0.524
   * - M19 diode source
     - 9.6
     - 1.114
     - 0.610
     - 0.156
   * - M20 vrefp source
     - 18.4
     - 1.114
     - 0.267
     - 0.155
   * - M21 vrefp follower
     - 8.1
     - 1.094
     - 1.531
     - 0.143
   * - M22 vrefp diode
     - 9.6
     - 1.357
     - 1.351
     - 0.397
   * - M23 diode sink
     - 9.6
     - 0.762
     - 0.436
     - 0.141
   * - M24 vbnc source
     - 19.7
     - 1.114
     - 0.997
     - 0.156
   * - M25 vbnc cascode
     - 19.7
     - 0.749
     - 0.462
     - 0.123
   * - M26 vbnc diode
     - 19.7
     - 0.801
     - 0.336
     - 0.199

Booster levels and headroom at every corner
-------------------------------------------

Read inside the converting stage by the swing bench's deck, run outside CI with a print of
each device and of the booster levels, at the held +/-0.6 V residues just before phi2 falls
(schematic). Margins are the least Vds - Vdsat over both residues in mV. Levels are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - Input pair
     - Sinks
     - NMOS cascodes
     - PMOS cascodes
     - PMOS sources
     - booster_n input
     - booster_n output
     - booster_p input
     - booster_p output
   * - typical
     - 582
     - 602
     - 143
     - 160
     - 219
     - 92
     - 0.343
     - 1.01 to 1.03
     - 1.542
     - 1.07 to 1.12
   * - slow_hot
     - 589
     - 380
     - 113
     - 43
     - 78
     - 101
     - 0.347
     - 1.02 to 1.04
     - 1.334
     - 0.84 to 0.90
   * - slow_cold
     - 561
     - 584
     - 90
     - 174
     - 185
     - 87
     - 0.252
     - 0.97 to 0.98
     - 1.387
     - 0.70 to 0.74
   * - fast_cold
     - 538
     - 883
     - 170
     - 292
     - 367
     - 75
     - 0.331
     - 1.00 to 1.02
     - 1.760
     - 1.30 to 1.33

The least figure of the swing bench over all devices is the saturation row.
The swing bench reads the same margins inside the converting stage, at full-swing residues
just before phi2 falls, and its least figure is the saturation row.

Sub-ADC thresholds
------------------

From ``make thresholds`` (the thresholds bench at each corner) on commit 11e99b0, on the
schematic. The stage converts inputs 5 mV apart from 137.5 to 162.5 mV of either sign, and each
threshold lies between the largest input that kept D = 0 and the smallest that did not. The
decision margin is the least time from a comparator's decision to the rise of phi2 over those
conversions, which lie close to a threshold and decide slowest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ladder tap difference (mV)
     - High threshold (mV)
     - Low threshold (mV)
     - Decision margin (ns)
   * - typical
     - 150.01
     - 147.5 to 152.5
     - -152.5 to -147.5
     - 2.41
   * - slow_hot
     - 150.01
     - 147.5 to 152.5
     - -152.5 to -147.5
     - 2.17
   * - slow_cold
     - 150.01
     - 147.5 to 152.5
     - -152.5 to -147.5
     - 2.06
   * - fast_cold
     - 150.01
     - 147.5 to 152.5
     - -152.5 to -147.5
     - 2.56

At slow_cold the comparator clock rises 2.43 ns before phi2, and in a copy of that run that
also saved the encoder's outputs the last select edge came at least 1.37 ns before phi2 rose.
Before the comparators were isolated and fired on p1, the same stage put out D = 0 at +/-0.21 V
and D = +/-1 at +/-0.23 V at typical. With the isolation but the 2.6 kohm ladder, both
thresholds lay between 152.5 and 157.5 mV at slow_hot and slow_cold.

Mismatch run of 40 samples
--------------------------

From ``make mismatch40`` (``signoff sim -j 2 signoff/pulsett.toml mismatch --samples 40``)
on commit 4115f08, at slow_hot, on the schematic. Each sample converts 0 V for the offset and
then +/-0.59, +/-0.17 and +/-0.16 V. Of the 40 samples 38 hold every error within 0.1 %FS,
a share of 0.95. Samples 16 and 38 miss at full scale, for the reason given in the note on
full-scale errors in two mismatch samples, under Amplifier.

.. list-table::
   :header-rows: 1

   * - Input
     - Worst error (%FS)
     - Sample
     - Next worst (%FS, sample)
   * - +0.59 V
     - 0.169 (missed)
     - 38
     - 0.067 (16), 0.037 (9)
   * - -0.59 V
     - 0.120 (missed)
     - 38
     - 0.110 (16, missed), 0.041 (34)
   * - +/-0.17 V
     - 0.027
     - 12
     - 0.026 (32)
   * - +/-0.16 V
     - 0.028
     - 12
     - 0.027 (32)

The held residue of the 0 V conversion spans -24.2 to +21.8 mV over the samples. In samples
25, 26, 32 and 34 one of the +/-0.16 or +/-0.17 V conversions gave D = 0, which redundancy
corrects. One sample took 44 to 76 s of ngspice analysis time (median 60 s), with other runs
sharing the machine.

The same 40 samples were run again on commit be08b16, after the noise sizes, the tracking
references, the drawn core (simulated extracted, with merged fingers) and the larger CMFB
refresh capacitors (``signoff sim -j 4 signoff/pulsett.toml mismatch --samples 40``, slow_hot).
The extracted netlist draws its mismatch in another order, so sample numbers do not match the
run above. Of the 40 samples 39 hold every error within 0.1 %FS, a share of 0.975. Sample 4
misses at full scale, for the reason given on the pending list (booster_n's CMFB at the end of
its range), and the former misses are gone from the population: the next worst sample errs by
0.048 %FS.

.. list-table::
   :header-rows: 1

   * - Input
     - Worst error (%FS)
     - Sample
     - Next worst (%FS, sample)
   * - +0.59 V
     - 0.342 (missed)
     - 4
     - 0.040 (16), 0.026 (27)
   * - -0.59 V
     - 0.323 (missed)
     - 4
     - 0.044 (16), 0.030 (40)
   * - +/-0.17 V
     - 0.048
     - 16
     - 0.023 (4), 0.022 (35)
   * - +/-0.16 V
     - 0.043
     - 16
     - 0.024 (35), 0.023 (13)

The held residue of the 0 V conversion spans -16.0 to +13.8 mV over these samples. One sample
took 53 to 87 s of ngspice analysis time (median 69 s), with four runs and the crossings
sharing the machine.
