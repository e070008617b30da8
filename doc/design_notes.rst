Design notes
============

Each failure met while designing Pulsett, with its cause and the fix. Runs named here are
schematic simulations unless a note says otherwise.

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
