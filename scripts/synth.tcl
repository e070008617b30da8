yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic

# lpflow cells need a second supply
set dont_use {*lpflow*}

# cell ports with directions, for check and insbuf
read_liberty -lib $liberty

read_slang rtl/decision.sv
hierarchy -check -top decision
synth -top decision -flatten

dfflibmap -liberty $liberty -dont_use $dont_use

# abc does not size gates, and the drive-1 encoder misses the 1 ns h, l to
# select budget at ss, -40 C, so the gates start at drive 2
abc -liberty $liberty -dont_use $dont_use -dont_use *_0 -dont_use *_1

opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
yosys rename -enumerate -pattern u%

check -assert
tee -o $out/synth_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr $out/decision.v
select decision
write_json -selected $out/decision.json
