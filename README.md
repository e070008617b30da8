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

From `.ci/run` on a clean clone of commit e9988da, 25 December 2026, whose four `signoff run`s
each ended `SIGNOFF PASS`. ota_core, booster_n and booster_p are drawn in Magic, and every
stage bench simulates their extraction (each device's fingers merged) with the other cells as
schematics with junction areas and estimated wire loads; that is "extracted core" below.
signoff itself calls such a row "met on the schematic", because its bench holds undrawn cells.
Noise is an estimate from .noise. The model rows take gain, settling, slew and the
held-residue timing from block simulations on the extracted core at the same corner; the
amplifier noise in the model is still the plan's fixed 149 uV input-referred, which stands on
the pending list.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | at most 0.1 %FS | 0.01352 %FS | typical | extracted core | met |
| function | at most 0.1 %FS | 0.01761 %FS | slow_hot | extracted core | met |
| output_cm | at most 50 mV | 12.986 mV | fast_cold | extracted core | met |
| power | at most 3 mW | 1.2986 mW | typical | extracted core | met |
| settling | at most 40 ns | 25.936 ns | slow_cold | extracted core | met |
| settling_30ns | at most 30 ns | 25.936 ns | slow_cold | extracted core | met (stretch) |
| dc_gain | at least 80 dB | 93.847 dB | slow_hot | extracted core | met |
| mismatch | at least 0.95 | 0.95 | slow_hot, mean of 20 samples | extracted core | met |
| pm_main | at least 60 deg | 88.298 deg | typical | extracted core | met |
| pm_cm | at least 55 deg | 70.487 deg | slow_cold | extracted core | met |
| pm_booster_n | at least 45 deg | 64.598 deg | fast_cold | extracted core | met |
| pm_booster_p | at least 45 deg | 61.954 deg | fast_cold | extracted core | met |
| pm_booster_n_cm | at least 45 deg | 92.033 deg | slow_cold | extracted core | met |
| pm_booster_p_cm | at least 45 deg | 87.353 deg | fast_cold | extracted core | met |
| noise | at most 250 uV | 212.79 uV | fast_cold temp=85 | extracted core | met |
| model_sndr | at least 57 dB | 60.191 dB | slow_hot | model | met |
| model_sfdr | at least 70 dB | 84.158 dB | slow_hot | model | met (stretch) |
| model_agreement | at most 0.3 mV | 0.0394 mV | typical | model and extracted core | met |
| redundancy | at most 0.1 %FS | 0.02059 %FS | slow_hot | extracted core | met |
| saturation | at least 0 mV | 48.889 mV | slow_hot | extracted core | met |
| startup | at most 0.1 %FS | 0.03069 %FS | slow_cold | extracted core | met |
| logic_bench | at most 0 | 0 | typical | RTL and gates | met |
| logic_reset | at most 0 | 0 | typical | RTL and gates | met |
| logic_routed | at most 0 | 0 | typical | routed logic | met |
| logic_slack_slow | at least 0 ns | 0.265 ns | typical | routed logic | met |
| logic_slack_fast | at least 0 ns | 0.42 ns | typical | routed logic | met |
| switch_ron_in | at most 250 ohm | 240.72 ohm | slow_cold | schematic | met |
| switch_ron_ref | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |
| switch_ron_fb | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |

The mismatch row is met at exactly 19 of 20 samples. The sample that misses, and its cause
in booster_n's CMFB range, stand on the pending list. The three drawn cells have one row
each in their own configurations (`signoff/ota_core.toml`, `booster_n.toml`,
`booster_p.toml`), which also hold DRC, LVS and the planted layout fault.

The logic bench checks the RTL and the synthesised netlist against the bench's own reference of
the encoder and the register. It does not yet run inside the stage's real-number model, which
stands on the pending list.

## Verification cost

The run above took 5,362 CPU-seconds (89.4 CPU-minutes) in its four signoff runs and the
schematic stage transient, and the pulsett run took 13.4 minutes on 8 cores. The 20 mismatch
samples are the largest part. One stage transient at typical took 156.9 s of ngspice
analysis time with the extracted core, while seven other runs shared the machine, and 86.2 s
with the schematic core, run alone at the end. Run one after the other on a shared machine,
the same two took 106 s and 96 s. `make test` prints each bench's analysis time, the total and
this comparison.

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
| `layout/` | Magic scripts of the drawn cells, ota_core, booster_n and booster_p |
| `rtl/` | the decision logic |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the settling, held-residue and spectrum measurements, with tests in `tests/` |
| `model/` | the real-number SystemVerilog model of the stage |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes and the design review |
