Design review
=============

Before design work, concrete cases were worked through the plan by hand, from the
specification, its limits and the plan alone, and one switch case was checked with a
device-level ngspice run of the kit's models. Every fix below is in the design, and no limit
was eased. A second reading of the plan added case 13, and cases from 14 on come from a
review of the first stage that converted at every corner. The last column names the bench,
test or recorded run that would fail if the fault came back.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Mismatch run at slow_hot. The +/-0.17 V inputs lie 20 mV from a +/-0.15 V threshold,
       so a 15 mV comparator offset flips a code with p = 0.17. Scored against the ideal code,
       a legal flip reads as a 50 %FS error, and 19 of 20 samples then pass with p = 0.11.
     - high
     - Each conversion is scored against 2 Vin - D Vref with the code that the stage put out
       on d1, d0. Only a code that redundancy cannot correct counts as 100 %FS.
     - ``mismatch`` row; ``tests/test_residue.py`` (codes within and beyond redundancy)
   * - 2
     - Band bench. With the thresholds moved out, +0.27 V rightly gives D = 0, but against
       the ideal code the error reads 50 %FS. With them moved in, the 0 V offset conversion
       sits on both thresholds and gives a random code.
     - medium
     - The codes must be those that the moved thresholds call for. The offset comes from a
       0 V conversion with the nominal ladder earlier in the same run.
     - ``redundancy`` row (``band`` bench); ``tests/test_residue.py`` (moved threshold)
   * - 3
     - Typical, output at 0.6 V. This stage's Cf switch opened about 0.11 ns before the next
       stage's top plates on a shared phi2 edge, so the next stage sampled about 1 mV of
       signal-dependent switch charge.
     - medium
     - The next stage's top plates open on phi2, and this stage's Cf and reference switches
       on phi2d, at least 0.3 ns later at every corner. The held residue is read across the
       next stage's capacitors after they open.
     - ``function`` rows, whose benches read the held residue across the next stage's
       capacitors once its top plates are open. The stage showed a related fault, in the
       design notes: p2d must also outlast the next stage's bottom-plate edges, so p2d runs
       four delay stages longer than p1d.
   * - 4
     - Agreement at typical. The transient is noiseless but the model adds about 340 uV rms
       to the held residue, so the worst of six conversions exceeds 0.3 mV with p = 0.94.
     - medium
     - The agreement run sets the model's noise, comparator offset and capacitor mismatch to
       zero, and gives the model the stage's own decisions.
     - ``model_agreement`` row (``agreement`` bench)
   * - 5
     - Typical, phi1. The shorted outputs carry about 0.2 pF against 0.9 pF in phi2, so the
       CM loop's unity gain rises three to four times and 65 degrees in phi2 can fall near
       31 degrees in phi1.
     - medium
     - The loops bench measures the CM loop and each booster in both phases and reports the
       lower margin.
     - ``pm_cm``, ``pm_booster_*`` rows (``loops`` bench)
   * - 6
     - At the plan's first bounds (booster unity gain 600 MHz, folding-node pole 1 GHz) the
       sensed node costs 31 degrees and the booster's own folding node 17 degrees, so the
       booster margin is 42 degrees against 45. booster_p sensed a slower node with the same
       budget.
     - medium
     - Booster unity gain between 2 beta fu and 0.4 times the pole of the node it senses, at
       each corner, with a folding-node pole of 1.5 GHz or more. booster_p has its own window,
       and the loops bench prints both node poles.
     - ``pm_booster_*`` rows (``loops`` bench)
   * - 7
     - slow_cold, alternating +0.59 and -0.59 V. A register clock-to-Q of 0.6 to 0.77 ns plus
       the encoder let the old select close its switch for about 1 ns, kicking the summing
       node 0.26 V the wrong way and briefly shorting vrefp to vrefn.
     - medium
     - The encoder takes the latched comparator outputs directly and settles in the
       non-overlap gap. The reference-switch drives are phi2d AND select, break-before-make.
       The register holds only the code output d1, d0.
     - ``function`` rows (alternating full-scale inputs in the ``stage`` bench); logic bench
   * - 8
     - The plan counted 55 transients at an unmeasured 2 CPU-minutes. Planted faults, block
       configurations and serial steps add about 40%, 85 to 120 minutes on 2 cores.
     - medium
     - The cost of one stage transient is measured, CI prints each bench's CPU time, and
       faults aim at short or typical-only rows.
     - CPU times printed by each CI run
   * - 9
     - The load line left out the CMFB capacitors, the drains and the next stage's previous
       charge. CL_eff is about 0.9 pF, and settling at slow_hot comes to about 29 ns.
     - low
     - The budget was recomputed. The benches' next-stage load holds the opposite full-scale
       residue in phi1.
     - ``next_stage`` load in every stage bench
   * - 10
     - slow_cold, a switch at vcm = 0.81 V. Standard-threshold devices have thresholds of
       0.91 V (nfet) and 1.10 V (pfet) there, so a 10 um gate has 8.6 kohm, and 80 kohm at
       0.95 V. Tracking, the D = 0 reference, the Cf switch and the CMFB all fail.
     - high
     - Every transmission gate is nfet_01v8_lvt and pfet_01v8_lvt, sized at vcm at
       slow_cold.
     - ``switch_ron_in``, ``switch_ron_ref`` and ``switch_ron_fb`` rows (``switches`` bench,
       0.51 V to vdd/2 + 0.3 V at every corner)
   * - 11
     - ss, 1.62 V, -40 C. The lvt pair's \|Vgs\| is 0.8 to 1.0 V, so with vicm at 0.45 V the
       tail keeps only 0.17 to 0.37 V, at or under its Vdsat plus margin.
     - high
     - vicm comes from a replica of the input device in bias, set so the tail keeps about
       0.75 V, which puts vicm at 0.32 V at slow_cold. The pair's n-well is tied to its common
       source.
     - ``saturation`` row (``swing`` bench, which includes the tail, at every corner)
   * - 12
     - ss, 1.62 V, -40 C. A pfet_01v8 cascode with its source at 1.37 V needs its gate near
       0.1 V, below booster_p's output range, and booster_n's standard PMOS pair leaves
       0.17 V for its tail.
     - high
     - lvt cascodes on both sides and an lvt input pair in booster_n.
     - ``saturation`` row; booster input and output level table at every corner in the
       design notes
   * - 13
     - The saturation row read Vds - Vdsat at +/-0.58 V residues, 10 mV short of full swing,
       and 1.5 ns after phi2 falls, when phi2d has opened the loop and the output is free to
       move.
     - medium
     - The swing bench converts +/-0.6 V inputs, full-swing residues, and reads every
       ota_core device just before phi2 falls, with the loop closed.
     - ``saturation`` row (``swing`` bench)
   * - 14
     - Noise bench at 85 C, frozen phi2. The top plates were held through 1 Tohm only, and
       about 0.5 pA of junction leakage pulled the summing node to 0.17 V against a vicm of
       0.7 V. The input pair's Vds fell from 0.69 to 0.20 V and its gds tripled, so booster_n's
       noise reached the output through the fold node. The CMFB control node was held at a
       fixed 0.7 V, which left the output common mode 64 to 71 mV high.
     - high
     - Each frozen node is held at its DC level through a 1 GH inductor, which adds no noise.
       The top plates go to vicm, and the CMFB control node to vbp plus the output common-mode
       error, where the switched-capacitor CMFB settles. The bench prints the summing-node
       level, the pair's Vds and the output common mode of both phases, and prints no
       estimate when the summing node is more than 20 mV from vicm, the pair's Vds is under
       0.35 V or the output common mode is more than 50 mV from vcm.
     - ``noise`` row (``noise`` bench prints no ``input_uv``, so the row fails)
   * - 15
     - Noise bench. The sampled noise was read across Cs alone, which counts the Cs-Cf
       difference mode that is never transferred and leaves out the charge on the top-plate
       parasitic.
     - medium
     - Each phase is read by the charge on its top-plate node divided by that stage's Cs + Cf.
       The bench measures the total top-plate capacitance at 1 MHz and reads Cs, Cf and the
       next stage's capacitors from the kit's models. The next stage's own kT/C is counted
       once, in the amplification phase.
     - ``noise`` row (``noise`` bench prints the capacitances it uses)
   * - 16
     - Noise bench at typical and 85 C with the operating point corrected. The amplified
       output noise was about 357 uV, led by ota_core's sinks M4 and M5 (about 184 uV each,
       115 uV of it flicker, gm 2.05 mS against the pair's 1.28 mS), then booster_n and the
       next stage's switches.
     - high
     - The sinks are 40/1.2 um on their own bias line vbnc, which lowers their gm to about
       1.5 mS and halves the flicker part. The NMOS cascodes are 24 um wide to keep the
       low swing end. The estimate at 85 C is 191 to 208 uV at every corner, against 250 uV.
       It is under 200 uV at typical and the slow corners but 207.6 uV at fast_cold, where
       the next stage's switches, the input pair and the sampled kT/C alone set about
       151 uV. The
       capacitors are unchanged.
     - ``noise`` row (``noise`` bench at every corner); per-device table at fast_cold in
       the design notes
   * - 17
     - Mismatch run at slow_hot, 40 samples. Samples 16 and 38 erred by 0.07 to 0.17 %FS at
       +/-0.59 V (D = +/-1) while every other sample stayed within 0.04 %FS, far beyond what
       a capacitor-ratio sigma near 0.05% allows. The bench had no conversion where D =
       +/-1 and the capacitor ratio shows.
     - medium
     - The waveforms of both samples place the cause in the amplifier, not in the offset or the
       select. booster_n's CMFB runs out of range and holds the NMOS folding nodes of ota_core
       at 0.15 to 0.19 V against 0.263 V in a passing sample, so the sinks sit at the edge of
       saturation, full-scale slewing pulls a folding node to 13 mV and the booster loops'
       recovery still moves the output by 1 to 2 mV at the hold. The fix belongs to booster_n
       and the bias and stands on the pending list. The mismatch bench now also converts
       +/-0.16 V (D = +/-1, residue -/+0.28 V).
     - ``mismatch`` row with the +/-0.16 V conversions; the 40-sample run (``make
       mismatch40``) recorded in the design notes
   * - 18
     - Typical and fast_cold. Inputs of +/-0.2 V gave D = 0 and +/-0.24 V gave D = +/-1, so
       the thresholds lay 50 to 90 mV outside +/-0.15 V. The comparators fired 0.2 ns after
       the input switches started to open, with their gates on the stage's input pins, which
       carried the switches' turn-off charge and both comparators' kickback through the
       200 ohm source. The band bench set its inputs 30 mV inside each moved threshold and
       could not see it.
     - high
     - Each gate of each comparator sits behind its own 2.2 kohm and 0.5 pF, and the comparators
       fire on the fall of p1, after the top plates open and before the input switches do.
       The ladder runs at 770 ohm units, so its taps' common mode settles between decisions.
       Both thresholds now lie between 147.5 and 152.5 mV at every corner, and the decisions
       end at least 2.06 ns and the select 1.37 ns before phi2 rises (slow_cold). The band
       bench sets its inputs 5 mV either side of each moved threshold.
     - ``redundancy`` row (``band`` bench, which gives 100 %FS at typical with the old
       comparators, clock and ladder, and failed at slow_hot with the old ladder alone);
       threshold ramp (``make thresholds``) recorded in the design notes
   * - 19
     - The references vrefn and vrefp, which set the Vds of ota_core's sinks and PMOS
       sources, were 10 uA times res_high_po resistors. At ss, 1.8 V, 27 C with low
       passives the CMFB sources kept 12 mV at full swing, and at ff, 1.62 V, 85 C with low
       passives the DC gain fell to 80.9 dB.
     - high
     - Each reference is a diode at a fraction of the protected device's W/L driving a
       follower of the same type, so it sits a tracked multiple of that device's Vov from
       its rail. At the two crossings the least swing margin is now 96.6 and 46.1 mV and
       the DC gain 86.3 dB. vicm keeps its resistor, with 410 mV of tail headroom at ss,
       1.62 V, -40 C with low passives.
     - ``saturation`` and ``dc_gain`` rows at every corner; the crossing runs in the
       design notes

   * - 23
     - The loops and dc_gain benches closed the amplifier's loops through bare MIM capacitors
       and held the top plates through 1 Tohm. Without the switch cells' junctions and the next
       stage's input network the main loop read a unity-gain frequency of 124 MHz at typical,
       against 50 MHz through the switches, and at 85 C the top plates drifted by tenths of a
       volt.
     - medium
     - Both benches close the loops through ``mdac_network``, the same capacitors and switch
       cells that the stage uses, into the next stage's sampling network. The top plates are
       held at vicm through 1 Gohm, and each bench prints the output common mode, the top-plate
       level and (loops) the cascode-source levels, and stops without a figure when one is off.
     - ``dc_gain`` and every ``pm_*`` row
   * - 24
     - .ci/run did not install NumPy, which the measurements import, so CI on a machine without
       it failed at the first post-processing step.
     - low
     - .ci/run installs NumPy with the test runner.
     - CI itself
   * - 25
     - slow_hot, a near-Nyquist tone (31 cycles in 64 conversions, -0.5 dBFS) through the 200 ohm
       source. The third harmonic was -63.6 dBc and the SNDR 63.4 dB on a 16-bit back end, in
       quadrature with the tone. The delay from the source to the bottom plates was 751 ps at
       mid-scale and 676 ps at +/-0.6 V, because the input switches' p halves turned on inside
       the signal range behind the source and the on-resistance peaked at mid-scale. The model,
       with no sampling network, gave 83.9 dB of SFDR on the same tone.
     - medium
     - The input switches' n-wells sit at vrefp and sw_in is 96/0.15 um (n) and 72/0.35 um (p)
       in place of 36/132 um. The third harmonic is -77.8 dBc at slow_hot and -82.3 dBc at
       typical on the 16-bit back end. The model tracks its input through a time constant that
       depends on the level, taken from a simulation of the sampling path at the corner, and
       comes within 1.5 dB of the transistors' SNDR and SFDR on the same tone. At slow_cold the
       model still gives 65.9 dB of SFDR.
     - ``make tone``, recorded under Tone test, outside CI. In CI the model bench sizes the
       tracking term at every corner, so the ``model_sfdr`` stretch row shows the fault if it
       returns, but no gating row fails on it. ``switch_ron_in`` row; ``tests/test_model.py``
       and ``tests/test_sampling_path.py`` (the term and its table)
   * - 26
     - The agreement row compared held residues at the normal phase, where the transistor
       errors at typical are at most 44 uV, so even an ideal model met 0.3 mV, and the
       model's freeze gain error was fitted on the same kind of held residues. Three of the
       model's parameters (beta, the comparator offset sigma and the amplifier noise) were the
       plan's figures.
     - high
     - The agreement bench converts full-scale and mid-scale inputs with phi2 cut to 15, 17 and
       20 ns, where the transistors still err by up to 8.4 mV (typical, extracted core, commit
       07ae95e), on conversions that no
       parameter is fitted on, and fails unless the largest transistor error exceeds 1 mV. The
       model settles from the next stage's and the references' kick on a table of fitted
       steps. beta, the noise, the comparator offsets and the capacitor ratio sigma come from
       block simulations at the corner.
     - ``model_agreement`` row; ``tests/test_agreement.py`` (the recorded run fails without the
       doublet, the slew or either kick); ``model_sndr`` row
   * - 27
     - booster_n's common-mode control. In mismatch sample 4 at slow_hot (extracted core,
       commit c493f88) its sense pair took the whole 10 uA tail and the full-scale conversion
       erred by 0.34 %FS. Without mismatch, at slow_cold, every full-scale step left one of
       ota_core's NMOS folding nodes under 0.2 V, its sink in triode, until 12.5 to 12.9 ns
       into phi2, and the output common mode more than 20 mV off until 17.7 to 17.9 ns.
     - high
     - The sense pairs run on 16 uA tails, centred by 22 uA sinks, which gives 6 sigma of range
       to either end against the imbalance of mirror, sink and source mismatch (40-sample
       operating-point run of bias and booster_n at slow_hot, sigma 1.26 uA). The fall of the
       low cascode gate set the recovery, not the loop's gain, so each booster output has a
       clamp from vdd with its gate on vcn that holds it a threshold below vcn while the main
       pair slews. Design notes, booster_n's common-mode control, give the folding nodes and
       the output common mode through phi2 at slow_cold before and after.
     - ``mismatch`` and ``settling`` rows; ``make mismatch40`` recorded in the design notes
   * - 28
     - The output common mode was read 96 ns into each period and the swing margins 0.7 ns
       before phi2 fell, so the excursion of case 27 was never seen.
     - high
     - Both are read over the settled part of every amplification phase (from the instant the
       residue is within 1% of its final value, or 1 mV) and of every sampling phase (from the
       instant the output short has brought the differential output within the same band of
       its final value). The peak before those instants is printed beside each row as
       ``vocm_slew_mv`` and ``margin_slew_mv``. The windows come from the phases in the
       waveform, not from fixed instants. On the whole run of commit 4f38b1e the output common
       mode stays within 38.4 mV and every device keeps at least 37.2 mV of swing margin at every
       corner, while the printed peaks reach 151.8 mV and -134.8 mV. The whole sampling phase,
       its first nanoseconds included, read up to 160 mV before (design notes, Output common
       mode and swing read at one instant).
     - ``output_cm`` and ``saturation`` rows at every corner; ``tests/test_levels.py``
   * - 29
     - The matched rows of the drawn core ended on one device: ota_core's sinks (M4 M5 M5 M4
       repeated) on M4 at both ends, the NMOS cascodes on M6, the PMOS cascodes on M8, the PMOS
       sources from M10 to M13, and booster_n and booster_p likewise. Every edge and
       well-proximity shift landed on one side of a pair, which no extraction shows.
     - medium
     - Every matched row of ota_core, booster_n and booster_p ends on a tied-off dummy at both
       ends, and the steered sources share a centroid. Dummies extract as shorted devices and
       LVS drops them.
     - The layout scripts and their pictures in ``doc/``; LVS of each cell
   * - 30
     - cell_ota_core.sp drove the CMFB control node from a B-source (0.7 V plus ten times the
       output common-mode error), and dc_gain.sp and loops.sp held it through 1 Gohm from a
       controlled source, which closed the common-mode loop at the 10 Hz where the gain is read.
     - medium
     - The control node is held through an inductor, a short at DC and 1e15 H (open) from the
       operating point on, so only the cmfb's own capacitors close the loop where a figure is
       read. In dc_gain the held level is the one that the transient settles at; in loops it is
       where the switched-capacitor CMFB settles (vctrl - vbp at the output common mode less
       vcm), which moved every margin by at most 0.01 deg against the transient's level. Each
       bench prints the level. The DC gain at slow_hot read 93.85 dB before and after.
     - ``dc_gain``, every ``pm_*`` row and ``ota_core_gain``
   * - 31
     - The crossings were run on be08b16, before the input switches were resized and their wells
       moved to vrefp.
     - medium
     - ``make crossings`` rerun on commit 43d6a7b, with every drawn cell extracted, and
       recorded in doc/crossings.rst. Every row is met at the eleven crossings. The least
       margins are 40.4 mV of output common mode at ss, 1.98 V, -40 C with low passives, 86.0 dB
       of DC gain at ff, 1.62 V, 85 C with high passives, and 36.3 mV of swing at ss, 1.62 V,
       85 C with low passives.
     - doc/crossings.rst
   * - 32
     - The function error at fast_cold rose from 0.011 to 0.026 %FS, a gain error of about
       0.05% of the residue, with the resized input switches.
     - medium
     - A next-stage load with its input switches' wells on vrefp, as a real next stage would
       have them, gave 0.0256 against 0.0260 %FS (stage bench at fast_cold, extracted core), so
       the wells are not the cause. With the switch cells and the capacitor array drawn the
       error is 0.017 %FS at fast_cold. The remaining gain error is not isolated and stands on
       the pending list.
     - ``function`` row at fast_cold
   * - 33
     - The three layout scripts repeated about a hundred lines of drawing helpers.
     - low
     - One file of drawing primitives, ``layout/common/primitives.tcl``, which every cell script
       sources. Placement, routing and matching stay in each cell's own script. The three
       layouts came out identical to the last byte after the change.
     - ``make layout``; LVS of each cell
