set pair_w 10
set pair_l 0.35
set pair_nf 2
set sink_w 4.4
set sink_l 0.6
set sink_nf 2
set tail_w 7
set cmfb_tail_w 11.2
set cascode_n_w 1
set cascode_p_w 6.6
set source_w 6.3
set sense_w 4.8
set clamp_w 4
set cc_side 2

cellname create booster_n
load booster_n

source [file join [file dirname [info script]] common primitives.tcl]

# vertical metal3 lines: inputs and vref at the left, outputs nearest the rows at the right and apart
set inp_x -1.0
set vref_x -2.2
set inn_x -3.4
set outp_x 12.2
set ap_x 13.4
set outn_x 14.6
set an_x 15.8
set vbp_x 17.0
set vdd_x 18.2
set fn_x 19.4
set tail_x 20.6
set fp_x 21.8
set ct1_x 23.0
set ct2_x 24.2
set vss_x 25.4

# input pair, ABBA with dummies, sources facing
set inp_y 1.19
set pair_tail_gate [expr {$inp_y + 1.0}]
set inn_y [expr {$inp_y + 2.0}]
set contact [expr {$inn_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $pair_w / $pair_nf}]
set pair_fn [expr {$top + 0.45}]
set pair_tail [expr {$top + 1.45}]
set pair_fp [expr {$top + 2.45}]
set x 1.0
foreach {name side} {DP d M2 d M3 s M3 d M2 s DP d} {
    set x [finger $name pfet_01v8_lvt [expr {$pair_w / $pair_nf}] $pair_l $x $bottom $side]
}
set pair_right [expr {$x - 0.42}]

# pair gates to inp and inn, dummy gates on tail
foreach xc $gate(M2) {gate $xc 1 0 $contact $inp_y}
foreach xc $gate(M3) {gate $xc 1 0 $contact $inn_y}
foreach xc $gate(DP) {gate $xc 1 0 $contact $pair_tail_gate}
track $inp_y [expr {$inp_x - 0.19}] [lindex [span $gate(M2)] 1]
track $inn_y [expr {$inn_x - 0.19}] [lindex [span $gate(M3)] 1]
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
ring p 0.2 0.2 [expr {$pair_right + 0.8}] $pair_ring_top
track 0.2 0.6 [expr {$tail_x + 0.19}]

# cmfb sense pairs, each in its own well on its common source, a tied-off dummy at each end on
# that source: p+ at vdd inside a well at ct1 or ct2 would be a forward-biased diode
set ring_y [expr {$pair_ring_top + 1.8}]
foreach well {ct1 ct2} sense {M14 M16} reference {M15 M17} \
        input {inp inn} drain_net {fn fp} {
    set base [expr {$ring_y + 1.0}]
    set sense_y($well) [expr {$base + 0.19}]
    set vref_y($well) [expr {$base + 1.19}]
    set contact [expr {$base + 1.69}]
    set bottom [expr {$contact + 0.32}]
    set top [expr {$bottom + $sense_w}]
    set sense_drain($well) [expr {$top + 0.45}]
    set sense_source($well) [expr {$top + 1.45}]
    set sense_vss($well) [expr {$top + 2.45}]
    set x [dummy D pfet_01v8_lvt $sense_w 0.35 1.0 $bottom $contact $sense_source($well)]
    set x [finger $sense pfet_01v8_lvt $sense_w 0.35 $x $bottom d]
    set x [finger $reference pfet_01v8_lvt $sense_w 0.35 $x $bottom s]
    set x [dummy D pfet_01v8_lvt $sense_w 0.35 $x $bottom $contact $sense_source($well)]
    set sense_right [expr {$x - 0.42}]

    # sense gate to the input, reference gate to vref
    gate $gate($sense) 1 0 $contact $sense_y($well)
    gate $gate($reference) 1 0 $contact $vref_y($well)
    track $sense_y($well) [expr {[set ${input}_x] - 0.19}] [expr {$gate($sense) + 0.2}]
    track $vref_y($well) [expr {$vref_x - 0.19}] [expr {$gate($reference) + 0.2}]

    # sense drain to the pair drain of its side, sources to the well, reference drain to vss
    stub $drain($sense) $bottom $sense_drain($well)
    stub $source($sense) $bottom $sense_source($well)
    stub $source($reference) $bottom $sense_source($well)
    stub $drain($reference) $bottom $sense_vss($well)
    track $sense_drain($well) [expr {$drain($sense) - 0.2}] [expr {[set ${drain_net}_x] + 0.19}]
    track $sense_source($well) 1.0 [expr {[set ${well}_x] + 0.19}]
    track $sense_vss($well) [expr {$drain($reference) - 0.2}] [expr {$vss_x + 0.19}]

    set well_top($well) [expr {$sense_vss($well) + 0.99}]
    ring p 0.2 [expr {$ring_y + 0.2}] [expr {$sense_right + 0.8}] $well_top($well)
    track [expr {$ring_y + 0.2}] 0.6 [expr {[set ${well}_x] + 0.19}]
    set well_ring($well) $ring_y
    set ring_y [expr {$well_top($well) + 1.8}]
}

# sinks, ABBA, sources facing, a tied-off dummy at each end on vss
set nmos_ring [expr {$well_top(ct2) + 1.8}]
set sink_finger [expr {$sink_w / $sink_nf}]
set vbn_y [expr {$nmos_ring + 1.19}]
set contact [expr {$vbn_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $sink_finger}]
set sink_fp [expr {$top + 0.45}]
set sink_vss [expr {$top + 1.45}]
set sink_fn [expr {$top + 2.45}]
set x [dummy D nfet_01v8 $sink_finger $sink_l 1.0 $bottom $contact $sink_vss]
foreach {name side} {M4 d M5 s M5 d M4 s} {
    set x [finger $name nfet_01v8 $sink_finger $sink_l $x $bottom $side]
}
set x [dummy D nfet_01v8 $sink_finger $sink_l $x $bottom $contact $sink_vss]
set sink_right [expr {$x - 0.42}]

# sink gates on vbn
foreach xc [concat $gate(M4) $gate(M5)] {gate $xc 1 0 $contact $vbn_y}
track $vbn_y 1.0 $sink_right

# sink drains to fp and fn, sources to vss
foreach xd $drain(M4) {stub $xd $bottom $sink_fp}
foreach xd $drain(M5) {stub $xd $bottom $sink_fn}
foreach xs [concat $source(M4) $source(M5)] {stub $xs $bottom $sink_vss}
track $sink_fp [lindex [span $drain(M4)] 0] [expr {$fp_x + 0.19}]
track $sink_fn [lindex [span $drain(M5)] 0] [expr {$fn_x + 0.19}]
track $sink_vss 1.0 [expr {$vss_x + 0.19}]

# nmos cascodes and output clamps, mirrored about the centre so that each output's units face
# on it, a tied-off dummy at each end on vss
set clamp_finger [expr {$clamp_w / 2.0}]
set vcn_y [expr {$sink_fn + 1.08}]
set contact [expr {$vcn_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + max($cascode_n_w, $clamp_finger)}]
set cascode_fp [expr {$top + 0.45}]
set cascode_outp [expr {$top + 1.45}]
set cascode_vss [expr {$top + 2.45}]
set cascode_outn [expr {$top + 3.45}]
set cascode_fn [expr {$top + 4.45}]
set cascode_vdd [expr {$top + 5.45}]
set x [dummy D nfet_01v8_lvt $clamp_finger 0.25 1.0 $bottom $contact $cascode_vss]
foreach {name side} {M18 s M18 d M6 d M7 s M19 s M19 d} {
    set width [expr {$name in {M6 M7} ? $cascode_n_w : $clamp_finger}]
    set x [finger $name nfet_01v8_lvt $width 0.25 $x $bottom $side]
}
set x [dummy D nfet_01v8_lvt $clamp_finger 0.25 $x $bottom $contact $cascode_vss]
set cascode_right [expr {$x - 0.42}]

# cascode and clamp gates on vcn
foreach xc [concat $gate(M18) $gate(M6) $gate(M7) $gate(M19)] {gate $xc 1 0 $contact $vcn_y}
track $vcn_y 1.0 $cascode_right

# cascode sources to fp and fn, cascode drains and clamp sources to outp and outn, clamp drains
# to vdd
stub $source(M6) $bottom $cascode_fp
stub $source(M7) $bottom $cascode_fn
foreach xd [concat $drain(M6) $source(M18)] {stub $xd $bottom $cascode_outp}
foreach xd [concat $drain(M7) $source(M19)] {stub $xd $bottom $cascode_outn}
foreach xd [concat $drain(M18) $drain(M19)] {stub $xd $bottom $cascode_vdd}
track $cascode_fp [expr {$source(M6) - 0.2}] [expr {$fp_x + 0.19}]
track $cascode_fn [expr {$source(M7) - 0.2}] [expr {$fn_x + 0.19}]
track $cascode_outp [lindex [span [concat $drain(M6) $source(M18)]] 0] [expr {$outp_x + 0.19}]
track $cascode_outn [lindex [span [concat $drain(M7) $source(M19)]] 0] [expr {$outn_x + 0.19}]
track $cascode_vss 1.0 [expr {$vss_x + 0.19}]
track $cascode_vdd [lindex [span [concat $drain(M18) $drain(M19)]] 0] [expr {$vdd_x + 0.19}]

set nmos_top [expr {$cascode_vdd + 0.99}]
ring n 0.2 [expr {$nmos_ring + 0.2}] [expr {max($sink_right, $cascode_right) + 0.8}] $nmos_top
track [expr {$nmos_ring + 0.2}] 0.6 [expr {$vss_x + 0.19}]

# pmos cascodes just above, drains facing, a tied-off dummy at each end on vdd
set vdd_ring [expr {$nmos_top + 1.8}]
set vcp_y [expr {$vdd_ring + 1.19}]
set contact [expr {$vcp_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $cascode_p_w}]
set pcascode_outp [expr {$top + 0.45}]
set pcascode_vdd [expr {$top + 1.45}]
set pcascode_outn [expr {$top + 2.45}]
set pcascode_ap [expr {$top + 3.45}]
set pcascode_an [expr {$top + 4.45}]
set x [dummy D pfet_01v8_lvt $cascode_p_w 0.35 1.0 $bottom $contact $pcascode_vdd]
set x [finger M8 pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom s]
set x [finger M9 pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom d]
set x [dummy D pfet_01v8_lvt $cascode_p_w 0.35 $x $bottom $contact $pcascode_vdd]
set pcascode_right [expr {$x - 0.42}]

# pmos cascode gates on vcp
foreach xc [concat $gate(M8) $gate(M9)] {gate $xc 1 0 $contact $vcp_y}
track $vcp_y 1.0 $pcascode_right

# pmos cascode drains to outp and outn, sources to ap and an
stub $drain(M8) $bottom $pcascode_outp
stub $drain(M9) $bottom $pcascode_outn
stub $source(M8) $bottom $pcascode_ap
stub $source(M9) $bottom $pcascode_an
track $pcascode_outp [expr {$drain(M8) - 0.2}] [expr {$outp_x + 0.19}]
track $pcascode_outn [expr {$drain(M9) - 0.2}] [expr {$outn_x + 0.19}]
track $pcascode_ap [expr {$source(M8) - 0.2}] [expr {$ap_x + 0.19}]
track $pcascode_an [expr {$source(M9) - 0.2}] [expr {$an_x + 0.19}]
track $pcascode_vdd 1.0 [expr {$vdd_x + 0.19}]

# cascode sources M10 and M11, ABBA, sources facing, a tied-off dummy at each end on vdd
set source_finger [expr {$source_w / 2.0}]
set source_vbp [expr {$pcascode_an + 1.08}]
set contact [expr {$source_vbp + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $source_finger}]
set source_ap [expr {$top + 0.45}]
set source_vdd [expr {$top + 1.45}]
set source_an [expr {$top + 2.45}]
set x [dummy D pfet_01v8 $source_finger 0.6 1.0 $bottom $contact $source_vdd]
foreach {name side} {M10 d M11 s M11 d M10 s} {
    set x [finger $name pfet_01v8 $source_finger 0.6 $x $bottom $side]
}
set x [dummy D pfet_01v8 $source_finger 0.6 $x $bottom $contact $source_vdd]
set source_right [expr {$x - 0.42}]

# their gates on vbp, drains to ap and an, sources to vdd
foreach xc [concat $gate(M10) $gate(M11)] {gate $xc 1 0 $contact $source_vbp}
foreach xd $drain(M10) {stub $xd $bottom $source_ap}
foreach xd $drain(M11) {stub $xd $bottom $source_an}
foreach xs [concat $source(M10) $source(M11)] {stub $xs $bottom $source_vdd}
track $source_vbp 1.0 [expr {$vbp_x + 0.19}]
track $source_ap [lindex [span $drain(M10)] 0] [expr {$ap_x + 0.19}]
track $source_an [lindex [span $drain(M11)] 0] [expr {$an_x + 0.19}]
track $source_vdd 1.0 [expr {$vdd_x + 0.19}]

# cmfb tails M12, M13 and the pair tail M1 on one centroid, mirrored about the centre, a tied-off
# dummy at each end on vdd
set cmfb_tail_finger [expr {$cmfb_tail_w / 2.0}]
set tail_vbp [expr {$source_an + 1.08}]
set contact [expr {$tail_vbp + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + max($cmfb_tail_w, $tail_w) / 2.0}]
set tail_ct1 [expr {$top + 0.45}]
set tail_ct2 [expr {$top + 1.45}]
set tail_tail [expr {$top + 2.45}]
set tail_vdd [expr {$top + 3.45}]
set x [dummy D pfet_01v8 $cmfb_tail_finger 0.6 1.0 $bottom $contact $tail_vdd]
foreach {name side} {M12 d M13 s M1 d M1 s M13 d M12 s} {
    set width [expr {$name eq "M1" ? $tail_w : $cmfb_tail_w}]
    set x [finger $name pfet_01v8 [expr {$width / 2.0}] 0.6 $x $bottom $side]
}
set x [dummy D pfet_01v8 $cmfb_tail_finger 0.6 $x $bottom $contact $tail_vdd]
set tail_right [expr {$x - 0.42}]

# their gates on vbp, drains to ct1, ct2 and tail, sources to vdd
foreach xc [concat $gate(M12) $gate(M13) $gate(M1)] {gate $xc 1 0 $contact $tail_vbp}
foreach xd $drain(M12) {stub $xd $bottom $tail_ct1}
foreach xd $drain(M13) {stub $xd $bottom $tail_ct2}
foreach xd $drain(M1) {stub $xd $bottom $tail_tail}
foreach xs [concat $source(M12) $source(M13) $source(M1)] {stub $xs $bottom $tail_vdd}
track $tail_vbp 1.0 [expr {$vbp_x + 0.19}]
track $tail_ct1 [lindex [span $drain(M12)] 0] [expr {$ct1_x + 0.19}]
track $tail_ct2 [lindex [span $drain(M13)] 0] [expr {$ct2_x + 0.19}]
track $tail_tail [lindex [span $drain(M1)] 0] [expr {$tail_x + 0.19}]
track $tail_vdd 1.0 [expr {$vdd_x + 0.19}]

set vdd_top [expr {$tail_vdd + 0.99}]
ring p 0.2 [expr {$vdd_ring + 0.2}] [expr {max($pcascode_right, $source_right, $tail_right) + 0.8}] $vdd_top
track [expr {$vdd_ring + 0.2}] 0.6 [expr {$vdd_x + 0.19}]

# compensation capacitors right of the lines, top plates to the outputs on metal4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
set plate_outp [expr {$pcascode_outp + 0.6}]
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

# inputs and vref
line $inp_x $inp_y $sense_y(ct1)
via 2 $inp_x $inp_y
via 2 $inp_x $sense_y(ct1)
line $inn_x $inn_y $sense_y(ct2)
via 2 $inn_x $inn_y
via 2 $inn_x $sense_y(ct2)
line $vref_x $vref_y(ct1) $vref_y(ct2)
via 2 $vref_x $vref_y(ct1)
via 2 $vref_x $vref_y(ct2)

# outputs: nmos and pmos cascode drains, capacitor plates
line $outp_x $cascode_outp $plate_outp
via 2 $outp_x $cascode_outp
via 2 $outp_x $pcascode_outp
line $outn_x $cascode_outn $plate_outn
via 2 $outn_x $cascode_outn
via 2 $outn_x $pcascode_outn

# ap and an
line $ap_x $pcascode_ap $source_ap
via 2 $ap_x $pcascode_ap
via 2 $ap_x $source_ap
line $an_x $pcascode_an $source_an
via 2 $an_x $pcascode_an
via 2 $an_x $source_an

# vbp
line $vbp_x $source_vbp $tail_vbp
via 2 $vbp_x $source_vbp
via 2 $vbp_x $tail_vbp

# vdd: clamp drains, well ring, pmos cascode dummies, sources and tails
line $vdd_x $cascode_vdd $tail_vdd
foreach y [list $cascode_vdd [expr {$vdd_ring + 0.2}] $pcascode_vdd $source_vdd $tail_vdd] {via 2 $vdd_x $y}

# fn: pair, sense pair, sink and cascode
line $fn_x $pair_fn $cascode_fn
foreach y [list $pair_fn $sense_drain(ct1) $sink_fn $cascode_fn] {via 2 $fn_x $y}

# fp
line $fp_x $pair_fp $cascode_fp
foreach y [list $pair_fp $sense_drain(ct2) $sink_fp $cascode_fp] {via 2 $fp_x $y}

# tail: pair well and M1
line $tail_x 0.2 $tail_tail
foreach y [list 0.2 $pair_tail_gate $pair_tail $tail_tail] {via 2 $tail_x $y}

# ct1 and ct2: sense wells and their tails
line $ct1_x [expr {$well_ring(ct1) + 0.2}] $tail_ct1
foreach y [list [expr {$well_ring(ct1) + 0.2}] $sense_source(ct1) $tail_ct1] {via 2 $ct1_x $y}
line $ct2_x [expr {$well_ring(ct2) + 0.2}] $tail_ct2
foreach y [list [expr {$well_ring(ct2) + 0.2}] $sense_source(ct2) $tail_ct2] {via 2 $ct2_x $y}

# vss: reference drains, nmos ring, sinks, nmos cascode dummies, capacitor bottom plates
line $vss_x $sense_vss(ct1) $plate_vss
foreach y [list $sense_vss(ct1) $sense_vss(ct2) [expr {$nmos_ring + 0.2}] $sink_vss $cascode_vss] {via 2 $vss_x $y}

# ports
port_label vdd metal3 $vdd_x $source_vdd
port_label vss metal3 $vss_x $sink_vss
port_label inp metal3 $inp_x $inp_y
port_label inn metal3 $inn_x $inn_y
port_label outp metal3 $outp_x $pcascode_outp
port_label outn metal3 $outn_x $pcascode_outn
port_label vref metal3 $vref_x $vref_y(ct1)
port_label vbp metal3 $vbp_x $source_vbp
port_label vbn metal2 2.0 $vbn_y
port_label vcp metal2 2.0 $vcp_y
port_label vcn metal2 2.0 $vcn_y

finish booster_n
