source [file join [file dirname [info script]] rows.tcl]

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

rows::device M1 pfet_01v8 $tail_w 0.6 $tail_nf tail vbp vdd
rows::device M2 pfet_01v8_lvt $pair_w $pair_l $pair_nf sn_n inp tail
rows::device M3 pfet_01v8_lvt $pair_w $pair_l $pair_nf sn_p inn tail
rows::device M4 nfet_01v8 $sink_w $sink_l $sink_nf sn_p vbnc vss
rows::device M5 nfet_01v8 $sink_w $sink_l $sink_nf sn_n vbnc vss
rows::device M6 nfet_01v8_lvt $cascode_n_w 0.25 $cascode_n_nf outp gn_p sn_p
rows::device M7 nfet_01v8_lvt $cascode_n_w 0.25 $cascode_n_nf outn gn_n sn_n
rows::device M8 pfet_01v8_lvt $cascode_p_w 0.35 $cascode_p_nf outp gp_p sp_p
rows::device M9 pfet_01v8_lvt $cascode_p_w 0.35 $cascode_p_nf outn gp_n sp_n
rows::device M10 pfet_01v8 $fixed_w 0.6 $fixed_nf sp_p vbp vdd
rows::device M11 pfet_01v8 $fixed_w 0.6 $fixed_nf sp_n vbp vdd
rows::device M12 pfet_01v8 $steered_w 0.6 $steered_nf sp_p vctrl vdd
rows::device M13 pfet_01v8 $steered_w 0.6 $steered_nf sp_n vctrl vdd
rows::dummy DP M2 tail tail

# pair as a two-row common centroid, each row ABBA and its mirror, dummies at the ends
set half [expr {[llength [dict get $rows::devices M2 units]] / 4}]
set pair_a [list DP {*}[lrepeat $half M2 M3 M3 M2] DP]
set pair_b [list DP {*}[lrepeat $half M3 M2 M2 M3] DP]

# the halves' tracks lie apart, with the common net or a supply shield between them
lassign [rows::group n vss [list \
    [list units [rows::interleave M4 M5] ends {sn_p vss sn_n} gates {vbnc}] \
    [list units [rows::interleave M6 M7] ends {outp sn_p vss sn_n outn} gates {gn_p vss gn_n}]] \
    0 0] top right_n
lassign [rows::group p tail [list \
    [list units $pair_a ends {sn_n tail sn_p} gates {inp tail inn}] \
    [list units $pair_b ends {sn_n tail sn_p} gates {inp tail inn}]] \
    0 [expr {$top + 1.5}]] top right_pair
lassign [rows::group p vdd [list \
    [list units [rows::interleave M8 M9] ends {outp sp_p vdd sp_n outn} gates {gp_p vdd gp_n}] \
    [list units [list {*}[rows::interleave M10 M11] {*}[rows::interleave M12 M13]] \
        ends {sp_p vdd sp_n} gates {vbp vctrl}] \
    [rows::repeat M1]] 0 [expr {$top + 1.5}]] top right_p

# inputs nearest the rows and outputs last, with the supplies between: a channel line of inn
# beside outp added 0.9 fF to one feedback capacitor and a 0.12% gain error. The two halves'
# lines are apart, so their coupling does not load the differential mode.
set lines [rows::channel [expr {max($right_n, $right_pair, $right_p) + 1.5}] \
    {inp vss inn vdd vbp vbnc vctrl tail sn_p gn_p gp_p sp_p outp sn_n gn_n gp_n sp_n outn}]
foreach net {vdd vss inp inn outp outn vbp vbnc vctrl gn_p gn_n gp_p gp_n sn_p sn_n sp_p sp_n} {
    rows::label $net
}

rows::finish ota_core
