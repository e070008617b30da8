PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists schematics test unit signoff thresholds mismatch40 clean

all: netlists schematics logic

netlists: $(NETLISTS)

# every leaf schematic is typed out by a script; signoff's rebuilt check compares this copy
# with the committed one
schematics: build/sch/clock_gen.sch build/sch/ota_core.sch
build/sch/clock_gen.sch: scripts/leaf_schematics.py
	$(PYTHON) scripts/leaf_schematics.py build/sch
build/sch/ota_core.sch: scripts/amplifier_schematics.py scripts/amplifier_cells.py
	$(PYTHON) scripts/amplifier_schematics.py scripts/amplifier_cells.py build/sch

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# unit runs every Python test, the writer's and the model's too; the Icarus benches of the
# logic run inside signoff as its logic and reset benches
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, with the CPU time of each bench; then the pending list
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  /usr/bin/time -f "signoff run $$config: %U s user, %S s system, %e s wall" signoff run $$config || status=1; \
	  $(PYTHON) scripts/cpu_report.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# runs kept out of CI, recorded in the design notes
thresholds: all
	signoff sim -j 2 signoff/pulsett.toml thresholds --corner typical,slow_hot,slow_cold,fast_cold

mismatch40: all
	signoff sim -j 2 signoff/pulsett.toml mismatch --samples 40

include logic.mk
include model.mk

clean:
	rm -rf build
