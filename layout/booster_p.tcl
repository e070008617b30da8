source [file join [file dirname [info script]] rows.tcl]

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

rows::device M1 nfet_01v8 $sink_w $sink_l 1 tail vbn vss
rows::device M2 nfet_01v8_lvt $pair_w $pair_l 2 fn inp tail
rows::device M3 nfet_01v8_lvt $pair_w $pair_l 2 fp inn tail
rows::device M4 pfet_01v8 $source_w 0.6 4 fp vbp vdd
rows::device M5 pfet_01v8 $source_w 0.6 4 fn vbp vdd
rows::device M6 pfet_01v8_lvt $cascode_p_w 0.35 1 outp vcp fp
rows::device M7 pfet_01v8_lvt $cascode_p_w 0.35 1 outn vcp fn
rows::device M8 nfet_01v8_lvt $cascode_n_w 0.25 1 outp vcn ap
rows::device M9 nfet_01v8_lvt $cascode_n_w 0.25 1 outn vcn an
rows::device M10 nfet_01v8 $sink_w $sink_l 1 ap vbn vss
rows::device M11 nfet_01v8 $sink_w $sink_l 1 an vbn vss
rows::device M12 nfet_01v8 $sink_w $sink_l 1 ct1 vbn vss
rows::device M13 nfet_01v8 $sink_w $sink_l 1 ct2 vbn vss
rows::device M14 nfet_01v8_lvt $sense_w 0.25 1 fn inp ct1
rows::device M15 nfet_01v8_lvt $sense_w 0.25 1 vdd vref ct1
rows::device M16 nfet_01v8_lvt $sense_w 0.25 1 fp inn ct2
rows::device M17 nfet_01v8_lvt $sense_w 0.25 1 vdd vref ct2
rows::dummy DP M2 tail tail

# pair split in halves for ABBA, dummies at both ends
set pair [list DP {*}[rows::interleave M2 M3] DP]

lassign [rows::group n vss [list \
    [list units {M12 M10 M1 M11 M13} ends {ct1 ap vss an ct2 tail} gates {vbn}] \
    [list units {M8 M9} ends {outp ap vss an outn} gates {vcn}] \
    [list units $pair ends {fn tail fp} gates {inp tail inn}] \
    [list M14 M15 M17 M16]] 0 0] top right
lassign [rows::group p vdd [list \
    [list units [rows::interleave M4 M5] ends {fp vdd fn} gates {vbp}] \
    [list units {M6 M7} ends {outp fp vdd fn outn} gates {vcp}]] 0 [expr {$top + 1.5}]] top right_p

set lines [rows::channel [expr {max($right, $right_p) + 1.5}] \
    {inp vss inn vdd vref vbp vbn vcp vcn tail ct1 ct2 fn ap outp fp an outn}]
foreach net {vdd vss inp inn outp outn vref vbp vbn vcp vcn} {rows::label $net}

# compensation capacitors above, plates to the outputs on metal4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
set cap_y [expr {$top + 3}]
set plate_y [list [expr {$cap_y + 3.4}] [expr {$cap_y + 2.4}]]
set bottom_y [expr {$cap_y - 2.2}]
foreach k {0 1} net {outp outn} {
    set cx [expr {2 + $k * 6}]
    box values 0 0 0 0
    getcell $cap child 0 0 parent ${cx}um [rows::snap $cap_y]um
    set py [lindex $plate_y $k]
    set lx [rows::riser $net $py]
    rows::rect m4 [expr {$cx - 0.9}] [expr {$cap_y + 0.5}] [expr {$cx - 0.55}] [expr {$py + 0.16}]
    rows::rect m4 [expr {$cx - 0.9}] [expr {$py - 0.16}] [expr {$lx + 0.16}] [expr {$py + 0.16}]
    rows::rect m4 [expr {$cx + 1.43}] $bottom_y [expr {$cx + 1.91}] [expr {$cap_y}]
}
set lx [rows::riser vss $bottom_y]
rows::rect m4 3.43 [expr {$bottom_y - 0.16}] [expr {$lx + 0.16}] [expr {$bottom_y + 0.16}]

rows::finish booster_p
