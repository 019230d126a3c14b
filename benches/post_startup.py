# ---------------------------------------------------------------------------
# post_startup.py    common-mode and bias settling, supply power
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.figures import floored_settle
from tiameas.settle import NotSettled, settle_time
from tiameas.spice import MeasureError

RAMP_END = 2e-6
EN_FALL = 8e-6
EN_RISE = 10e-6
VCM_TARGET = 0.7
VCM_TOL = 20e-3
BIAS_TOL = 0.05
BIAS_FLOOR = 5e-6
FAILED_US = 1000.0


def at(t, v, instant):
    return float(np.interp(instant, t, v))


def measure(folder):
    data = read_wrdata(folder / "startup.dat", ["vdd", "vout_cm", "idd", "ibias"])
    t, vdd, vcm, idd, ibias = (data[name] for name in
                               ("time", "vdd", "vout_cm", "idd", "ibias"))
    if t[-1] < EN_RISE + 4e-6:
        raise MeasureError(f"record ends at {t[-1]:g} s")
    floor = bench.idd_floor_ma() * 1e-3

    # bias after the ramp and after the enable
    bias = floored_settle(t, ibias, [(RAMP_END, EN_FALL), (EN_RISE, t[-1])],
                          BIAS_TOL, BIAS_FLOOR)
    bench.emit("ibias_ua", ibias[-1] * 1e6)
    bias_us = FAILED_US if bias is None else 1e6 * bias

    # powered up with EN high: settled before EN falls
    cm_ramp = at(t, vcm, EN_FALL - 10e-9)
    idd_ramp = at(t, idd, EN_FALL - 10e-9)
    bench.emit("vcm_ramp_v", cm_ramp)
    bench.emit("idd_ramp_ma", idd_ramp * 1e3)
    ramp_ok = abs(cm_ramp - VCM_TARGET) <= VCM_TOL and idd_ramp >= floor

    # from EN rising, counted only while the supply current is alive
    alive = idd >= floor
    window = t >= EN_RISE
    try:
        cm_us = 1e6 * settle_time(t[window], vcm[window], VCM_TARGET, VCM_TOL,
                                  EN_RISE, ok=alive[window])
    except NotSettled as error:
        print(f"common mode not settled: {error}", file=sys.stderr)
        cm_us = FAILED_US
    if not ramp_ok:
        print("not settled at the end of the supply ramp", file=sys.stderr)
        cm_us = FAILED_US

    settled = t >= t[-1] - 1e-6
    idd_final = float(np.mean(idd[settled]))
    bench.emit("idd_ma", idd_final * 1e3)
    bench.emit("bias_settle_us", bias_us)
    bench.emit("cm_settle_us", cm_us)
    power_mw = float(np.mean(vdd[settled] * idd[settled])) * 1e3
    if idd_final < floor:
        print("supply current under its floor: power not judged", file=sys.stderr)
        power_mw = 99.0
    bench.emit("power_mw", power_mw)


bench.main(measure)
