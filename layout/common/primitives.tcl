proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    magic::box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via {level x y} {
    set half [lindex {0 0.13 0.14 0.16 0.59} $level]
    magic::box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    sky130::via${level}_draw
}

# metal1 from a contact column up or down to a metal2 track
proc stub {x y track} {
    rect m1 [expr {$x - 0.115}] [expr {min($y, $track - 0.13)}] [expr {$x + 0.115}] [expr {max($y, $track + 0.13)}]
    via 1 $x $track
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
}

proc line {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.4}] [expr {$x + 0.19}] [expr {$y2 + 0.4}]
}

# one generator cell with its diffusion centred at x y, gate contacts below
proc fet {name model w l f x y} {
    global generated placed
    set key "$model $w $l $f"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $f m 1 \
                                 guard 0 topc 0 botc 1 viasrc 100 viadrn 100 viagate 100]
    }
    set gate_gap [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    magic::box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [on_grid $x]um [on_grid [expr {$y - (0.035 + $gate_gap) / 2.0}]]um
    lappend placed [list $name [on_grid $x] [on_grid $y] [on_grid [expr {$f * ($l + 0.29) + 0.29}]] [on_grid $w]]
}

# one mim unit with its plate centred at x y, the generator's bottom-plate contact column at the
# right, or at the left where mirrored
proc cap {name w x y {mirrored 0}} {
    global generated placed
    set key "cap_mim_m3_1 $w"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    }
    set shift [expr {$mirrored ? -0.73 : 0.73}]
    magic::box values 0 0 0 0
    getcell $generated($key) {*}[expr {$mirrored ? "h" : ""}] child 0 0 parent [on_grid [expr {$x + $shift}]]um [on_grid $y]um
    lappend placed [list $name [on_grid $x] [on_grid $y] $w $w]
}

# gate contacts of a unit bridged and taken down to its gate track
proc gate {x f step contact track} {
    if {$f == 2} {
        rect m1 [expr {$x - $step / 2.0}] [expr {$contact - 0.115}] [expr {$x + $step / 2.0}] [expr {$contact + 0.115}]
    }
    stub $x [expr {$contact + 0.115}] $track
}

# p-tap ring, or n-well with n-tap ring, strapped to metal2 along its lower side
proc ring {kind x1 y1 x2 y2} {
    magic::box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    if {$kind eq "n"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    magic::box values [on_grid [expr {$x1 + 0.4}]]um [on_grid [expr {$y1 - 0.085}]]um [on_grid [expr {$x2 - 0.4}]]um [on_grid [expr {$y1 + 0.085}]]um
    sky130::mcon_draw horz
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.6} {set x [expr {$x + 2.0}]} {via 1 $x $y1}
}

proc port_label {net layer x y} {
    global ports
    magic::box values [on_grid [expr {$x - 0.1}]]um [on_grid $y]um [on_grid [expr {$x + 0.1}]]um [on_grid $y]um
    magic::label $net c $layer
    port make [incr ports]
}

# single-finger unit from x with its diffusion from bottom up, drain on the left for side d
proc finger {name model w l x bottom side} {
    global drain source gate
    set step [expr {$l + 0.29}]
    set xc [expr {$x + ($step + 0.29) / 2.0}]
    fet $name $model $w $l 1 $xc [expr {$bottom + $w / 2.0}]
    lappend gate($name) $xc
    set left [expr {$xc - $step / 2.0}]
    set right [expr {$xc + $step / 2.0}]
    if {$side eq "d"} {
        lappend drain($name) $left
        lappend source($name) $right
    } else {
        lappend drain($name) $right
        lappend source($name) $left
    }
    return [expr {$x + $step + 0.29 + 0.42}]
}

# tied-off dummy: one finger of a row's model, width and length from x, with the row's bottom and
# gate contact height; metal1 under the diffusion joins its gate to both contacts, and both
# contacts go up to the tie track (vss or vdd, or the row's own source rail), so that gate,
# source and drain sit on one net: it never conducts, and LVS drops it as a shorted dummy
proc dummy {name model w l x bottom contact track} {
    set step [expr {$l + 0.29}]
    set xc [expr {$x + ($step + 0.29) / 2.0}]
    fet $name $model $w $l 1 $xc [expr {$bottom + $w / 2.0}]
    rect m1 [expr {$xc - $step / 2.0 - 0.115}] [expr {$contact - 0.115}] [expr {$xc + $step / 2.0 + 0.115}] [expr {$bottom + 0.05}]
    stub [expr {$xc - $step / 2.0}] $bottom $track
    stub [expr {$xc + $step / 2.0}] $bottom $track
    return [expr {$x + $step + 0.29 + 0.42}]
}

# dummy finger: gate contact, source and drain in one metal1 piece down to its ring's lower side
proc tie {x step contact bottom ring} {
    rect m1 [expr {$x - $step / 2.0 - 0.115}] [expr {$ring - 0.085}] [expr {$x + $step / 2.0 + 0.115}] [expr {$bottom + 0.6}]
}

proc span {xs} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
}

# gds and the unit list that layout/plot_layout.py shades
proc finish {cell} {
    global placed
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    set out [open build/layout/$cell.units w]
    foreach unit $placed {puts $out $unit}
    close $out
}

set ports 0
set placed {}
