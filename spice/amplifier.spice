* Pulsett gain-boosted amplifier: ota_core, booster_n, booster_p, bias and cmfb

* The booster outputs and the cmfb control are brought out apart from the nets they
* drive, so the loops testbench can break each loop. amplifier joins them.
.subckt amplifier_open vdd vss ibias vcm inp inn outp outn vicm p1 p1b p2 p2b
+ gn_p gn_n gp_p gp_n bn_p bn_n bp_p bp_n vctrl vctrl_f
xcore vdd vss inp inn outp outn vbp vbnc vctrl gn_p gn_n gp_p gp_n sn_p sn_n sp_p sp_n ota_core
xboostn vdd vss sn_p sn_n bn_n bn_p vrefn vbp vbn vcp vcn booster_n
xboostp vdd vss sp_p sp_n bp_n bp_p vrefp vbp vbn vcp vcn booster_p
xbias vdd vss ibias vbp vbn vbnc vcp vcn vrefn vrefp vicm bias
xcmfb vdd vss outp outn vcm vbp vctrl_f p1 p1b p2 p2b cmfb

* wire loads between leaves
cwsnp sn_p vss 3f
cwsnn sn_n vss 3f
cwspp sp_p vss 3f
cwspn sp_n vss 3f
cwgnp gn_p vss 3f
cwgnn gn_n vss 3f
cwgpp gp_p vss 3f
cwgpn gp_n vss 3f
cwoutp outp vss 5f
cwoutn outn vss 5f
cwctrl vctrl vss 3f
cwvbp vbp vss 5f
cwvbn vbn vss 5f
cwvbnc vbnc vss 5f
cwvcp vcp vss 3f
cwvcn vcn vss 3f
cwrefn vrefn vss 3f
cwrefp vrefp vss 3f
.ends amplifier_open

.subckt amplifier vdd vss ibias vcm inp inn outp outn vicm p1 p1b p2 p2b
xopen vdd vss ibias vcm inp inn outp outn vicm p1 p1b p2 p2b
+ gn_p gn_n gp_p gp_n gn_p gn_n gp_p gp_n vctrl vctrl amplifier_open
.ends amplifier
