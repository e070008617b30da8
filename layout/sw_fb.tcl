set cell sw_fb
set n_w 28
set n_nf 7
set p_w 114
set p_l 0.35
set p_nf 19
set well_net vdd

source [file join [file dirname [info script]] sw_ref.tcl]
