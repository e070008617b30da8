Pulsett datasheet
=================

Pulsett is the first stage of a 10-bit, 10 MS/s pipelined ADC in SKY130. It samples a 1.2 V
peak-to-peak differential input on MIM capacitors with bottom-plate sampling, resolves it into
a 1.5-bit decision D with two dynamic comparators, and drives the residue 2 Vin - D Vref into
the sampling capacitors of the next stage. The residue is amplified by a flip-around
multiplying DAC (Cs = Cf = 400 fF per side, four 100 fF cap_mim_m3_1 units each) around a
fully differential folded-cascode OTA with a pfet_01v8_lvt input pair. The NMOS cascodes are
gain-boosted by booster_n and the PMOS cascodes by booster_p, each with its own continuous-time
CMFB, and a switched-capacitor CMFB holds the amplifier's output common mode at vdd/2. The
decision register and the reference-select encoder are sky130_fd_sc_hd cells.

ota_core, booster_n, booster_p, the capacitor array and the five switch cells are drawn in
Magic. Every figure of the converting stage is simulated with these cells extracted and the
other cells (bias, cmfb, comparator, ladder, clock_gen and the logic) as schematics with
junction areas and estimated wire loads ("extracted cells" below), unless the figure says
otherwise.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Full scale
     - 1.2 V peak-to-peak differential, around vdd/2
   * - Reference
     - vrefp - vrefn = 0.6 V around vcm = vdd/2
   * - Bias
     - 10 uA into ibias
   * - Clocks
     - phi1 and phi2, non-overlapping, 100 ns period, 1 ns edges
   * - Source
     - 200 ohm per side
   * - Load
     - the next stage's sampling network, 400 fF per side

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - differential input around vdd/2
   * - vrefp, vrefn
     - input
     - vcm + 0.3 V and vcm - 0.3 V; vrefp also biases the input switches' n-wells
   * - vcm
     - input
     - vdd/2, the output common-mode target and the D = 0 reference
   * - ibias
     - input
     - 10 uA into the pin
   * - phi1, phi2
     - input
     - sampling and amplification phases
   * - rst_n
     - input
     - logic reset, active low; while it is low the select is D = 0
   * - outp, outn
     - output
     - residue into the next stage's sampling capacitors
   * - d1, d0
     - output
     - decision code, 10 for D = +1, 01 for D = 0, 00 for D = -1, valid from one phi2 rise to the next

Timing
------

clock_gen derives every switch drive from phi1 and phi2. Times are from the rise of phi1 at
typical, at the 50% points.

.. list-table::
   :header-rows: 1

   * - Signal
     - Rises
     - Falls
     - Drives
   * - phi1 (input)
     - 0.5 ns
     - 47.5 ns
     - clock_gen
   * - p1, p1b
     - with phi1
     - with phi1
     - top-plate switches (sw_top), output short (sw_out), CMFB sampling
   * - p1d, p1db
     - two delay stages after p1
     - two delay stages after p1, about 0.6 ns
     - input switches (sw_in)
   * - cmpclk
     - about 0.2 ns after p1 falls
     - with phi1's rise
     - both comparators
   * - phi2 (input)
     - 50.5 ns
     - 97.5 ns
     - clock_gen, decision register
   * - p2, p2b
     - with phi2
     - with phi2
     - CMFB, output short released
   * - p2d, p2db
     - with phi2
     - six delay stages after p2
     - feedback switches (sw_fb), reference switches (sw_ref) with the selects

In phi1 the bottom plates of Cs and Cf track the input and the top plates sit at the
amplifier's input common mode. The top plates open on p1, so the charge is frozen by a switch
whose voltage does not depend on the signal, and the bottom plates open on p1d. Both
comparators fire on the fall of p1, once the top plates have frozen the charge and before the
input switches open, so the switches' turn-off charge does not reach a decision. The encoder
sets the reference select in the non-overlap gap, and each reference switch is driven by p2d
and its select. In phi2 Cf closes the loop around the amplifier and Cs takes the selected
reference. The outputs are shorted whenever p2d is low. p2d rises with phi2 and falls late, so
the next stage, clocked by the same cell on swapped phases, has frozen its charge and opened
its bottom plates before this stage releases its output.

Operation
---------

Sampling
   The input reaches the bottom plates through transmission gates (sw_in, 96/0.15 um
   nfet_01v8_lvt and 72/0.35 um pfet_01v8_lvt), at most 223 ohm over the signal range at every
   corner. The p halves' n-wells sit at vrefp, the top of the signal range, so they see less
   body effect and the n half can carry most of the range with a twentieth of the p half's
   channel charge per unit of conductance. What remains of the level-dependent delay from the
   source to the bottom plates (33 ps over the range at slow_hot, from the model bench's
   sampling-path simulation in the run under Results, extracted cells) is the
   stage's main source of harmonic distortion at high input frequency. An input above vrefp,
   such as the 0.9 V overrange, forward biases those wells' junctions.

Sub-ADC
   Two StrongARM comparators with differential-difference inputs compare the input with the
   thresholds +/-Vref/4 from a resistor ladder of eight res_high_po units. Each gate of each
   comparator's input quad sits behind its own 2.2 kohm and 0.5 pF, so the kickback of either
   comparator and the switches' charge reach all four gates alike. Redundancy corrects any
   threshold error up to Vref/4.

Decision logic
   The encoder turns the two comparator outputs into one-hot selects (selp, sel0, selm) and
   the register latches D on the rise of phi2. A pair that no monotonic threshold pair can
   give (high without low) falls to D = 0, and rst_n forces D = 0.

Amplifier
   The folded-cascode OTA runs its input pair at 200 uA and each NMOS sink at 200 uA. The
   boosters hold the cascode sources at vrefn and vrefp, which come from diode-follower
   references in the bias cell, so the headroom that they protect tracks the devices. Each
   booster's continuous-time CMFB steers a share of its own tail into the folding nodes, and
   booster_n's runs on 16 uA tails, 6 sigma of range against mismatch. Each output of booster_n
   has a clamp that holds the NMOS cascode gate a threshold below vcn while the main pair slews,
   so the folding nodes recover sooner. The output CMFB samples the outputs on p1 and refreshes
   its control charge on p2.

Real-number model
-----------------

``model/pulsett_stage.sv`` converts a differential input in three steps. The bottom plates
follow the input through a first-order filter whose time constant depends on the input level,
and are frozen on the fall of phi1 with kT/C noise. Two comparators with offsets decide D,
through the same encoder and register as the RTL. On the fall of phi2 the residue is
(1 + Cs/Cf) Vs - (Cs/Cf) D Vref with drawn capacitor ratio errors, divided by 1 + 1/(A beta),
less the error that settling has left. The output starts from the level to which the next
stage's bottom plates and the references kick it at phi2's rise, and settles on a table of
rows, one for each step of a grid of travels, separately for D = 0 and D = +/-1. Each row has
a dead time, a slew segment, a damped ring and a doublet, and the lag of a rising step over a
falling one. A step between two rows takes both, each slid along by the slew time of the
difference in travel. The next stage freezes the residue with the amplifier's noise.

The model bench (``scripts/model_bench.py``) takes every parameter from block simulations at
the corner it runs at, on the same netlists as the stage benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
     - At slow_hot
   * - dc_gain_db
     - summing node against output on the largest step of the grid
     - 92.0 dB
   * - beta
     - summing nodes over outputs at 1 MHz, amplification phase at D = 0, closed as the loops
       bench closes it
     - 0.411
   * - cap_ratio
     - Cs/Cf fitted to the settled outputs of the grid through the finite gain
     - 0.99999
   * - settling rows, slew_rate
     - six pairs of 100 ns steps, three at D = 0 and three at D = +/-1, travels 0.23 to 0.68 V,
       each into a next stage that holds the opposite full-scale residue
     - 88 V/us, main time constant 4.2 to 4.8 ns
   * - kick_load, kick_ref
     - the output's turning point in the first 3 ns of the same steps
     - 0.261, 0.163
   * - hold_delay
     - a pair cut to 10 ns, where the held residue equals the moving output
     - 0.12 ns after phi2 falls
   * - freeze_gain_error
     - held residues of a full-scale pair at the normal phase
     - -4.3e-5
   * - ktc_noise, amp_noise
     - the noise bench at the corner's temperature, sampled input-referred and amplified
       output-referred
     - 107 uV, 310 uV
   * - offset_sigma, mean offsets
     - ten copies of the sub-ADC front end (clock_gen, sampling network, ladder, both
       comparators) under the kit's mismatch at fixed seeds, each input servoed onto one
       comparator's trip point in halving steps, kickback included
     - 5.4 mV; -0.3 mV high, -1.9 mV low
   * - cap_sigma
     - the Cs/Cf ratio of both halves of the same ten copies, from the kit's MIM mismatch model
     - 0.038%
   * - tracking time constants
     - the sampling path with its 200 ohm source at 25 DC levels 0.05 V apart, phi1 and phi1d
       held
     - 783 ps at mid-scale, 21 ps less at full scale

The values are from the model bench at slow_hot in the run named under Results, on the
extracted cells.

Results
-------

From ``make test`` on a clean clone of commit 6f7612b, 25 December 2026, whose eleven
``signoff run`` commands each ended ``SIGNOFF PASS``. "Extracted cells"
means that ota_core, booster_n, booster_p, cap_array and the five switch cells are simulated
from their Magic extraction, with each device's fingers merged and tied-off dummies left out,
and the other cells from their schematics with junction areas and estimated wire loads. Noise
is an estimate from .noise. The model rows run the model on parameters from block simulations
on the same netlists at the same corner. The output common mode and the swing margin are read
over the settled part of every amplification and sampling phase.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
     - Status
   * - function_typical
     - at most 0.1 %FS
     - 0.01013 %FS
     - typical
     - extracted cells
     - met
   * - function
     - at most 0.1 %FS
     - 0.01708 %FS
     - fast_cold
     - extracted cells
     - met
   * - output_cm
     - at most 50 mV
     - 38.425 mV
     - fast_cold
     - extracted cells
     - met
   * - power
     - at most 3 mW
     - 1.3249 mW
     - typical
     - extracted cells
     - met
   * - settling
     - at most 40 ns
     - 31.219 ns
     - slow_hot
     - extracted cells
     - met
   * - settling_30ns
     - at most 30 ns
     - 31.219 ns
     - slow_hot
     - extracted cells
     - missed (stretch)
   * - dc_gain
     - at least 80 dB
     - 94.302 dB
     - slow_hot
     - extracted cells
     - met
   * - mismatch
     - at least 0.95
     - 1 (20 of 20, worst 0.0314 %FS)
     - slow_hot, 20 samples
     - extracted cells
     - met
   * - pm_main
     - at least 60 deg
     - 88.194 deg
     - slow_cold
     - extracted cells
     - met
   * - pm_cm
     - at least 55 deg
     - 70.169 deg
     - slow_cold
     - extracted cells
     - met
   * - pm_booster_n
     - at least 45 deg
     - 63.747 deg
     - fast_cold
     - extracted cells
     - met
   * - pm_booster_p
     - at least 45 deg
     - 61.567 deg
     - fast_cold
     - extracted cells
     - met
   * - pm_booster_n_cm
     - at least 45 deg
     - 88.53 deg
     - typical
     - extracted cells
     - met
   * - pm_booster_p_cm
     - at least 45 deg
     - 86.993 deg
     - fast_cold
     - extracted cells
     - met
   * - noise
     - at most 250 uV
     - 206.69 uV
     - fast_cold, 85 C
     - extracted cells
     - met
   * - model_sndr
     - at least 57 dB
     - 58.98 dB
     - slow_cold
     - model
     - met
   * - model_sfdr
     - at least 70 dB
     - 64.404 dB
     - slow_cold
     - model
     - missed (stretch)
   * - model_agreement
     - at most 0.3 mV
     - 0.1677 mV
     - typical
     - model and extracted cells
     - met
   * - redundancy
     - at most 0.1 %FS
     - 0.02242 %FS
     - fast_cold
     - extracted cells
     - met
   * - saturation
     - at least 0 mV
     - 37.162 mV
     - slow_hot
     - extracted cells
     - met
   * - startup
     - at most 0.1 %FS
     - 0.02702 %FS
     - slow_cold
     - extracted cells
     - met
   * - logic_bench
     - at most 0
     - 0
     - typical
     - RTL and gates, behind the model
     - met
   * - logic_reset
     - at most 0
     - 0
     - typical
     - RTL and gates
     - met
   * - logic_routed
     - at most 0
     - 0
     - typical
     - routed logic
     - met
   * - logic_slack_slow
     - at least 0 ns
     - 0.265 ns
     - typical
     - routed logic
     - met
   * - logic_slack_fast
     - at least 0 ns
     - 0.42 ns
     - typical
     - routed logic
     - met
   * - switch_ron_in
     - at most 250 ohm
     - 218.84 ohm
     - slow_cold
     - extracted cells
     - met
   * - switch_ron_ref
     - at most 300 ohm
     - 286.8 ohm
     - slow_cold
     - extracted cells
     - met
   * - switch_ron_fb
     - at most 300 ohm
     - 286.8 ohm
     - slow_cold
     - extracted cells
     - met


Every mismatch sample holds its full-scale residue within 0.032 %FS (20 of 20). The model's
stretch SFDR is 75.6 dB at slow_hot and 64.4 dB at slow_cold, where the two halves of each input
switch cross over in weak inversion near mid-scale, and the stretch settling is missed at
slow_hot (31.2 ns). The two stretch rows stand on the pending list with their causes. The model's SNDR is 60.1 dB at slow_hot.

Loop gains
----------

.. image:: loops_slow_hot.png

Loop gain and phase of the amplifier's loops at slow_hot, from the loops bench's Tian
injection in the same run (extracted cells). The main loop closes through the stage's own
switches and capacitors into the next stage's sampling network, and crosses unity at 35.7 MHz.
The dots mark each unity-gain crossing, with the phase margin in the legend. booster_n crosses
at 194 MHz and booster_p at 162 MHz, 2.7 and 2.3 times twice the main loop's crossing and
inside the window that the boosters' sensed-node poles leave.

Settling
--------

.. image:: settle_slow_hot.png

The settle bench's two full-scale steps at slow_hot, the slowest corner, from the same run
(extracted cells). The dashed lines are the 0.05% band of 0.6 mV. The steps settle in 31.2 ns
at slow_hot, 25.3 ns at typical, 20.9 ns at fast_cold and 19.4 ns at slow_cold. The spike at
the start of phi2 is the reference switches' step on the bottom plates before Cf closes the
loop.

Model
-----

.. image:: model_slow_hot.png

Spectrum and code histogram of the model's 4096-point near-Nyquist tone (1993 cycles,
-0.5 dBFS) at slow_hot, with noise, comparator offsets and capacitor mismatch drawn at the
run's seed, from the same run. The largest spur lies at -75.6 dBc, with the third harmonic at
-79.6 dBc.

The agreement bench converts full-scale (D = +/-1) and mid-scale (D = 0) inputs with phi2 cut
to 15, 17 and 20 ns, where the transistors still err by up to 18.2 mV at typical, and the model
follows them within 0.168 mV. A model without its doublet, its slew or either kick misses the
recorded typical run of an earlier commit by 1.9 mV or more (``tests/test_agreement.py``).

Tone test
---------

A 256-point near-Nyquist tone (127 cycles, -0.5 dBFS) as a continuous sine through the 200 ohm
source, converted by the transistor stage and by the model at slow_hot on the same parameters
(``make tone`` on commit 4f5f80e, extracted core, outside CI; ``doc/tone.rst``):

.. list-table::
   :header-rows: 1

   * - Back end
     - Transistors SNDR, SFDR
     - Model SNDR, SFDR
   * - ideal 9-bit
     - 61.3 dB, 73.6 dB
     - 60.7 dB, 71.4 dB
   * - ideal 16-bit
     - 74.4 dB, 77.9 dB
     - 75.3 dB, 78.2 dB

The third harmonic of the transistors is -79.4 dBc on the 16-bit back end. Before the input
switches were resized and their wells moved to vrefp it was -63.6 dBc at slow_hot.

Layout
------

.. image:: layout_ota_core.png

.. image:: layout_booster_n.png

.. image:: layout_booster_p.png

.. image:: layout_cap_array.png

ota_core, booster_n and booster_p as drawn by ``layout/*.tcl``, with the A and B fingers of
each matched pair shaded red and blue and the dummies grey. Every matched row ends on a
tied-off dummy at both ends. ota_core's input pair is a
two-row common centroid (ABBA over BAAB) with dummies at both ends of each row. cap_array
holds Cs and Cf of the positive half (red, blue) and of the negative half (orange, green) on
one centroid in each half, inside a ring of dummy units (grey). Each cell is DRC-clean in
Magic and the kit's KLayout deck and matches its drawn schematic in netgen.

.. image:: layout_sw_in.png

.. image:: layout_sw_ref.png

.. image:: layout_sw_fb.png

.. image:: layout_sw_out.png

.. image:: layout_sw_top.png

sw_in, sw_ref, sw_fb, sw_out and sw_top as drawn, with the NMOS half in its p-tap ring at the
left, the PMOS half in its own n-well at the right (sw_top is an NMOS alone), the fingers of
each device blue and the dummies grey. Each is DRC-clean in Magic and the kit's KLayout deck
and matches its schematic in netgen (``signoff run signoff/CELL.toml``).
