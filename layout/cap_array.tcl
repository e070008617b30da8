set unit_w 6.9
set pitch_y 9.4
set columns 10
set rows 4

cellname create cap_array
load cap_array

source [file join [file dirname [info script]] common primitives.tcl]

# plate edges from a unit's centre, generator layout at w 6.9 (normal orientation)
set plate_half 3.255
set strip_in 4.61
set strip_out 5.09
set tap_x 4.1

# every other column mirrored, so that top plates face top plates and bottom-plate contact
# columns face each other; the halves meet plate to plate across a shield line
set gaps {8.6 10.8 8.6 10.8 11.0 10.8 8.6 10.8 8.6}
set x(0) 0.0
for {set c 0} {$c < $columns} {incr c} {
    if {$c > 0} {set x($c) [expr {$x([expr {$c - 1}]) + [lindex $gaps [expr {$c - 1}]]}]}
    set mirrored($c) [expr {$c % 2 == 0}]
}
for {set r 0} {$r < $rows} {incr r} {set y($r) [expr {$r * $pitch_y}]}

# unit pattern of each half, from its outer column inwards: Cs and Cf on one centroid
set pattern(1) {s f f s}
set pattern(2) {f s s f}

# units, with the outer ring as dummies
foreach half {p n} {set count(s$half) 0; set count(f$half) 0}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set half [expr {$c >= $columns / 2 ? "n" : "p"}]
        set k [expr {$half eq "n" ? $columns - 2 - $c : $c - 1}]
        if {$r == 0 || $r == $rows - 1 || $k < 0} {
            set role($c,$r) dummy
            cap dummy $unit_w $x($c) $y($r) $mirrored($c)
        } else {
            set kind [lindex $pattern($r) $k]
            set role($c,$r) $kind$half
            cap c$kind$half[incr count($kind$half)] $unit_w $x($c) $y($r) $mirrored($c)
        }
    }
}

# edges of the metal4 shapes of each column, left and right
for {set c 0} {$c < $columns} {incr c} {
    if {$mirrored($c)} {
        set left_edge($c) [expr {$x($c) - $strip_out}]
        set right_edge($c) [expr {$x($c) + $plate_half}]
    } else {
        set left_edge($c) [expr {$x($c) - $plate_half}]
        set right_edge($c) [expr {$x($c) + $strip_out}]
    }
}
set bottom_edge [expr {$y(0) - 3.59}]
set top_edge [expr {$y([expr {$rows - 1}]) + 3.59}]
set left [expr {$left_edge(0) - 1.4}]
set right [expr {$right_edge([expr {$columns - 1}]) + 1.4}]
set floor [expr {$bottom_edge - 1.4}]
set ceiling [expr {$top_edge + 1.4}]

# vss shield: a metal4 frame, a line between rows and one between the halves
set middle [expr {($right_edge(4) + $left_edge(5)) / 2.0}]
rect m4 $left $floor [expr {$left + 1.0}] $ceiling
rect m4 [expr {$right - 1.0}] $floor $right $ceiling
rect m4 $left $floor $right [expr {$floor + 1.0}]
rect m4 $left [expr {$ceiling - 1.0}] $right $ceiling
rect m4 [expr {$middle - 0.5}] $floor [expr {$middle + 0.5}] $ceiling
set shield_y(0) [expr {$floor + 0.5}]
for {set r 1} {$r < $rows} {incr r} {
    set shield_y($r) [expr {($y([expr {$r - 1}]) + $y($r)) / 2.0}]
    rect m4 $left [expr {$shield_y($r) - 0.2}] $right [expr {$shield_y($r) + 0.2}]
}

# dummies: both plates down to the shield line below
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$role($c,$r) ne "dummy"} continue
        set strip_x [expr {$mirrored($c) ? $x($c) - ($strip_in + $strip_out) / 2.0 : $x($c) + ($strip_in + $strip_out) / 2.0}]
        rect m4 [expr {$x($c) - 1.0}] $shield_y($r) [expr {$x($c) + 1.0}] [expr {$y($r) - $plate_half + 0.2}]
        rect m4 [expr {$strip_x - 0.24}] $shield_y($r) [expr {$strip_x + 0.24}] [expr {$y($r) - 3.4}]
    }
}

# top plates: one metal5 line up each column to the half's summing bus above the array
set bus_y [expr {$ceiling + 1.6}]
foreach half {p n} columns_of_half {{1 2 3 4} {5 6 7 8}} {
    foreach c $columns_of_half {
        rect m5 [expr {$x($c) - 1.0}] [expr {$y(1) - 3.0}] [expr {$x($c) + 1.0}] [expr {$bus_y + 1.0}]
        foreach r {1 2} {
            foreach dy {-2.0 0 2.0} {via 4 $x($c) [expr {$y($r) + $dy}]}
        }
    }
    rect m5 [expr {$x([lindex $columns_of_half 0]) - 1.0}] [expr {$bus_y - 1.0}] \
        [expr {$x([lindex $columns_of_half end]) + 1.0}] [expr {$bus_y + 1.0}]
    set bus_mid($half) [expr {($x([lindex $columns_of_half 0]) + $x([lindex $columns_of_half end])) / 2.0}]
}

# bottom plates: metal2 under each row, Cs below the centre and Cf above, on metal3 past the plate
foreach r {1 2} {
    set track_y(s,$r) [expr {$y($r) - 1.5}]
    set track_y(f,$r) [expr {$y($r) + 1.5}]
}
foreach half {p n} columns_of_half {{1 2 3 4} {5 6 7 8}} {
    foreach r {1 2} {
        foreach kind {s f} {set taps($kind) {}}
        foreach c $columns_of_half {
            set kind [string index $role($c,$r) 0]
            set xt [expr {$mirrored($c) ? $x($c) - $tap_x : $x($c) + $tap_x}]
            via 2 $xt $track_y($kind,$r)
            lappend taps($kind) $xt
        }
        set riser(s,$half) [expr {$half eq "p" ? ($right_edge(0) + $left_edge(1)) / 2.0 : ($right_edge(8) + $left_edge(9)) / 2.0}]
        set riser(f,$half) [expr {$half eq "p" ? $middle - 1.2 : $middle + 1.2}]
        foreach kind {s f} {
            track $track_y($kind,$r) {*}[span [concat $taps($kind) $riser($kind,$half)]]
        }
    }
}

# risers down past the frame to the ports
set port_y [expr {$floor - 1.2}]
foreach half {p n} {
    foreach kind {s f} {
        rect m2 [expr {$riser($kind,$half) - 0.2}] [expr {$port_y - 0.3}] [expr {$riser($kind,$half) + 0.2}] [expr {$track_y($kind,2) + 0.19}]
    }
}

# substrate tap ring on vss, joined to the frame at both lower corners
set ring_y [expr {$port_y - 1.6}]
ring n [expr {$left - 1.2}] $ring_y [expr {$right + 1.2}] [expr {$bus_y + 2.4}]
track $ring_y [expr {$left - 0.6}] [expr {$right + 0.6}]
foreach xc [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
    rect m4 [expr {$xc - 0.5}] [expr {$ring_y - 0.2}] [expr {$xc + 0.5}] $floor
    rect m3 [expr {$xc - 0.4}] [expr {$ring_y - 0.4}] [expr {$xc + 0.4}] [expr {$ring_y + 0.4}]
    via 2 $xc $ring_y
    via 3 $xc $ring_y
}

# ports
port_label sump metal5 $bus_mid(p) $bus_y
port_label sumn metal5 $bus_mid(n) $bus_y
port_label bsp metal2 $riser(s,p) $port_y
port_label bfp metal2 $riser(f,p) $port_y
port_label bsn metal2 $riser(s,n) $port_y
port_label bfn metal2 $riser(f,n) $port_y
port_label vss metal4 [expr {$left + 0.5}] [expr {$floor + 0.5}]

finish cap_array
