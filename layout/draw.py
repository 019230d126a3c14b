# ---------------------------------------------------------------------------
# draw.py    layout primitives shared by the drawn cells
# ---------------------------------------------------------------------------

import math
import os

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut, size, space, enclosure across a narrow wire, enclosure otherwise
VIA = {
    ("li", "met1"):   ("mcon", 0.17, 0.19, 0.03, 0.06),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.055, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.065, 0.085),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.065, 0.09),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.31, 0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

GRID        = 0.005
SD          = 0.29      # contacted source or drain strip
ENDCAP      = 0.13
BAR_GAP     = 0.34      # diffusion to gate bar, clear of other fingers' end caps
BAR         = 0.33
TRACK       = 0.40
TRACK_PITCH = 0.70
TRACK_START = BAR_GAP + BAR + 0.20
TAP_ZONE    = 1.30
BAND_GAP    = 0.80
GAP         = 1.00      # between rows in a band


def snap(value):
    return round(value / GRID) * GRID



def row_width(fets, name, nf=None):
    """Width of a finger row of the named device."""
    _, _, l, count = fets[name]
    return (nf or count) * (l + SD) + SD



def alternate(nf, source, drain):
    return [source if i % 2 == 0 else drain for i in range(nf + 1)]


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

class Canvas:
    """One cell, its device table (name: model, finger width, length, fingers)
    and the net names that swap when a row is mirrored."""

    def __init__(self, name, fets=None, swap=None):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.fets = fets or {}
        self.swap = dict(swap or {})
        self.swap.update({b: a for a, b in list(self.swap.items())})

    def shapes(self, spec):
        return self.cell.shapes(self.layout.layer(*spec))

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes(LAYER[name]).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
            return 0
        pitch = size + space
        nx = int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1
        ny = int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1
        sx = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        sy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return nx * ny

    def label(self, metal, text, x, y, size=0.3):
        box = db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
        self.shapes(PIN[metal]).insert(box)
        self.shapes(TEXT[metal]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def stack(c, low, high, x1, y1, x2, y2):
    """Metal on every layer from low to high over the box, joined by cuts."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    i, j = METALS.index(low), METALS.index(high)
    for k in range(i, j + 1):
        c.box(METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        cut, size, space, narrow, wide = VIA[(METALS[k], METALS[k + 1])]
        ex = narrow if x2 - x1 < size + 2 * wide else wide
        ey = wide if ex == narrow else (narrow if y2 - y1 < size + 2 * wide else wide)
        assert c.cuts(cut, x1 + ex, y1 + ey, x2 - ex, y2 - ey, size, space), (low, high, x1, y1)


def via1(c, x, y):
    c.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(c, x, y):
    c.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def riser(c, x, ys):
    """met3 at x through the met2 rails at ys, with a via2 on each."""
    c.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y in ys:
        via2(c, x, y)


def fet(c, x0, y0, model, wf, l, strips, gates, rail, sides=None, end=1):
    """Finger row with shared diffusion. strips and gates name each net, rail(net)
    is the centre of the net's met2 rail, sides puts a gate net's bar below (-1),
    and end picks the row end for a bar that finds no free strip."""
    nf = len(gates)
    assert len(strips) == nf + 1
    sides = sides or {}
    pitch = l + SD
    x1 = x0 + nf * pitch + SD
    y1 = y0 + wf
    c.box("diff", x0, y0, x1, y1)
    c.box("psdm" if model.startswith("p") else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if model.endswith("lvt"):
        c.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    def side_of(net):
        return 1 if rail(net) > y1 else -1

    # strips and their straps to the rails
    xs = [x0 + SD / 2 + i * pitch for i in range(nf + 1)]
    strap = {}
    for i, net in enumerate(strips):
        x, mid, side = xs[i], rail(net), side_of(net)
        c.box("li", x - 0.085, y0, x + 0.085, y1)
        c.cuts("licon", x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08, 0.17, 0.17)
        c.cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.19)
        strap[i] = [y0, mid + 0.16, side] if side > 0 else [mid - 0.16, y1, side]
        c.box("via1", x - 0.075, mid - 0.075, x + 0.075, mid + 0.075)

    # gate bars, one for each run of fingers of one net on one side
    runs, open_run = [], {}
    for j, net in enumerate(gates):
        side = sides.get(net, 1)
        run = open_run.get(side)
        if run and run[1] == net:
            run[2].append(j)
        else:
            open_run[side] = (side, net, [j])
            runs.append(open_run[side])
    reach = {j: [y0 - ENDCAP, y1 + ENDCAP] for j in range(nf)}
    npc = {}
    for side, net, fingers in runs:
        first, last = fingers[0], fingers[-1]

        def usable(i):
            if strips[i] == net:
                return "strap"
            if strap[i][2] != side and side_of(net) == side:
                return "riser"
            return None

        # contact on the gate's own strips, else rise over strips whose straps leave the other way
        inner = range(first + 1, last + 1)
        cols = [i for i in inner if usable(i) == "strap"] or [i for i in inner if usable(i) == "riser"]
        if not cols:
            edge = [i for i in (first, last + 1) if i in (0, nf) and usable(i)]
            cols = (edge or [i for i in (first, last + 1) if usable(i)])[:1]
        xcols = [xs[i] for i in cols]
        if not cols:
            # every strap leaves on the bar's side, so the bar reaches past the row end
            assert side_of(net) == side, net
            xcols = [x1 + 0.4] if end > 0 else [x0 - 0.4]
        bx0 = min(x0 + SD + first * pitch, min(xcols) - 0.135)
        bx1 = max(x0 + SD + last * pitch + l, max(xcols) + 0.135)
        by0 = y1 + BAR_GAP if side > 0 else y0 - BAR_GAP - BAR
        by1 = by0 + BAR
        ym = (by0 + by1) / 2
        c.box("poly", bx0, by0, bx1, by1)
        c.box("li", bx0, by0, bx1, by1)
        c.cuts("licon", bx0 + 0.05, by0 + 0.08, bx1 - 0.05, by1 - 0.08, 0.17, 0.17)
        n0, n1, _ = npc.get(side, (bx0, bx1, by0))
        npc[side] = (min(n0, bx0), max(n1, bx1), by0)
        for j in fingers:
            reach[j][0 if side < 0 else 1] = by1 if side > 0 else by0
        for i, x in zip(cols or [None], xcols):
            c.box("mcon", x - 0.085, ym - 0.085, x + 0.085, ym + 0.085)
            if i is not None and usable(i) == "strap":
                s = strap[i]
                s[0], s[1] = min(s[0], ym - 0.145), max(s[1], ym + 0.145)
            else:
                mid = rail(net)
                c.box("met1", x - 0.13, ym - 0.145 * side, x + 0.13, mid + 0.16 * side)
                c.box("via1", x - 0.075, mid - 0.075, x + 0.075, mid + 0.075)
    for n0, n1, by0 in npc.values():
        c.box("npc", n0 - 0.05, by0 - 0.02, n1 + 0.05, by0 + BAR + 0.02)
    for j in range(nf):
        gx = x0 + SD + j * pitch
        c.box("poly", gx, reach[j][0], gx + l, reach[j][1])
    for i, (s0, s1, _) in strap.items():
        c.box("met1", xs[i] - 0.13, s0, xs[i] + 0.13, s1)
    return x1


def tap_body(c, x0, y0, x1, y1, nwell=False):
    """Tap diffusion with its implant and contacts."""
    c.box("tap", x0, y0, x1, y1)
    c.box("nsdm" if nwell else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    c.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)


def tap(c, x0, y0, x1, nwell=False):
    """Tap strip 0.41 um high with metal up to met2."""
    y1 = y0 + 0.41
    tap_body(c, x0, y0, x1, y1, nwell)
    ym = (y0 + y1) / 2
    stack(c, "li", "met2", x0, ym - 0.165, x1, ym + 0.165)


class Band:
    """Finger rows top-aligned between their met2 rail tracks, listed outwards.
    A track holds one net, or a tuple of nets whose rails do not overlap."""

    def __init__(self, c, ytop, names, top, bottom, taps=(), nwell=False):
        self.c, self.tap_sides, self.nwell = c, taps, nwell
        self.outer = {"top": top[-1], "bottom": bottom[-1]}
        wf = max(c.fets[name][1] for name in names)
        self.ytop = ytop
        self.y1 = ytop - (TAP_ZONE if "top" in taps else 0) \
            - (TRACK_START + (len(top) - 1) * TRACK_PITCH + TRACK)
        self.y0 = self.y1 - wf
        self.ybottom = self.y0 - (TRACK_START + (len(bottom) - 1) * TRACK_PITCH + TRACK) \
            - (TAP_ZONE if "bottom" in taps else 0)
        self.next = self.ybottom - BAND_GAP
        self.track = {}
        for side, entries in ((1, top), (-1, bottom)):
            for k, entry in enumerate(entries):
                edge = self.y1 + TRACK_START + k * TRACK_PITCH if side > 0 \
                    else self.y0 - TRACK_START - k * TRACK_PITCH - TRACK
                for net in (entry if isinstance(entry, tuple) else (entry,)):
                    self.track[net] = edge + TRACK / 2

    def y(self, net):
        return self.track[net]

    def rail(self, net, x1, x2):
        y = self.track[net]
        self.c.box("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)

    def row(self, x0, name, strips, gates, sides=None, end=1):
        model, wf, l, _ = self.c.fets[name]
        return fet(self.c, x0, self.y1 - wf, model, wf, l, strips, gates, self.y, sides, end)

    def twin(self, x0, name, strips, gates, sides=None, end=1):
        """The a row at x0 and its b twin mirrored about x = 0."""
        self.row(x0, name, strips, gates, sides, end)
        swap = self.c.swap
        flip = lambda nets: [swap.get(n, n) for n in reversed(nets)]
        span = row_width(self.c.fets, name, len(gates))
        self.row(-x0 - span, name, flip(strips), flip(gates),
                 {swap.get(k, k): v for k, v in (sides or {}).items()}, -end)
        return x0 + span

    def taps(self, side, x1, x2):
        """Tap strip beyond the outermost track; joined to that track's rail when it
        carries the supply. Returns the centre of the strip's met2."""
        outer = self.outer[side]
        y = self.track[outer if isinstance(outer, str) else outer[0]]
        t0 = y + TRACK / 2 + 0.4 if side == "top" else y - TRACK / 2 - 0.81
        tap(self.c, x1, t0, x2, self.nwell)
        if outer in ("VDD", "VSS"):
            self.c.box("met2", x1, y, x2, t0 + 0.205)
            self.rail(outer, x1, x2)
        return t0 + 0.205


def res(c, xc, y0, w, l):
    """Vertical res_high_po from y0 to y0 + l; returns the bottom and top head met1."""
    x0, x1 = xc - w / 2, xc + w / 2
    c.box("poly", x0, y0 - 2.08, x1, y0 + l + 2.08)
    c.box("polyres", x0, y0, x1, y0 + l)
    count = int((w - 0.69 + 1e-6) // 0.52) + 1
    heads = []
    for ya, yb in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
        for k in range(count):
            xk = xc + (k - (count - 1) / 2) * 0.52
            c.box("licon", xk - 0.095, ya, xk + 0.095, yb)
        c.box("li", x0, ya - 0.08, x1, yb + 0.08)
        c.cuts("mcon", x0 + 0.08, ya + 0.015, x1 - 0.08, yb - 0.015, 0.17, 0.19)
        head = (x0 + 0.05, ya - 0.055, x1 - 0.05, yb + 0.05)
        c.box("met1", *head)
        heads.append(head)
    return heads


def res_implants(c, x0, y0, x1, y1):
    """psdm, npc and rpm around the poly of a resistor group."""
    c.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    c.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    grow = max(0.2, (1.27 - (x1 - x0)) / 2)
    c.box("rpm", x0 - grow, y0 - 0.2, x1 + grow, y1 + 0.2)


def mim(c, x0, y0, w, l):
    """cap_mim_m3_1, top plate on met4; returns the bottom (met3) and top (met4) boxes."""
    c.box("capm", x0, y0, x0 + w, y0 + l)
    bottom = (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    top = (x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2)
    c.box("met3", *bottom)
    c.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2)
    c.box("met4", *top)
    return bottom, top


def stub(c, x, head, y, top=True):
    """met3 from the top or bottom part of a resistor head to the met2 rail at y."""
    y0, y1 = (head[3] - 0.65, head[3] - 0.05) if top else (head[1] + 0.05, head[1] + 0.65)
    stack(c, "met1", "met3", x - 0.3, y0, x + 0.3, y1)
    c.box("met3", x - 0.2, (y0 + y1) / 2, x + 0.2, y + 0.2 if y > y1 else y - 0.2)
    via2(c, x, y)


def via_pad(c, x, y, low="met2", high="met4", size=0.8):
    stack(c, low, high, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def render(layout_path, picture_path, size=(900, 800)):
    view = lay.LayoutView()
    view.load_layout(layout_path, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture_path, *size)
