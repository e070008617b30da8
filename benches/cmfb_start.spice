* The switched-capacitor cmfb starts from the charge that it settles at. In the operating point
* its control node is held where vctrl - vbp equals the output common mode less vcm, and its
* refresh capacitors between vcm and vbp, each through 1 kohm that opens from the first time
* step on, so the loop is left to itself for the whole transient.
* Holding the control node at vbp itself put the output common mode 0.72 V high at typical
* and 0.57 V low at slow_cold, because its gain to the outputs is near 60 dB. Holding it
* through 1 MH stopped a stage transient at typical with a time step too small on the node.
* The operating point has a second solution with the output common mode 186 mV high (band
* bench at slow_cold), so the outputs start their search at half the supply.
bcmfbset cmfbset 0 v=v(xdut.xstage.xmdac.xamp.xopen.vbp)+(v(outp)+v(outn))/2-v(vcm)
bcmfbctrl xdut.xstage.xmdac.xamp.vctrl cmfbset
+ i=time>0 ? 0 : 1e-3*(v(xdut.xstage.xmdac.xamp.vctrl)-v(cmfbset))
bcmfbt1 xdut.xstage.xmdac.xamp.xopen.xcmfb.t1 vcm
+ i=time>0 ? 0 : 1e-3*(v(xdut.xstage.xmdac.xamp.xopen.xcmfb.t1)-v(vcm))
bcmfbb1 xdut.xstage.xmdac.xamp.xopen.xcmfb.b1 xdut.xstage.xmdac.xamp.xopen.vbp
+ i=time>0 ? 0 : 1e-3*(v(xdut.xstage.xmdac.xamp.xopen.xcmfb.b1)-v(xdut.xstage.xmdac.xamp.xopen.vbp))
bcmfbt2 xdut.xstage.xmdac.xamp.xopen.xcmfb.t2 vcm
+ i=time>0 ? 0 : 1e-3*(v(xdut.xstage.xmdac.xamp.xopen.xcmfb.t2)-v(vcm))
bcmfbb2 xdut.xstage.xmdac.xamp.xopen.xcmfb.b2 xdut.xstage.xmdac.xamp.xopen.vbp
+ i=time>0 ? 0 : 1e-3*(v(xdut.xstage.xmdac.xamp.xopen.xcmfb.b2)-v(xdut.xstage.xmdac.xamp.xopen.vbp))
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
