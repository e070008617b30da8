N8, N8L, P8, P8L = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
CELLS = {}

CELLS["ota_core"] = (
    [("io", "vdd"), ("io", "vss"), ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
     ("in", "vbp"), ("in", "vbnc"), ("in", "vctrl"), ("in", "gn_p"), ("in", "gn_n"), ("in", "gp_p"), ("in", "gp_n"),
     ("io", "sn_p"), ("io", "sn_n"), ("io", "sp_p"), ("io", "sp_n")],
    [p("M1", P8, "tail", "vbp", "vdd", "vdd", 140, 0.6, 40, "tail 200 uA, 40 bias fingers"),
     p("M2", P8L, "sn_n", "inp", "tail", "tail", 120, 0.35, 24, "gm 1.3 mS at 100 uA, well on tail"),
     p("M3", P8L, "sn_p", "inn", "tail", "tail", 120, 0.35, 24, "gm 1.3 mS at 100 uA, well on tail"),
     n("M4", N8, "sn_p", "vbnc", "vss", "vss", 40, 1.2, 20, "sink 200 uA, L 1.2 lowers gm and flicker"),
     n("M5", N8, "sn_n", "vbnc", "vss", "vss", 40, 1.2, 20, "sink 200 uA, L 1.2 lowers gm and flicker"),
     n("M6", N8L, "outp", "gn_p", "sn_p", "vss", 24, 0.25, 6, "vdsat 0.09 V for the low swing end"),
     n("M7", N8L, "outn", "gn_n", "sn_n", "vss", 24, 0.25, 6, "vdsat 0.09 V for the low swing end"),
     p("M8", P8L, "outp", "gp_p", "sp_p", "vdd", 80, 0.35, 16, "vdsat 0.12 V for the high swing end"),
     p("M9", P8L, "outn", "gp_n", "sp_n", "vdd", 80, 0.35, 16, "vdsat 0.12 V for the high swing end"),
     p("M10", P8, "sp_p", "vbp", "vdd", "vdd", 24.5, 0.6, 7, "fixed share, 7 bias fingers"),
     p("M11", P8, "sp_n", "vbp", "vdd", "vdd", 24.5, 0.6, 7, "fixed share, 7 bias fingers"),
     p("M12", P8, "sp_p", "vctrl", "vdd", "vdd", 35, 0.6, 10, "cmfb share, 10 fingers"),
     p("M13", P8, "sp_n", "vctrl", "vdd", "vdd", 35, 0.6, 10, "cmfb share, 10 fingers")])

CELLS["booster_n"] = (
    [("io", "vdd"), ("io", "vss"), ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
     ("in", "vref"), ("in", "vbp"), ("in", "vbn"), ("in", "vcp"), ("in", "vcn")],
    [p("M1", P8, "tail", "vbp", "vdd", "vdd", 7, 0.6, 2, "tail 10 uA"),
     p("M2", P8L, "fn", "inp", "tail", "tail", 10, 0.35, 2, "5 uA, near weak inversion for gm"),
     p("M3", P8L, "fp", "inn", "tail", "tail", 10, 0.35, 2, "5 uA, near weak inversion for gm"),
     n("M4", N8, "fp", "vbn", "vss", "vss", 4, 0.6, 2, "sink 20 uA"),
     n("M5", N8, "fn", "vbn", "vss", "vss", 4, 0.6, 2, "sink 20 uA"),
     n("M6", N8L, "outp", "vcn", "fp", "vss", 1, 0.25, 1, "density of the bias cascode"),
     n("M7", N8L, "outn", "vcn", "fn", "vss", 1, 0.25, 1, "density of the bias cascode"),
     p("M8", P8L, "outp", "vcp", "ap", "vdd", 6.6, 0.35, 1, "density of the bias cascode"),
     p("M9", P8L, "outn", "vcp", "an", "vdd", 6.6, 0.35, 1, "density of the bias cascode"),
     p("M10", P8, "ap", "vbp", "vdd", "vdd", 6.3, 0.6, 2, "9 uA, centres the cmfb pairs"),
     p("M11", P8, "an", "vbp", "vdd", "vdd", 6.3, 0.6, 2, "9 uA, centres the cmfb pairs"),
     p("M12", P8, "ct1", "vbp", "vdd", "vdd", 7, 0.6, 2, "cmfb tail 10 uA"),
     p("M13", P8, "ct2", "vbp", "vdd", "vdd", 7, 0.6, 2, "cmfb tail 10 uA"),
     p("M14", P8L, "fn", "inp", "ct1", "ct1", 3, 0.35, 1, "senses inp, gm 50 uS"),
     p("M15", P8L, "vss", "vref", "ct1", "ct1", 3, 0.35, 1, "reference side, current dumped"),
     p("M16", P8L, "fp", "inn", "ct2", "ct2", 3, 0.35, 1, "senses inn, gm 50 uS"),
     p("M17", P8L, "vss", "vref", "ct2", "ct2", 3, 0.35, 1, "reference side, current dumped"),
     mim("C1", "outp", "vss", 2, 2, "cc 11 fF, ugf 400 MHz"),
     mim("C2", "outn", "vss", 2, 2, "cc 11 fF, ugf 400 MHz")])

CELLS["booster_p"] = (
    [("io", "vdd"), ("io", "vss"), ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
     ("in", "vref"), ("in", "vbp"), ("in", "vbn"), ("in", "vcp"), ("in", "vcn")],
    [n("M1", N8, "tail", "vbn", "vss", "vss", 2, 0.6, 1, "tail 10 uA"),
     n("M2", N8L, "fn", "inp", "tail", "vss", 6, 0.25, 1, "5 uA, weak inversion for gm"),
     n("M3", N8L, "fp", "inn", "tail", "vss", 6, 0.25, 1, "5 uA, weak inversion for gm"),
     p("M4", P8, "fp", "vbp", "vdd", "vdd", 14, 0.6, 4, "source 20 uA"),
     p("M5", P8, "fn", "vbp", "vdd", "vdd", 14, 0.6, 4, "source 20 uA"),
     p("M6", P8L, "outp", "vcp", "fp", "vdd", 6.6, 0.35, 1, "density of the bias cascode"),
     p("M7", P8L, "outn", "vcp", "fn", "vdd", 6.6, 0.35, 1, "density of the bias cascode"),
     n("M8", N8L, "outp", "vcn", "ap", "vss", 1, 0.25, 1, "density of the bias cascode"),
     n("M9", N8L, "outn", "vcn", "an", "vss", 1, 0.25, 1, "density of the bias cascode"),
     n("M10", N8, "ap", "vbn", "vss", "vss", 2, 0.6, 1, "sink 10 uA"),
     n("M11", N8, "an", "vbn", "vss", "vss", 2, 0.6, 1, "sink 10 uA"),
     n("M12", N8, "ct1", "vbn", "vss", "vss", 2, 0.6, 1, "cmfb tail 10 uA"),
     n("M13", N8, "ct2", "vbn", "vss", "vss", 2, 0.6, 1, "cmfb tail 10 uA"),
     n("M14", N8L, "fn", "inp", "ct1", "vss", 1.5, 0.25, 1, "senses inp, gm 100 uS"),
     n("M15", N8L, "vdd", "vref", "ct1", "vss", 1.5, 0.25, 1, "reference side, current dumped"),
     n("M16", N8L, "fp", "inn", "ct2", "vss", 1.5, 0.25, 1, "senses inn, gm 100 uS"),
     n("M17", N8L, "vdd", "vref", "ct2", "vss", 1.5, 0.25, 1, "reference side, current dumped"),
     mim("C1", "outp", "vss", 2, 2, "cc 11 fF, ugf 300 MHz"),
     mim("C2", "outn", "vss", 2, 2, "cc 11 fF, ugf 300 MHz")])

CELLS["bias"] = (
    [("io", "vdd"), ("io", "vss"), ("in", "ibias"), ("out", "vbp"), ("out", "vbn"), ("out", "vbnc"), ("out", "vcp"), ("out", "vcn"),
     ("out", "vrefn"), ("out", "vrefp"), ("out", "vicm")],
    [n("M1", N8, "ibias", "ibias", "vss", "vss", 2, 0.6, 1, "takes the 10 uA input"),
     n("M2", N8, "bp0", "ibias", "vss", "vss", 2, 0.6, 1, "10 uA into the pmos diode"),
     p("M3", P8, "bp0", "bp0", "vdd", "vdd", 7, 0.6, 2, "plain pmos diode"),
     p("M4", P8, "vcn", "bp0", "vdd", "vdd", 7, 0.6, 2, "10 uA for the vcn stack"),
     n("M5", N8L, "vcn", "vcn", "vrefn", "vss", 1, 0.25, 1, "replica of every nmos cascode"),
     n("M16", N8, "vrefn", "ibias", "vss", "vss", 4, 0.6, 2, "20 uA, takes the follower and M5"),
     n("M17", N8, "vdd", "dn", "vrefn", "vss", 2, 1.2, 1, "follower at core sink density, 10 uA"),
     n("M18", N8, "dn", "dn", "vss", "vss", 1, 4.2, 1, "core sink W/L over 7: vrefn 1.4 sink vdsat"),
     p("M19", P8, "dn", "bp0", "vdd", "vdd", 7, 0.6, 2, "10 uA into the diode"),
     p("M20", P8, "vrefp", "bp0", "vdd", "vdd", 14, 0.6, 4, "20 uA, feeds the follower and M6"),
     p("M21", P8, "vss", "dp", "vrefp", "vrefp", 7, 0.6, 2, "follower at unit density, well on source"),
     p("M22", P8, "dp", "dp", "vdd", "vdd", 0.9, 0.6, 1, "unit W/L over 7.8: vrefp 1.6 unit vdsat down"),
     n("M23", N8, "dp", "ibias", "vss", "vss", 2, 0.6, 1, "10 uA out of the diode"),
     p("M6", P8L, "vcp", "vcp", "vrefp", "vdd", 6.6, 0.35, 1, "replica of every pmos cascode"),
     n("M7", N8, "vcp", "ibias", "vss", "vss", 2, 0.6, 1, "10 uA for the vcp stack"),
     p("M8", P8, "vbn", "bp0", "vdd", "vdd", 7, 0.6, 2, "10 uA into the vbn mirror"),
     n("M9", N8L, "vbn", "vcn", "xn", "vss", 1, 0.25, 1, "holds M10 at the sink vds"),
     n("M10", N8, "xn", "vbn", "vss", "vss", 2, 0.6, 1, "unit finger of every sink"),
     n("M11", N8, "vbp", "vbn", "vss", "vss", 2, 0.6, 1, "10 uA out of the vbp mirror"),
     p("M12", P8L, "vbp", "vcp", "xp", "vdd", 6.6, 0.35, 1, "holds M13 at the source vds"),
     p("M13", P8, "xp", "vbp", "vdd", "vdd", 7, 0.6, 2, "two unit fingers of every source"),
     res("R3", "vdd", "sv", "vss", 0.35, 68, "tail vds 0.75 V at slow corners"),
     p("M14", P8L, "vicm", "vicm", "sv", "sv", 12, 0.35, 2, "pair density, well on source"),
     n("M15", N8, "vicm", "vbn", "vss", "vss", 2, 0.6, 1, "10 uA replica current"),
     p("M24", P8, "vbnc", "bp0", "vdd", "vdd", 14, 0.6, 4, "20 uA into the core sink leg"),
     n("M25", N8L, "vbnc", "vcn", "xnc", "vss", 2, 0.25, 1, "holds M26 at the sink vds"),
     n("M26", N8, "xnc", "vbnc", "vss", "vss", 4, 1.2, 2, "two fingers of the core sinks"),
     mim("C1", "vicm", "vss", 22, 22, "1 pF holds vicm for the top plates")])

def tg(k, a, b, on, onb):
    return [n(f"M{2 * k - 1}", N8L, a, on, b, "vss", 1, 0.15, 1, "lvt, conducts at vcm at slow_cold"),
            p(f"M{2 * k}", P8L, a, onb, b, "vdd", 1, 0.35, 1, "lvt, conducts at vcm at slow_cold")]
devs = [mim("C1", "outp", "vctrl", 5, 5, "54 fF sense, 0.9 pF load"),
        mim("C2", "outn", "vctrl", 5, 5, "54 fF sense, 0.9 pF load"),
        mim("C3", "t1", "b1", 7.07, 7.07, "twice the sense, error a third a period"),
        mim("C4", "t2", "b2", 7.07, 7.07, "twice the sense, error a third a period")]
for k, (a, b, on, onb) in enumerate([("outp", "t1", "p1", "p1b"), ("vctrl", "b1", "p1", "p1b"), ("vcm", "t1", "p2", "p2b"),
                                       ("vref", "b1", "p2", "p2b"), ("outn", "t2", "p1", "p1b"), ("vctrl", "b2", "p1", "p1b"),
                                       ("vcm", "t2", "p2", "p2b"), ("vref", "b2", "p2", "p2b")], start=1):
    devs += tg(k, a, b, on, onb)
CELLS["cmfb"] = (
    [("io", "vdd"), ("io", "vss"), ("in", "outp"), ("in", "outn"), ("in", "vcm"), ("in", "vref"), ("out", "vctrl"),
     ("in", "p1"), ("in", "p1b"), ("in", "p2"), ("in", "p2b")], devs)
