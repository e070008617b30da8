Crossings
=========

Each block's shortest bench, run by ``make crossings`` at the crossings of the
specification's ranges below. The second table is the sign-off command's own table of
that run, retyped by scripts/crossings.py, with the worst value over the crossings and
its verdict.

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
     - 0.02405
     - %FS
     - ss_rclow_lv_hot
     - 0.00385
     - 0.02405
     - met on the schematic
   * - worst held-residue error over a conversion sequence, against the code put out, offset removed; a code that redundancy cannot correct counts as 100 %FS (transistors)
     - at most 0.1
     - 0.02405
     - %FS
     - ss_rclow_lv_hot
     - 0.00385
     - 0.02405
     - met on the schematic
   * - largest distance of the output common mode from half the supply (transistors)
     - at most 50
     - 18.895
     - mV
     - ff_rchigh_hv_hot
     - 6.416
     - 18.895
     - met on the schematic
   * - average power from the supply and references over whole conversions (transistors)
     - at most 3
     - 1.524
     - mW
     - ff_rchigh_hv_hot
     - 1.0955
     - 1.524
     - met on the schematic
   * - open-loop DC differential gain of the gain-boosted amplifier (extracted)
     - at least 80
     - 85.438
     - dB
     - ff_rchigh_lv_hot
     - 85.438
     - 103.3
     - met on the schematic
   * - phase margin of the main differential loop in the amplification phase (extracted)
     - at least 60
     - 87.513
     - deg
     - ff_rchigh_lv_hot
     - 87.513
     - 88.33
     - met on the schematic
   * - phase margin of the main amplifier's common-mode loop (extracted)
     - at least 55
     - 77.406
     - deg
     - ss_rclow_lv_cold
     - 77.406
     - 82.418
     - met on the schematic
   * - phase margin of the loaded booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 66.667
     - deg
     - ss_rclow_hv_cold
     - 66.667
     - 73.777
     - met on the schematic
   * - phase margin of the loaded booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 62.924
     - deg
     - ss_rclow_hv_hot
     - 62.924
     - 65.037
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the NMOS cascodes (extracted)
     - at least 45
     - 88.59
     - deg
     - ff_rchigh_lv_hot
     - 88.59
     - 91.007
     - met on the schematic
   * - phase margin of the common-mode loop of the booster that serves the PMOS cascodes (extracted)
     - at least 45
     - 86.722
     - deg
     - ff_rchigh_hv_cold
     - 86.722
     - 88.351
     - met on the schematic
   * - input-referred rms noise with sampled kT/C, an estimate from .noise (transistors)
     - at most 250
     - 222.29
     - uV
     - ff_lv_hot temp=85
     - 186.6
     - 222.29
     - met on the schematic
   * - least Vds - Vdsat of any main-amplifier device over the full output swing (transistors)
     - at least 0
     - 43.362
     - mV
     - ss_rclow_lv_hot
     - 43.362
     - 104.09
     - met on the schematic
   * - held-residue error of a conversion soon after the supply ramps up from zero (transistors)
     - at most 0.1
     - 0.18494
     - %FS
     - ss_rclow_lv_cold
     - 0.00389
     - 0.18494
     - missed on the schematic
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
