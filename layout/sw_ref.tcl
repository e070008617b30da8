# sw_fb and sw_in are the same transmission gate: their scripts set the cell, its sizes and its
# well net, then source this one
if {![info exists cell]} {
    set cell sw_ref
    set n_w 28
    set n_nf 7
    set p_w 114
    set p_l 0.35
    set p_nf 19
    set well_net vdd
}

cellname create $cell
load $cell

source [file join [file dirname [info script]] common primitives.tcl]

set n_finger [expr {double($n_w) / $n_nf}]
set p_finger [expr {double($p_w) / $p_nf}]
set gate_y 1.19
set contact [expr {$gate_y + 0.5}]
set n_bottom [expr {$contact + 0.275}]
set p_bottom [expr {$contact + 0.32}]
set top [expr {max($n_bottom + $n_finger, $p_bottom + $p_finger)}]
set a_y [expr {$top + 0.55}]
set b_y [expr {$top + 1.75}]
set ring_top [expr {$b_y + 0.3 + 0.8}]

# n half: single fingers mirrored in turn, a dummy at each end
set x 1.0
set x [finger DN nfet_01v8_lvt $n_finger 0.15 $x $n_bottom s]
for {set k 0} {$k < $n_nf} {incr k} {
    set x [finger MN1 nfet_01v8_lvt $n_finger 0.15 $x $n_bottom [expr {$k % 2 ? "s" : "d"}]]
}
set x [finger DN nfet_01v8_lvt $n_finger 0.15 $x $n_bottom d]
set n_right [expr {$x - 0.42}]
ring n 0.2 0.2 [expr {$n_right + 0.8}] $ring_top
track 0.2 0.6 [expr {$n_right + 0.4}]
rect m1 0.6 0.04 [expr {$n_right + 0.4}] 0.36

# n gates to en, dummies to vss
foreach xc $gate(MN1) {gate $xc 1 0 $contact $gate_y}
track $gate_y 0.6 [lindex [span $gate(MN1)] 1]
foreach xc $gate(DN) {tie $xc 0.44 $contact $n_bottom 0.2}

# p half: units of two fingers with a in the middle, an odd finger last, a dummy at each end
set p_ring_left [expr {$n_right + 0.8 + 2.0}]
set p_step [expr {$p_l + 0.29}]
set p_unit [expr {2 * $p_step + 0.29}]
set x [expr {$p_ring_left + 0.8}]
set x [finger DP pfet_01v8_lvt $p_finger $p_l $x $p_bottom s]
for {set k 0} {$k < $p_nf / 2} {incr k} {
    set xc [expr {$x + $p_unit / 2.0}]
    fet MP1 pfet_01v8_lvt $p_finger $p_l 2 $xc [expr {$p_bottom + $p_finger / 2.0}]
    gate $xc 2 $p_step $contact $gate_y
    lappend drain(MP1) $xc
    lappend source(MP1) [expr {$xc - $p_step}] [expr {$xc + $p_step}]
    lappend gate(MP1) $xc
    set x [expr {$x + $p_unit + 0.42}]
}
if {$p_nf % 2} {
    set x [finger MP1 pfet_01v8_lvt $p_finger $p_l $x $p_bottom s]
    gate [lindex $gate(MP1) end] 1 0 $contact $gate_y
}
set x [finger DP pfet_01v8_lvt $p_finger $p_l $x $p_bottom d]
set p_right [expr {$x - 0.42}]
ring p $p_ring_left 0.2 [expr {$p_right + 0.8}] $ring_top
track 0.2 [expr {$p_ring_left + 0.4}] [expr {$p_right + 0.4}]
rect m1 [expr {$p_ring_left + 0.4}] 0.04 [expr {$p_right + 0.4}] 0.36

# p gates to enb, dummies to the well
track $gate_y [lindex [span $gate(MP1)] 0] [expr {$p_right + 0.4}]
foreach xc $gate(DP) {tie $xc $p_step $contact $p_bottom 0.2}

# channels to the a and b straps, which run across both halves
foreach xd [concat $drain(MN1) $drain(MP1)] {stub $xd [expr {$xd < $p_ring_left ? $n_bottom : $p_bottom}] $a_y}
foreach xs [concat $source(MN1) $source(MP1)] {stub $xs [expr {$xs < $p_ring_left ? $n_bottom : $p_bottom}] $b_y}
set strap [span [concat $drain(MN1) $source(MN1) $drain(MP1) $source(MP1)]]
rect m2 [lindex $strap 0] [expr {$a_y - 0.3}] [lindex $strap 1] [expr {$a_y + 0.3}]
rect m2 [lindex $strap 0] [expr {$b_y - 0.3}] [lindex $strap 1] [expr {$b_y + 0.3}]

# ports
set middle [expr {$p_ring_left - 1.0}]
port_label a metal2 $middle $a_y
port_label b metal2 $middle $b_y
port_label en metal2 0.8 $gate_y
port_label enb metal2 [expr {$p_right + 0.2}] $gate_y
port_label vss metal2 1.0 0.2
port_label $well_net metal2 [expr {$p_right + 0.2}] 0.2

finish $cell
