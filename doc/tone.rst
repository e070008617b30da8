Tone test
=========

The stage converts 64 samples of a coherent near-Nyquist sine, 31 cycles in 64 conversions
(4.84375 MHz at 10 MS/s), at 0.566 V differential amplitude (-0.5 dBFS). The sine runs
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
bench checks that its codes equal the model's. The 16-bit one leaves quantisation out, so it
shows the stage's own distortion. A 64-point record quantised to 10 bits is limited by its
quantisation spurs, because an ideal stage gives an SFDR between 66 and 71 dB and a
third-harmonic bin between -66 and -83 dBc, depending on the tone's phase (``measure.spectrum`` on
ideal codes of this tone at 60 phases). The 9-bit figures of transistors and model therefore
differ by the quantisation pattern as well as by the stage.

The bench prints the output common mode of each conversion and fails when it is more than 50 mV
from vcm, and it fails on a code that is not a valid decision. It also prints how many decisions
lie beyond redundancy.

Model's tracking term
---------------------

The model's bottom plates follow the differential input through a first-order filter whose time
constant depends on the input level v,

   tau(v) = track_tau + track_tau2 v^2 + track_tau4 v^4 + track_tau6 v^6.

A level-independent time constant only delays the tone. A delay that is longer at mid-scale than
at the peaks lags the tone by tau2 v^2 dv/dt, whose third harmonic is tau2 A^2 w / 4 of the tone
and lies in quadrature with it. 80 ps of difference at 0.57 V amplitude and 4.84 MHz gives about
-64 dBc.

The coefficients come from ``scripts/sampling_path.py``, a block simulation at the corner that
both the model bench and the tone bench run. It holds phi1 and phi1d high and drives the mdac and
both comparators through the 200 ohm source at thirteen differential DC levels from -0.6 to
+0.6 V. At each level it finds the delay of the mean of the Cs and Cf bottom-plate voltages
behind the source at the tone frequency, from the phase of an AC run. The fit must stay within
2 ps of every level, and the two halves must give the same delay at +v and -v to 2 ps. The
simulation prints the bottom-plate and top-plate levels that the delay relies on and stops when
a bottom plate is more than 1 mV from its input or a top plate more than 20 mV from vicm.

Results
-------

Figures in dB (SNDR, SFDR) and dBc (HD3). The transistor figures are from the extracted core.
The model without the tracking term ran in the first run, on the working tree of commit eb1bb11
with the model's tracking term already in place but set to zero. The model with the term ran on
commit adce16d. Both runs gave the same transistor figures to the last printed digit.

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
663.8 and 608.9 ps at typical, with fits within 0.22 ps. With the tracking term the model comes
within 0.6 dB of the transistors in SNDR and SFDR with either back end at both corners. Without
it the model misses the transistors' SFDR by 20 dB on the 16-bit back end. In the transistor
record on the 16-bit back end the third harmonic leads, at -63.6 dBc at slow_hot and -68.5 dBc
at typical, then the fifth at -79.1 and -88.8 dBc, and every other bin stays below -88 dBc.
Neither corner reaches 70 dB of SFDR on the transistors, the figure of the specification's
stretch row on the model.
