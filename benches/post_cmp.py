# ---------------------------------------------------------------------------
# post_cmp.py    comparator decision time, offset, load and current
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.spice import MeasureError

CLK_HIGH = 125e-9
DECISIONS = [(1.85e-6, -1), (3.1e-6, +1), (4.35e-6, -1)]
STEP = 5e-3
CIN_WINDOWS = {"cin_ff": ("inp", 4.6e-6, 5.05e-6),
               "cin_az_ff": ("inp", 0.4e-6, 0.545e-6),
               "cin_inn_az_ff": ("inn", 0.2e-6, 0.345e-6)}
IDLE = (4.52e-6, 4.6e-6)
DISABLED = (6.0e-6, 6.2e-6)
IDD_FLOOR_UA = 5.0
SEARCH_SPAN = {"first": 3.2e-3, "late": 0.8e-3}
FAILED_NS = 1000.0

_TRIAL = re.compile(r"^trial (first|late) (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


def at(t, v, instant):
    return float(np.interp(instant, t, v))


def mean_over(t, v, window):
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 2:
        raise MeasureError(f"no samples in {window}")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def crossing(t, v, level, start, stop, rising):
    """First crossing of level in [start, stop], interpolated."""
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    for index in inside[1:]:
        before, after = v[index - 1] - level, v[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return float(t[index - 1] + (t[index] - t[index - 1]) * before / (before - after))
    return None


# ---------------------------------------------------------------------------
# Timed run
# ---------------------------------------------------------------------------

def decisions(data, vdd):
    """Delay from CLK to OUT at VDD/2 for each decision; None when wrong."""
    t, out, clk = data["time"], data["out"], data["clk"]
    delays = []
    for index, (start, sign) in enumerate(DECISIONS):
        edge = crossing(t, clk, vdd / 2, start - 5e-9, start + 20e-9, True)
        read = at(t, out, start + CLK_HIGH - 5e-9) / vdd
        right = read > 0.8 if sign > 0 else read < 0.2
        if edge is None or not right:
            print(f"decision at {start * 1e6:.2f} us for {sign:+d} mV: OUT reads "
                  f"{read:.2f} VDD", file=sys.stderr)
            delays.append(None)
            continue
        if index == 0:
            delays.append(0.0)
            continue
        cross = crossing(t, out, vdd / 2, edge, start + CLK_HIGH, sign > 0)
        delays.append(None if cross is None else cross - edge)
    return delays


def input_load(data, node, start, stop):
    """Charge into one comparator input over a 5 mV step, per volt at the pin."""
    t = data["time"]
    current = data[f"i(vin{node[-1]})"]
    inside = (t >= start) & (t <= stop)
    charge = float(np.trapezoid(current[inside], t[inside]))
    swing = at(t, data[node], stop) - at(t, data[node], start - 2e-9)
    if abs(swing) < 0.5 * STEP:
        raise MeasureError(f"{node} moved {swing * 1e3:.3f} mV over its step")
    return charge / swing


def kickback(data, nodes):
    t = data["time"]
    worst = 0.0
    for start, _ in DECISIONS:
        for node in nodes:
            base = at(t, data[node], start - 2e-9)
            inside = (t >= start) & (t <= start + CLK_HIGH + 20e-9)
            worst = max(worst, float(np.max(np.abs(data[node][inside] - base))))
    return worst


# ---------------------------------------------------------------------------
# Offset searches
# ---------------------------------------------------------------------------

def search(text, name, centre=0.0):
    trials = sorted((int(k), float(vd), float(level))
                    for found, k, vd, level in _TRIAL.findall(text) if found == name)
    if not trials:
        raise MeasureError(f"no trials of the {name} search in run.log")
    highs, lows = [], []
    for _, vd, level in trials:
        if 0.2 < level < 0.8:
            raise MeasureError(f"{name} search: OUT at {level:.2f} VDD for {vd * 1e3:.4f} mV")
        (highs if level > 0.5 else lows).append(vd)
    # a search that never went both ways can have its offset outside its span
    if not highs or not lows:
        raise MeasureError(f"{name} search never changed its decision "
                           f"within {SEARCH_SPAN[name] * 1e3:.1f} mV of {centre * 1e3:.4f} mV")
    low, high = max(lows), min(highs)
    if low >= high:
        raise MeasureError(f"{name} search: decisions not monotonic")
    return (low + high) / 2, high - low


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def measure(folder):
    data = read_wrdata(folder / "cmp_timed.dat")
    t = data["time"]
    vdd = at(t, data["vdd"], IDLE[0])
    if at(t, data["en"], IDLE[0]) < 0.9 * vdd:
        raise MeasureError("EN is not high while idle")

    idd_ua = -mean_over(t, data["i(vsup)"], IDLE) * 1e6
    bench.emit("idd_ua", idd_ua)
    bench.emit("idd_off_ua", -mean_over(t, data["i(vsup)"], DISABLED) * 1e6)
    bench.emit("out_off_v", mean_over(t, data["out"], DISABLED))
    alive = idd_ua >= IDD_FLOOR_UA
    if not alive:
        print(f"supply current {idd_ua:.2f} uA under its floor", file=sys.stderr)

    # preamplifier gain from the -1 and +1 mV inputs
    before = [start - 10e-9 for start, _ in DECISIONS[:2]]
    vin = [at(t, data["inp"], x) - at(t, data["inn"], x) for x in before]
    vpre = [at(t, data["xdut.prep"], x) - at(t, data["xdut.pren"], x) for x in before]
    bench.emit("gain_pre", -(vpre[1] - vpre[0]) / (vin[1] - vin[0]))

    # The first decision only sets OUT low, because OUT's state before it is
    # unknown. The next two must each move OUT.
    delays = decisions(data, vdd)
    for name, delay in (("t_rise_ns", delays[1]), ("t_fall_ns", delays[2])):
        if delay is not None:
            bench.emit(name, delay * 1e9)
    failed = not alive or None in delays[1:]
    if delays[0] is None:
        print("first decision wrong", file=sys.stderr)
        failed = True
    bench.emit("t_decide_ns", FAILED_NS if failed else max(delays[1:]) * 1e9)

    for name, (node, start, stop) in CIN_WINDOWS.items():
        bench.emit(name, input_load(data, node, start, stop) * 1e15)
    bench.emit("kick_mv", kickback(data, ("outp", "outn")) * 1e3)
    bench.emit("kick_pin_mv", kickback(data, ("inp", "inn")) * 1e3)

    text = (folder / "run.log").read_text()
    first, first_width = search(text, "first")
    bench.emit("vos_mv", first * 1e3)
    bench.emit("vos_step_mv", first_width * 1e3)
    # the drift bench adds a search after 9 us of 30 mV overdrive
    if "--drift" in sys.argv[1:]:
        late, _ = search(text, "late", centre=first)
        bench.emit("vos_late_mv", late * 1e3)
        bench.emit("drift_mv", (late - first) * 1e3)


bench.main(measure)
