* The switched-capacitor cmfb starts from the charge that it settles at: the operating point
* holds its control node at vbp and its refresh capacitors between vcm and vbp, through 1 MH.
* The inductors are a short in the operating point and pass under a picoampere in a transient
* of a few microseconds, so they leave the loop open from the first step on.
lcmfbctrl xdut.xstage.xmdac.xamp.vctrl xdut.xstage.xmdac.xamp.xopen.vbp 1e6
lcmfbt1 xdut.xstage.xmdac.xamp.xopen.xcmfb.t1 vcm 1e6
lcmfbb1 xdut.xstage.xmdac.xamp.xopen.xcmfb.b1 xdut.xstage.xmdac.xamp.xopen.vbp 1e6
lcmfbt2 xdut.xstage.xmdac.xamp.xopen.xcmfb.t2 vcm 1e6
lcmfbb2 xdut.xstage.xmdac.xamp.xopen.xcmfb.b2 xdut.xstage.xmdac.xamp.xopen.vbp 1e6
