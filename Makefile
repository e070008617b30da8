PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlists layout pex layout-png test unit signoff crossings thresholds mismatch40 tone plots clean

all: netlists layout pex logic

netlists: $(NETLISTS)

# drawn amplifier cells, one Magic script each; their testbenches take the bias cell's devices
# as top-level lines, so a cell testbench holds no other cell
layout: $(LAYOUTS) build/bench/cell_bias.spice

build/bench/cell_bias.spice: build/xschem/bias.spice
	@mkdir -p $(@D)
	sed -e '/^\*/d' -e '/^\.end/d' -e 's/\bvss\b/0/g' $< > $@

build/layout/%.gds: layout/%.tcl layout/common/primitives.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

# sw_fb and sw_in draw sw_ref's transmission gate at their own sizes
build/layout/sw_fb.gds build/layout/sw_in.gds: layout/sw_ref.tcl

# signoff's extraction writes a transistor a finger; the stage benches simulate the same netlist
# with each device's fingers merged, which holds every wiring capacitor and runs 2.5 times faster
DRAWN := $(basename $(notdir $(LAYOUTS)))
pex: $(patsubst %,build/pex/%.spice,$(DRAWN))

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# pictures of the drawn cells in doc/, remade by hand after a layout change
layout-png: $(LAYOUTS)
	for cell in $(basename $(notdir $(LAYOUTS))); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds build/layout/$$cell.units doc/layout_$$cell.png || exit 1; \
	done

# datasheet plots from the last signoff run in build/signoff, remade by hand after a run that
# moves them; they need matplotlib, which CI does not install
RUN := build/signoff/pulsett/spec
plots:
	$(PYTHON) scripts/plot_datasheet.py bode $(RUN)/loops/slow_hot doc/loops_slow_hot.png \
	  --title "loop gains at slow_hot (ss, 1.62 V, 85 C), extracted cells"
	$(PYTHON) scripts/plot_settle.py $(RUN)/settle/slow_hot doc/settle_slow_hot.png \
	  --title "settle bench at slow_hot (ss, 1.62 V, 85 C), extracted cells"
	$(PYTHON) scripts/plot_datasheet.py model $(RUN)/model/slow_hot doc/model_slow_hot.png \
	  --title "model at slow_hot, 4096 samples, 1993 cycles"

# xschem exits 1 with no netlist where HOME has no .xschem folder; the project's own symbols
# (a cell's port order, clock_gen's subcells) are found through the library path
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' -o $(abspath $(@D)) $<
	@test -s $@

build/xschem/clock_gen.spice: xschem/clock_delay_stage.sch xschem/clock_ref_drive.sch

# unit runs every Python test, the writer's and the model's too; the Icarus benches of the
# logic run inside signoff as its logic and reset benches
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, with the ngspice analysis time of each bench and fault, the CPU and
# wall time of all the runs; then the pending list
# The stage transient on the schematic cells times the extraction's cost. Its rows are printed
# and judged by no one, since the extracted cells are what signs off; a run that printed no
# analysis time fails in cpu_report.
signoff: all
	@status=0; rm -f build/signoff_cpu.txt; for config in $(CONFIGS); do \
	  /usr/bin/time -a -o build/signoff_cpu.txt -f "%U %S %e $$config" signoff run $$config || status=1; \
	  tail -n 1 build/signoff_cpu.txt | awk '{printf "signoff run %s: %s s user, %s s system, %s s wall\n", $$4, $$1, $$2, $$3}'; \
	  $(PYTHON) scripts/cpu_report.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	/usr/bin/time -a -o build/signoff_cpu.txt -f "%U %S %e stage on the schematic core" \
	  signoff sim signoff/pulsett.toml stage --corner typical --schematic --out build/stage_schematic > build/stage_schematic.log; \
	grep '^row' build/stage_schematic.log | sed 's/^/schematic cells, not signed off: /'; \
	$(PYTHON) scripts/cpu_report.py --stage build/signoff/pulsett build/stage_schematic || status=1; \
	awk '/^[0-9]/ {cpu += $$1 + $$2; wall += $$3; runs++} END { \
	  printf "CI CPU time, user and system of every signoff run with its commands, faults and tools and of the schematic stage transient: %.0f s, %.1f CPU-minutes over %d runs\n", cpu, cpu / 60, runs; \
	  printf "CI wall time of the same runs, one after another: %.0f s, %.1f minutes\n", wall, wall / 60}' build/signoff_cpu.txt; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# misses are recorded in the table, so the run goes on past them
CROSSING_BENCHES ?= switches dc_gain loops swing stage startup noise
CROSSING_JOBS ?= 6
crossings: all
	@mkdir -p build/crossings
	$(PYTHON) scripts/crossings.py config build/crossings > build/crossings/corners.txt
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $$(cat build/crossings/corners.txt) \
	  -j $(CROSSING_JOBS) --out build/crossings/run | tee build/crossings/summary.txt; true
	$(PYTHON) scripts/crossings.py table build/crossings/run/spec/table.md doc/crossings.rst \
	  --commit $$(git rev-parse --short HEAD)

# runs kept out of CI, recorded in the design notes
thresholds: all
	signoff sim -j 2 signoff/pulsett.toml thresholds --corner typical,slow_hot,slow_cold,fast_cold

MISMATCH_JOBS ?= 2
mismatch40: all
	signoff sim -j $(MISMATCH_JOBS) signoff/pulsett.toml mismatch --samples 40 --out build/mismatch40

# 64 conversions of a near-Nyquist tone on the transistors and on the model, recorded in doc/tone.rst
TONE_CORNERS ?= slow_hot,typical
tone: all
	$(PYTHON) scripts/tone_bench.py --config build/tone
	signoff sim -j 2 build/tone/tone.toml tone --corner $(TONE_CORNERS) --out build/tone/run

include logic.mk
include model.mk

clean:
	rm -rf build
