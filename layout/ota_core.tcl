set tail_w 140
set tail_nf 40
set pair_w 120
set pair_l 0.35
set pair_nf 24
set sink_w 40
set sink_l 1.2
set sink_nf 20
set cascode_n_w 24
set cascode_n_nf 6
set cascode_p_w 80
set cascode_p_nf 16
set fixed_w 24.5
set fixed_nf 7
set steered_w 35
set steered_nf 10

cellname create ota_core
load ota_core

source [file join [file dirname [info script]] common primitives.tcl]

# vertical metal3 lines: folding nodes and vss at the left, bias, outputs and vdd at the right
set left_p -1.0
set left_vss -2.2
set left_n -3.4
set tail_x 29.2
set inp_x 30.4
set inn_x 31.6
set vbp_x 52.5
set outp_x 53.7
set vdd_x 54.9
set outn_x 56.1

# sinks, ABBA, a tied-off dummy at each end on vss
set sink_step [expr {$sink_l + 0.29}]
set sink_unit [expr {2 * $sink_step + 0.29}]
set finger [expr {double($sink_w) / $sink_nf}]
set vbnc_y 1.19
set contact [expr {$vbnc_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $finger}]
set sink_sn_p [expr {$top + 0.45}]
set sink_vss [expr {$top + 1.45}]
set sink_sn_n [expr {$top + 2.45}]
set x [dummy D nfet_01v8 $finger $sink_l 1.0 $bottom $contact $sink_vss]
foreach name [lrepeat [expr {$sink_nf / 4}] M4 M5 M5 M4] {
    set xc [expr {$x + $sink_unit / 2.0}]
    fet $name nfet_01v8 $finger $sink_l 2 $xc [expr {$bottom + $finger / 2.0}]
    gate $xc 2 $sink_step $contact $vbnc_y
    lappend sink($name) $xc
    set x [expr {$x + $sink_unit + 0.42}]
}
set x [dummy D nfet_01v8 $finger $sink_l $x $bottom $contact $sink_vss]
set sink_right [expr {$x - 0.42}]

# sink gates on vbnc
track $vbnc_y 1.0 $sink_right

# sink drains to sn_p and sn_n
foreach xc $sink(M4) {stub $xc $bottom $sink_sn_p}
foreach xc $sink(M5) {stub $xc $bottom $sink_sn_n}
track $sink_sn_p [expr {$left_p - 0.19}] [expr {[lindex $sink(M4) end] + 0.2}]
track $sink_sn_n [expr {$left_n - 0.19}] [expr {[lindex $sink(M5) end] + 0.2}]

# sink sources to vss
foreach xc [concat $sink(M4) $sink(M5)] {
    stub [expr {$xc - $sink_step}] $bottom $sink_vss
    stub [expr {$xc + $sink_step}] $bottom $sink_vss
}
track $sink_vss [expr {$left_vss - 0.19}] [expr {$sink_right - 0.1}]

# nmos cascodes, ABBA, single fingers mirrored so that sources face sources and drains face drains,
# a tied-off dummy at each end on vss
set base [expr {$sink_sn_n + 0.89}]
set cascode_step 0.54
set cascode_unit [expr {$cascode_step + 0.29}]
set finger [expr {double($cascode_n_w) / $cascode_n_nf}]
set gn_p_y [expr {$base + 0.19}]
set gn_n_y [expr {$base + 2.19}]
set contact [expr {$gn_n_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $finger}]
set cascode_sn_p [expr {$top + 0.45}]
set cascode_vss [expr {$top + 1.45}]
set cascode_sn_n [expr {$top + 2.45}]
set cascode_outp [expr {$top + 4.45}]
set cascode_outn [expr {$top + 5.45}]
set x [dummy D nfet_01v8_lvt $finger 0.25 1.0 $bottom $contact $cascode_vss]
set k 0
foreach name [lrepeat [expr {$cascode_n_nf / 2}] M6 M7 M7 M6] {
    set xc [expr {$x + $cascode_unit / 2.0}]
    fet $name nfet_01v8_lvt $finger 0.25 1 $xc [expr {$bottom + $finger / 2.0}]
    lappend cascode_gate($name) $xc
    set side [expr {$k % 2 ? 1 : -1}]
    lappend cascode_source($name) [expr {$xc + $side * $cascode_step / 2.0}]
    lappend cascode_drain($name) [expr {$xc - $side * $cascode_step / 2.0}]
    set x [expr {$x + $cascode_unit + 0.42}]
    incr k
}
set x [dummy D nfet_01v8_lvt $finger 0.25 $x $bottom $contact $cascode_vss]
set cascode_right [expr {$x - 0.42}]

# cascode gates to gn_p and gn_n, a free track between the halves
foreach xc $cascode_gate(M6) {gate $xc 1 0 $contact $gn_p_y}
foreach xc $cascode_gate(M7) {gate $xc 1 0 $contact $gn_n_y}
track $gn_p_y 1.0 $cascode_right
track $gn_n_y 1.0 $cascode_right

# cascode sources to sn_p and sn_n, next to the row
foreach xs $cascode_source(M6) {stub $xs $bottom $cascode_sn_p}
foreach xs $cascode_source(M7) {stub $xs $bottom $cascode_sn_n}
track $cascode_sn_p [expr {$left_p - 0.19}] [expr {[lindex $cascode_source(M6) end] + 0.2}]
track $cascode_sn_n [expr {$left_n - 0.19}] [expr {[lindex $cascode_source(M7) end] + 0.2}]

# cascode dummies to vss, between the folding-node tracks
track $cascode_vss [expr {$left_vss - 0.19}] $cascode_right

# cascode drains to outp and outn, two tracks above the folding nodes
foreach xd $cascode_drain(M6) {stub $xd $bottom $cascode_outp}
foreach xd $cascode_drain(M7) {stub $xd $bottom $cascode_outn}
track $cascode_outp [expr {[lindex $cascode_drain(M6) 0] - 0.2}] [expr {$outp_x + 0.19}]
track $cascode_outn [expr {[lindex $cascode_drain(M7) 0] - 0.2}] [expr {$outn_x + 0.19}]

set ring_n_top [expr {$cascode_outn + 0.19 + 0.8}]
ring n 0.2 0.2 [expr {$sink_right + 0.8}] $ring_n_top
track 0.2 [expr {$left_vss - 0.19}] [expr {$sink_right + 0.4}]

# input pair, two rows in common centroid: ABBA and BAAB, dummies at the ends
set pair_step [expr {$pair_l + 0.29}]
set pair_unit [expr {2 * $pair_step + 0.29}]
set dummy_unit [expr {$pair_step + 0.29}]
set finger [expr {double($pair_w) / $pair_nf}]
set pair_ring_y [expr {$ring_n_top + 1.8}]
set half [expr {$pair_nf / 8}]
set pair_rows [list [list DP {*}[lrepeat $half M2 M3 M3 M2] DP] [list DP {*}[lrepeat $half M3 M2 M2 M3] DP]]
set base [expr {$pair_ring_y + 1.0}]
foreach order $pair_rows row {a b} {
    set inp_y($row) [expr {$base + 0.19}]
    set pair_tail_gate($row) [expr {$base + 1.19}]
    set inn_y($row) [expr {$base + 2.19}]
    set contact [expr {$base + 2.69}]
    set pair_bottom($row) [expr {$contact + 0.32}]
    set top [expr {$pair_bottom($row) + $finger}]
    set pair_sn_n($row) [expr {$top + 0.45}]
    set pair_tail($row) [expr {$top + 1.45}]
    set pair_sn_p($row) [expr {$top + 2.45}]
    set x 1.0
    foreach name $order {
        if {$name eq "DP"} {
            set xc [expr {$x + $dummy_unit / 2.0}]
            fet DP pfet_01v8_lvt $finger $pair_l 1 $xc [expr {$pair_bottom($row) + $finger / 2.0}]
            gate $xc 1 0 $contact $pair_tail_gate($row)
            lappend dummy($row) [expr {$xc - $pair_step / 2.0}] [expr {$xc + $pair_step / 2.0}]
            set x [expr {$x + $dummy_unit + 0.42}]
        } else {
            set xc [expr {$x + $pair_unit / 2.0}]
            fet $name pfet_01v8_lvt $finger $pair_l 2 $xc [expr {$pair_bottom($row) + $finger / 2.0}]
            gate $xc 2 $pair_step $contact [expr {$name eq "M2" ? $inp_y($row) : $inn_y($row)}]
            lappend pair($name,$row) $xc
            set x [expr {$x + $pair_unit + 0.42}]
        }
    }
    set pair_right [expr {$x - 0.42}]
    set base [expr {$pair_sn_p($row) + 0.89}]
}
set pair_ring_top [expr {$base + 0.1}]

foreach row {a b} {
    # pair gates to inp and inn, dummy gates on tail
    track $inp_y($row) 1.0 [expr {$inp_x + 0.19}]
    track $inn_y($row) 1.0 [expr {$inn_x + 0.19}]
    track $pair_tail_gate($row) 1.0 [expr {$tail_x + 0.19}]

    # pair drains: M2 to sn_n, M3 to sn_p
    foreach xc $pair(M2,$row) {stub $xc $pair_bottom($row) $pair_sn_n($row)}
    foreach xc $pair(M3,$row) {stub $xc $pair_bottom($row) $pair_sn_p($row)}
    track $pair_sn_n($row) [expr {$left_n - 0.19}] [expr {[lindex $pair(M2,$row) end] + 0.2}]
    track $pair_sn_p($row) [expr {$left_p - 0.19}] [expr {[lindex $pair(M3,$row) end] + 0.2}]

    # pair common source and dummies to tail
    foreach xc [concat $pair(M2,$row) $pair(M3,$row)] {
        stub [expr {$xc - $pair_step}] $pair_bottom($row) $pair_tail($row)
        stub [expr {$xc + $pair_step}] $pair_bottom($row) $pair_tail($row)
    }
    foreach xs $dummy($row) {stub $xs $pair_bottom($row) $pair_tail($row)}
    track $pair_tail($row) 1.0 [expr {$tail_x + 0.19}]
}

ring p 0.2 [expr {$pair_ring_y + 0.2}] [expr {$pair_right + 0.8}] $pair_ring_top
track [expr {$pair_ring_y + 0.2}] 0.6 [expr {$tail_x + 0.19}]

# input lines join the two pair rows only
line $inp_x $inp_y(a) $inp_y(b)
line $inn_x $inn_y(a) $inn_y(b)
foreach row {a b} {
    via 2 $inp_x $inp_y($row)
    via 2 $inn_x $inn_y($row)
}

# pmos cascodes, ABBA, a tied-off dummy at each end on vdd
set vdd_ring_y [expr {$pair_ring_top + 1.8}]
set base [expr {$vdd_ring_y + 1.0}]
set finger [expr {double($cascode_p_w) / $cascode_p_nf}]
set gp_p_y [expr {$base + 0.19}]
set gp_n_y [expr {$base + 2.19}]
set contact [expr {$gp_n_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $finger}]
set pcascode_sp_p [expr {$top + 0.45}]
set pcascode_vdd [expr {$top + 1.45}]
set pcascode_sp_n [expr {$top + 2.45}]
set pcascode_outp [expr {$top + 4.45}]
set pcascode_outn [expr {$top + 5.45}]
set x [dummy D pfet_01v8_lvt $finger 0.35 1.0 $bottom $contact $pcascode_vdd]
foreach name [lrepeat [expr {$cascode_p_nf / 4}] M8 M9 M9 M8] {
    set xc [expr {$x + $pair_unit / 2.0}]
    fet $name pfet_01v8_lvt $finger 0.35 2 $xc [expr {$bottom + $finger / 2.0}]
    gate $xc 2 $pair_step $contact [expr {$name eq "M8" ? $gp_p_y : $gp_n_y}]
    lappend pcascode($name) $xc
    set x [expr {$x + $pair_unit + 0.42}]
}
set x [dummy D pfet_01v8_lvt $finger 0.35 $x $bottom $contact $pcascode_vdd]
set pcascode_right [expr {$x - 0.42}]

# pmos cascode gates to gp_p and gp_n
track $gp_p_y 1.0 $pcascode_right
track $gp_n_y 1.0 $pcascode_right

# pmos cascode sources to sp_p and sp_n
foreach xc $pcascode(M8) {
    stub [expr {$xc - $pair_step}] $bottom $pcascode_sp_p
    stub [expr {$xc + $pair_step}] $bottom $pcascode_sp_p
}
foreach xc $pcascode(M9) {
    stub [expr {$xc - $pair_step}] $bottom $pcascode_sp_n
    stub [expr {$xc + $pair_step}] $bottom $pcascode_sp_n
}
track $pcascode_sp_p [expr {$left_p - 0.19}] [expr {[lindex $pcascode(M8) end] + $pair_step + 0.2}]
track $pcascode_sp_n [expr {$left_n - 0.19}] [expr {[lindex $pcascode(M9) end] + $pair_step + 0.2}]

# pmos cascode dummies to vdd, between the source tracks
track $pcascode_vdd 1.0 [expr {$vdd_x + 0.19}]

# pmos cascode drains to outp and outn
foreach xc $pcascode(M8) {stub $xc $bottom $pcascode_outp}
foreach xc $pcascode(M9) {stub $xc $bottom $pcascode_outn}
track $pcascode_outp [expr {[lindex $pcascode(M8) 0] - 0.2}] [expr {$outp_x + 0.19}]
track $pcascode_outn [expr {[lindex $pcascode(M9) 0] - 0.2}] [expr {$outn_x + 0.19}]

# pmos sources: fixed share M10, M11 on vbp, steered share M12, M13 on vctrl, a tied-off dummy D
# at each end of the row on vdd; each unit is name, fingers and, for one finger, the drain's
# side (d left, s right). M10 and M11 have seven fingers each, so no order is symmetric: this
# one puts their centroids 0.03 um apart. M12 and M13 are ABBA three times, the middle ABBA in
# single fingers mirrored about the row's centre
set base [expr {$pcascode_outn + 0.89}]
set source_step 0.89
set finger [expr {double($fixed_w) / $fixed_nf}]
set vbp_y [expr {$base + 0.19}]
set vctrl_y [expr {$base + 1.19}]
set contact [expr {$vctrl_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $finger}]
set source_sp_p [expr {$top + 0.45}]
set source_vdd [expr {$top + 1.45}]
set source_sp_n [expr {$top + 2.45}]
set units {D 1 -
           M10 2 - M11 1 d M10 1 d M11 2 - M11 2 - M10 2 - M11 2 - M10 2 -
           M12 2 - M13 2 - M13 2 - M12 2 - M12 1 d M13 1 d M13 1 s M12 1 s M12 2 - M13 2 - M13 2 - M12 2 -
           D 1 -}
set x 1.0
foreach {name f side} $units {
    if {$name eq "D"} {
        set x [dummy D pfet_01v8 $finger 0.6 $x $bottom $contact $source_vdd]
        continue
    }
    set width [expr {$f * $source_step + 0.29}]
    set xc [expr {$x + $width / 2.0}]
    fet $name pfet_01v8 $finger 0.6 $f $xc [expr {$bottom + $finger / 2.0}]
    gate $xc $f $source_step $contact [expr {$name in {M10 M11} ? $vbp_y : $vctrl_y}]
    set drain_net [expr {$name in {M10 M12} ? "sp_p" : "sp_n"}]
    if {$f == 2} {
        lappend source_drain($drain_net) $xc
        lappend source_vdd_x [expr {$xc - $source_step}] [expr {$xc + $source_step}]
    } else {
        set mirror [expr {$side eq "d" ? 1 : -1}]
        lappend source_drain($drain_net) [expr {$xc - $mirror * $source_step / 2.0}]
        lappend source_vdd_x [expr {$xc + $mirror * $source_step / 2.0}]
    }
    set x [expr {$x + $width + 0.42}]
}
set source_right [expr {$x - 0.42}]

# source gates to vbp and vctrl
track $vbp_y 1.0 [expr {$vbp_x + 0.19}]
track $vctrl_y 1.0 $source_right

# source drains to sp_p and sp_n, sources to vdd
foreach xd $source_drain(sp_p) {stub $xd $bottom $source_sp_p}
foreach xd $source_drain(sp_n) {stub $xd $bottom $source_sp_n}
foreach xs $source_vdd_x {stub $xs $bottom $source_vdd}
track $source_sp_p [expr {$left_p - 0.19}] [expr {[lindex $source_drain(sp_p) end] + 0.2}]
track $source_sp_n [expr {$left_n - 0.19}] [expr {[lindex $source_drain(sp_n) end] + 0.2}]
track $source_vdd 1.0 [expr {$vdd_x + 0.19}]

# tail device M1
set base [expr {$source_sp_n + 0.89}]
set finger [expr {double($tail_w) / $tail_nf}]
set tail_vbp_y [expr {$base + 0.19}]
set contact [expr {$tail_vbp_y + 0.5}]
set bottom [expr {$contact + 0.32}]
set top [expr {$bottom + $finger}]
set tail_drain_y [expr {$top + 0.45}]
set tail_vdd_y [expr {$top + 1.45}]
set x 1.0
for {set k 0} {$k < $tail_nf / 2} {incr k} {
    set xc [expr {$x + (2 * $source_step + 0.29) / 2.0}]
    fet M1 pfet_01v8 $finger 0.6 2 $xc [expr {$bottom + $finger / 2.0}]
    gate $xc 2 $source_step $contact $tail_vbp_y
    stub $xc $bottom $tail_drain_y
    stub [expr {$xc - $source_step}] $bottom $tail_vdd_y
    stub [expr {$xc + $source_step}] $bottom $tail_vdd_y
    set x [expr {$x + 2 * $source_step + 0.29 + 0.42}]
}
set tail_right [expr {$x - 0.42}]

# tail gate to vbp, drain to tail, sources to vdd
track $tail_vbp_y 1.0 [expr {$vbp_x + 0.19}]
track $tail_drain_y 1.0 [expr {$tail_right - 0.2}]
track $tail_vdd_y 1.0 [expr {$vdd_x + 0.19}]

set vdd_ring_top [expr {$tail_vdd_y + 0.19 + 0.8}]
ring p 0.2 [expr {$vdd_ring_y + 0.2}] [expr {max($tail_right, $source_right, $pcascode_right) + 0.8}] $vdd_ring_top
track [expr {$vdd_ring_y + 0.2}] 0.6 [expr {$vdd_x + 0.19}]

# vss: ring, sink sources and the nmos cascode dummies
line $left_vss 0.2 $cascode_vss
foreach y [list 0.2 $sink_vss $cascode_vss] {via 2 $left_vss $y}

# sn_p: sink and cascode rows, both pair rows
line $left_p $sink_sn_p $pair_sn_p(b)
foreach y [list $sink_sn_p $cascode_sn_p $pair_sn_p(a) $pair_sn_p(b)] {via 2 $left_p $y}

# sn_n
line $left_n $sink_sn_n $pair_sn_n(b)
foreach y [list $sink_sn_n $cascode_sn_n $pair_sn_n(a) $pair_sn_n(b)] {via 2 $left_n $y}

# sp_p and sp_n: cascode and source rows
line $left_p $pcascode_sp_p $source_sp_p
via 2 $left_p $pcascode_sp_p
via 2 $left_p $source_sp_p
line $left_n $pcascode_sp_n $source_sp_n
via 2 $left_n $pcascode_sp_n
via 2 $left_n $source_sp_n

# tail: pair ring, pair rows and the tail device's drains
line $tail_x [expr {$pair_ring_y + 0.2}] $tail_drain_y
foreach y [list [expr {$pair_ring_y + 0.2}] $pair_tail_gate(a) $pair_tail(a) $pair_tail_gate(b) $pair_tail(b) $tail_drain_y] {
    via 2 $tail_x $y
}

# outputs from the nmos cascodes up to the pmos cascodes, well right of the inputs
line $outp_x $cascode_outp $pcascode_outp
via 2 $outp_x $cascode_outp
via 2 $outp_x $pcascode_outp
line $outn_x $cascode_outn $pcascode_outn
via 2 $outn_x $cascode_outn
via 2 $outn_x $pcascode_outn

# vbp: source and tail gates
line $vbp_x $vbp_y $tail_vbp_y
via 2 $vbp_x $vbp_y
via 2 $vbp_x $tail_vbp_y

# vdd: ring, pmos cascode dummies, source and tail rows
line $vdd_x [expr {$vdd_ring_y + 0.2}] $tail_vdd_y
foreach y [list [expr {$vdd_ring_y + 0.2}] $pcascode_vdd $source_vdd $tail_vdd_y] {via 2 $vdd_x $y}

# ports
port_label vdd metal3 $vdd_x $source_vdd
port_label vss metal3 $left_vss $sink_vss
port_label inp metal3 $inp_x $inp_y(b)
port_label inn metal3 $inn_x $inn_y(b)
port_label outp metal3 $outp_x $pcascode_outp
port_label outn metal3 $outn_x $pcascode_outn
port_label vbp metal3 $vbp_x $vbp_y
port_label vbnc metal2 2.0 $vbnc_y
port_label vctrl metal2 2.0 $vctrl_y
port_label gn_p metal2 2.0 $gn_p_y
port_label gn_n metal2 2.0 $gn_n_y
port_label gp_p metal2 2.0 $gp_p_y
port_label gp_n metal2 2.0 $gp_n_y
port_label sn_p metal3 $left_p $cascode_sn_p
port_label sn_n metal3 $left_n $cascode_sn_n
port_label sp_p metal3 $left_p $source_sp_p
port_label sp_n metal3 $left_n $source_sp_n

finish ota_core
