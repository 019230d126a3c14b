# ---------------------------------------------------------------------------
# tia_bias.py    drawn constant-gm bias with start-up, klayout.db
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import GAP, SD, Band, Canvas, fet, render, res, res_implants, riser, row_width, via1  # noqa: E402

# ---------------------------------------------------------------------------
# Device sizes (um): finger width, length and fingers
# ---------------------------------------------------------------------------

FET = {
    # name       model             wf     l      nf
    "invp":    ("pfet_01v8",       1.0,  0.15,   1),
    "invn":    ("nfet_01v8",       0.5,  0.15,   1),
    "clpp":    ("pfet_01v8",       1.0,  0.15,   1),
    "clpn":    ("nfet_01v8",       1.0,  0.15,   1),
    "p1":      ("pfet_01v8_lvt",  14.0,  0.5,    2),
    "p2":      ("pfet_01v8_lvt",  14.0,  0.5,    8),
    "unit":    ("nfet_01v8",       4.0,  2.0,    1),
}

RES = {
    # name       w      l        pieces
    "rs":      (1.41,   9.075,   4),
}

RES_GAP    = 0.51       # between resistor strips
RES_CLEAR  = 1.50       # nwell to the resistor group
UNIT_GAP   = 0.70       # between the diffusions of the mirror units, for nsdm spacing

# drain of each mirror unit from left to right, the reference in the middle
UNITS = ["dummy", "IB_OTA", "pg", "ng", "IB_CMFB", "IB_OTA", "dummy"]


def width(name, nf=None):
    return row_width(FET, name, nf)


def span(*xs):
    """Rail ends over a set of columns."""
    return min(xs) - 0.5, max(xs) + 0.5


def strip_x(x0, l, i):
    """Centre of strip i of a finger row of length l at x0."""
    return x0 + SD / 2 + i * (l + SD)


def strip(x0, name, i):
    return strip_x(x0, FET[name][2], i)


# ---------------------------------------------------------------------------
# Beta multiplier, Rs, mirrors and enable logic
# ---------------------------------------------------------------------------

def bias(c):
    """Draws the bias right of x = 0. Returns its two bands, the rail ends
    that the start-up branch joins, and the inner ends of the port rails."""

    # P: enable inverter and clamp, then the PMOS pair as three islands, xp2
    # (BBBB) on both sides of xp1 (AA), with a dummy finger at each island end
    # The 14 um fingers need an n-tap on both sides to stay within 15 um of one.
    p = Band(c, 0.0, ["p1", "clpp", "invp"], ["nr", "VDD"], ["pg", "ng", "enb", "EN"],
             taps=("top", "bottom"), nwell=True)
    x_invp = 0.0
    p.row(x_invp, "invp", ["VDD", "enb"], ["EN"], {"EN": -1})
    x_clpp = x_invp + width("invp") + GAP
    p.row(x_clpp, "clpp", ["VDD", "pg"], ["EN"], {"EN": -1})
    b_strips = ["nr", "nr", "ng", "nr", "ng", "nr", "nr"]
    b_gates = ["nr", "pg", "pg", "pg", "pg", "nr"]
    x_b1 = x_clpp + width("clpp") + GAP
    p.row(x_b1, "p2", b_strips, b_gates, {"pg": -1})
    x_a = x_b1 + width("p2", 6) + GAP
    p.row(x_a, "p1", ["VDD", "VDD", "pg", "VDD", "VDD"], ["VDD", "pg", "pg", "VDD"], {"pg": -1})
    x_b2 = x_a + width("p1", 4) + GAP
    p.row(x_b2, "p2", b_strips, b_gates, {"pg": -1})
    right = x_b2 + width("p2", 6) + 1.0
    c.box("nwell", x_invp - 1.5, p.ybottom + 0.3, right + 0.5, p.ytop)

    # Rs: straight pieces in series joined at alternate ends, so both ends of
    # the chain are at the top, and a VDD dummy strip at each side
    w, l, pieces = RES["rs"]
    assert pieces % 2 == 0
    pitch = w + RES_GAP
    x_res = right + 0.5 + RES_CLEAR + w / 2
    xs = [x_res + k * pitch for k in range(pieces + 2)]
    y_res = (p.y0 + p.y1 - l) / 2
    heads = [res(c, x, y_res, w, l) for x in xs]
    res_implants(c, xs[0] - w / 2, y_res - 2.08, xs[-1] + w / 2, y_res + l + 2.08)
    for k in range(1, pieces):
        a, b = heads[k][k % 2 == 0], heads[k + 1][k % 2 == 0]
        c.box("met1", a[0], a[1], b[2], a[3])
    for k in (0, pieces + 1):
        c.box("met1", heads[k][0][0], heads[k][0][1], heads[k][0][2], heads[k][1][3])
    for k, net in ((0, "VDD"), (1, "nr"), (pieces, "VDD"), (pieces + 1, "VDD")):
        y = p.y(net)
        c.box("met1", xs[k] - 0.2, heads[k][1][1], xs[k] + 0.2, y + 0.2)
        via1(c, xs[k], y)
    p.rail("VDD", right, xs[-1] + 0.5)
    p.rail("nr", strip(x_b1, "p2", 0) - 0.5, xs[1] + 0.5)

    # N: enable inverter and clamp, then the mirror units, each its own
    # island in the same orientation, with a dummy unit at each end
    n = Band(c, p.next, ["unit", "clpn", "invn"],
             ["ng", "pg", "enb", "EN", "IB_OTA", "IB_CMFB"], ["VSS"], taps=("bottom",))
    x_invn = 0.0
    n.row(x_invn, "invn", ["VSS", "enb"], ["EN"])
    x_clpn = x_invn + width("invn") + GAP
    n.row(x_clpn, "clpn", ["VSS", "ng"], ["enb"])
    x = x_clpn + width("clpn") + GAP
    drains, gates = {}, []
    for net in UNITS:
        if net == "dummy":
            n.row(x, "unit", ["VSS", "VSS"], ["VSS"], {"VSS": -1})
        else:
            n.row(x, "unit", ["VSS", net], ["ng"])
            drains.setdefault(net, []).append(strip(x, "unit", 1))
            gates.append(strip(x, "unit", 1 if net == "ng" else 0))
        x += width("unit") + UNIT_GAP
    x_units = x - UNIT_GAP

    # rails, and the risers between the bands in the gaps of the P rows
    x_enb = x_invp - GAP / 2
    x_en = x_clpp - GAP / 2
    x_pg = x_b1 - GAP / 2
    x_ng = x_b2 - GAP / 2
    p.rail("EN", *span(strip(x_invp, "invp", 0), strip(x_clpp, "clpp", 0)))
    n.rail("EN", *span(strip(x_invn, "invn", 0), x_en))
    p.rail("enb", *span(x_enb, strip(x_invp, "invp", 1)))
    n.rail("enb", *span(x_enb, strip(x_clpn, "clpn", 0)))
    p.rail("pg", *span(strip(x_clpp, "clpp", 1), strip(x_b2, "p2", 3)))
    n.rail("pg", *span(x_pg, *drains["pg"]))
    p.rail("ng", *span(strip(x_b1, "p2", 2), strip(x_b2, "p2", 4)))
    n.rail("ng", *span(strip(x_clpn, "clpn", 1), *gates))
    n.rail("IB_OTA", min(drains["IB_OTA"]) - 0.5, x_units)
    n.rail("IB_CMFB", min(drains["IB_CMFB"]) - 0.5, x_units)
    for net, x in (("EN", x_en), ("enb", x_enb), ("pg", x_pg), ("ng", x_ng)):
        riser(c, x, [p.y(net), n.y(net)])
    hooks = {"enb": x_enb, "pg": x_pg, "ng": strip(x_clpn, "clpn", 1)}
    inner = {"VDD": x_invp, "EN": x_invp, "VSS": x_invp, "IB_OTA": x_units - 1.0, "IB_CMFB": x_units - 1.0}
    return p, n, hooks, inner, {p: right, n: x_units + 1.0}


# ---------------------------------------------------------------------------
# Start-up branch
# ---------------------------------------------------------------------------

STARTUP = {
    # name   model         wf     l     strips          gate
    "s1":  ("pfet_01v8",  0.42,  8.0,  ["VDD", "su"],  "enb"),
    "s2":  ("nfet_01v8",  4.0,   0.5,  ["VSS", "su"],  "ng"),
    "s3":  ("nfet_01v8",  1.0,   0.5,  ["VSS", "pg"],  "su"),
    "s4":  ("nfet_01v8",  1.0,   0.15, ["VSS", "su"],  "enb"),
}


def on(band, y_su):
    """Rail centres of a band, with su at y_su."""
    return lambda net: y_su if net == "su" else band.y(net)


def startup(c, p, n, hooks):
    """Draws the start-up branch left of the enable logic, xs1 in the P band
    and xs4, xs3, xs2 leftwards in the N band. su runs on the tracks of nr and
    IB_CMFB, which end right of this column."""
    su = {p: p.y("nr"), n: n.y("IB_CMFB")}
    x, cols, left = {}, {}, {p: 0.0, n: 0.0}
    for name in ("s1", "s4", "s3", "s2"):
        model, wf, l, strips, gate = STARTUP[name]
        band = p if model.startswith("p") else n
        x[name] = left[band] = left[band] - GAP - (2 * SD + l)
        fet(c, x[name], band.y1 - wf, model, wf, l, strips, [gate], on(band, su[band]),
            {gate: -1 if band is p else 1})
        cols[name] = [strip_x(x[name], l, i) for i in (0, 1)]

    x_su = x["s4"] - GAP / 2
    c.box("met2", x_su - 0.5, su[p] - 0.2, cols["s1"][1] + 0.5, su[p] + 0.2)
    c.box("met2", cols["s2"][1] - 0.5, su[n] - 0.2, cols["s4"][1] + 0.5, su[n] + 0.2)
    riser(c, x_su, [su[p], su[n]])
    p.rail("enb", cols["s1"][0] - 0.5, hooks["enb"])
    n.rail("enb", cols["s4"][0] - 0.5, hooks["enb"])
    n.rail("pg", cols["s3"][1] - 0.5, hooks["pg"])
    n.rail("ng", cols["s2"][0] - 0.5, hooks["ng"])
    c.box("nwell", x["s1"] - 1.5, p.ybottom + 0.3, -GAP / 2, p.ytop)
    return {p: x["s1"] - 1.0, n: x["s2"] - 1.0}


def taps(c, p, n, left, right):
    """One tap strip along each band's outer side and one under the P rows,
    whose met3 riser at the right end joins it to the VDD rail."""
    p.taps("top", left[p], right[p])
    n.taps("bottom", left[n], right[n])
    y = p.taps("bottom", left[p], right[p])
    riser(c, right[p] - 0.5, [y, p.y("VDD")])


# ---------------------------------------------------------------------------
# Ports, top cell and picture
# ---------------------------------------------------------------------------

PORTS = [("VDD", "p", -1), ("EN", "p", -1), ("VSS", "n", -1), ("IB_OTA", "n", 1), ("IB_CMFB", "n", 1)]


def ports(c, bands, inner):
    """Runs each port's rail out to the cell's edge and labels it there."""
    box = c.cell.dbbox()
    found = {}
    for name, band, side in PORTS:
        y = bands[band].y(name)
        edge = box.left if side < 0 else box.right
        c.box("met2", edge, y - 0.2, inner[name], y + 0.2)
        x = edge - side * 0.25
        c.label("met2", name, x, y)
        found[name] = (x, y)
    return found


def main(out):
    c = Canvas("tia_bias", FET)
    p, n, hooks, inner, right = bias(c)
    left = startup(c, p, n, hooks)
    taps(c, p, n, left, right)
    found = ports(c, {"p": p, "n": n}, inner)

    # origin at the lower left corner
    box = c.cell.dbbox()
    c.cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    c.layout.write(out)
    print(f"tia_bias: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {out}")
    for name, (x, y) in found.items():
        print(f"  {name:8s} met2 {x - box.left:7.3f} {y - box.bottom:7.3f}")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    render(out, os.path.join(root, "doc", "layout_tia_bias.png"), (600, 450))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_bias.gds")
