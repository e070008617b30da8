current_design decision

create_clock -name phi2 -period 100 -waveform {0 47} [get_ports phi2]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions, 2.5 ns ahead of the phi2 rise
set decision_arrival 97.5
set_input_delay -clock phi2 -max $decision_arrival [get_ports {h l}]
set_input_delay -clock phi2 -min 97.0 [get_ports {h l}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports {h l}]
set_input_transition 1.0 [get_ports {phi2 rst_n}]

# set_max_delay counts from the clock edge that the input delay refers to,
# so the 1 ns select budget is added to the decision arrival
set_max_delay [expr {$decision_arrival + 1.0}] -from [get_ports {h l}] -to [get_ports {selp sel0 selm}]

set_output_delay -clock phi2 -max 2.0 [get_ports {d1 d0}]
set_output_delay -clock phi2 -min 0.0 [get_ports {d1 d0}]
set_load 0.005 [all_outputs]

# rst_n is asynchronous and is released well away from a phi2 edge, so it
# keeps only a bound on its delay and no hold check
set_false_path -hold -from [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
