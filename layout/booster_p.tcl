set pair_w 6
set pair_l 0.25
set source_w 14
set cascode_p_w 6.6
set cascode_n_w 1
set sink_w 2
set sink_l 0.6
set sense_w 1.5
set cc_side 2

cellname create booster_p
load booster_p

source [file join [file dirname [info script]] common primitives.tcl]

# vertical metal3 lines: inputs at the left, outputs nearest the rows at the right and apart
set inp_x -1.0
set inn_x -3.4
set outp_x 12.6
set ap_x 13.8
set outn_x 15.0
set an_x 16.2
set fn_x 17.4
set tail_x 18.6
set fp_x 19.8
set ct1_x 21.0
set ct2_x 22.2
set vdd_x 23.4
set vss_x 24.6

# cmfb sense pairs, sources facing, a tied-off dummy at each end on vss
set sense_inp 1.19
set sense_vref [expr {$sense_inp + 1.0}]
set sense_inn [expr {$sense_inp + 2.0}]
set contact [expr {$sense_inn + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $sense_w}]
set sense_ct1 [expr {$top + 0.45}]
set sense_ct2 [expr {$top + 1.45}]
set sense_vdd [expr {$top + 2.45}]
set sense_fn [expr {$top + 3.45}]
set sense_fp [expr {$top + 4.45}]
set sense_vss [expr {$top + 5.45}]
set x [dummy D nfet_01v8_lvt $sense_w 0.25 1.0 $bottom $contact $sense_vss]
foreach {name side} {M14 d M15 s M17 d M16 s} {
    set x [finger $name nfet_01v8_lvt $sense_w 0.25 $x $bottom $side]
}
set x [dummy D nfet_01v8_lvt $sense_w 0.25 $x $bottom $contact $sense_vss]
set sense_right [expr {$x - 0.42}]

# sense gates to inp and inn, reference gates to vref
gate $gate(M14) 1 0 $contact $sense_inp
gate $gate(M16) 1 0 $contact $sense_inn
foreach xc [concat $gate(M15) $gate(M17)] {gate $xc 1 0 $contact $sense_vref}
track $sense_inp [expr {$inp_x - 0.19}] [expr {$gate(M14) + 0.2}]
track $sense_vref 1.0 [expr {$gate(M17) + 0.2}]
track $sense_inn [expr {$inn_x - 0.19}] [expr {$gate(M16) + 0.2}]

# sense sources to ct1 and ct2, reference drains to vdd, sense drains to fn and fp
stub $source(M14) $bottom $sense_ct1
stub $source(M15) $bottom $sense_ct1
stub $source(M16) $bottom $sense_ct2
stub $source(M17) $bottom $sense_ct2
stub $drain(M15) $bottom $sense_vdd
stub $drain(M17) $bottom $sense_vdd
stub $drain(M14) $bottom $sense_fn
stub $drain(M16) $bottom $sense_fp
track $sense_ct1 [expr {$source(M14) - 0.2}] [expr {$ct1_x + 0.19}]
track $sense_ct2 [expr {$source(M17) - 0.2}] [expr {$ct2_x + 0.19}]
track $sense_vdd [expr {$drain(M15) - 0.2}] [expr {$vdd_x + 0.19}]
track $sense_fn [expr {$drain(M14) - 0.2}] [expr {$fn_x + 0.19}]
track $sense_fp [expr {$drain(M16) - 0.2}] [expr {$fp_x + 0.19}]
track $sense_vss 1.0 [expr {$vss_x + 0.19}]

# input pair, ABBA with dummies, sources facing
set finger [expr {$pair_w / 2.0}]
set pair_inp [expr {$sense_vss + 1.08}]
set pair_tail_gate [expr {$pair_inp + 1.0}]
set pair_inn [expr {$pair_inp + 2.0}]
set contact [expr {$pair_inn + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $finger}]
set pair_fn [expr {$top + 0.45}]
set pair_tail [expr {$top + 1.45}]
set pair_fp [expr {$top + 2.45}]
set x 1.0
foreach {name side} {DP d M2 d M3 s M3 d M2 s DP d} {
    set x [finger $name nfet_01v8_lvt $finger $pair_l $x $bottom $side]
}
set pair_right [expr {$x - 0.42}]

# pair gates to inp and inn, dummy gates on tail
foreach xc $gate(M2) {gate $xc 1 0 $contact $pair_inp}
foreach xc $gate(M3) {gate $xc 1 0 $contact $pair_inn}
foreach xc $gate(DP) {gate $xc 1 0 $contact $pair_tail_gate}
track $pair_inp [expr {$inp_x - 0.19}] [lindex [span $gate(M2)] 1]
track $pair_inn [expr {$inn_x - 0.19}] [lindex [span $gate(M3)] 1]
track $pair_tail_gate 1.0 [expr {$tail_x + 0.19}]

# pair drains to fn and fp
foreach xd $drain(M2) {stub $xd $bottom $pair_fn}
foreach xd $drain(M3) {stub $xd $bottom $pair_fp}
track $pair_fn [lindex [span $drain(M2)] 0] [expr {$fn_x + 0.19}]
track $pair_fp [lindex [span $drain(M3)] 0] [expr {$fp_x + 0.19}]

# pair common source and dummies to tail
foreach xs [concat $source(M2) $source(M3) $drain(DP) $source(DP)] {stub $xs $bottom $pair_tail}
track $pair_tail 1.0 [expr {$tail_x + 0.19}]

set pair_ring_top [expr {$pair_fp + 0.99}]
ring n 0.2 0.2 [expr {max($sense_right, $pair_right) + 0.8}] $pair_ring_top
track 0.2 0.6 [expr {$vss_x + 0.19}]

# pmos sources M4 and M5, ABBA in units of two fingers, a tied-off dummy at each end on vdd
set vdd_ring [expr {$pair_ring_top + 1.8}]
set source_finger [expr {$source_w / 4.0}]
set source_vbp [expr {$vdd_ring + 1.19}]
set contact [expr {$source_vbp + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $source_finger}]
set source_fp [expr {$top + 0.45}]
set source_vdd [expr {$top + 1.45}]
set source_fn [expr {$top + 2.45}]
set x [dummy D pfet_01v8 $source_finger 0.6 1.0 $bottom $contact $source_vdd]
foreach name {M4 M5 M5 M4} {
    set xc [expr {$x + 1.035}]
    fet $name pfet_01v8 $source_finger 0.6 2 $xc [expr {$bottom + $source_finger / 2.0}]
    gate $xc 2 0.89 $contact $source_vbp
    stub $xc $bottom [expr {$name eq "M4" ? $source_fp : $source_fn}]
    stub [expr {$xc - 0.89}] $bottom $source_vdd
    stub [expr {$xc + 0.89}] $bottom $source_vdd
    set x [expr {$x + 2.49}]
}
set x [dummy D pfet_01v8 $source_finger 0.6 $x $bottom $contact $source_vdd]
set source_right [expr {$x - 0.42}]

# source gates on vbp, drains to fp and fn, sources to vdd
track $source_vbp 1.0 $source_right
track $source_fp 1.0 [expr {$fp_x + 0.19}]
track $source_fn 1.0 [expr {$fn_x + 0.19}]
track $source_vdd 1.0 [expr {$vdd_x + 0.19}]

# pmos cascodes, drains facing, a tied-off dummy at each end on vdd
set vcp_y [expr {$source_fn + 1.08}]
set contact [expr {$vcp_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $cascode_p_w}]
set pcascode_fp [expr {$top + 0.45}]
set pcascode_fn [expr {$top + 1.45}]
set pcascode_outp [expr {$top + 2.45}]
set pcascode_vdd [expr {$top + 3.45}]
set pcascode_outn [expr {$top + 4.45}]
set x [dummy D pfet_01v8_lvt $cascode_p_w 0.35 1.0 $bottom $contact $pcascode_vdd]
set x [finger M6 pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom s]
set x [finger M7 pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom d]
set x [dummy D pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom $contact $pcascode_vdd]
set pcascode_right [expr {$x - 0.42}]

# pmos cascode gates on vcp
foreach xc [concat $gate(M6) $gate(M7)] {gate $xc 1 0 $contact $vcp_y}
track $vcp_y 1.0 $pcascode_right

# pmos cascode sources to fp and fn, drains to outp and outn
stub $source(M6) $bottom $pcascode_fp
stub $source(M7) $bottom $pcascode_fn
stub $drain(M6) $bottom $pcascode_outp
stub $drain(M7) $bottom $pcascode_outn
track $pcascode_fp [expr {$source(M6) - 0.2}] [expr {$fp_x + 0.19}]
track $pcascode_fn [expr {$source(M7) - 0.2}] [expr {$fn_x + 0.19}]
track $pcascode_outp [expr {$drain(M6) - 0.2}] [expr {$outp_x + 0.19}]
track $pcascode_outn [expr {$drain(M7) - 0.2}] [expr {$outn_x + 0.19}]
track $pcascode_vdd 1.0 [expr {$vdd_x + 0.19}]

set vdd_top [expr {$pcascode_outn + 0.99}]
ring p 0.2 [expr {$vdd_ring + 0.2}] [expr {max($source_right, $pcascode_right) + 0.8}] $vdd_top
track [expr {$vdd_ring + 0.2}] 0.6 [expr {$vdd_x + 0.19}]

# nmos cascodes just above, drains facing, a tied-off dummy at each end on vss
set nmos_ring [expr {$vdd_top + 1.8}]
set vcn_y [expr {$nmos_ring + 1.19}]
set contact [expr {$vcn_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $cascode_n_w}]
set cascode_outp [expr {$top + 0.45}]
set cascode_vss [expr {$top + 1.45}]
set cascode_outn [expr {$top + 2.45}]
set cascode_ap [expr {$top + 3.45}]
set cascode_an [expr {$top + 4.45}]
set x [dummy D nfet_01v8_lvt $cascode_n_w 0.25 1.0 $bottom $contact $cascode_vss]
set x [finger M8 nfet_01v8_lvt $cascode_n_w 0.25 $x $bottom s]
set x [finger M9 nfet_01v8_lvt $cascode_n_w 0.25 $x $bottom d]
set x [dummy D nfet_01v8_lvt $cascode_n_w 0.25 $x $bottom $contact $cascode_vss]
set cascode_right [expr {$x - 0.42}]

# nmos cascode gates on vcn
foreach xc [concat $gate(M8) $gate(M9)] {gate $xc 1 0 $contact $vcn_y}
track $vcn_y 1.0 $cascode_right

# nmos cascode drains to outp and outn, sources to ap and an
stub $drain(M8) $bottom $cascode_outp
stub $drain(M9) $bottom $cascode_outn
stub $source(M8) $bottom $cascode_ap
stub $source(M9) $bottom $cascode_an
track $cascode_outp [expr {$drain(M8) - 0.2}] [expr {$outp_x + 0.19}]
track $cascode_outn [expr {$drain(M9) - 0.2}] [expr {$outn_x + 0.19}]
track $cascode_ap [expr {$source(M8) - 0.2}] [expr {$ap_x + 0.19}]
track $cascode_an [expr {$source(M9) - 0.2}] [expr {$an_x + 0.19}]
track $cascode_vss 1.0 [expr {$vss_x + 0.19}]

# sinks: cmfb tails M12, M13, cascode sinks M10, M11 and the pair tail M1, sources facing, a
# tied-off dummy at each end on vss
set vbn_y [expr {$cascode_an + 1.08}]
set contact [expr {$vbn_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $sink_w}]
set sink_ap [expr {$top + 0.45}]
set sink_an [expr {$top + 1.45}]
set sink_ct1 [expr {$top + 2.45}]
set sink_ct2 [expr {$top + 3.45}]
set sink_tail [expr {$top + 4.45}]
set sink_vss [expr {$top + 5.45}]
set x [dummy D nfet_01v8 $sink_w $sink_l 1.0 $bottom $contact $sink_vss]
foreach {name side} {M12 d M10 s M1 d M11 s M13 d} {
    set x [finger $name nfet_01v8 $sink_w $sink_l $x $bottom $side]
}
set x [dummy D nfet_01v8 $sink_w $sink_l $x $bottom $contact $sink_vss]
set sink_right [expr {$x - 0.42}]

# sink gates on vbn, drains to their nets, sources to vss
foreach xc [concat $gate(M12) $gate(M10) $gate(M1) $gate(M11) $gate(M13)] {gate $xc 1 0 $contact $vbn_y}
track $vbn_y 1.0 $sink_right
foreach name {M10 M11 M12 M13 M1} net {ap an ct1 ct2 tail} {
    stub $drain($name) $bottom [set sink_$net]
    track [set sink_$net] [expr {$drain($name) - 0.2}] [expr {[set ${net}_x] + 0.19}]
}
foreach xs [concat $source(M12) $source(M10) $source(M1) $source(M11) $source(M13)] {stub $xs $bottom $sink_vss}
track $sink_vss 1.0 [expr {$vss_x + 0.19}]

set nmos_top [expr {$sink_vss + 0.99}]
ring n 0.2 [expr {$nmos_ring + 0.2}] [expr {max($sink_right, $cascode_right) + 0.8}] $nmos_top
track [expr {$nmos_ring + 0.2}] 0.6 [expr {$vss_x + 0.19}]

# compensation capacitors right of the lines, top plates to the outputs on metal4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
set plate_outp [expr {$cascode_outn + 0.6}]
set plate_outn [expr {$plate_outp + 1.0}]
set cap_y [expr {$plate_outp - 2.4}]
set plate_vss [expr {$cap_y - 2.2}]
set cap_x [list [expr {$vss_x + 4.0}] [expr {$vss_x + 10.0}]]
foreach cx $cap_x net {outp outn} plate [list $plate_outp $plate_outn] {
    magic::box values 0 0 0 0
    getcell $cap child 0 0 parent [on_grid $cx]um [on_grid $cap_y]um
    rect m4 [expr {$cx - 0.9}] [expr {$cap_y + 0.5}] [expr {$cx - 0.55}] [expr {$plate + 0.16}]
    rect m4 [expr {[set ${net}_x] - 0.16}] [expr {$plate - 0.16}] [expr {$cx - 0.55}] [expr {$plate + 0.16}]
    via 3 [set ${net}_x] $plate
    rect m4 [expr {$cx + 1.43}] $plate_vss [expr {$cx + 1.91}] $cap_y
}
rect m4 [expr {$vss_x - 0.16}] [expr {$plate_vss - 0.16}] [expr {[lindex $cap_x 1] + 1.91}] [expr {$plate_vss + 0.16}]
via 3 $vss_x $plate_vss

# inputs: sense and pair gates
line $inp_x $sense_inp $pair_inp
via 2 $inp_x $sense_inp
via 2 $inp_x $pair_inp
line $inn_x $sense_inn $pair_inn
via 2 $inn_x $sense_inn
via 2 $inn_x $pair_inn

# fn and fp: sense, pair, source and cascode rows
line $fn_x $sense_fn $pcascode_fn
foreach y [list $sense_fn $pair_fn $source_fn $pcascode_fn] {via 2 $fn_x $y}
line $fp_x $sense_fp $pcascode_fp
foreach y [list $sense_fp $pair_fp $source_fp $pcascode_fp] {via 2 $fp_x $y}

# outputs: pmos and nmos cascode drains, capacitor plates
line $outp_x $pcascode_outp $plate_outp
via 2 $outp_x $pcascode_outp
via 2 $outp_x $cascode_outp
line $outn_x $pcascode_outn $plate_outn
via 2 $outn_x $pcascode_outn
via 2 $outn_x $cascode_outn

# ap and an
line $ap_x $cascode_ap $sink_ap
via 2 $ap_x $cascode_ap
via 2 $ap_x $sink_ap
line $an_x $cascode_an $sink_an
via 2 $an_x $cascode_an
via 2 $an_x $sink_an

# tail, ct1 and ct2 from the sinks down to the pair and the sense pairs
line $tail_x $pair_tail_gate $sink_tail
foreach y [list $pair_tail_gate $pair_tail $sink_tail] {via 2 $tail_x $y}
line $ct1_x $sense_ct1 $sink_ct1
via 2 $ct1_x $sense_ct1
via 2 $ct1_x $sink_ct1
line $ct2_x $sense_ct2 $sink_ct2
via 2 $ct2_x $sense_ct2
via 2 $ct2_x $sink_ct2

# vdd: reference drains, well ring, sources and the pmos cascode dummies
line $vdd_x $sense_vdd $pcascode_vdd
foreach y [list $sense_vdd [expr {$vdd_ring + 0.2}] $source_vdd $pcascode_vdd] {via 2 $vdd_x $y}

# vss: both rings, the sense and nmos cascode dummies, sink sources, capacitor bottom plates
line $vss_x 0.2 $sink_vss
foreach y [list 0.2 $sense_vss [expr {$nmos_ring + 0.2}] $cascode_vss $sink_vss] {via 2 $vss_x $y}

# ports
port_label vdd metal3 $vdd_x $source_vdd
port_label vss metal3 $vss_x $sink_vss
port_label inp metal3 $inp_x $pair_inp
port_label inn metal3 $inn_x $pair_inn
port_label outp metal3 $outp_x $pcascode_outp
port_label outn metal3 $outn_x $pcascode_outn
port_label vref metal2 2.0 $sense_vref
port_label vbp metal2 2.0 $source_vbp
port_label vbn metal2 2.0 $vbn_y
port_label vcp metal2 2.0 $vcp_y
port_label vcn metal2 2.0 $vcn_y

finish booster_p
