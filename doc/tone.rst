Tone test
=========

The stage converts 256 samples of a coherent near-Nyquist sine, 127 cycles in 256 conversions
(4.9609375 MHz at 10 MS/s), at 0.566 V differential amplitude (-0.5 dBFS). The first records,
kept below, were 64 samples of 31 cycles (4.84375 MHz). The sine runs
continuously through the 200 ohm source of the stage benches, so each input switch tracks a
moving input as it does in use. The same tone then goes through the real-number model, and the
two records are compared term for term.

Run
---

``make tone`` writes ``build/tone/tone.toml``, which is the project's configuration with one
command bench added (``scripts/tone_bench.py``), and runs it with ``signoff sim`` at slow_hot and
typical. It stays out of CI. The bench does three things at each corner:

#. It simulates ``benches/tone.sp`` on the stage. ota_core, booster_n and booster_p are
   extracted (fingers merged), and the other cells are schematics with junction areas and
   estimated wire loads. This is "extracted core" below. Six warm-up conversions come first,
   and the next stage holds the opposite full-scale residue in phi1, as in the stage bench. The
   held residue and d1, d0 of each conversion are read as the stage bench reads them.
#. It takes the model's parameters from the same block simulations as the model bench at that
   corner, which are the flip-around steps and the sampling path, and runs the model on the same
   tone with its noise, comparator offsets and capacitor mismatch at zero.
#. It joins each residue to its D in an ideal back end and measures both records with
   ``measure/spectrum.py``.

Two back ends are used. The 9-bit one is the model's own (``model/ideal_backend.sv``), and the
bench checks that its own 9-bit codes of the model's residues equal the model's codes. The
16-bit one leaves quantisation out, so it
shows the stage's own distortion. A short record quantised to 10 bits is limited by its
quantisation spurs. An ideal stage gives an SFDR between 66 and 71 dB on 64 points and between
70 and 74 dB on 256 points, depending on the tone's phase, and 70.2 and 74.4 dB at the phase
used here (``measure.spectrum`` on ideal codes of each tone at 30 to 60 phases). The 9-bit
figures of transistors and model therefore differ by the quantisation pattern as well as by the
stage.

The bench prints the output common mode of each conversion and fails when it is more than 50 mV
from vcm, and it fails on a code that is not a valid decision. It also prints how many decisions
lie beyond redundancy.

Model's tracking term
---------------------

The model's bottom plates follow the differential input v through a first-order filter whose
time constant depends on the level,

   d(tracked)/dt = (v - tracked) / tau(v),

with tau(v) interpolated between thirteen values at \|v\| = 0, 0.05, ... 0.6 V. A
level-independent time constant only delays the tone. A delay that is shorter at the peaks of a
tone of amplitude A than at mid-scale, as tau0 - dtau (v/A)^2, adds dtau (v/A)^2 dv/dt to the
sampled tone, whose third harmonic is dtau w / 4 of the tone and lies in quadrature with it.
80 ps at 4.84 MHz gives about -64 dBc.

The thirteen values come from ``scripts/sampling_path.py``, a block simulation at the corner that
both the model bench and the tone bench run. It holds phi1 and phi1d high and drives the mdac and
both comparators through the 200 ohm source at 25 differential DC levels from -0.6 to +0.6 V. At
each level it finds the delay of the mean of the Cs and Cf bottom-plate voltages behind the
source at the tone frequency, from the phase of an AC run. The two halves must give the same
delay at +v and -v to 2 ps. The simulation prints the bottom-plate and top-plate levels that the
delay relies on and stops when a bottom plate is more than 1 mV from its input or a top plate
more than 20 mV from vicm.

Results
-------

Figures are in dB (SNDR, SFDR) and dBc (HD3), and every transistor figure is from the extracted
core.

256 conversions
~~~~~~~~~~~~~~~

sw_in is 96/0.15 um (n) and 72/0.35 um (p) with its n-wells on vrefp. The run is ``make tone
TONE_CORNERS=slow_hot`` on commit 4f5f80e; its transient took 2103 s of ngspice analysis time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, slow_hot
     - Model, slow_hot
   * - SNDR, 9-bit back end
     - 61.26
     - 60.70
   * - SFDR, 9-bit back end
     - 73.64
     - 71.38
   * - HD3, 9-bit back end
     - -80.53
     - -77.25
   * - SNDR, 16-bit back end
     - 74.42
     - 75.28
   * - SFDR, 16-bit back end
     - 77.85
     - 78.18
   * - HD3, 16-bit back end
     - -79.40
     - -79.80

The transistors' SFDR is 73.6 dB on the 9-bit back end and 77.9 dB on the 16-bit one at
slow_hot, and the model comes within 0.6 dB of them in SNDR and 2.3 dB in SFDR on the 9-bit
back end, within 0.9 and 0.4 dB on the 16-bit one. The output common mode stayed within 2.2 mV
of vcm and no decision lay beyond redundancy. typical was not run on 256 points.

64 conversions, present input switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sw_in is 96/0.15 um (n) and 72/0.35 um (p) with its n-wells on vrefp. Both corners ran on
commit 5ea0cde.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors, slow_hot
     - Model, slow_hot
     - Transistors, typical
     - Model, typical
   * - SNDR, 9-bit back end
     - 60.81
     - 60.58
     - 60.75
     - 62.84
   * - SFDR, 9-bit back end
     - 68.81
     - 67.17
     - 66.88
     - 67.77
   * - HD3, 9-bit back end
     - -70.70
     - -70.09
     - -67.02
     - -73.53
   * - SNDR, 16-bit back end
     - 73.83
     - 75.36
     - 77.67
     - 78.93
   * - SFDR, 16-bit back end
     - 77.82
     - 78.32
     - 81.12
     - 82.06
   * - HD3, 16-bit back end
     - -77.82
     - -79.88
     - -82.29
     - -82.06

On the 16-bit back end the transistors' SFDR is 77.8 dB at slow_hot and 81.1 dB at typical, and
the model comes within 0.5 and 0.9 dB of it. The third and fifth harmonics lead on both records
(-77.8 and -79.0 dBc on the transistors at slow_hot), and every other bin of the transistor
record stays below -84 dBc. The SNDR of the model is 1.5 dB (slow_hot) and 1.3 dB (typical)
above the transistors'.

On the 9-bit back end the transistors' SFDR is 68.8 dB at slow_hot and 66.9 dB at typical, which
misses 70 dB. The largest spur at slow_hot is a quantisation spur at bin 17, with the third
harmonic at -70.7 dBc, and an ideal stage gives 70.2 dB at this tone's phase. These figures
measure the back end's quantisation as much as the stage, and the model's, with the same
quantiser and its own residues, scatter by up to 2.1 dB (SNDR) and 1.6 dB (SFDR) around them.
The 256-point record above lowers the quantisation spurs by about 4 dB and gives 73.6 dB.

The sampling path's delay was 701.0 ps at mid-scale with a spread of 29.9 ps over the range at
slow_hot, and 617.7 ps with 12.6 ps at typical. Each conversion's output common mode stayed
within 2.2 mV (slow_hot) and 6.2 mV (typical) of vcm, and no decision lay beyond redundancy.

The model bench itself, with 4096 conversions of its own near-Nyquist tone and the model's noise
and offsets on, gives the figures below on the same commit (extracted core). The specification's
stretch SFDR of 70 dB on the model is missed at slow_cold, where the sampling path's delay
spreads by 58.9 ps over the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model SNDR (dB)
     - Model SFDR (dB)
     - Delay at mid-scale, spread (ps)
   * - typical
     - 60.01
     - 82.31
     - 617.6, 12.6
   * - slow_hot
     - 59.99
     - 76.99
     - 701.0, 29.9
   * - slow_cold
     - 59.18
     - 65.89
     - 702.1, 58.9
   * - fast_cold
     - 60.31
     - 84.74
     - 555.7, 3.1

64 conversions, first input switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first input switches were 36/0.15 um (n) and 132/0.35 um (p) with their n-wells on vdd. The
model without the tracking term ran in the first run, on the working tree of commit eb1bb11 with
the model's tracking term already in place but set to zero. The model with the term ran on
commit adce16d, which held tau(v) as an even polynomial up to v^6 fitted to thirteen levels 0.1 V
apart. Both runs gave the same transistor figures to the last printed digit.

.. list-table:: slow_hot
   :header-rows: 1

   * - Figure
     - Transistors
     - Model without tracking
     - Model with tracking
   * - SNDR, 9-bit back end
     - 58.68
     - 60.97
     - 58.60
   * - SFDR, 9-bit back end
     - 61.89
     - 66.50
     - 61.55
   * - HD3, 9-bit back end
     - -61.89
     - -70.18
     - -61.55
   * - SNDR, 16-bit back end
     - 63.43
     - 81.97
     - 63.98
   * - SFDR, 16-bit back end
     - 63.65
     - 83.90
     - 64.10
   * - HD3, 16-bit back end
     - -63.65
     - -83.90
     - -64.10

.. list-table:: typical
   :header-rows: 1

   * - Figure
     - Transistors
     - Model without tracking
     - Model with tracking
   * - SNDR, 9-bit back end
     - 61.09
     - 60.97
     - 61.27
   * - SFDR, 9-bit back end
     - 67.00
     - 66.50
     - 67.06
   * - HD3, 9-bit back end
     - -75.29
     - -70.18
     - -67.06
   * - SNDR, 16-bit back end
     - 68.32
     - 85.18
     - 68.00
   * - SFDR, 16-bit back end
     - 68.48
     - 87.34
     - 68.05
   * - HD3, 16-bit back end
     - -68.48
     - -87.34
     - -68.05

The sampling path's delay was 751.0 ps at mid-scale and 675.9 ps at +/-0.6 V at slow_hot, and
663.8 and 608.9 ps at typical, with fits within 0.22 ps. With the tracking term the model came
within 0.6 dB of the transistors in SNDR and SFDR with either back end at both corners. Without
it the model missed the transistors' SFDR by 20 dB on the 16-bit back end. In the transistor
record on the 16-bit back end the third harmonic led, at -63.6 dBc at slow_hot and -68.5 dBc at
typical, then the fifth at -79.1 and -88.8 dBc, and every other bin stayed below -88 dBc.
Neither corner reached 70 dB of SFDR on the transistors, the figure of the specification's
stretch row on the model.
