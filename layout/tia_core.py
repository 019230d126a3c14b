# ---------------------------------------------------------------------------
# tia_core.py    drawn OTA core with its CMFB, klayout.db
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (BAND_GAP, GAP, Band, Canvas, alternate, mim, render, res, res_implants,  # noqa: E402
                  riser, row_width, stack, stub, tap, via_pad)

# ---------------------------------------------------------------------------
# Device sizes (um): finger width, length and fingers
# ---------------------------------------------------------------------------

FET = {
    # name       model             wf     l      nf
    "invp":    ("pfet_01v8",       1.0,  0.15,   1),
    "invn":    ("nfet_01v8",       0.5,  0.15,   1),
    "clpp":    ("pfet_01v8",       1.0,  0.15,   1),
    "clpn":    ("nfet_01v8",       1.0,  0.15,   1),
    "bp":      ("pfet_01v8",       5.0,  0.5,    4),
    "bpn":     ("pfet_01v8",       5.0,  0.5,    4),
    "bn":      ("nfet_01v8",       5.0,  0.5,    2),
    "tail1":   ("pfet_01v8",       5.0,  0.5,   96),
    "tail2":   ("nfet_01v8",       5.0,  0.5,   12),
    "tail3":   ("nfet_01v8",       5.0,  0.5,   90),
    "tailf":   ("pfet_01v8",       5.0,  0.5,    8),
    "in1":     ("pfet_01v8_lvt",  20.0,  0.7,   32),
    "ld1":     ("nfet_01v8",       5.0,  0.7,   16),
    "lc1":     ("nfet_01v8",       5.0,  0.7,   14),
    "in2":     ("nfet_01v8_lvt",   6.0,  0.15,   2),
    "ld2":     ("pfet_01v8",       2.0,  0.3,    8),
    "lc2":     ("pfet_01v8",       2.0,  0.3,    2),
    "cm2":     ("nfet_01v8",       5.0,  1.0,    2),
    "f1":      ("pfet_01v8_lvt",  10.0,  0.5,    2),
    "mfd":     ("nfet_01v8_lvt",   2.0,  0.3,    2),
    "mf":      ("nfet_01v8_lvt",   2.0,  0.3,    2),
    "out3":    ("pfet_01v8",       2.0,  0.3,   44),
    "gmf":     ("nfet_01v8_lvt",  10.0,  0.3,    6),
    "pd":      ("pfet_01v8_lvt",   1.0,  1.0,    1),
    "c_invp":  ("pfet_01v8",       1.0,  0.15,   1),
    "c_invn":  ("nfet_01v8",       0.5,  0.15,   1),
    "c_clpp":  ("pfet_01v8",       1.0,  0.15,   1),
    "c_clpn":  ("nfet_01v8",       1.0,  0.15,   1),
    "c_bp":    ("pfet_01v8",       5.0,  0.5,    2),
    "c_tail":  ("pfet_01v8",       5.0,  0.5,    4),
    "c_in":    ("pfet_01v8_lvt",  10.0,  1.0,    4),
    "c_ld":    ("nfet_01v8",       4.0,  2.0,    1),
    "c_cc":    ("pfet_01v8",       5.0,  8.0,   40),
}

RES = {
    # name       w      l
    "rd1":     (1.41,   5.0),
    "rc1":     (1.41,   5.9),
    "rz1":     (5.73,   2.6),
    "rs":      (0.69, 210.0),
    "rz":      (1.41,  20.0),
}

MIM = {
    # name       w      l
    "cm":      (32.0,  32.0),
    "cs":      (10.0,  10.0),
}

SENSE_SEGMENTS = 10     # straight pieces of each sense resistor
CAP_ROWS       = 4      # finger rows of the CMFB MOS capacitor

# ---------------------------------------------------------------------------
# Placement (um): met3 riser columns, off the pair's axis
# ---------------------------------------------------------------------------

RISER = {
    "x2":     9.0,      # x2a and x2b, P3 to N2
    "x1":    13.0,      # x1a and x1b, P2 through N1 to N2
    "vss":   20.0,      # R tap to N2
    "zero":  22.0,      # Miller zero resistors
    "vdd":   24.5,      # P1 to P3
    "tap":   30.0,      # N1 tap to R tap
}
CMFB_LEFT = -46.0       # left edge of the error amplifier column
CMFB_VDD  = -17.3       # VDD riser to the CMFB rows, between the OTA's riser at -18.8 and the top's output drop at -15.3

SWAP = {"x1a": "x1b", "x2a": "x2b", "OUTN": "OUTP", "sd1a": "sd1b", "sc1a": "sc1b", "fa": "fb"}
MIM_SPACE = 2.00        # capm to the outer riser, above the 1.34 um rule for other met3


def width(name, nf=None):
    return row_width(FET, name, nf)


def span(*xs):
    """Rail ends over a set of columns."""
    return min(xs) - 0.5, max(xs) + 0.5


# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------

def ota(c, ytop):
    """Draws the OTA below ytop, centred on x = 0. Returns its port anchors
    and the rails that the CMFB joins."""
    ports = {}

    # P1: tails of the input pairs, bias mirror and enable clamp
    p1 = Band(c, ytop, ["tail1", "tailf", "bp", "bpn", "clpp", "invp"], ["IB", "VDD"],
              ["tail1", "tailf", "nbias", "enb", "EN"], taps=("top",), nwell=True)
    nf = FET["tail1"][3]
    xt = -width("tail1") / 2
    p1.row(xt, "tail1", alternate(nf, "VDD", "tail1"), ["IB"] * nf)
    nf = FET["tailf"][3]
    p1.row(-xt + GAP, "tailf", alternate(nf, "VDD", "tailf"), ["IB"] * nf)
    xtf = -xt + GAP + width("tailf")
    x = xt - GAP - width("bpn")
    p1.row(x, "bpn", alternate(FET["bpn"][3], "VDD", "nbias"), ["IB"] * FET["bpn"][3])
    xbpn = x
    x -= GAP + width("bp")
    p1.row(x, "bp", alternate(FET["bp"][3], "VDD", "IB"), ["IB"] * FET["bp"][3])
    x -= GAP + width("clpp")
    p1.row(x, "clpp", ["VDD", "IB"], ["EN"], {"EN": -1})
    xclpp = x
    x -= GAP + width("invp")
    p1.row(x, "invp", ["VDD", "enb"], ["EN"], {"EN": -1})
    xinvp = x
    left, right = x - 1.0, xtf + 1.0
    p1.taps("top", left, right)
    p1.rail("IB", xclpp - 0.5, xtf + 0.5)
    p1.rail("tail1", xt - 0.5, -xt + 0.5)

    # P2: input pair in ABBA units of two fingers with a dummy at each end,
    # and the feedforward pair beside it
    p2 = Band(c, p1.next, ["in1", "f1"], [("tail1", "tailf"), "INP", "VDD"], [("x1a", "fa", "fb"), "x1b", "INN"],
              taps=("top",), nwell=True)
    units = FET["in1"][3] // 2
    strips, gates = ["tail1", "tail1"], ["tail1"]
    for k in range(2 * units):
        a = k % 4 in (0, 3)
        strips += ["x1a" if a else "x1b", "tail1"]
        gates += ["INP", "INP"] if a else ["INN", "INN"]
    strips.append("tail1")
    gates.append("tail1")
    xp = -width("in1", len(gates)) / 2
    p2.row(xp, "in1", strips, gates, {"INN": -1})
    nf = FET["f1"][3]
    xf = xp - GAP - width("f1")
    p2.row(xf, "f1", alternate(nf, "tailf", "fa"), ["INP"] * nf)
    p2.row(-xf - width("f1"), "f1", alternate(nf, "tailf", "fb"), ["INN"] * nf, {"INN": -1})
    for net in ("tail1", "x1a"):
        p2.rail(net, xp - 0.25, -xp + 0.25)
    for net in ("INP", "INN", "x1b"):
        p2.rail(net, xf - 0.5, -xf + 0.5)
    for side, net in ((-1, "fa"), (1, "fb")):
        p2.rail(net, side * (-xf + 0.5), side * (-xp + 0.75))
        p2.rail("tailf", side * (-xf + 0.5), side * (-xp + 0.75))
    p2.taps("top", xf - 1.0, -xf + 1.0)
    ports["INP"] = ("met2", xf, p2.y("INP"))
    ports["INN"] = ("met2", xf, p2.y("INN"))
    for k in range(6):
        riser(c, (xp + 1.0) * (1 - k / 2.5), [p1.y("tail1"), p2.y("tail1")])  # spread over the pair
    x_ff = -xf - width("f1") / 2
    for side in (-1, 1):
        riser(c, side * x_ff, [p1.y("tailf"), p2.y("tailf")])

    # bias and enable risers run down just inside the Miller capacitors
    x_nbias, x_enb, x_en = xf - 1.5, xf - 2.5, xf - 3.5
    p1.rail("tailf", -x_ff - 0.5, xtf + 0.5)
    p1.rail("nbias", *span(xbpn, xbpn + width("bpn"), x_nbias))
    p1.rail("enb", *span(xinvp, xinvp + width("invp"), x_enb))
    p1.rail("EN", *span(xinvp, xclpp + width("clpp") + 0.4, x_en))
    ports["VDD"] = ("met2", left + 0.5, p1.y("VDD"))
    ports["IB_OTA"] = ("met2", xtf, p1.y("IB"))
    ports["EN"] = ("met2", xinvp, p1.y("EN"))

    # P3: second-stage loads and output stage
    p3 = Band(c, p2.next, ["out3", "ld2", "lc2", "pd"], ["VDD"],
              [("OUTN", "OUTP"), ("x2a", "tail3"), ("x2b", "CMC")], taps=("top",), nwell=True)
    x = -GAP / 2 - width("lc2")
    p3.twin(x, "lc2", alternate(FET["lc2"][3], "VDD", "x2a"), ["x2b"] * FET["lc2"][3], {"x2b": -1})
    x -= GAP + width("ld2")
    p3.twin(x, "ld2", alternate(FET["ld2"][3], "VDD", "x2a"), ["x2a"] * FET["ld2"][3], {"x2a": -1})
    x -= GAP + width("out3")
    p3.twin(x, "out3", alternate(FET["out3"][3], "VDD", "OUTN"), ["x2a"] * FET["out3"][3], {"x2a": -1})
    xout = x

    # output pull-downs beyond the output rows; their tail3 and CMC rails
    # share the x2 tracks outside the x2 rails and rise to N2 just outside
    x -= 2 * GAP + width("pd")
    p3.twin(x, "pd", ["tail3", "OUTN"], ["CMC"], {"CMC": -1})
    xpd = x
    p3.taps("top", xpd - 1.0, -xpd + 1.0)
    p3.rail("x2a", xout - 0.5, GAP / 2 + width("lc2") + 0.5)
    p3.rail("x2b", -GAP / 2 - width("lc2") - 0.5, -xout + 0.5)
    pull = {"CMC": (xout - 0.25, -xout + 1.25), "tail3": (xout - 1.25, -xout + 0.25)}
    for net, (x_left, x_right) in pull.items():
        p3.rail(net, xpd - 0.5, x_left + 0.2)
        p3.rail(net, x_right - 0.2, -xpd + 0.5)
    for side in (-1, 1):
        riser(c, side * RISER["vdd"], [p1.y("VDD"), p2.y("VDD"), p3.y("VDD")])
    c.box("nwell", left - 0.5, p3.ybottom + 1.0, right + 0.5, p1.ytop)

    # N1: first-stage diode and cross-coupled loads
    n1 = Band(c, p3.next - 1.0, ["ld1", "lc1"], ["x1a", "x1b"], [("sc1a", "sc1b"), ("sd1a", "sd1b")],
              taps=("top",))
    x = -GAP / 2 - width("lc1")
    n1.twin(x, "lc1", alternate(FET["lc1"][3], "sc1a", "x1a"), ["x1b"] * FET["lc1"][3])
    xlc = x
    x -= GAP + width("ld1")
    n1.twin(x, "ld1", alternate(FET["ld1"][3], "sd1a", "x1a"), ["x1a"] * FET["ld1"][3])
    xn1 = x
    n1_tap = n1.taps("top", xn1 - 0.5, -xn1 + 0.5)

    # R: degeneration resistors with a dummy at each end, Miller zero resistors apart
    pitch = RES["rd1"][0] + 1.2
    order = ["dummy", "rd1a", "rc1a", "rc1b", "rd1b", "dummy"]
    length = {"dummy": max(RES["rd1"][1], RES["rc1"][1])}
    length.update({name + side: RES[name][1] for name in ("rd1", "rc1") for side in "ab"})
    top = n1.ybottom - BAND_GAP - 2.5
    bottom_end = top - max(length.values())
    vss = bottom_end - 2.08 - 1.2
    tap(c, -RISER["tap"] - 1.0, vss, RISER["tap"] + 1.0)
    for k, name in enumerate(order):
        xc = (k - (len(order) - 1) / 2) * pitch
        bottom, head = res(c, xc, top - length[name], RES["rd1"][0], length[name])
        c.box("met1", bottom[0], vss + 0.1, bottom[2], head[3] if name == "dummy" else bottom[3])
        if name != "dummy":
            stub(c, xc, head, n1.y("s" + name[1:]))
    edge = (len(order) - 1) / 2 * pitch + RES["rd1"][0] / 2
    res_implants(c, -edge, bottom_end - 2.08, edge, top + 2.08)
    n1.rail("sc1a", xlc - 0.5, -0.2)
    n1.rail("sc1b", 0.2, -xlc + 0.5)
    n1.rail("sd1a", xn1 - 0.5, -1.5 * pitch + 0.5)
    n1.rail("sd1b", 1.5 * pitch - 0.5, -xn1 + 0.5)
    n1.rail("x1a", xn1 - 0.5, -xn1 + 0.5)
    n1.rail("x1b", xn1 - 0.5, -xn1 + 0.5)
    w, l = RES["rz1"]
    zero = {}
    for side in (-1, 1):
        xc = side * RISER["zero"]
        bottom, head = res(c, xc, top - l, w, l)
        res_implants(c, xc - w / 2, top - l - 2.08, xc + w / 2, top + 2.08)
        stub(c, xc, head, n1.y("x1b" if side < 0 else "x1a"))
        stack(c, "met1", "met4", xc - 0.5, bottom[1] + 0.05, xc + 0.5, bottom[1] + 1.05)
        zero[side] = (xc, bottom[1] + 0.55)
    for side in (-1, 1):
        riser(c, side * RISER["tap"], [n1_tap, vss + 0.205])

    # N2: second-stage pair, CMFB and feedforward mirrors, gmf pair, tails and NMOS bias
    n2 = Band(c, vss - BAND_GAP - 0.5, ["tail3", "gmf", "mf", "mfd", "cm2", "in2", "tail2", "bn", "clpn", "invn"],
              [("x2a", "OUTN", "x2b", "OUTP", "enb"), ("x1a", "EN"), "x1b", ("fa", "fb")],
              ["tail2", "tail3", "nbias", "CMC", "VSS"], taps=("bottom",))
    nf = FET["tail2"][3]
    x2 = -width("tail2") / 2
    n2.row(x2, "tail2", alternate(nf, "VSS", "tail2"), ["nbias"] * nf, {"nbias": -1})
    nf = FET["in2"][3]
    x = x2 - GAP - width("in2")
    n2.twin(x, "in2", alternate(nf, "tail2", "x2a"), ["x1a"] * nf)
    xin2 = x
    x -= GAP + width("cm2")
    n2.twin(x, "cm2", alternate(FET["cm2"][3], "VSS", "x2a"), ["CMC"] * FET["cm2"][3], {"CMC": -1})
    nf = FET["mf"][3]
    x -= GAP + width("mf")
    n2.twin(x, "mf", alternate(nf, "VSS", "x2a"), ["fa"] * nf)
    xmf = x
    nf = FET["mfd"][3]
    x -= GAP + width("mfd")
    n2.twin(x, "mfd", alternate(nf, "VSS", "fa"), ["fa"] * nf)
    x -= GAP + width("gmf")
    n2.twin(x, "gmf", alternate(FET["gmf"][3], "tail3", "OUTN"), ["x1b"] * FET["gmf"][3])
    xgmf = x
    half = FET["tail3"][3] // 2
    x -= GAP + width("tail3", half)
    n2.twin(x, "tail3", alternate(half, "VSS", "tail3"), ["nbias"] * half, {"nbias": -1}, end=-1)
    xt3 = x
    x -= 0.4 + GAP + width("bn")
    n2.row(x, "bn", alternate(FET["bn"][3], "VSS", "nbias"), ["nbias"] * FET["bn"][3], {"nbias": -1})
    x -= GAP + width("clpn")
    n2.row(x, "clpn", ["VSS", "nbias"], ["enb"])
    x -= GAP + width("invn")
    n2.row(x, "invn", ["VSS", "enb"], ["EN"])
    xl2 = x
    n2.taps("bottom", xl2 - 1.0, -xt3 + 1.5)
    n2.rail("x2a", xmf - 0.25, xin2 + width("in2") + 0.5)
    n2.rail("x2b", -xin2 - width("in2") - 0.5, -xmf + 0.25)
    n2.rail("OUTN", xgmf - 0.5, xgmf + width("gmf") + 0.25)
    n2.rail("OUTP", -xgmf - width("gmf") - 0.25, -xgmf + 0.5)
    n2.rail("fa", -x_ff - 0.5, xmf + width("mf") + 0.3)
    n2.rail("fb", -xmf - width("mf") - 0.3, x_ff + 0.5)
    n2.rail("enb", *span(xl2, x_enb))
    n2.rail("EN", *span(xl2, x_en))
    n2.rail("x1a", -RISER["x1"] - 0.5, -xgmf + 0.5)
    n2.rail("x1b", xgmf - 0.5, RISER["x1"] + 0.5)
    n2.rail("tail2", xin2 - 0.5, -xin2 + 0.5)
    n2.rail("tail3", xt3 - 0.5, -xt3 + 0.5)
    n2.rail("nbias", xl2 - 0.5, -xt3 + 1.0)
    n2.rail("CMC", x_en, -xt3 + 1.0)
    ports["VSS"] = ("met2", xl2, n2.y("VSS"))

    # risers between the bands
    riser(c, x_nbias, [p1.y("nbias"), n2.y("nbias")])
    riser(c, x_enb, [p1.y("enb"), n2.y("enb")])
    riser(c, x_en, [p1.y("EN"), n2.y("EN")])
    for side in (-1, 1):
        a = "a" if side < 0 else "b"
        riser(c, side * RISER["x1"], [p2.y("x1" + a), n1.y("x1" + a), n2.y("x1" + a)])
        riser(c, side * RISER["x2"], [p3.y("x2" + a), n2.y("x2" + a)])
        riser(c, (xgmf + width("gmf") / 2) * -side, [p3.y("OUTN"), n2.y("OUTN" if side < 0 else "OUTP")])
        riser(c, side * x_ff, [p2.y("f" + a), n2.y("f" + a)])
        riser(c, side * RISER["vss"], [vss + 0.205, n2.y("VSS")])
    for net, xs in pull.items():
        for x in xs:
            riser(c, x, [p3.y(net), n2.y(net)])

    # Miller capacitors beside the second stage: top plate behind the zero
    # resistor, bottom plate on the output
    w, l = MIM["cm"]
    ymid = (p3.ytop + n2.ytop) / 2
    for side in (-1, 1):
        out = "OUTN" if side < 0 else "OUTP"
        inner = side * (-x_en + MIM_SPACE)
        x0 = inner - w if side < 0 else inner
        bottom, plate = mim(c, x0, ymid - l / 2, w, l)
        tab = bottom[2] if side < 0 else bottom[0]
        c.box("met3", tab, p3.y(out) - 0.4, tab - side * 1.0, p3.y(out) + 0.4)
        via_pad(c, tab - side * 0.5, p3.y(out), "met2", "met3", 0.6)
        xz, yz = zero[side]
        xin = (plate[2] if side < 0 else plate[0]) + side * 2.0
        yin = min(max(yz, plate[1] + 1.0), plate[3] - 1.0)
        c.box("met4", xz, yz - 0.4, xin, yz + 0.4)
        if yin != yz:
            c.box("met4", xin - 0.4, yz, xin + 0.4, yin)
        p3.rail(out, tab - side * 0.2, -side * (xout + width("out3") + 0.5))
        ports[out] = ("met2", side * (-xout), p3.y(out))
    hooks = {"next": n2.next, "x_en": x_en, "VDD": p3.y("VDD"), "EN": n2.y("EN"),
             "CMC": n2.y("CMC"), "VSS": n2.y("VSS")}
    return ports, hooks


# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------

def cmfb(c, hooks):
    """Draws the CMFB below the OTA; returns its port anchors."""
    ports = {}
    ytop = hooks["next"]
    x_col = CMFB_LEFT

    # C1: NMOS mirror load of the error amplifier and the enable clamp
    c1 = Band(c, ytop, ["c_ld", "c_invn", "c_clpn"], ["VSS"], ["CMC", "ref", "c_enb", "EN"], taps=("top",))
    x = x_col
    c1.row(x, "c_invn", ["VSS", "c_enb"], ["EN"], {"EN": -1})
    x += width("c_invn") + GAP
    c1.row(x, "c_clpn", ["VSS", "CMC"], ["c_enb"], {"c_enb": -1})
    x += width("c_clpn") + GAP
    c1.row(x, "c_ld", ["VSS", "ref"], ["ref"], {"ref": -1})
    x += width("c_ld") + GAP
    c1.row(x, "c_ld", ["VSS", "CMC"], ["ref"], {"ref": -1})

    # C2: error amplifier pair, its tail and bias, the enable clamp
    c2 = Band(c, c1.next, ["c_in", "c_tail", "c_bp", "c_invp", "c_clpp"],
              ["CMC", "ref", "c_enb", "EN", "VCM"], ["ctail", "IB_CMFB", "sense", "VDD"],
              taps=("bottom",), nwell=True)
    x = x_col
    c2.row(x, "c_invp", ["VDD", "c_enb"], ["EN"])
    x += width("c_invp") + GAP
    c2.row(x, "c_clpp", ["VDD", "IB_CMFB"], ["EN"])
    x += width("c_clpp") + GAP
    nf = FET["c_bp"][3]
    c2.row(x, "c_bp", alternate(nf, "VDD", "IB_CMFB"), ["IB_CMFB"] * nf, {"IB_CMFB": -1})
    x += width("c_bp") + GAP
    nf = FET["c_tail"][3]
    c2.row(x, "c_tail", alternate(nf, "VDD", "ctail"), ["IB_CMFB"] * nf, {"IB_CMFB": -1})
    x += width("c_tail") + 0.4 + GAP
    # single-finger ABBA: the sense side at both ends of each group, VCM in the middle
    nf = 2 * FET["c_in"][3]
    strips = ["ctail" if i % 2 else ("CMC" if i // 2 % 2 == 0 else "ref") for i in range(nf + 1)]
    gates = ["sense" if j % 4 in (0, 3) else "VCM" for j in range(nf)]
    c2.row(x, "c_in", strips, gates, {"sense": -1})
    x_c2 = x + width("c_in", nf)
    right = x_c2 + 5.0
    for net in ("CMC", "ref", "c_enb", "EN"):
        c1.rail(net, x_col - 0.5, right)
        c2.rail(net, x_col - 0.5, right)
    c1.taps("top", x_col - 4.0, right)
    c2.rail("VCM", x_col - 0.5, x_c2 + 0.5)
    c2.rail("ctail", x_col + 3.0, x_c2 + 0.5)
    c2.rail("IB_CMFB", x_col - 0.5, x_c2 - width("c_in", nf) - 0.5)
    c2.rail("sense", x_col - 6.0, x_c2 + 0.5)
    c2.taps("bottom", x_col - 1.0, right + 1.0)
    riser(c, x_c2 + 1.0, [hooks["CMC"], c1.y("CMC"), c2.y("CMC")])
    for k, net in enumerate(("ref", "c_enb")):
        riser(c, x_c2 + 2.0 + k, [c1.y(net), c2.y(net)])
    riser(c, hooks["x_en"], [hooks["EN"], c1.y("EN"), c2.y("EN")])
    riser(c, x_col + 1.0, [hooks["VSS"], c1.y("VSS")])
    ports["VCM"] = ("met2", x_col, c2.y("VCM"))
    ports["IB_CMFB"] = ("met2", x_col, c2.y("IB_CMFB"))

    # C3: loop compensation MOS capacitor, its fingers over several rows
    nf = FET["c_cc"][3] // CAP_ROWS
    x0 = right + 3.0
    x1 = x0 + width("c_cc", nf)
    vdd, zc = [c2.y("VDD")], []
    y = ytop
    for _ in range(CAP_ROWS):
        row = Band(c, y, ["c_cc"], ["zc"], ["VDD"], taps=("bottom",), nwell=True)
        row.row(x0, "c_cc", ["VDD"] * (nf + 1), ["zc"] * nf)
        row.taps("bottom", x0 - 1.0, x1 + 1.0)
        row.rail("VDD", right + 0.5, x1 + 1.0)
        row.rail("zc", x0 - 0.5, x1 + 3.5)
        vdd.append(row.y("VDD"))
        zc.append(row.y("zc"))
        y = row.next
    c2.rail("VDD", x_col - 1.0, CMFB_VDD + 0.5)
    riser(c, CMFB_VDD, [hooks["VDD"]] + vdd)
    riser(c, x1 + 2.5, zc)
    c.box("nwell", x_col - 1.5, c2.ybottom + 0.2, x1 + 1.7, c2.y1 + 1.0)
    c.box("nwell", x0 - 1.7, y + BAND_GAP + 0.2, x1 + 1.7, ytop)

    # loop zero resistor, CMC at its top and zc at its bottom
    w, l = RES["rz"]
    xr = x1 + 6.0
    yr = zc[-1] - 1.0
    bottom, head = res(c, xr, yr, w, l)
    res_implants(c, xr - w / 2, yr - 2.08, xr + w / 2, yr + l + 2.08)
    c.box("met2", x_c2 + 0.5, hooks["CMC"] - 0.2, xr + 0.4, hooks["CMC"] + 0.2)
    stub(c, xr, head, hooks["CMC"])
    c.box("met2", x1 + 2.0, zc[-1] - 0.2, xr + 0.4, zc[-1] + 0.2)
    stub(c, xr, bottom, zc[-1], top=False)

    # sense resistors: interleaved straight pieces in series, a dummy at each end
    w, length = RES["rs"]
    pieces = 2 * SENSE_SEGMENTS + 2
    pitch = w + 0.51
    xs = [x_col - 8.0 - (pieces - 1 - k) * pitch for k in range(pieces)]
    piece = length / SENSE_SEGMENTS
    yb1 = ytop - 4.6
    yb0 = yb1 - piece
    heads = [res(c, x, yb0, w, piece) for x in xs]
    res_implants(c, xs[0] - w / 2, yb0 - 2.08, xs[-1] + w / 2, yb1 + 2.08)
    track = {"sense": yb0 - 3.3, "SNSP": yb0 - 4.1, "SNSN": yb0 - 4.9}
    yvss = yb0 - 6.1
    tap(c, xs[0] - 1.0, yvss, x_col - 2.5)
    riser(c, x_col - 3.0, [yvss + 0.205, c1.y("VSS")])
    for k in (0, pieces - 1):
        c.box("met1", xs[k] - 0.2, yvss + 0.1, xs[k] + 0.2, heads[k][1][3])
    # Links of the SNSP chain run high in the heads and those of the SNSN chain
    # low, so each passes over the other chain's heads without a via.
    for chain, first in (("SNSP", 1), ("SNSN", 2)):
        ks = list(range(first, pieces - 1, 2))
        for i in range(len(ks) - 1):
            end = 1 - i % 2
            yl = heads[ks[i]][end][1] + (1.45 if first == 1 else 0.55)
            c.box("met2", xs[ks[i]] - 0.2, yl - 0.2, xs[ks[i + 1]] + 0.2, yl + 0.2)
            for k in ks[i:i + 2]:
                c.box("via1", xs[k] - 0.075, yl - 0.075, xs[k] + 0.075, yl + 0.075)
        # chain ends
        for k, net in ((ks[0], chain), (ks[-1], "sense")):
            head = heads[k][0]
            y = track[net]
            c.box("met1", xs[k] - 0.2, y - 0.2, xs[k] + 0.2, head[3])
            c.box("via1", xs[k] - 0.075, y - 0.075, xs[k] + 0.075, y + 0.075)
    w, l = MIM["cs"]
    x_left = xs[0] - 1.0
    for net in ("SNSP", "SNSN"):
        c.box("met2", x_left, track[net] - 0.2, xs[0] + 2 * w + 6.0, track[net] + 0.2)
        ports[net] = ("met2", x_left + 0.5, track[net])
    c.box("met2", x_left, track["sense"] - 0.2, x_col - 4.5, track["sense"] + 0.2)
    riser(c, x_col - 5.0, [track["sense"], c2.y("sense")])

    # sense capacitors below the resistors, top plate on sense
    for k, net in enumerate(("SNSP", "SNSN")):
        x0 = xs[0] + k * (w + 4.0)
        bottom, plate = mim(c, x0, track["SNSN"] - 3.0 - l, w, l)
        xm = (x0 + x0 + w) / 2
        c.box("met3", x0 + 1.0 - 0.2, bottom[3] - 1.0, x0 + 1.0 + 0.4, track[net] + 0.4)
        via_pad(c, x0 + 1.2, track[net], "met2", "met3", 0.6)
        via_pad(c, xm + 2.0, track["sense"], "met2", "met4", 0.6)
        c.box("met4", xm + 1.7, plate[3] - 1.0, xm + 2.3, track["sense"])
    return ports


# ---------------------------------------------------------------------------
# Top cell and picture
# ---------------------------------------------------------------------------

def main(out):
    c = Canvas("tia_core", FET, SWAP)
    ports, hooks = ota(c, 0.0)
    ports.update(cmfb(c, hooks))
    for name, (metal, x, y) in ports.items():
        c.label(metal, name, x, y)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    c.layout.write(out)
    box = c.cell.dbbox()
    print(f"tia_core: {box.width():.1f} x {box.height():.1f} um, {len(ports)} ports, {out}")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    render(out, os.path.join(root, "doc", "layout.png"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds")
