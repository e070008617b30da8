set n_w 4
set n_nf 1

cellname create sw_top
load sw_top

source [file join [file dirname [info script]] common primitives.tcl]

set finger [expr {double($n_w) / $n_nf}]
set en_y 1.19
set contact [expr {$en_y + 0.5}]
set bottom [expr {$contact + 0.275}]
set top [expr {$bottom + $finger}]
set a_y [expr {$top + 0.55}]
set b_y [expr {$top + 1.75}]

# one finger between dummies
set x 1.0
set x [finger DN nfet_01v8_lvt $finger 0.15 $x $bottom d]
for {set k 0} {$k < $n_nf} {incr k} {
    set x [finger MN1 nfet_01v8_lvt $finger 0.15 $x $bottom [expr {$k % 2 ? "s" : "d"}]]
}
set x [finger DN nfet_01v8_lvt $finger 0.15 $x $bottom s]
set right [expr {$x - 0.42}]

set ring_top [expr {$b_y + 0.3 + 0.8}]
ring n 0.2 0.2 [expr {$right + 0.8}] $ring_top
track 0.2 0.6 [expr {$right + 0.4}]
rect m1 0.6 0.04 [expr {$right + 0.4}] 0.36

# gate to en, dummies to vss
foreach xc $gate(MN1) {gate $xc 1 0 $contact $en_y}
track $en_y 0.6 [lindex [span $gate(MN1)] 1]
foreach xc $gate(DN) {tie $xc 0.44 $contact $bottom 0.2}

# channel to a and b
foreach xd $drain(MN1) {stub $xd $bottom $a_y}
foreach xs $source(MN1) {stub $xs $bottom $b_y}
rect m2 0.6 [expr {$a_y - 0.3}] [expr {$right + 0.4}] [expr {$a_y + 0.3}]
rect m2 0.6 [expr {$b_y - 0.3}] [expr {$right + 0.4}] [expr {$b_y + 0.3}]

# ports
port_label a metal2 1.0 $a_y
port_label b metal2 1.0 $b_y
port_label en metal2 0.8 $en_y
port_label vss metal2 1.0 0.2

finish sw_top
