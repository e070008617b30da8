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

Held residue read after the next stage's bottom plates opened
   Read 1.5 ns after phi2 fell, the voltage across the next stage's capacitors still carried
   about 7 mV of the charge that its own 36/132 um bottom-plate switches inject as they open,
   with both plates floating. That charge moves the voltage across the capacitors but not the
   top-plate charge that a real next stage converts. The benches now read the held residue
   once the next stage's top plates are open, at the instant the p side of its bottom-plate
   switches starts to turn off (p1db rising through 10% of the supply). With both changes the
   worst error of the stage bench fell from 0.94 to 0.087 %FS.

Outputs railed in the non-overlap gap
   The settle bench showed each amplification phase starting from a differential output of
   -1.5 V rather than 0 (typical, schematic). The output short opened on p1, but Cf closed
   the loop only on p2d about 4 ns later, and in between the amplifier ran open loop and
   railed, so every step slewed 2.1 V. The short is now driven by p2db and stays closed
   whenever Cf is open. The step now starts within 20 mV of 0.

Output common mode read before the CMFB had settled
   With three warm-up conversions the output common mode of the first scored conversions read
   0.80 V against 0.90 V at typical (97 mV, stage bench, schematic). The switched-capacitor
   CMFB starts from whatever charge the operating point leaves on its capacitors and halves its
   error each period. The stage bench now runs six warm-up conversions, and the error is 8 mV.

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
