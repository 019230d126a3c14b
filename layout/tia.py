# ---------------------------------------------------------------------------
# tia.py    top cell placing and wiring the three leaves
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TEXT, Canvas, render, stack  # noqa: E402

# ---------------------------------------------------------------------------
# Floorplan (um, in the core's own frame)
# ---------------------------------------------------------------------------

# The core sits at its own origin, the feedback network above it over a
# routing channel, and the bias below its left half. VSS, VDD and EN rise on
# met4 along the left side, the differential pairs run on met5, and the
# pins are at the cell's edge.
CORE_LEFT   = -80.325     # the core's own frame
CORE_BOTTOM = -136.88
CHANNEL     = 8.0         # core top to feedback bottom
BIAS_GAP    = 2.0         # core bottom to bias top
W5          = 1.6         # met5 width, also its spacing
W4          = 0.6         # met4 signal width
STRAP       = 1.6         # met4 supply width

X_VSS       = -90.8       # risers, outermost first
X_VDD       = -88.2
X_EN        = -85.6
X_BIAS      = -84.0       # bias left edge, its port stubs run out to the cell edge
EDGE_LEFT   = -91.8
EDGE_RIGHT  = 76.0

Y_VDD_STRAP = 1.6         # straps in the channel
Y_VSS_STRAP = 4.0
Y_VDD_RAIL  = -1.115      # core's VDD rail, tapped up to its strap
VDD_TAPS    = [-45.0, -5.0, 40.0]

# landing points on the core's met2 rails, clear of its met3 and met4
LAND = {
    "INP":     (-5.1, -15.34),   "INN":  (5.1, -39.58),
    "EN":      (-48.0, -12.14),  "IB_OTA": (0.0, -2.2),
    "IB_CMFB": (-36.6, -119.76), "VCM":  (-34.5, -104.12),
    "VSS":     (-60.0, -91.265),
}
Y_PORT_DROP = 6.4         # feedback ports meet met5, above the straps
Y_OUT_RAIL  = -46.22      # core's output rails, met5 drops under the ports
Y_RNG       = 5.5
Y_SNS_P     = -118.0      # met5 runs of the sense branches
Y_SNS_N     = -114.6
X_SNS_P     = -81.6       # their drops left of the core
X_SNS_N     = -83.4
BUMP_OUT_X  = 44.0        # detours that even out the pairs
BUMP_SNS_X  = -22.0


# ---------------------------------------------------------------------------
# Leaves
# ---------------------------------------------------------------------------

def leaf(folder, name):
    """A leaf's GDS, read, with its bounding box."""
    source = db.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    top = source.top_cell()
    assert top.name == name, (name, top.name)
    return source, top, top.dbbox()


def place(c, folder, name, x, y):
    """Copies a leaf into the layout with its lower left corner at x, y.
    Returns its ports as {name: (layer, x, y)} in the top's frame."""
    _, top, box = leaf(folder, name)
    cell = c.layout.create_cell(name)
    cell.copy_tree(top)
    trans = db.DTrans(db.DVector(x - box.left, y - box.bottom))
    c.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    ports = {}
    for metal, spec in TEXT.items():
        index = c.layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            text = shape.dtext.transformed(trans)
            ports[text.string] = (metal, text.x, text.y)
    return ports


# ---------------------------------------------------------------------------
# Wires
# ---------------------------------------------------------------------------

def path(c, layer, points, width):
    """Manhattan wire through the points; returns its length."""
    length = 0.0
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, (layer, points)
        c.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        length += abs(x2 - x1) + abs(y2 - y1)
    return length


def bump(points, index, x, dy, gap=2 * W5):
    """Inserts a detour of height dy into the horizontal segment that starts
    at points[index], at x, so the wire grows by 2 |dy|."""
    (x1, y), (x2, _) = points[index], points[index + 1]
    step = gap if x2 > x1 else -gap
    detour = [(x, y), (x, y + dy), (x + step, y + dy), (x + step, y)]
    return points[:index + 1] + detour + points[index + 1:]


def drop(c, x, y, low="met2", high="met5"):
    """Via stack at a point, each pad the least that its cuts need."""
    pads = {"met2": 0.4, "met3": 0.6, "met4": 1.2, "met5": W5}
    order = ["met2", "met3", "met4", "met5"]
    cuts = {("met2", "met3"): ("via2", 0.2), ("met3", "met4"): ("via3", 0.2),
            ("met4", "met5"): ("via4", 0.8)}
    i, j = order.index(low), order.index(high)
    for k in range(i, j + 1):
        half = pads[order[k]] / 2
        c.box(order[k], x - half, y - half, x + half, y + half)
    for k in range(i, j):
        cut, size = cuts[(order[k], order[k + 1])]
        c.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def length(points):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


def balance(name, first, second):
    """Prints a pair's lengths and fails when they differ."""
    a, b = first, second
    print(f"  {name:18s} {a:8.2f} {b:8.2f} um")
    assert abs(a - b) < 0.01, (name, a, b)


# ---------------------------------------------------------------------------
# Supplies and bias
# ---------------------------------------------------------------------------

def tap(c, x, y, low, high, size=1.0):
    """Supply via stack of several cuts a layer."""
    stack(c, low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def edge_pin(c, ports, name, pins):
    """Runs a bias port's met2 rail out to the cell's left edge."""
    _, x, y = ports[name]
    c.box("met2", EDGE_LEFT, y - 0.2, x + 0.3, y + 0.2)
    pins[name] = ("met2", EDGE_LEFT + 0.2, y)
    return y


def supplies(c, core, feedback, bias, pins):
    """VSS and VDD rise from the bias's ports along the left side to the
    straps in the channel, which take the core's VDD rail and the feedback
    network's supplies. VSS reaches the core's rail on met5."""
    y_vss = edge_pin(c, bias, "VSS", pins)
    y_vdd = edge_pin(c, bias, "VDD", pins)
    path(c, "met4", [(X_VSS, y_vss), (X_VSS, Y_VSS_STRAP)], STRAP)
    path(c, "met4", [(X_VDD, y_vdd), (X_VDD, Y_VDD_STRAP)], STRAP)
    drop(c, X_VSS, y_vss, "met2", "met4")
    drop(c, X_VDD, y_vdd, "met2", "met4")

    # core VDD rail, through met3 stubs, to the strap
    for x in VDD_TAPS:
        tap(c, x, Y_VDD_RAIL, "met2", "met3")
        c.box("met3", x - 0.5, Y_VDD_RAIL, x + 0.5, Y_VDD_STRAP)
        tap(c, x, Y_VDD_STRAP, "met3", "met4")

    # feedback supplies down their stubs to the straps
    ends = {"VDD": max(VDD_TAPS), "VSS": X_VSS}
    for name, y in (("VDD", Y_VDD_STRAP), ("VSS", Y_VSS_STRAP)):
        _, x, top = feedback[name]
        c.box("met2", x - 0.2, y, x + 0.2, top)
        drop(c, x, y, "met2", "met4")
        ends[name] = max(ends[name], x)
    path(c, "met4", [(X_VDD, Y_VDD_STRAP), (ends["VDD"], Y_VDD_STRAP)], STRAP)
    path(c, "met4", [(X_VSS, Y_VSS_STRAP), (ends["VSS"], Y_VSS_STRAP)], STRAP)

    # core VSS rail on met5, over the other risers
    x, y = LAND["VSS"]
    tap(c, X_VSS, y, "met4", "met5", W5)
    path(c, "met5", [(X_VSS, y), (x, y)], W5)
    tap(c, x, y, "met2", "met4")
    tap(c, x, y, "met4", "met5", W5)


def biasing(c, core, bias, pins):
    """EN from its pin to the bias and the core, VCM to the core, and the two
    reference currents from the bias to the core."""
    y_en = edge_pin(c, bias, "EN", pins)
    x, y = LAND["EN"]
    path(c, "met4", [(X_EN, y_en), (X_EN, y), (x, y)], W4)
    drop(c, X_EN, y_en, "met2", "met4")
    drop(c, x, y, "met2", "met4")

    # VCM on met5 from the core's rail to the left edge
    x, y = LAND["VCM"]
    path(c, "met5", [(x, y), (EDGE_LEFT + W5 / 2, y)], W5)
    drop(c, x, y)
    pins["VCM"] = ("met5", EDGE_LEFT + 0.8, y)

    # IB_CMFB straight up on met3 into the core's rail
    _, x0, y0 = bias["IB_CMFB"]
    x, y = LAND["IB_CMFB"]
    c.box("met2", x0 - 0.3, y0 - 0.2, x + 0.2, y0 + 0.2)
    c.box("met3", x - 0.2, y0 - 0.2, x + 0.2, y + 0.2)
    drop(c, x, y0, "met2", "met3")
    drop(c, x, y, "met2", "met3")

    # IB_OTA under the core's centre on met4, up to its rail at the top
    _, x0, y0 = bias["IB_OTA"]
    x, y = LAND["IB_OTA"]
    c.box("met2", x0 - 0.3, y0 - 0.2, x + 0.2, y0 + 0.2)
    path(c, "met4", [(x, y0), (x, y)], W4)
    drop(c, x, y0, "met2", "met4")
    drop(c, x, y, "met2", "met4")


# ---------------------------------------------------------------------------
# Differential pairs
# ---------------------------------------------------------------------------

def port_drop(c, ports, name):
    """A feedback port's stub down into the channel, and up to met5."""
    _, x, top = ports[name]
    c.box("met2", x - 0.2, Y_PORT_DROP - 0.2, x + 0.2, top)
    drop(c, x, Y_PORT_DROP)
    return x


def outputs(c, core, feedback, pins):
    """Each output straight down from the feedback network to the core's
    output rail, on to its pin, and on to the core's sense port at the lower
    left."""
    routes, land = {}, {}
    for name in ("OUTN", "OUTP"):
        x = port_drop(c, feedback, name)
        routes[name] = path(c, "met5", [(x, Y_PORT_DROP), (x, Y_OUT_RAIL)], W5)
        drop(c, x, Y_OUT_RAIL)
        land[name] = x
    balance("OUTP, OUTN to core", routes["OUTP"], routes["OUTN"])

    # pins, the right one lengthened to match the left
    x = land["OUTN"]
    left = path(c, "met5", [(x, Y_OUT_RAIL), (EDGE_LEFT + W5 / 2, Y_OUT_RAIL)], W5)
    pins["OUTN"] = ("met5", EDGE_LEFT + 0.8, Y_OUT_RAIL)
    x = land["OUTP"]
    points = [(x, Y_OUT_RAIL), (EDGE_RIGHT - W5 / 2, Y_OUT_RAIL)]
    points = bump(points, 0, BUMP_OUT_X, (left - (EDGE_RIGHT - W5 / 2 - x)) / 2)
    right = path(c, "met5", points, W5)
    pins["OUTP"] = ("met5", EDGE_RIGHT - 0.8, Y_OUT_RAIL)
    balance("OUTP, OUTN to pins", right, left)

    # sense ports: met5 to the left of the core, then met2 into the rail ends
    branches = {}
    for name, sense, y_run, x_drop in (("OUTP", "SNSP", Y_SNS_P, X_SNS_P),
                                       ("OUTN", "SNSN", Y_SNS_N, X_SNS_N)):
        _, x_rail, y_rail = core[sense]
        points = [(land[name], Y_OUT_RAIL), (land[name], y_run), (x_drop, y_run)]
        c.box("met2", x_drop - 0.2, y_rail - 0.2, CORE_LEFT + 0.4, y_rail + 0.2)
        c.box("met2", x_drop - 0.2, y_rail - 0.2, x_drop + 0.2, y_run)
        drop(c, x_drop, y_run)
        met2 = (y_run - y_rail) + (CORE_LEFT + 0.4 - x_drop)
        branches[name] = (points, met2)
    (p_points, p_met2), (n_points, n_met2) = branches["OUTP"], branches["OUTN"]
    n_points = bump(n_points, 1, BUMP_SNS_X,
                    (length(p_points) + p_met2 - length(n_points) - n_met2) / 2)
    balance("OUTP, OUTN to sense", path(c, "met5", p_points, W5) + p_met2,
            path(c, "met5", n_points, W5) + n_met2)


def inputs(c, core, feedback, pins, top):
    """Each input down from the feedback network to the core's input rail,
    and up over the feedback network to its pin on the top edge. INP's rail
    is the higher, so its wire dips to INN's length."""
    x_n = port_drop(c, feedback, "INN")
    x, y = LAND["INN"]
    inn = path(c, "met5", [(x_n, Y_PORT_DROP), (x_n, y), (x, y)], W5)
    drop(c, x, y)
    x_p = port_drop(c, feedback, "INP")
    x, y = LAND["INP"]
    dip = (Y_PORT_DROP + y - inn + abs(x - x_p)) / 2
    inp = path(c, "met5", [(x_p, Y_PORT_DROP), (x_p, dip), (x, dip), (x, y)], W5)
    drop(c, x, y)
    balance("INP, INN to core", inp, inn)

    left = path(c, "met5", [(x_p, Y_PORT_DROP), (x_p, top - W5 / 2)], W5)
    right = path(c, "met5", [(x_n, Y_PORT_DROP), (x_n, top - W5 / 2)], W5)
    pins["INP"] = ("met5", x_p, top - 0.8)
    pins["INN"] = ("met5", x_n, top - 0.8)
    balance("INP, INN to pins", left, right)


def range_select(c, feedback, pins):
    """RNG from the feedback network's port along the channel to the right edge."""
    _, x, top = feedback["RNG"]
    c.box("met2", x - 0.2, Y_RNG - 0.2, x + 0.2, top)
    drop(c, x, Y_RNG, "met2", "met3")
    c.box("met3", x - 0.2, Y_RNG - 0.2, EDGE_RIGHT, Y_RNG + 0.2)
    pins["RNG"] = ("met3", EDGE_RIGHT - 0.2, Y_RNG)


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

def main(out):
    folder = os.path.dirname(os.path.abspath(out))
    c = Canvas("tia")
    core = place(c, folder, "tia_core", CORE_LEFT, CORE_BOTTOM)
    *_, fb_box = leaf(folder, "tia_feedback")
    feedback = place(c, folder, "tia_feedback", -fb_box.width() / 2, CHANNEL)
    top = CHANNEL + fb_box.height()
    *_, bias_box = leaf(folder, "tia_bias")
    bias = place(c, folder, "tia_bias", X_BIAS, CORE_BOTTOM - BIAS_GAP - bias_box.height())
    pins = {}

    supplies(c, core, feedback, bias, pins)
    biasing(c, core, bias, pins)
    print("pairs, length of each side")
    outputs(c, core, feedback, pins)
    inputs(c, core, feedback, pins, top)
    range_select(c, feedback, pins)

    for name, (metal, x, y) in pins.items():
        c.label(metal, name, x, y)
    box = c.cell.dbbox()
    c.cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    c.layout.write(out)
    print(f"tia: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {out}")
    for name, (metal, x, y) in sorted(pins.items()):
        print(f"  {name:8s} {metal} {x - box.left:8.3f} {y - box.bottom:8.3f}")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    render(out, os.path.join(root, "doc", "layout_tia.png"), (600, 800))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia.gds")
