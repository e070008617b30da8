# Pulsett

Pulsett is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130. It samples a
1.2 V peak-to-peak differential input on MIM capacitors with bottom-plate sampling, resolves
it with two dynamic comparators into a 1.5-bit decision, and drives the residue
2 Vin - D Vref, at a gain of 2, into the sampling capacitors of the next stage. The residue
is amplified by a flip-around multiplying DAC around a gain-boosted folded-cascode OTA. The
decision register and the reference-select encoder are SystemVerilog, synthesised to
sky130_fd_sc_hd and simulated as the kit's transistor cells.

```
            phi1, phi2                        rst_n
                |                               |
           +----v-----+   selp sel0 selm  +-----v-----+
           | clock_gen |<-----------------| decision  |--> d1, d0
           +----+-----+                   +-----^-----+
                | p1 p1d p2 p2d refX           | high, low
inp, inn   +----v-------------------------+    |
 ---+----->| mdac: Cs, Cf (4 x 100 fF)    |    |
    |      |  switches, amplifier:        |-------------> outp, outn
    |      |  ota_core, booster_n,        |    |          (next stage's
    |      |  booster_p, bias, cmfb       |    |           capacitors)
    |      +------------------------------+    |
    |      +------------------------------+    |
    +----->| comparator x2 (+/- Vref/4)   |----+
           +--------------^---------------+
                          | thp, thn
                     +----+----+
 vrefp, vrefn ------>|  ladder |
                     +---------+
```

## Results

From `make test` on a clean clone of commit 6f7612b, 25 December 2026, whose eleven `signoff
run`s each ended `SIGNOFF PASS`. ota_core, booster_n, booster_p, cap_array and the five switch
cells are drawn in Magic, and every stage bench simulates their extraction (each device's
fingers merged, tied-off dummies left out) with bias, cmfb, the comparators, the ladder,
clock_gen and the logic as schematics with junction areas and estimated wire loads; that is
"extracted cells" below. signoff itself calls such a row "met on the schematic", because its
bench holds undrawn cells. Noise is an estimate from .noise. The model rows take every
parameter from block simulations on the same netlists at the same corner: gain, the capacitor
ratio, settling, slew, the kicks at phi2's start and the held-residue timing from steps of the
MDAC, beta from its feedback network, the noise from the noise bench, comparator offsets and
capacitor ratio sigma from a fixed-seed mismatch run of the sub-ADC front end, and the input
tracking from the sampling path. The output common mode and the swing margin are read over the
settled part of every amplification and sampling phase; the peaks while the residue slews or
the output short collapses it are printed beside them (`vocm_slew_mv`, at most 151.8 mV at
fast_cold, and `margin_slew_mv`, at least -134.8 mV at typical) and gate nothing.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | at most 0.1 %FS | 0.01013 %FS | typical | extracted cells | met |
| function | at most 0.1 %FS | 0.01708 %FS | fast_cold | extracted cells | met |
| output_cm | at most 50 mV | 38.425 mV | fast_cold | extracted cells | met |
| power | at most 3 mW | 1.3249 mW | typical | extracted cells | met |
| settling | at most 40 ns | 31.219 ns | slow_hot | extracted cells | met |
| settling_30ns | at most 30 ns | 31.219 ns | slow_hot | extracted cells | missed (stretch) |
| dc_gain | at least 80 dB | 94.302 dB | slow_hot | extracted cells | met |
| mismatch | at least 0.95 | 1 (20 of 20, worst 0.0314 %FS) | slow_hot, 20 samples | extracted cells | met |
| pm_main | at least 60 deg | 88.194 deg | slow_cold | extracted cells | met |
| pm_cm | at least 55 deg | 70.169 deg | slow_cold | extracted cells | met |
| pm_booster_n | at least 45 deg | 63.747 deg | fast_cold | extracted cells | met |
| pm_booster_p | at least 45 deg | 61.567 deg | fast_cold | extracted cells | met |
| pm_booster_n_cm | at least 45 deg | 88.53 deg | typical | extracted cells | met |
| pm_booster_p_cm | at least 45 deg | 86.993 deg | fast_cold | extracted cells | met |
| noise | at most 250 uV | 206.69 uV | fast_cold, 85 C | extracted cells | met |
| model_sndr | at least 57 dB | 58.98 dB | slow_cold | model | met |
| model_sfdr | at least 70 dB | 64.404 dB | slow_cold | model | missed (stretch) |
| model_agreement | at most 0.3 mV | 0.1677 mV | typical | model and extracted cells | met |
| redundancy | at most 0.1 %FS | 0.02242 %FS | fast_cold | extracted cells | met |
| saturation | at least 0 mV | 37.162 mV | slow_hot | extracted cells | met |
| startup | at most 0.1 %FS | 0.02702 %FS | slow_cold | extracted cells | met |
| logic_bench | at most 0 | 0 | typical | RTL and gates, behind the model | met |
| logic_reset | at most 0 | 0 | typical | RTL and gates | met |
| logic_routed | at most 0 | 0 | typical | routed logic | met |
| logic_slack_slow | at least 0 ns | 0.265 ns | typical | routed logic | met |
| logic_slack_fast | at least 0 ns | 0.42 ns | typical | routed logic | met |
| switch_ron_in | at most 250 ohm | 218.84 ohm | slow_cold | extracted cells | met |
| switch_ron_ref | at most 300 ohm | 286.8 ohm | slow_cold | extracted cells | met |
| switch_ron_fb | at most 300 ohm | 286.8 ohm | slow_cold | extracted cells | met |

The two stretch rows are missed at one corner each, the model's SFDR at slow_cold and the 30 ns
settling at slow_hot, and both stand on the pending list with their causes. The drawn switch
cells made the stage settle slower at slow_hot and typical (design notes, Settling at slow_hot
slower with the drawn switches); the specification's 40 ns holds with 8.8 ns to spare. Each drawn
cell has one row in its own configuration (`signoff/CELL.toml`), which also holds its DRC, its
LVS and, for ota_core and cap_array, a planted layout fault. `make mismatch40` holds all 40
samples within 0.1 %FS at slow_hot (worst 0.0314 %FS), and `make crossings` meets every row at
the eleven crossings (`doc/crossings.rst`). The datasheet (`doc/datasheet.rst`) gives the loops,
the settling, the model's spectrum and the layouts, and `doc/tone.rst` the tone through the
transistors and the model on an earlier commit.

The logic bench drives the RTL and the synthesised netlist from the real-number model's
comparators and checks the selects and the codes against the model's inputs, with rst_n
asserted at four places in the period.

## Verification cost

`make test` prints three kinds of time. After each configuration's `signoff run` it prints the
run's user, system and wall time as /usr/bin/time measures it, which holds all that the run
did: the deck benches, the command benches with their own simulations, the planted faults, and
the tools (Magic, Netgen, Icarus, Yosys, the OpenROAD flow). Then `scripts/cpu_report.py` prints
ngspice's analysis time of each bench, summed over its corners and over every deck that a
command bench runs, and of each planted fault's rerun. ngspice's analysis time is elapsed time,
so it reads above the CPU time when other jobs share the machine. The last two lines are the
whole figure: `CI CPU time` is the user and system time of every signoff run and of the
schematic stage transient, and it is the figure that the 100 CPU-minute budget holds, and
`CI wall time` is the wall time of the same runs, one after another. Neither counts the build
or the unit tests.

The run above took 108.7 CPU-minutes (6,523 s of user and system time) and 20.0 minutes of
wall time on 8 cores, 106.2 CPU-minutes and 18.0 minutes of it in the pulsett run, with no other
job of the project on the machine. The same decks, on the same circuits, have taken from 62.4 to
110.2 CPU-minutes in whole runs of this day, as the table shows, because this machine's speed
varies with what its host runs: the startup deck at typical took 210.2 s of analysis time inside
the run above and 84.2 s when it was rerun alone right after. The 100 CPU-minute budget is
therefore met in some runs and missed in others, and stands on the pending list.

| Run | Other jobs on the machine | CPU time | Wall time |
|---|---|---|---|
| `make test`, clean clone of 4f38b1e (model bench's settling rows before their fix) | one simulation job | 62.4 CPU-minutes | 12.7 minutes |
| `.ci/run`, clean clone of d46a049 | none | 87.3 CPU-minutes | 16.4 minutes |
| `make test`, clean clone of 6f7612b (the run above) | none | 108.7 CPU-minutes | 20.0 minutes |
| `.ci/run`, clean clone of 9e8dd25 | none | 110.2 CPU-minutes | 20.0 minutes |

ngspice's analysis time in the run above, summed by bench:
mismatch 1,473 s (20 samples), startup 839 s, band 775 s, model 664 s (two corners), stage
538 s, settle 360 s, agreement 357 s, swing 282 s, loops 120 s, dc_gain 98 s, noise 7 s. The
three planted faults of the pulsett configuration reran their rows in 582 s of analysis time.
One stage transient at typical took 139.2 s of analysis time with the extracted cells and
76.8 s on the schematic cells.

`make test` on commit c493f88, before the cuts below, with other simulations sharing the
machine, took 156.5 CPU-minutes and 35.3 minutes of wall time, 154.5 CPU-minutes and 33.6
minutes of it in the pulsett run. The time went as below (analysis times from that run's logs,
wall times from its files where the decks printed none).

| Part | Runs | ngspice analysis time | Share of the analysis time |
|---|---|---|---|
| mismatch | 20 samples at slow_hot | 4,289 s | 31% |
| loops | 4 corners | 2,297 s | 17% |
| band | 4 corners | 1,758 s | 13% |
| stage | 4 corners | 957 s | 7% |
| settle | 4 corners | 854 s | 6% |
| swing | 4 corners | 726 s | 5% |
| startup | 4 corners | 568 s | 4% |
| dc_gain, noise, switches | 4 corners each | 105 s | 1% |
| model | slow_hot, slow_cold | about 12 minutes wall each | 16% with agreement |
| agreement | typical | about 12 minutes wall | |
| logic, reset, flow | one each | 2 s and 65 s wall | |
| thresholds | not in CI | | |

The three planted faults of the pulsett configuration ran in 243 s of wall time side by side.
cf_three_units reran the stage bench at typical (87.5 s), cs_unit_long the model bench at
slow_hot and slow_cold (4 minutes wall for the pair, the largest), and code_bits_swapped the
logic bench (1 s). The block configurations took 9.7 s (booster_n), 9.7 s (booster_p) and
16.4 s (ota_core, with its layout fault) of CPU time, and the schematic stage transient 82.6 s.
In the model bench the flip-around steps take about 40% of a corner's time and the ten
comparator copies about a third, each copy a deck of its own.

Every stage bench but startup now starts the switched-capacitor CMFB from its settled charge
(`benches/cmfb_start.spice`) and runs fewer warm-up conversions (design notes, "Two warm-up
conversions left the stage's slow state behind").

The table compares each changed bench with its six-conversion version on commit 9bd7cd9 (both
`signoff sim signoff/pulsett.toml BENCH --corner CORNER`, with `--samples 3` for mismatch,
extracted core). A cut is kept where every figure stays within 5% of its margin to the row's
limit. The CPU time is the user time of
the whole `signoff sim`, on a machine that other simulations shared, so the same deck read from
91 to 132 s in two runs.

| Bench | Warm-up | Figure | Corner | Six conversions | Cut | CPU time, s |
|---|---|---|---|---|---|---|
| stage | 4 | error_pct, %FS | typical | 0.01598 | 0.01578 | 165.8 to 90.8 |
| | | vocm_error_mv | typical | 34.344 | 33.981 | |
| | | vocm_slew_mv | typical | 157.98 | 157.64 | |
| | | error_pct, %FS | slow_cold | 0.01031 | 0.01005 | 164.7 to 78.7 |
| | | vocm_error_mv | slow_cold | 62.974 | 63.175 | |
| settle | 2 | settle_ns | typical | 19.2975 | 19.3001 | 102.9 to 79.7 |
| | | settle_ns | slow_cold | 27.6273 | 27.6381 | 113.7 to 57.9 |
| band | 2 | error_pct, %FS | typical | 0.01981 | 0.01971 | 137.4 to 66.6 |
| | | error_pct, %FS | slow_cold | 0.01222 | 0.01183 | 134.7 to 66.8 |
| swing | 2 | margin_mv | typical | -40.490 | -38.971 | 73.9 to 48.6 |
| | | margin_mv | slow_cold | 16.538 | 17.109 | 87.3 to 32.0 |
| model | 2 | sndr_db | slow_cold | 59.378 | 59.391 | 254.2 to 232.9 |
| | | sfdr_db | slow_cold | 65.781 | 65.814 | |
| | | sndr_db | slow_hot | 60.076 | 60.068 | 245.2 to 236.9 |
| | | sfdr_db | slow_hot | 77.316 | 77.235 | |
| agreement | 6, steps 2 | residue_mv | typical | 0.0894 | 0.0869 | 265.9 to 198.0 |
| mismatch | 6 | error_pct of samples 1, 2, 3, %FS | slow_hot | 0.01604, 0.01109, 0.00862 | 0.01609, 0.01103, 0.00873 | 249.8 to 168.9 for the three, the first run three at once |

In the stage bench every conversion's error stays within 0.0005 %FS of the six-conversion run,
and in the band bench within 0.0015 %FS. The model's gain, feedback factor, kicks, slew rate,
hold delay, capacitor ratio and freeze gain error move by 0.15% or less, while the settling rows'
small tail terms move more (at slow_hot the lag amplitude of one row from 1.158 to 1.274 mV at
the start of the phase, which decays in 5 ns), and the model's own errors on the agreement's
conversions move by 4 uV or less. Two warm-up conversions in the stage bench read the output
common-mode error 1.6 mV low at typical, a tenth of its margin, in the agreement bench doubled
its figure (0.193 mV), and in the mismatch bench moved a sample's error by up to 0.0134 %FS; four
in the mismatch bench still moved one by 0.0048 %FS (5.2% of its margin). The output_cm row at
slow_cold and the saturation row at typical are missed on commit 9bd7cd9 with six conversions,
and the cut moves neither across its limit.

The loops bench no longer runs a 3 us transient to find the CMFB's level before its AC runs.
Its operating point holds each control node where the switched-capacitor CMFB settles (vctrl
less vbp at the output common mode less vcm), which moved every margin by at most 0.01 deg at
typical and slow_hot and took its analysis time from 437.7 s to 66.4 s over the four corners.
The 20 mismatch samples remain the largest part and keep their six warm-up conversions.

## Set-up

On a machine with the PDK under `$PDK_ROOT` and the tools below on the path:

```
make         # netlists, layouts and their merged extraction, logic synthesis and its SPICE netlist
make test    # unit tests, then signoff run on each configuration in signoff/
```

Four runs are kept out of CI and recorded in `doc/`: `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`),
`make thresholds` brackets both sub-ADC thresholds at every corner, `make mismatch40`
runs the mismatch bench on 40 samples at slow_hot (both in the design notes), and `make tone`
converts a near-Nyquist tone on the transistors and on the model at slow_hot and typical
(`doc/tone.rst`).

`make test` ends with `signoff run`, whole, on each configuration in `signoff/`, and then
prints `signoff/pending`, the list of rows, cells and faults that are not met or not built
yet, each with its reason. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

The project needs these tools: `signoff` (the sign-off command, which runs the benches at
every corner and holds each figure to the specification), ngspice, xschem, Yosys with
read_slang, Icarus Verilog, Magic and Netgen with the kit's set-up, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`), and Python 3 with NumPy and pytest. `.ci/run` installs the
Debian packages, NumPy and the Python test runner that it uses, and checks that the other tools
are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the two subcells of clock_gen, each drawn with wires and given a symbol |
| `spice/` | hand-written levels above the leaves: `amplifier`, `mdac`, `stage`, `pulsett` |
| `layout/` | Magic scripts of the drawn cells (ota_core, booster_n, booster_p, cap_array and the five switch cells) on one file of drawing primitives |
| `rtl/` | the decision logic |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the settling, held-residue and spectrum measurements, with tests in `tests/` |
| `model/` | the real-number SystemVerilog model of the stage |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes and the design review |
