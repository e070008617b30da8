Crossings
=========

Each block's shortest bench, run by ``make crossings`` at the crossings of the
specification's ranges below. The second table is the sign-off command's own table of
that run, retyped by scripts/crossings.py, with the worst value over the crossings and
its verdict. The run was made on commit be08b16 with ota_core, booster_n and booster_p
extracted and the other cells as schematics; signoff calls a row whose bench holds any
schematic cell 'met on the schematic'.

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
     - 0.02023
     - %FS
     - ff_lv_hot
     - 0.00354
     - 0.02023
     - met on the schematic
   * - worst held-residue error over a conversion sequence, against the code put out, offset removed; a code that redundancy cannot correct counts as 100 %FS (transistors)
     - at most 0.1
     - 0.02023
     - %FS
     - ff_lv_hot
     - 0.00354
     - 0.02023
     - met on the schematic
   * - largest distance of the output common mode from half the supply (transistors)
     - at most 50
     - 15.4
     - mV
     - ss_rclow_hv_cold
     - 3.755
     - 15.4
     - met on the schematic
   * - average power from the supply and references over whole conversions (transistors)
     - at most 3
     - 1.5231
     - mW
     - ff_rchigh_hv_hot
     - 1.0955
     - 1.5231
     - met on the schematic
   * - open-loop DC differential gain of the gain-boosted amplifier (extracted)
     - at least 80
     - 85.439
     - dB
     - ff_rchigh_lv_hot
     - 85.439
     - 103.3
     - met on the schematic
   * - phase margin of the main differential loop in the amplification phase (extracted)
     - at least 60
     - 87.82
     - deg
     - ff_lv_hot
     - 87.82
     - 88.561
     - met on the schematic
   * - phase margin of the main amplifier's common-mode loop (extracted)
     - at least 55
     - 69.757
     - deg
     - ss_rclow_lv_cold
     - 69.757
     - 77.79
     - met on the schematic
   * - phase margin of the loaded booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 62.024
     - deg
     - ss_rclow_hv_cold
     - 62.024
     - 71.211
     - met on the schematic
   * - phase margin of the loaded booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 62.148
     - deg
     - ss_rclow_hv_hot
     - 62.148
     - 64.4
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 90.031
     - deg
     - ff_rchigh_lv_hot
     - 90.031
     - 93.66
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 87.772
     - deg
     - ff_rchigh_hv_cold
     - 87.772
     - 89.573
     - met on the schematic
   * - input-referred rms noise with sampled kT/C, an estimate from .noise (transistors)
     - at most 250
     - 222
     - uV
     - ff_lv_hot temp=85
     - 186.17
     - 222
     - met on the schematic
   * - least Vds - Vdsat of any main-amplifier device over the full output swing (transistors)
     - at least 0
     - 41.725
     - mV
     - ff_lv_hot
     - 41.725
     - 104.23
     - met on the schematic
   * - held-residue error of a conversion soon after the supply ramps up from zero (transistors)
     - at most 0.1
     - 0.03596
     - %FS
     - ss_rclow_lv_cold
     - 0.00721
     - 0.03596
     - met on the schematic
   * - largest on-resistance of the input sampling switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 250
     - 240.72
     - ohm
     - ss_rclow_lv_cold
     - 40.221
     - 240.72
     - met on the schematic
   * - largest on-resistance of the reference switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 300
     - 289.21
     - ohm
     - ss_rclow_lv_cold
     - 46.576
     - 289.21
     - met on the schematic
   * - largest on-resistance of the feedback switch over 0.51 V to vdd/2 + 0.3 V (transistors)
     - at most 300
     - 289.21
     - ohm
     - ss_rclow_lv_cold
     - 46.576
     - 289.21
     - met on the schematic

An earlier run of the same target, before the CMFB's refresh capacitors were doubled, missed
the start-up row at ss_rclow_lv_cold with 0.185 %FS. The design notes give its cause and fix.
