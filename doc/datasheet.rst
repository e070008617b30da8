Pulsett datasheet
=================

Pulsett is the first stage of a 10-bit, 10 MS/s pipelined ADC in SKY130. A flip-around
multiplying DAC with bottom-plate sampling on MIM capacitors (Cs = Cf = 400 fF per side,
four 100 fF units each) resolves the input into a 1.5-bit decision and drives the residue
2 Vin - D Vref into the next stage's sampling capacitors. The amplifier is a fully
differential folded-cascode OTA with a pfet_01v8_lvt input pair, gain-boosted by a
PMOS-input booster on the NMOS cascodes and an NMOS-input booster on the PMOS cascodes, each
with its own continuous-time CMFB. A switched-capacitor CMFB holds the output common mode at
vdd/2. Two StrongARM comparators with differential-difference inputs, each gate behind its own
RC filter, form the sub-ADC, and the
decision register and reference-select encoder are sky130_fd_sc_hd cells.

ota_core, booster_n and booster_p are drawn in Magic, and every figure of the converting stage
is simulated with those three cells extracted and the other cells as schematics with junction
areas and estimated wire loads, unless a figure says otherwise.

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
     - vcm + 0.3 V and vcm - 0.3 V. vrefp also biases the input switches' n-wells.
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

In phi1 the bottom plates of Cs and Cf track the input and the top plates sit at the
amplifier's input common mode. The top plates open on phi1, the bottom plates on phi1d about
0.6 ns later. Both comparators fire on the fall of p1, once the top plates have frozen the
charge and before the input switches open, so the switches' turn-off charge does not reach a
decision. The encoder sets the reference select in the non-overlap gap, and each reference
switch is driven by phi2d AND its select. In phi2 Cf closes the loop and Cs takes the
selected reference. The outputs are shorted whenever phi2d is low. phi2d rises with phi2, so the
loop closes within about 0.6 ns of the phase, and falls four delay stages later than phi1d.
Cf and the reference switches open on that late edge, so the next stage, clocked by the same
cell on swapped phases, has frozen its charge and opened its bottom plates before this stage
releases its output.

Results
-------

From ``.ci/run`` on a clean clone of commit e9988da, 25 December 2026, whose four ``signoff run``
commands each ended ``SIGNOFF PASS``. "Extracted core" means that ota_core, booster_n and
booster_p are simulated from their Magic extraction, with each device's fingers merged, and
the other cells from their schematics with junction areas and estimated wire loads. Noise is
an estimate from .noise. The model takes gain, settling, slew and the held-residue timing from
block simulations on the extracted core at the same corner, and its amplifier noise is still
a fixed 149 uV input-referred.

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
     - 0.01352 %FS
     - typical
     - extracted core
     - met
   * - function
     - at most 0.1 %FS
     - 0.01761 %FS
     - slow_hot
     - extracted core
     - met
   * - output_cm
     - at most 50 mV
     - 12.986 mV
     - fast_cold
     - extracted core
     - met
   * - power
     - at most 3 mW
     - 1.2986 mW
     - typical
     - extracted core
     - met
   * - settling
     - at most 40 ns
     - 25.936 ns
     - slow_cold
     - extracted core
     - met
   * - settling_30ns
     - at most 30 ns
     - 25.936 ns
     - slow_cold
     - extracted core
     - met (stretch)
   * - dc_gain
     - at least 80 dB
     - 93.847 dB
     - slow_hot
     - extracted core
     - met
   * - mismatch
     - at least 0.95
     - 0.95
     - slow_hot, mean of 20 samples
     - extracted core
     - met
   * - pm_main
     - at least 60 deg
     - 88.298 deg
     - typical
     - extracted core
     - met
   * - pm_cm
     - at least 55 deg
     - 70.487 deg
     - slow_cold
     - extracted core
     - met
   * - pm_booster_n
     - at least 45 deg
     - 64.598 deg
     - fast_cold
     - extracted core
     - met
   * - pm_booster_p
     - at least 45 deg
     - 61.954 deg
     - fast_cold
     - extracted core
     - met
   * - pm_booster_n_cm
     - at least 45 deg
     - 92.033 deg
     - slow_cold
     - extracted core
     - met
   * - pm_booster_p_cm
     - at least 45 deg
     - 87.353 deg
     - fast_cold
     - extracted core
     - met
   * - noise
     - at most 250 uV
     - 212.79 uV
     - fast_cold temp=85
     - extracted core
     - met
   * - model_sndr
     - at least 57 dB
     - 60.191 dB
     - slow_hot
     - model
     - met
   * - model_sfdr
     - at least 70 dB
     - 84.158 dB
     - slow_hot
     - model
     - met (stretch)
   * - model_agreement
     - at most 0.3 mV
     - 0.0394 mV
     - typical
     - model and extracted core
     - met
   * - redundancy
     - at most 0.1 %FS
     - 0.02059 %FS
     - slow_hot
     - extracted core
     - met
   * - saturation
     - at least 0 mV
     - 48.889 mV
     - slow_hot
     - extracted core
     - met
   * - startup
     - at most 0.1 %FS
     - 0.03069 %FS
     - slow_cold
     - extracted core
     - met
   * - logic_bench
     - at most 0
     - 0
     - typical
     - RTL and gates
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
     - 240.72 ohm
     - slow_cold
     - schematic
     - met
   * - switch_ron_ref
     - at most 300 ohm
     - 289.21 ohm
     - slow_cold
     - schematic
     - met
   * - switch_ron_fb
     - at most 300 ohm
     - 289.21 ohm
     - slow_cold
     - schematic
     - met

The mismatch row is met at exactly 19 of 20 samples; the sample that misses stands on the
pending list with its cause.

Settling
--------

.. image:: settle_typical.png

The settle bench's two full-scale steps at typical, from the same run (extracted core). The
dashed lines are the 0.05% band of 0.6 mV. The steps settle in 19.9 ns at typical, 25.9 ns at
slow_hot, 25.9 ns at slow_cold and 17.1 ns at fast_cold.

.. image:: settle_slow_cold.png

The same steps at slow_cold, the slowest corner.

Layout
------

.. image:: layout_ota_core.png

.. image:: layout_booster_n.png

.. image:: layout_booster_p.png

ota_core, booster_n and booster_p as drawn by ``layout/*.tcl``, with the A and B fingers of
each matched pair shaded red and blue and the dummies grey. ota_core's input pair is a
two-row common centroid (ABBA over BAAB) with dummies at both ends of each row.
