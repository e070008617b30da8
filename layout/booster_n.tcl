source [file join [file dirname [info script]] rows.tcl]

set pair_w 10
set pair_l 0.35
set pair_nf 2
set sink_w 4
set sink_l 0.6
set sink_nf 2
set tail_w 7
set cascode_n_w 1
set cascode_p_w 6.6
set source_w 6.3
set sense_w 3
set cc_side 2

cellname create booster_n
load booster_n

rows::device M1 pfet_01v8 $tail_w 0.6 2 tail vbp vdd
rows::device M2 pfet_01v8_lvt $pair_w $pair_l $pair_nf fn inp tail
rows::device M3 pfet_01v8_lvt $pair_w $pair_l $pair_nf fp inn tail
rows::device M4 nfet_01v8 $sink_w $sink_l $sink_nf fp vbn vss
rows::device M5 nfet_01v8 $sink_w $sink_l $sink_nf fn vbn vss
rows::device M6 nfet_01v8_lvt $cascode_n_w 0.25 1 outp vcn fp
rows::device M7 nfet_01v8_lvt $cascode_n_w 0.25 1 outn vcn fn
rows::device M8 pfet_01v8_lvt $cascode_p_w 0.35 1 outp vcp ap
rows::device M9 pfet_01v8_lvt $cascode_p_w 0.35 1 outn vcp an
rows::device M10 pfet_01v8 $source_w 0.6 2 ap vbp vdd
rows::device M11 pfet_01v8 $source_w 0.6 2 an vbp vdd
rows::device M12 pfet_01v8 $tail_w 0.6 2 ct1 vbp vdd
rows::device M13 pfet_01v8 $tail_w 0.6 2 ct2 vbp vdd
rows::device M14 pfet_01v8_lvt $sense_w 0.35 1 fn inp ct1
rows::device M15 pfet_01v8_lvt $sense_w 0.35 1 vss vref ct1
rows::device M16 pfet_01v8_lvt $sense_w 0.35 1 fp inn ct2
rows::device M17 pfet_01v8_lvt $sense_w 0.35 1 vss vref ct2
rows::dummy DP M2 tail tail

# pair fingers in ABBA, dummies at the ends; each cmfb pair has its own well
set pair [list DP {*}[rows::interleave M2 M3] DP]

lassign [rows::group n vss [list \
    [list units [rows::interleave M4 M5] ends {fp vss fn} gates {vbn}] \
    [list units {M6 M7} ends {outp fp vss fn outn} gates {vcn}]] 0 0] top right_n
lassign [rows::group p tail [list [list units $pair ends {fn tail fp} gates {inp tail inn}]] \
    0 [expr {$top + 1.5}]] top right_pair
lassign [rows::group p ct1 [list [list M14 M15]] 0 [expr {$top + 1.5}]] top right_ct1
lassign [rows::group p ct2 [list [list M17 M16]] 0 [expr {$top + 1.5}]] top right_ct2
lassign [rows::group p vdd [list \
    [list units {M8 M9} ends {outp ap vdd an outn} gates {vcp}] \
    [list units [rows::interleave M10 M11] ends {ap vdd an} gates {vbp}] \
    [list {*}[rows::interleave M12 M13] {*}[rows::repeat M1]]] 0 [expr {$top + 1.5}]] top right_p

set lines [rows::channel [expr {max($right_n, $right_pair, $right_ct1, $right_ct2, $right_p) + 1.5}] \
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

rows::finish booster_n
