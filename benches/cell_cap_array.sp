Pulsett cap_array alone: Cs and Cf of each half from the charge that each bottom-plate net drives into its summing node
.param vdd=1.8

* every net held at its working level, one driven at a time
vsump sump 0 dc {vdd/2} ac 0
vsumn sumn 0 dc {vdd/2} ac 0
vbsp bsp 0 dc {vdd/2} ac 0
vbfp bfp 0 dc {vdd/2} ac 0
vbsn bsn 0 dc {vdd/2} ac 0
vbfn bfn 0 dc {vdd/2} ac 0
vvss vss 0 dc 0 ac 0
xdut sump sumn bsp bfp bsn bfn vss cap_array

* four units of the drawn side at the corner's MIM density and edge shift
.param unit_side = 6.9
.param expected_ff = {4e15*sw_cap_mim_ca*(unit_side + sw_cap_mim_dw*1e6)**2}
vexpected expected 0 dc {expected_ff}
rexpected expected 0 1

.control
set num_threads=1
let omega = 2*pi*1e6
op
let expected_ff = v(expected)
set plot_op = $curplot

* the current into a held summing node counts the units and every coupling of that bottom-plate
* net to the node, routes included; bottom-plate capacitance to vss or to other nets is not read
alter @vbsp[acmag] = 1
ac lin 1 1e6 1e6
let cs_p = imag(i(vsump))/omega
let sump_bsp = cs_p
let sumn_bsp = imag(i(vsumn))/omega
set plot_bsp = $curplot
alter @vbsp[acmag] = 0

alter @vbfp[acmag] = 1
ac lin 1 1e6 1e6
let cf_p = imag(i(vsump))/omega
let sumn_bfp = imag(i(vsumn))/omega
set plot_bfp = $curplot
alter @vbfp[acmag] = 0

alter @vbsn[acmag] = 1
ac lin 1 1e6 1e6
let cs_n = imag(i(vsumn))/omega
let sump_bsn = imag(i(vsump))/omega
set plot_bsn = $curplot
alter @vbsn[acmag] = 0

alter @vbfn[acmag] = 1
ac lin 1 1e6 1e6
let cf_n = imag(i(vsumn))/omega
let sump_bfn = imag(i(vsump))/omega
set plot_bfn = $curplot
alter @vbfn[acmag] = 0

* summing node parasitics, for beta
alter @vsump[acmag] = 1
ac lin 1 1e6 1e6
let sump_vss = imag(i(vvss))/omega
let sump_sumn = imag(i(vsumn))/omega
let sump_total = -imag(i(vsump))/omega
set plot_sump = $curplot
alter @vsump[acmag] = 0

alter @vsumn[acmag] = 1
ac lin 1 1e6 1e6
let sumn_vss = imag(i(vvss))/omega
let sumn_total = -imag(i(vsumn))/omega
alter @vsumn[acmag] = 0

* capacitances the ratio relies on, in fF
let cs_p_ff = 1e15*{$plot_bsp}.cs_p
let cf_p_ff = 1e15*{$plot_bfp}.cf_p
let cs_n_ff = 1e15*{$plot_bsn}.cs_n
let cf_n_ff = 1e15*{$plot_bfn}.cf_n
let expected_ff = {$plot_op}.expected_ff
echo expected_ff = $&expected_ff
echo cs_p_ff = $&cs_p_ff
echo cf_p_ff = $&cf_p_ff
echo cs_n_ff = $&cs_n_ff
echo cf_n_ff = $&cf_n_ff

* summing-node parasitics outside the units, in fF
let sump_vss_ff = 1e15*{$plot_sump}.sump_vss
let sump_sumn_ff = 1e15*{$plot_sump}.sump_sumn
let sump_bsn_ff = 1e15*{$plot_bsn}.sump_bsn
let sump_bfn_ff = 1e15*{$plot_bfn}.sump_bfn
let sumn_bsp_ff = 1e15*{$plot_bsp}.sumn_bsp
let sumn_bfp_ff = 1e15*{$plot_bfp}.sumn_bfp
let sump_total_ff = 1e15*{$plot_sump}.sump_total
let sumn_vss_ff = 1e15*sumn_vss
let sumn_total_ff = 1e15*sumn_total
echo sump_vss_ff = $&sump_vss_ff
echo sumn_vss_ff = $&sumn_vss_ff
echo sump_sumn_ff = $&sump_sumn_ff
echo sump_bsn_ff = $&sump_bsn_ff
echo sump_bfn_ff = $&sump_bfn_ff
echo sumn_bsp_ff = $&sumn_bsp_ff
echo sumn_bfp_ff = $&sumn_bfp_ff
echo sump_total_ff = $&sump_total_ff
echo sumn_total_ff = $&sumn_total_ff

let ratio_p = cs_p_ff/cf_p_ff
let ratio_n = cs_n_ff/cf_n_ff
echo ratio_p = $&ratio_p
echo ratio_n = $&ratio_n

* every capacitance within 7% of four units, or no figure; Magic's extraction adds about 5 fF a
* unit of metal4 over metal3 under the MIM plate, which the kit's model holds already
let low = 0.93*expected_ff
let high = 1.07*expected_ff
let ok = (cs_p_ff gt low) * (cs_p_ff lt high) * (cf_p_ff gt low) * (cf_p_ff lt high)
let ok = ok * (cs_n_ff gt low) * (cs_n_ff lt high) * (cf_n_ff gt low) * (cf_n_ff lt high)
echo levels_ok = $&ok
if ok = 0
  echo error: a capacitance is more than 7% from four units
  quit 1
end

let error_p = 100*abs(ratio_p - 1)
let error_n = 100*abs(ratio_n - 1)
let ratio_error_pct = error_p*(error_p ge error_n) + error_n*(error_n gt error_p)
echo ratio_error_pct = $&ratio_error_pct
.endc
.end
