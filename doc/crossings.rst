Crossings
=========

Each block's shortest bench, run by ``make crossings`` at the crossings of the
specification's ranges below. The second table is the sign-off command's own table of
that run, retyped by scripts/crossings.py, with the worst value over the crossings and
its verdict. The run was made on commit 43d6a7b with ota_core, booster_n, booster_p,
cap_array and the five switch cells extracted and the other cells as schematics; signoff
calls a row whose bench holds any schematic cell 'met on the schematic'.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_hv_cold
     - ss, 1.98 V, -40 C, high
   * - ff_lv_hot
     - ff, 1.62 V, 85 C, low
   * - ff_rchigh_lv_cold
     - ff, 1.62 V, -40 C, high
   * - ff_rchigh_lv_hot
     - ff, 1.62 V, 85 C, high
   * - ff_rchigh_hv_cold
     - ff, 1.98 V, -40 C, high
   * - ff_rchigh_hv_hot
     - ff, 1.98 V, 85 C, high
   * - ss_rclow_lv_cold
     - ss, 1.62 V, -40 C, low
   * - ss_rclow_lv_hot
     - ss, 1.62 V, 85 C, low
   * - ss_rclow_hv_cold
     - ss, 1.98 V, -40 C, low
   * - ss_rclow_hv_hot
     - ss, 1.98 V, 85 C, low
   * - ss_rclow_mid
     - ss, 1.8 V, 27 C, low

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - worst held-residue error over a conversion sequence, against the code put out, offset removed; a code that redundancy cannot correct counts as 100 %FS (transistors)
     - at most 0.1
     - 0.01516
     - %FS
     - ff_lv_hot
     - 0.00816
     - 0.01516
     - met on the schematic
   * - worst held-residue error over a conversion sequence, against the code put out, offset removed; a code that redundancy cannot correct counts as 100 %FS (transistors)
     - at most 0.1
     - 0.01516
     - %FS
     - ff_lv_hot
     - 0.00816
     - 0.01516
     - met on the schematic
   * - largest distance of the output common mode from half the supply (transistors)
     - at most 50
     - 40.372
     - mV
     - ss_rclow_hv_cold
     - 12.787
     - 40.372
     - met on the schematic
   * - average power from the supply and references over whole conversions (transistors)
     - at most 3
     - 1.5506
     - mW
     - ff_rchigh_hv_hot
     - 1.1145
     - 1.5506
     - met on the schematic
   * - open-loop DC differential gain of the gain-boosted amplifier (extracted)
     - at least 80
     - 85.995
     - dB
     - ff_rchigh_lv_hot
     - 85.995
     - 103.58
     - met on the schematic
   * - phase margin of the main differential loop in the amplification phase (extracted)
     - at least 60
     - 87.76
     - deg
     - ss_rclow_lv_cold
     - 87.76
     - 88.512
     - met on the schematic
   * - phase margin of the main amplifier's common-mode loop (extracted)
     - at least 55
     - 70.208
     - deg
     - ss_rclow_lv_cold
     - 70.208
     - 80.277
     - met on the schematic
   * - phase margin of the loaded booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 61.391
     - deg
     - ss_rclow_hv_cold
     - 61.391
     - 70.545
     - met on the schematic
   * - phase margin of the loaded booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 61.819
     - deg
     - ss_rclow_hv_hot
     - 61.819
     - 64.098
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 86.362
     - deg
     - ff_rchigh_hv_hot
     - 86.362
     - 90.692
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 87.371
     - deg
     - ff_rchigh_hv_cold
     - 87.371
     - 89.305
     - met on the schematic
   * - input-referred rms noise with sampled kT/C, an estimate from .noise (transistors)
     - at most 250
     - 214.68
     - uV
     - ff_lv_hot temp=85
     - 181.02
     - 214.68
     - met on the schematic
   * - least Vds - Vdsat of any main-amplifier device over the full output swing (transistors)
     - at least 0
     - 36.268
     - mV
     - ss_rclow_lv_hot
     - 36.268
     - 82.299
     - met on the schematic
   * - held-residue error of a conversion soon after the supply ramps up from zero (transistors)
     - at most 0.1
     - 0.03062
     - %FS
     - ss_rclow_lv_cold
     - 0.00852
     - 0.03062
     - met on the schematic
   * - largest on-resistance of the input sampling switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 250
     - 218.84
     - ohm
     - ss_rclow_lv_cold
     - 53.304
     - 218.84
     - met
   * - largest on-resistance of the reference switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 300
     - 286.8
     - ohm
     - ss_rclow_lv_cold
     - 42.976
     - 286.8
     - met
   * - largest on-resistance of the feedback switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 300
     - 286.8
     - ohm
     - ss_rclow_lv_cold
     - 42.976
     - 286.8
     - met
