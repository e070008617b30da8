set cell sw_in
set n_w 96
set n_nf 24
set p_w 72
set p_l 0.35
set p_nf 12
set well_net well

source [file join [file dirname [info script]] sw_ref.tcl]
