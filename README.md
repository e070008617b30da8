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

From `.ci/run` on a clean clone of commit 4f5f80e, 25 December 2026, whose four `signoff run`s
each ended `SIGNOFF PASS`. ota_core, booster_n and booster_p are drawn in Magic, and every
stage bench simulates their extraction (each device's fingers merged) with the other cells as
schematics with junction areas and estimated wire loads; that is "extracted core" below.
signoff itself calls such a row "met on the schematic", because its bench holds undrawn cells.
Noise is an estimate from .noise. The model rows take every parameter from block simulations
on the extracted core at the same corner: gain, the capacitor ratio, settling, slew, the kicks
at phi2's start and the held-residue timing from steps of the MDAC, beta from its feedback
network, the noise from the noise bench, comparator offsets and capacitor ratio sigma from a
fixed-seed mismatch run of the sub-ADC front end, and the input tracking from the sampling path.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | at most 0.1 %FS | 0.01601 %FS | typical | extracted core | met |
| function | at most 0.1 %FS | 0.02599 %FS | fast_cold | extracted core | met |
| output_cm | at most 50 mV | 13.922 mV | fast_cold | extracted core | met |
| power | at most 3 mW | 1.2999 mW | typical | extracted core | met |
| settling | at most 40 ns | 27.62 ns | slow_cold | extracted core | met |
| settling_30ns | at most 30 ns | 27.62 ns | slow_cold | extracted core | met (stretch) |
| dc_gain | at least 80 dB | 93.847 dB | slow_hot | extracted core | met |
| mismatch | at least 0.95 | 0.95 | slow_hot, 20 samples | extracted core | met |
| pm_main | at least 60 deg | 88.052 deg | slow_hot | extracted core | met |
| pm_cm | at least 55 deg | 70.562 deg | slow_cold | extracted core | met |
| pm_booster_n | at least 45 deg | 64.537 deg | fast_cold | extracted core | met |
| pm_booster_p | at least 45 deg | 61.954 deg | fast_cold | extracted core | met |
| pm_booster_n_cm | at least 45 deg | 92.167 deg | slow_cold | extracted core | met |
| pm_booster_p_cm | at least 45 deg | 87.325 deg | fast_cold | extracted core | met |
| noise | at most 250 uV | 215.5 uV | fast_cold, 85 C | extracted core | met |
| model_sndr | at least 57 dB | 59.381 dB | slow_cold | model | met |
| model_sfdr | at least 70 dB | 65.798 dB | slow_cold | model | missed (stretch) |
| model_agreement | at most 0.3 mV | 0.0916 mV | typical | model and extracted core | met |
| redundancy | at most 0.1 %FS | 0.02923 %FS | fast_cold | extracted core | met |
| saturation | at least 0 mV | 49.503 mV | slow_hot | extracted core | met |
| startup | at most 0.1 %FS | 0.03041 %FS | slow_cold | extracted core | met |
| logic_bench | at most 0 | 0 | typical | RTL and gates, behind the model | met |
| logic_reset | at most 0 | 0 | typical | RTL and gates | met |
| logic_routed | at most 0 | 0 | typical | routed logic | met |
| logic_slack_slow | at least 0 ns | 0.265 ns | typical | routed logic | met |
| logic_slack_fast | at least 0 ns | 0.42 ns | typical | routed logic | met |
| switch_ron_in | at most 250 ohm | 223.41 ohm | slow_cold | schematic | met |
| switch_ron_ref | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |
| switch_ron_fb | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |

The mismatch row is met at exactly 19 of 20 samples. The sample that misses, and its cause
in booster_n's CMFB range, stand on the pending list. The model's stretch SFDR is missed at
slow_cold (65.8 dB, 77.3 dB at slow_hot), where the input switches' halves cross over in weak
inversion; it too stands on the pending list. The three drawn cells have one row each in their
own configurations (`signoff/ota_core.toml`, `booster_n.toml`, `booster_p.toml`), which also
hold DRC, LVS and the planted layout fault. The datasheet (`doc/datasheet.rst`) gives the
loops, the settling, the model's spectrum and the layouts, and `doc/tone.rst` the tone through
the transistors and the model.

The logic bench drives the RTL and the synthesised netlist from the real-number model's
comparators and checks the selects and the codes against the model's inputs, with rst_n
asserted at four places in the period.

## Verification cost

The run above took 5,841 CPU-seconds (97.4 CPU-minutes) in its four signoff runs and the
schematic stage transient, and the pulsett run took 17.1 minutes on 8 cores. The 20 mismatch
samples are the largest part, then the model bench's block simulations at two corners and the
agreement bench's. One stage transient at typical took 150.1 s of ngspice analysis time with
the extracted core, while other runs shared the machine, and 97.1 s with the schematic core,
run alone at the end. `make test` prints each bench's analysis time, the total and this
comparison.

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
