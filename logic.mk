PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

LOGIC_BUILD := build/logic
LOGIC_SIM := $(LOGIC_BUILD)/sim
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_VERILOG := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
IVERILOG := iverilog -g2012
GATE_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: logic logic-test logic-writer-test logic-bench logic-bench-netlist \
        logic-reset logic-reset-netlist logic-tran flow

logic: $(LOGIC_BUILD)/decision.spice

# abc hangs where TMPDIR is long
$(LOGIC_BUILD)/decision.json $(LOGIC_BUILD)/decision.v &: rtl/decision.sv scripts/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth.tcl

$(LOGIC_BUILD)/decision.spice: $(LOGIC_BUILD)/decision.json scripts/write_spice.py
	$(PYTHON) scripts/write_spice.py $< --kit $(HD)/spice/sky130_fd_sc_hd.spice -o $@

logic-test: logic-writer-test logic-bench logic-bench-netlist logic-reset logic-reset-netlist

logic-writer-test:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q tests/logic/test_write_spice.py

# the self-checking bench runs behind the stage model's comparators; the model's amplifier
# settles on a fast fixed row, since only its decisions are used
MODEL_STAGE := model/pulsett_stage.sv
BENCH_SETTLING := +settling=tests/logic/settling.txt

# benches on the RTL
logic-bench: rtl/decision.sv $(MODEL_STAGE) tests/logic/decision_tb.sv
	@mkdir -p $(LOGIC_SIM)
	$(IVERILOG) -s decision_tb -o $(LOGIC_SIM)/decision_tb.vvp $^
	vvp -n $(LOGIC_SIM)/decision_tb.vvp $(BENCH_SETTLING)

logic-reset: rtl/decision.sv tests/logic/reset_tb.sv
	@mkdir -p $(LOGIC_SIM)
	$(IVERILOG) -s reset_tb -o $(LOGIC_SIM)/reset_tb.vvp $^
	vvp -n $(LOGIC_SIM)/reset_tb.vvp

# the same benches on the synthesised netlist
logic-bench-netlist: $(LOGIC_BUILD)/decision.v $(MODEL_STAGE) tests/logic/decision_tb.sv
	@mkdir -p $(LOGIC_SIM)
	$(IVERILOG) $(GATE_DEFINES) -s decision_tb -o $(LOGIC_SIM)/decision_tb_netlist.vvp $(HD_VERILOG) $^
	vvp -n $(LOGIC_SIM)/decision_tb_netlist.vvp $(BENCH_SETTLING)

logic-reset-netlist: $(LOGIC_BUILD)/decision.v tests/logic/reset_tb.sv
	@mkdir -p $(LOGIC_SIM)
	$(IVERILOG) $(GATE_DEFINES) -s reset_tb -o $(LOGIC_SIM)/reset_tb_netlist.vvp $(HD_VERILOG) $^
	vvp -n $(LOGIC_SIM)/reset_tb_netlist.vvp

# kit transistor cells at typical
logic-tran: $(LOGIC_BUILD)/decision.spice tests/logic/decision_tran.spice
	ngspice -b tests/logic/decision_tran.spice > $(LOGIC_BUILD)/decision_tran.log 2>&1; \
	status=$$?; grep -E '^[a-z_0-9]+ = ' $(LOGIC_BUILD)/decision_tran.log; exit $$status

flow: rtl/decision.sv scripts/flow/config.mk scripts/flow/constraint.sdc scripts/flow/run.sh
	PDK_ROOT=$(PDK_ROOT) scripts/flow/run.sh $(LOGIC_BUILD)/flow
