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

From `signoff run signoff/pulsett.toml` on commit 932fedf, 24 December 2026, which ended `SIGNOFF OPEN` with noise as its only open row. Every transistor figure is from the schematic netlists with junction areas and estimated wire loads; no layout is drawn yet, so no figure is from an extracted netlist. Noise is an estimate from .noise. The model rows take gain, settling, slew and the held-residue timing from block simulations of the schematic at the same corner; the amplifier noise in the model is still the plan's fixed 149 uV input-referred, not the noise bench's figure, which stands on the pending list.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | at most 0.1 %FS | 0.00367 %FS | typical | schematic | met |
| function | at most 0.1 %FS | 0.00772 %FS | fast_cold | schematic | met |
| output_cm | at most 50 mV | 23.037 mV | fast_cold | schematic | met |
| power | at most 3 mW | 1.1758 mW | typical | schematic | met |
| settling | at most 40 ns | 28.469 ns | slow_cold | schematic | met |
| settling_30ns | at most 30 ns | 28.469 ns | slow_cold | schematic | met (stretch) |
| dc_gain | at least 80 dB | 91.466 dB | slow_hot | schematic | met |
| mismatch | at least 0.95 | 0.95 | slow_hot, mean of 20 samples | schematic | met |
| pm_main | at least 60 deg | 85.295 deg | slow_hot | schematic | met |
| pm_cm | at least 55 deg | 71.276 deg | slow_hot | schematic | met |
| pm_booster_n | at least 45 deg | 64.205 deg | fast_cold | schematic | met |
| pm_booster_p | at least 45 deg | 65.218 deg | fast_cold | schematic | met |
| pm_booster_n_cm | at least 45 deg | 90.442 deg | typical | schematic | met |
| pm_booster_p_cm | at least 45 deg | 83.606 deg | fast_cold | schematic | met |
| noise | at most 250 uV | 352.64 uV | fast_cold temp=85 | schematic | missed, pending |
| model_sndr | at least 57 dB | 60.272 dB | slow_hot | model | met |
| model_sfdr | at least 70 dB | 83.672 dB | slow_hot | model | met (stretch) |
| model_agreement | at most 0.3 mV | 0.0303 mV | typical | model and schematic | met |
| redundancy | at most 0.1 %FS | 0.01456 %FS | slow_hot | schematic | met |
| saturation | at least 0 mV | 59.169 mV | fast_cold | schematic | met |
| startup | at most 0.1 %FS | 0.00815 %FS | fast_cold | schematic | met |
| logic_bench | at most 0 | 0 | typical | RTL and gates | met |
| logic_reset | at most 0 | 0 | typical | RTL and gates | met |
| logic_routed | at most 0 | 0 | typical | routed logic | met |
| logic_slack_slow | at least 0 ns | 0.265 ns | typical | routed logic | met |
| logic_slack_fast | at least 0 ns | 0.42 ns | typical | routed logic | met |
| switch_ron_in | at most 250 ohm | 240.72 ohm | slow_cold | schematic | met |
| switch_ron_ref | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |
| switch_ron_fb | at most 300 ohm | 289.21 ohm | slow_cold | schematic | met |

The logic bench checks the RTL and the synthesised netlist against the bench's own reference of
the encoder and the register. It does not yet run inside the stage's real-number model, which
stands on the pending list.

## Verification cost

The run above took 4,119 CPU-seconds (69 CPU-minutes) and 10.3 minutes on 8 cores. One
conversion sequence of the stage bench (1.3 us, 13 conversions) took 119 to 125 seconds of
ngspice analysis time at each corner in that run, with eight runs sharing the machine. The 20 mismatch samples take 1,900 of the
4,119 seconds. `make test` prints each bench's ngspice analysis time after each signoff run.

Since that run the mismatch bench limits its time step to 0.2 ns, where the other stage benches
use 0.05 ns, and converts +/-0.16 V as well. One sample at slow_hot took 93 s of analysis time
with the former 11 conversions at 0.05 ns, 90 s with the present 13 conversions at 0.05 ns and
58 s with them at 0.2 ns (samples 1 and 16, schematic), and the step moved no held residue by
more than 3.2 uV. In a 40-sample run on a shared machine one sample took 44 to 76 s, median
60 s.

## Set-up

On a machine with the PDK under `$PDK_ROOT` and the tools below on the path:

```
make         # netlists, layouts and their merged extraction, logic synthesis and its SPICE netlist
make test    # unit tests, then signoff run on each configuration in signoff/
```

Three runs are kept out of CI and recorded in `doc/`: `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`),
`make thresholds` brackets both sub-ADC thresholds at every corner, and `make mismatch40`
runs the mismatch bench on 40 samples at slow_hot (both in the design notes).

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
| `xschem/` | leaf cells, one schematic a cell, typed out by `scripts/leaf_schematics.py` and `scripts/amplifier_schematics.py` |
| `spice/` | hand-written levels above the leaves: `amplifier`, `mdac`, `stage`, `pulsett` |
| `layout/` | Magic scripts of the drawn cells, ota_core, booster_n and booster_p |
| `rtl/` | the decision logic |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the settling, held-residue and spectrum measurements, with tests in `tests/` |
| `model/` | the real-number SystemVerilog model of the stage |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes and the design review |
