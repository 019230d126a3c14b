# ---------------------------------------------------------------------------
# tia_feedback.py    drawn two-range feedback network, klayout.db
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (SD, TRACK, TRACK_PITCH, TRACK_START, Canvas, alternate, fet, mim, render,  # noqa: E402
                  res, res_implants, row_width, stack, tap_body, via1)

# ---------------------------------------------------------------------------
# Device sizes (um): finger width, length and fingers
# ---------------------------------------------------------------------------

FET = {
    # name       model             wf     l      nf
    "tgn":     ("nfet_01v8_lvt",   4.0,  0.15,   8),
    "tgp":     ("pfet_01v8_lvt",   5.0,  0.35,   4),
    "invp":    ("pfet_01v8",       2.0,  0.15,   1),
    "invn":    ("nfet_01v8",       1.0,  0.15,   1),
}

RES = {
    # name       w      l        pieces of each side
    "rf":      (1.41,   6.04,    12),
    "rh":      (1.41,   4.125,    4),
}

# Magic extracts about 90 aF/um2 of plate overlap beside each MIM device, so
# four 30.75 um units give the 8.0 pF of Cf in the extracted netlist.
CF_UNIT = 30.75         # side of a MIM unit, four units for each Cf

SWAP = {"INN": "INP", "midp": "midn", "OUTP": "OUTN"}

# nets of the bottom and top plates of each side's Cf
PLATES = {"P": ("OUTP", "INN"), "N": ("OUTN", "INP")}

# ---------------------------------------------------------------------------
# Placement (um)
# ---------------------------------------------------------------------------

RES_GAP     = 0.51      # between resistor strips
RES_TOP     = -1.00     # top of every resistor body, its links clear of the first track
RES_CLEAR   = 1.50      # resistor poly to diffusion or nwell
TAP_CLEAR   = 0.79      # resistor poly to the substrate tap row
SWITCH_GAP  = 1.30      # TG NMOS to PMOS diffusion, the output port runs between
WELL_TAP    = 0.60      # diffusion to the well tap column
WELL_MARGIN = 0.50      # nwell beyond the PMOS diffusion
PLATE_GAP   = 1.60      # between MIM units of the two sides
SPINE_GAP   = 2.40      # between the middle columns, where side N's top row comes down
PAD_CLEAR   = 1.60      # capm to the top-plate pads, above the 1.34 um rule for other met3
LINE_CLEAR  = 1.40      # capm to the outer plate lines of the other side
VIA_CLEAR   = 0.30      # capm to the via2 on the outer track
LINE        = 1.00      # plate lines
DROP        = 3.00      # plate lines of a bottom unit, off its centre

# Top tracks listed upwards from the devices, bottom tracks downwards. The
# middle units' bottom plates come down on met2 straight onto the last one.
TOP    = [("midn", "midp"), "INN", "INP", "OUTP", "OUTN"]
BOTTOM = ["RNG", "rngb", "VDD"]


def width(name, nf=None):
    return row_width(FET, name, nf)


def strip_x(x0, name, i):
    return x0 + SD / 2 + i * (FET[name][2] + SD)


def span(*xs):
    """Rail ends over a set of columns."""
    return min(xs) - 0.5, max(xs) + 0.5


def flip(nets):
    return [SWAP.get(n, n) for n in reversed(nets)]


def rail(c, y, net, x1, x2):
    c.box("met2", x1, y[net] - TRACK / 2, x2, y[net] + TRACK / 2)


def group_width(name, strips):
    w = RES[name][0]
    return (strips - 1) * (w + RES_GAP) + w


def tracks():
    """Track centres. The bottom tracks pass under the range-H group below
    the links in its lower heads."""
    y = {}
    for k, entry in enumerate(TOP):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            y[net] = TRACK_START + TRACK / 2 + k * TRACK_PITCH
    lowest_link = RES_TOP - RES["rh"][1] - 2.055 + 0.55
    for k, net in enumerate(BOTTOM):
        y[net] = lowest_link - 0.7 - k * TRACK_PITCH
    tap = RES_TOP - RES["rf"][1] - 2.08 - TAP_CLEAR - 0.41
    y["VSS"] = tap + 0.205
    y["tap"] = tap
    y["port"] = (y["VDD"] - TRACK / 2 + tap + 0.41) / 2
    y["edge"] = tap - 0.2
    return y


# ---------------------------------------------------------------------------
# Switches and range decode
# ---------------------------------------------------------------------------

def well_tap(c, x0, y0, y1, y_rail):
    """Vertical n-tap column with its met1 down to the VDD rail."""
    x1 = x0 + 0.41
    tap_body(c, x0, y0, x1, y1, nwell=True)
    stack(c, "li", "met1", x0, y0, x1, y1)
    c.box("met1", x0, y_rail - 0.2, x1, y0)
    via1(c, (x0 + x1) / 2, y_rail)


def mirrored(c, x0, name, strips, gates, y, sides):
    """Row of side P at x0 and its side N image about x = 0."""
    model, wf, l, _ = FET[name]
    at = y.__getitem__
    fet(c, x0, -wf, model, wf, l, strips, gates, at, sides)
    fet(c, -x0 - width(name), -wf, model, wf, l, flip(strips), flip(gates), at, sides, -1)


def switches(c, y):
    """Draws both transmission gates beside the range-H group, mirrored
    about x = 0, and the RNG inverter right of side P's gate. Returns the
    columns that the rails and ports need."""
    x = {}
    x["rh"] = group_width("rh", 2 * RES["rh"][2] + 2) / 2
    x["tgn"] = x["rh"] + RES_CLEAR
    x["tgp"] = x["tgn"] + width("tgn") + SWITCH_GAP
    x["tap"] = x["tgp"] + width("tgp") + WELL_TAP
    x["invp"] = x["tap"] + 0.41 + WELL_TAP
    x["well"] = x["invp"] + width("invp") + 0.8
    x["invn"] = x["well"] + 0.8

    nf = FET["tgn"][3]
    mirrored(c, x["tgn"], "tgn", alternate(nf, "INN", "midp"), ["RNG"] * nf, y, {"RNG": -1})
    nf = FET["tgp"][3]
    mirrored(c, x["tgp"], "tgp", alternate(nf, "INN", "midp"), ["rngb"] * nf, y, {"rngb": -1})
    at = y.__getitem__
    for name, supply in (("invp", "VDD"), ("invn", "VSS")):
        model, wf, l, _ = FET[name]
        fet(c, x[name], -wf, model, wf, l, [supply, "rngb"], ["RNG"], at, {"RNG": -1})

    # one well for each gate's PMOS, the inverter's shares side P's
    wf = FET["tgp"][1]
    for side in (-1, 1):
        x0 = x["tap"] if side > 0 else -x["tap"] - 0.41
        well_tap(c, x0, -wf, 0.0, y["VDD"])
    c.box("nwell", x["tgp"] - WELL_MARGIN, -wf - 1.0, x["well"], 0.5)
    c.box("nwell", -x["tgp"] + WELL_MARGIN, -wf - 1.0, -x["tap"] - 0.41 - WELL_MARGIN, 0.5)
    x["nwell"] = x["tap"] + 0.41 + WELL_MARGIN

    # rails of the switches
    last_n = x["tgn"] + width("tgn")
    last_p = x["tgp"] + width("tgp")
    inv_gate = x["invn"] + width("invn") + 0.4
    x_mid = x["rh"] - RES["rh"][0] / 2 - RES["rh"][0] - RES_GAP
    rail(c, y, "midp", *span(x_mid, last_p - SD / 2))
    rail(c, y, "midn", *span(-x_mid, -last_p + SD / 2))
    rail(c, y, "RNG", *span(-last_n, inv_gate))
    rail(c, y, "rngb", *span(-last_p, strip_x(x["invn"], "invn", 1)))
    x["port_in"] = (x["rh"] + x["tgn"]) / 2
    x["port_out"] = last_n + SWITCH_GAP / 2
    x["port_supply"] = inv_gate + 1.5
    rail(c, y, "VDD", *span(-x["tap"], x["port_supply"]))
    return x


# ---------------------------------------------------------------------------
# Resistor arrays
# ---------------------------------------------------------------------------

def array(c, name, xs, chains, y):
    """Straight pieces at xs with their bodies ending at RES_TOP, a dummy at
    each end tied to the tap row, and two chains on alternate strips. Each
    chain is (first strip, net at its first piece, net at its last); both
    ends of a chain are at the top."""
    w, l, _ = RES[name]
    y0 = RES_TOP - l
    heads = [res(c, x, y0, w, l) for x in xs]
    res_implants(c, xs[0] - w / 2, y0 - 2.08, xs[-1] + w / 2, RES_TOP + 2.08)
    for k in (0, len(xs) - 1):
        c.box("met1", heads[k][0][0], y["VSS"], heads[k][0][2], heads[k][1][3])

    # The links of the two chains cross each other's heads at two heights,
    # so each passes over the other chain without a via.
    for level, (first, start, finish) in zip((0.55, 1.45), chains):
        ks = list(range(first, len(xs) - 1, 2))
        for i in range(len(ks) - 1):
            yl = heads[ks[i]][i % 2][1] + level
            c.box("met2", xs[ks[i]] - 0.2, yl - 0.2, xs[ks[i + 1]] + 0.2, yl + 0.2)
            for k in ks[i:i + 2]:
                via1(c, xs[k], yl)
        for k, net in ((ks[0], start), (ks[-1], finish)):
            c.box("met1", xs[k] - 0.2, heads[k][1][1], xs[k] + 0.2, y[net] + 0.2)
            via1(c, xs[k], y[net])


def resistors(c, y, x):
    """Range-H group centred between the gates, Rf array left of side N's
    gate, both interleaved. Returns the Rf array's outer poly edge."""
    w, _, pieces = RES["rh"]
    pitch = w + RES_GAP
    count = 2 * pieces + 2
    xs = [(k - (count - 1) / 2) * pitch for k in range(count)]
    array(c, "rh", xs, [(1, "midn", "OUTN"), (2, "OUTP", "midp")], y)

    w, _, pieces = RES["rf"]
    count = 2 * pieces + 2
    right = -x["nwell"] - RES_CLEAR - w / 2
    xs = [right - (count - 1 - k) * pitch for k in range(count)]
    array(c, "rf", xs, [(1, "OUTN", "INP"), (2, "OUTP", "INN")], y)
    return xs[0] - w / 2


def tap_row(c, y, x0, x1, ties):
    """Substrate tap row on VSS, on met1. Only the VSS port and the
    inverter's source take it up to met2, so the other port stubs cross."""
    y0 = y["tap"]
    tap_body(c, x0, y0, x1, y0 + 0.41)
    ym = y["VSS"]
    stack(c, "li", "met1", x0, ym - 0.165, x1, ym + 0.165)
    for x in ties:
        c.box("met2", x - 0.2, ym - 0.165, x + 0.2, ym + 0.165)


# ---------------------------------------------------------------------------
# Feedback capacitors
# ---------------------------------------------------------------------------

def drop(c, y, x_out, x_in, top, out, inp):
    """met3 line of a bottom plate at x_out and met4 line of a top plate at
    x_in, from top down to their rails."""
    c.box("met3", x_out - LINE / 2, y[out] - 0.2, x_out + LINE / 2, top)
    c.cuts("via2", x_out - 0.4, y[out] - 0.1, x_out + 0.4, y[out] + 0.1, 0.2, 0.2)
    c.box("met4", x_in - LINE / 2, y[inp] - 0.2, x_in + LINE / 2, top + 0.5)
    stack(c, "met2", "met4", x_in - 0.4, y[inp] - 0.2, x_in + 0.4, y[inp] + 0.2)


def capacitors(c, y):
    """Draws the eight Cf units in two rows, ABBA over BAAB with side P as A.
    Bottom units drop their own lines, the top row comes down the outer edges
    (side P) and the middle gap (side N). Returns the outer line columns."""
    gaps = [PLATE_GAP, SPINE_GAP, PLATE_GAP]
    x0 = -(4 * CF_UNIT + sum(gaps)) / 2
    cols = [x0 + k * CF_UNIT + sum(gaps[:k]) for k in range(4)]
    pads = max(y[top] for _, top in PLATES.values()) + 0.2 + PAD_CLEAR
    y_low = max(pads, y[TOP[-1]] + 0.1 + VIA_CLEAR)
    rows = {"top": ["P", "N", "N", "P"], "bottom": ["N", "P", "P", "N"]}
    plates = {}
    for row, y0 in (("bottom", y_low), ("top", y_low + CF_UNIT + PLATE_GAP)):
        for k in range(4):
            plates[row, k] = mim(c, cols[k], y0, CF_UNIT, CF_UNIT)

    # bottom row: each unit straight down
    for k, side in enumerate(rows["bottom"]):
        bottom = plates["bottom", k][0]
        xc = cols[k] + CF_UNIT / 2
        s = 1 if xc > 0 else -1
        drop(c, y, xc - s * DROP, xc + s * DROP, bottom[1] + 0.5, *PLATES[side])

    # Top row, side N: the middle units joined across the gap. Its bottom
    # plates come down on met2, since met3 there would sit closer than
    # 1.34 um to the capm of the units below.
    (b1, t1), (b2, t2) = plates["top", 1], plates["top", 2]
    c.box("met3", b1[2], b1[1], b2[0], b1[3])
    c.box("met4", t1[2] - 0.5, t1[1], t2[0] + 0.5, t1[3])
    y_via = b1[1] + 0.6
    c.cuts("via2", -0.4, y_via - 0.1, 0.4, y_via + 0.1, 0.2, 0.2)
    out, top = PLATES["N"]
    c.box("met2", -0.5, y[out], 0.5, y_via + 0.2)
    c.box("met4", -LINE / 2, y[top] - 0.2, LINE / 2, t1[1] + 0.5)
    stack(c, "met2", "met4", -0.4, y[top] - 0.2, 0.4, y[top] + 0.2)

    # top row, side P: the outer units out to lines beyond the array
    outer = []
    for k, s in ((0, -1), (3, 1)):
        bottom, top = plates["top", k]
        edge = bottom[0] if s < 0 else bottom[2]
        xl = edge + s * (LINE_CLEAR - 0.2 + LINE / 2)
        c.box("met3", xl + s * LINE / 2, bottom[1], edge - s * 0.5, bottom[3])
        c.box("met4", xl + s * LINE / 2, top[1], (top[0] if s < 0 else top[2]) - s * 0.5, top[3])
        drop(c, y, xl, xl, bottom[1] + 0.5, *PLATES["P"])
        outer.append(xl)
    return max(outer) + LINE / 2


# ---------------------------------------------------------------------------
# Ports, top cell and picture
# ---------------------------------------------------------------------------

def ports(c, y, x):
    """Each port as a met2 stub down to the bottom edge: VSS from the tap row,
    VDD from its rail, the others over a met1 line past the lower rails."""
    found = {
        "INP": -x["port_in"], "INN": x["port_in"], "OUTN": -x["port_out"], "OUTP": x["port_out"],
        "RNG": 0.0, "VDD": x["port_supply"], "VSS": -x["port_supply"],
    }
    for net, xp in found.items():
        if net == "VSS":
            top = y[net]
            via1(c, xp, top)
        elif net == "VDD":
            top = y[net]
        else:
            top = y["port"]
            c.box("met1", xp - 0.13, top - 0.16, xp + 0.13, y[net] + 0.16)
            via1(c, xp, y[net])
            c.box("met2", xp - 0.2, top - 0.2, xp + 0.2, top + 0.2)
            via1(c, xp, top)
        c.box("met2", xp - 0.2, y["edge"], xp + 0.2, top)
        c.label("met2", net, xp, y["edge"] + 0.15)
    return found


def main(out):
    c = Canvas("tia_feedback", FET)
    y = tracks()
    x = switches(c, y)
    left = resistors(c, y, x)
    outer = max(capacitors(c, y), -left - RES["rf"][0] - RES_GAP)
    for net in sorted({"INN", "INP", *PLATES["P"], *PLATES["N"]}):
        rail(c, y, net, -outer, outer)
    found = ports(c, y, x)
    edge = -left + 0.2 - 0.125
    tap_row(c, y, -edge, edge, [found["VSS"], strip_x(x["invn"], "invn", 0)])

    # origin at the lower left corner
    box = c.cell.dbbox()
    c.cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    c.layout.write(out)
    print(f"tia_feedback: {box.width():.2f} x {box.height():.2f} um, centre line at x = {-box.left:.3f}, {out}")
    for net, xp in found.items():
        print(f"  {net:5s} met2 {xp - box.left:7.3f} {y['edge'] - box.bottom:7.3f}")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    render(out, os.path.join(root, "doc", "layout_tia_feedback.png"), (600, 350))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_feedback.gds")
