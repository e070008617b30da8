# row placement and track wiring shared by the amplifier cells

namespace eval rows {
    variable devices [dict create]
    variable cells [dict create]
    variable tracks [dict create]
    variable ports {}
    variable placed {}
    variable pitch 1.0
    variable line_pitch 1.2
    variable unit_gap 0.42
    variable right 0
}

proc rows::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rows::box {x1 y1 x2 y2} {
    magic::box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc rows::rect {layer x1 y1 x2 y2} {
    rows::box $x1 $y1 $x2 $y2
    paint $layer
}

proc rows::via1 {x y} {
    rows::box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc rows::via2 {x y} {
    rows::box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc rows::via3 {x y} {
    rows::box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# name model w l nf d g s, with w the total width as in the schematic
proc rows::device {name model w l nf d g s} {
    variable devices
    set finger [expr {double($w) / $nf}]
    if {$nf >= 4 && $l >= 0.26} {
        set units [lrepeat [expr {$nf / 2}] 2]
        if {$nf % 2} {lappend units 1}
    } else {
        set units [lrepeat $nf 1]
    }
    dict set devices $name [dict create model $model finger $finger l $l d $d g $g s $s units $units]
}

# a dummy has the size of a unit of its model and all its ends on given nets
proc rows::dummy {name like g sd} {
    variable devices
    set base [dict get $devices $like]
    dict set devices $name [dict merge $base [dict create d $sd g $g s $sd units {1 1 1 1 1 1 1 1}]]
}

# units of two devices in ABBA order, as far as both have units left
proc rows::interleave {a b} {
    variable devices
    set left [llength [dict get $devices $a units]]
    set right [llength [dict get $devices $b units]]
    set order {}
    set k 0
    while {$left > 0 || $right > 0} {
        set first [expr {$k % 2 == 0 ? $a : $b}]
        set second [expr {$k % 2 == 0 ? $b : $a}]
        foreach name [list $first $second] {
            if {$name eq $a && $left > 0} {lappend order $a; incr left -1}
            if {$name eq $b && $right > 0} {lappend order $b; incr right -1}
        }
        incr k
    }
    return $order
}

proc rows::repeat {name} {
    variable devices
    return [lrepeat [llength [dict get $devices $name units]] $name]
}

proc rows::generator {model w l f} {
    variable cells
    set key "$model $w $l $f"
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $f m 1 \
                      guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100]
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

proc rows::pmos {model} {
    return [string match pfet* $model]
}

proc rows::add_track {net y x1 x2} {
    variable tracks
    dict lappend tracks $net [list $y $x1 $x2]
}

# places one row with the bottom of its lowest gate track at y; returns its top
# a row is a list of units, or "units LIST ends LIST gates LIST" with the track order given;
# a listed net that no unit of the row uses becomes a shield track between its neighbours
proc rows::row {spec x y} {
    variable devices
    variable pitch
    variable unit_gap
    variable right

    if {[lindex $spec 0] eq "units"} {
        set order [dict get $spec units]
        set gates [dict get $spec gates]
        set ends [dict get $spec ends]
    } else {
        set order $spec
        set gates {}
        set ends {}
    }
    set taken [dict create]
    set units {}
    foreach name $order {
        set used [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
        set f [lindex [dict get $devices $name units] $used]
        dict set taken $name [expr {$used + 1}]
        lappend units [list $name $f]
    }

    foreach unit $units {
        set dev [dict get $devices [lindex $unit 0]]
        if {[dict get $dev g] ni $gates} {lappend gates [dict get $dev g]}
        foreach key {s d} {
            if {[dict get $dev $key] ni $ends} {lappend ends [dict get $dev $key]}
        }
    }

    set gate_y {}
    for {set k 0} {$k < [llength $gates]} {incr k} {
        lappend gate_y [expr {$y + 0.19 + $k * $pitch}]
    }
    set contact_y [expr {[lindex $gate_y end] + 0.5}]
    set row_top $contact_y
    foreach unit $units {
        set dev [dict get $devices [lindex $unit 0]]
        set gtp [expr {[pmos [dict get $dev model]] ? 0.32 : 0.275}]
        set row_top [expr {max($row_top, $contact_y + $gtp + [dict get $dev finger])}]
    }
    set end_y {}
    for {set k 0} {$k < [llength $ends]} {incr k} {
        lappend end_y [expr {$row_top + 0.45 + $k * $pitch}]
    }

    set xl $x
    foreach unit $units {
        lassign $unit name f
        set dev [dict get $devices $name]
        set model [dict get $dev model]
        set w [dict get $dev finger]
        set l [dict get $dev l]
        set step [expr {$l + 0.29}]
        set gtp [expr {[pmos $model] ? 0.32 : 0.275}]
        set width [expr {$f * $step + 0.29}]
        set xc [expr {$xl + $width / 2.0}]

        # cell origin sits above its diffusion centre by the generator's offset
        set yd [expr {$contact_y + $gtp + $w / 2.0}]
        set offset [expr {(0.165 + $gtp - 0.13) / 2.0}]
        magic::box values 0 0 0 0
        getcell [generator $model $w $l $f] child 0 0 parent [snap $xc]um [snap [expr {$yd - $offset}]]um
        lappend rows::placed [list $name [snap $xc] [snap $yd] [snap $width] [snap $w]]

        set bottom [expr {$yd - $w / 2.0}]

        # gate contacts bridged, one stub down to the gate track
        set gy [lindex $gate_y [lsearch $gates [dict get $dev g]]]
        if {$f == 2} {
            rect m1 [expr {$xc - $step / 2.0}] [expr {$contact_y - 0.115}] [expr {$xc + $step / 2.0}] [expr {$contact_y + 0.115}]
        }
        rect m1 [expr {$xc - 0.115}] [expr {$gy - 0.13}] [expr {$xc + 0.115}] [expr {$contact_y + 0.115}]
        via1 $xc $gy
        add_track [dict get $dev g] $gy [expr {$xc - 0.2}] [expr {$xc + 0.2}]

        # source outside, drain inside for two fingers; drain left, source right for one
        for {set j 0} {$j <= $f} {incr j} {
            set cx [expr {$xc + ($j - $f / 2.0) * $step}]
            if {$f == 2} {
                set net [dict get $dev [expr {$j == 1 ? "d" : "s"}]]
            } else {
                set net [dict get $dev [expr {$j == 0 ? "d" : "s"}]]
            }
            set ty [lindex $end_y [lsearch $ends $net]]
            rect m1 [expr {$cx - 0.115}] $bottom [expr {$cx + 0.115}] [expr {$ty + 0.13}]
            via1 $cx $ty
            add_track $net $ty [expr {$cx - 0.2}] [expr {$cx + 0.2}]
        }
        set xl [expr {$xl + $width + $unit_gap}]
    }
    set right [expr {max($right, $xl)}]

    # shields: listed nets that no unit uses
    set used [dict create]
    foreach unit $units {
        set dev [dict get $devices [lindex $unit 0]]
        foreach key {d g s} {dict set used [dict get $dev $key] 1}
    }
    foreach net $gates ty $gate_y {
        if {![dict exists $used $net]} {add_track $net $ty $x [expr {$x + 0.4}]}
    }
    foreach net $ends ty $end_y {
        if {![dict exists $used $net]} {add_track $net $ty $x [expr {$x + 0.4}]}
    }
    return [list [expr {[lindex $end_y end] + 0.19}] $x [expr {$xl - $unit_gap}]]
}

# rows inside one guard ring; kind n (p-tap ring, substrate) or p (n-well with n-tap ring)
proc rows::group {kind net orders x y} {
    set row_y [expr {$y + 1.0}]
    set xr $x
    foreach order $orders {
        lassign [row $order [expr {$x + 1.0}] $row_y] top left edge
        set xr [expr {max($xr, $edge)}]
        set row_y [expr {$top + 0.7}]
    }
    set x1 [expr {$x + 0.2}]
    set x2 [expr {$xr + 0.8}]
    set y1 [expr {$y + 0.2}]
    set y2 [expr {$row_y + 0.1}]
    rows::box $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }

    # ring strapped on its lower side up to metal2
    rows::box [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    sky130::mcon_draw horz
    for {set vx [expr {$x1 + 0.6}]} {$vx < $x2 - 0.6} {set vx [expr {$vx + 2.0}]} {
        via1 $vx $y1
    }
    add_track $net $y1 [expr {$x1 + 0.4}] [expr {$x2 - 0.4}]
    return [list [expr {$y2 + 0.3}] $x2]
}

# vertical metal3 line for every net at the right, metal2 tracks run out to it
proc rows::channel {x order} {
    variable tracks
    variable line_pitch
    variable lines [dict create]
    variable tops [dict create]
    set k 0
    foreach net $order {
        if {![dict exists $tracks $net]} continue
        set lx [expr {$x + $k * $line_pitch}]
        dict set lines $net $lx
        incr k
    }
    dict for {net spans} $tracks {
        if {![dict exists $lines $net]} {
            error "net $net has no line in the channel"
        }
    }
    dict for {net lx} $lines {
        set low 1e9
        set high -1e9
        foreach span [dict get $tracks $net] {
            lassign $span ty x1 x2
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
        set merged [dict create]
        foreach span [dict get $tracks $net] {
            lassign $span ty x1 x2
            set key [snap $ty]
            if {[dict exists $merged $key]} {
                set x1 [expr {min($x1, [dict get $merged $key])}]
            }
            dict set merged $key $x1
        }
        dict for {ty x1} $merged {
            rect m2 $x1 [expr {$ty - 0.19}] [expr {$lx + 0.19}] [expr {$ty + 0.19}]
            via2 $lx $ty
        }
        rect m3 [expr {$lx - 0.19}] [expr {$low - 0.4}] [expr {$lx + 0.19}] [expr {$high + 0.4}]
        dict set tops $net $high
    }
    return $lines
}

# extends a channel line and lands it on metal4 at height y
proc rows::riser {net y} {
    variable lines
    variable tops
    set lx [dict get $lines $net]
    rect m3 [expr {$lx - 0.19}] [dict get $tops $net] [expr {$lx + 0.19}] [expr {$y + 0.2}]
    via3 $lx $y
    return $lx
}

proc rows::label {net} {
    variable lines
    variable ports
    set lx [dict get $lines $net]
    set tracks_of [dict get $rows::tracks $net]
    set ty [lindex [lindex $tracks_of 0] 0]
    rows::box [expr {$lx - 0.1}] [expr {$ty + 0.25}] [expr {$lx + 0.1}] [expr {$ty + 0.25}]
    magic::label $net c metal3
    lappend ports $net
    port make [llength $ports]
}

# GDS, and the unit boxes that the layout pictures shade
proc rows::finish {cell} {
    variable placed
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    set out [open build/layout/$cell.units w]
    foreach unit $placed {puts $out $unit}
    close $out
}
