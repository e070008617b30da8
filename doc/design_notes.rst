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

Benches read the stage before the CMFB had settled
   With three warm-up conversions the output common mode of the first scored conversions read
   0.80 V against 0.90 V at typical (97 mV, stage bench, schematic). With two, the swing bench
   found the output common mode at 0.50 V at slow_cold and an NMOS cascode 172 mV into triode,
   and the settle bench read 51.5 ns there. The switched-capacitor CMFB starts from whatever
   charge the operating point leaves on its capacitors and halves its error each period.
   Every stage bench now runs six warm-up conversions before it scores one. The output
   common-mode error at typical fell to 11 mV, the slow_cold swing margin to +100 mV and the
   slow_cold settling time to 28.5 ns.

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

Amplifier
---------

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

Bias cascode in triode at slow_cold
   The cascoded pull-down that sets vbp left its cascode at Vds 0.14 V against a Vdsat of
   0.11 V, because vbp is only 0.39 V there. The cascode was removed. The plain mirror's 6%
   current error is absorbed by the CMFB loops.

CMFB control node read from a transient railed the operating point
   The gain from the CMFB control node to the output common mode is near 60 dB, so holding
   the node at the value a transient settled at put the .op output at 0.28 V. The AC and
   noise benches hold the node through 1 Gohm with a source trimmed by the output common
   mode, which is out of the way above 10 kHz.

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

Delay line too slow, then inverted
   Inverters at L 0.5 um loaded by 4 x 4 um MIM capacitors gave 2 ns at typical. The MIM loads
   were dropped and the two slow stages use L 0.6 um, for 0.55 ns at typical and 0.36 ns at
   fast_cold. An early version had an even number of inversions ahead of p1d, which made p1d
   the inverse of phi1. The line now starts from the non-inverted buffered node.

Duplicate device names in clock_gen
   The NAND and inverter helpers of the schematic script produced the same device names and
   ngspice stopped with "device already exists". The NANDs are named G*.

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
   with a slew segment, a damped ring and a doublet.

Settling fit with near-equal time constants
   When the two fitted time constants were close, least squares returned large opposite
   amplitudes. The doublet is held to at least twice the main time constant, and a fit that
   misses the simulated error at the hold by more than 50 uV fails the bench.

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

Operating points at typical
---------------------------

Read from an operating-point run of the amplifier alone, its outputs held at vcm by an
ideal-feedback testbench that is not kept in the repository (tt, 1.8 V, 27 C, schematic).
Currents in uA, voltages in V. Every device is saturated. The booster outputs sit at 0.96 V
(gn, NMOS cascode gates) and 1.12 V (gp, PMOS cascode gates).

.. list-table:: ota_core
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 228
     - 1.129
     - 0.766
     - 0.167
   * - M2, M3 input pair
     - 114
     - 0.375
     - 0.757
     - 0.099
   * - M4, M5 sinks
     - 202
     - 0.770
     - 0.274
     - 0.146
   * - M6, M7 NMOS cascodes
     - 88
     - 0.689
     - 0.623
     - 0.096
   * - M8, M9 PMOS cascodes
     - 88
     - 0.438
     - 0.661
     - 0.107
   * - M10, M11 fixed sources
     - 37
     - 1.129
     - 0.236
     - 0.166
   * - M12, M13 CMFB sources
     - 51
     - 1.124
     - 0.236
     - 0.163

.. list-table:: booster_n
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 11.7
     - 1.129
     - 1.160
     - 0.167
   * - M2, M3 input pair
     - 5.9
     - 0.363
     - 0.417
     - 0.093
   * - M4, M5 sinks
     - 19.8
     - 0.770
     - 0.220
     - 0.146
   * - M6, M7 NMOS cascodes
     - 9.9
     - 0.739
     - 0.740
     - 0.121
   * - M8, M9 PMOS cascodes
     - 9.9
     - 0.478
     - 0.571
     - 0.122
   * - M10, M11 sources
     - 9.9
     - 1.129
     - 0.262
     - 0.168
   * - M12, M13 CMFB tails
     - 11.7
     - 1.129
     - 1.117
     - 0.167
   * - M14, M16 CMFB sense
     - 4.0
     - 0.405
     - 0.458
     - 0.133
   * - M15, M17 CMFB reference
     - 7.7
     - 0.457
     - 0.679
     - 0.166

.. list-table:: booster_p
   :header-rows: 1

   * - Device
     - Id
     - Vgs
     - Vds
     - Vdsat
   * - M1 tail
     - 11.0
     - 0.770
     - 0.895
     - 0.147
   * - M2, M3 input pair
     - 5.5
     - 0.666
     - 0.651
     - 0.059
   * - M4, M5 sources
     - 21.5
     - 1.129
     - 0.251
     - 0.166
   * - M6, M7 PMOS cascodes
     - 9.9
     - 0.490
     - 0.422
     - 0.131
   * - M8, M9 NMOS cascodes
     - 9.9
     - 0.736
     - 0.897
     - 0.119
   * - M10, M11 sinks
     - 9.9
     - 0.770
     - 0.223
     - 0.146
   * - M12, M13 CMFB tails
     - 11.0
     - 0.770
     - 0.815
     - 0.147
   * - M14, M16 CMFB sense
     - 6.1
     - 0.745
     - 0.730
     - 0.089
   * - M15, M17 CMFB reference
     - 4.9
     - 0.728
     - 0.982
     - 0.081

Booster levels and headroom at every corner
-------------------------------------------

Read from operating-point runs of the amplifier alone with its outputs held at vcm +/- 0.3 V
per side by the same testbench, not kept in the repository (schematic). Margins are the least Vds - Vdsat in mV. Levels are in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - Sinks
     - NMOS cascodes
     - PMOS cascodes
     - PMOS sources
     - booster_n input, output, output range
     - booster_p input, output, output range
   * - typical
     - 599
     - 127
     - 223
     - 239
     - 70
     - 0.275, 0.96, 0.34 to 1.41
     - 1.563, 1.10, 0.34 to 1.42
   * - slow_hot
     - 625
     - 89
     - 118
     - 94
     - 78
     - 0.265, 0.96, 0.39 to 1.19
     - 1.355, 0.87, 0.39 to 1.19
   * - slow_cold
     - 563
     - 99
     - 211
     - 155
     - 104
     - 0.218, 0.95, 0.32 to 1.28
     - 1.365, 0.67, 0.32 to 1.27
   * - fast_cold
     - 554
     - 166
     - 335
     - 390
     - 59
     - 0.281, 0.96, 0.29 to 1.65
     - 1.773, 1.32, 0.29 to 1.65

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
