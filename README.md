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

RESULTS_TABLE

## Set-up

On a machine with the PDK under `$PDK_ROOT` and the tools below on the path:

```
make         # netlists from the schematics, logic synthesis and its SPICE netlist
make test    # unit tests, logic tests, then signoff run on each configuration in signoff/
```

`make test` ends with `signoff run`, whole, on each configuration in `signoff/`, and then
prints `signoff/pending`, the list of rows, cells and faults that are not met or not built
yet, each with its reason. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

The project needs these tools: `signoff` (the sign-off command, which runs the benches at
every corner and holds each figure to the specification), ngspice, xschem, Yosys with
read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), and Python 3
with NumPy and pytest. `.ci/run` installs the Debian packages and the Python test runner that
it uses and checks that the other tools are present.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic a cell, typed out by `scripts/leaf_schematics.py` and `scripts/amplifier_schematics.py` |
| `spice/` | hand-written levels above the leaves: `amplifier`, `mdac`, `stage`, `pulsett` |
| `rtl/` | the decision logic |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `measure/` | the settling, held-residue and spectrum measurements, with tests in `tests/` |
| `model/` | the real-number SystemVerilog model of the stage |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes and the design review |
