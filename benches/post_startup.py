# ---------------------------------------------------------------------------
# post_startup.py    common-mode and bias settling, supply power
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.figures import floored_settle, largest_excursion, startup_cm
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
    data = read_wrdata(folder / "startup.dat", ["vdd", "vin_cm", "vout_cm", "idd", "ibias"])
    t, vdd, vin_cm, vcm, idd, ibias = (data[name] for name in
                                       ("time", "vdd", "vin_cm", "vout_cm", "idd", "ibias"))
    if t[-1] < EN_RISE + 4e-6:
        raise MeasureError(f"record ends at {t[-1]:g} s")
    floor = bench.idd_floor_ma() * 1e-3

    # bias after the ramp and after the enable
    bias = floored_settle(t, ibias, [(RAMP_END, EN_FALL), (EN_RISE, t[-1])],
                          BIAS_TOL, BIAS_FLOOR)
    bench.emit("ibias_ua", ibias[-1] * 1e6)
    bias_us = FAILED_US if bias is None else 1e6 * bias

    # settled by the supply ramp with EN high, and again after EN rises
    cm_ramp = at(t, vcm, EN_FALL - 10e-9)
    idd_ramp = at(t, idd, EN_FALL - 10e-9)
    bench.emit("vcm_ramp_v", cm_ramp)
    bench.emit("idd_ramp_ma", idd_ramp * 1e3)
    from_ramp, from_enable = startup_cm(t, vcm, idd, floor, RAMP_END, EN_FALL - 10e-9,
                                        EN_RISE, VCM_TARGET, VCM_TOL)
    for name, value in (("cm_ramp_us", from_ramp), ("cm_enable_us", from_enable)):
        if value is None:
            print(f"{name}: common mode not settled", file=sys.stderr)
        bench.emit(name, FAILED_US if value is None else 1e6 * value)
    cm_us = FAILED_US if None in (from_ramp, from_enable) else 1e6 * max(from_ramp, from_enable)

    # dip or overshoot of the output common mode after enable
    excursion, extreme = largest_excursion(t, vcm, VCM_TARGET, EN_RISE)
    bench.emit("cm_excursion_mv", excursion * 1e3)
    bench.emit("cm_extreme_v", extreme)

    settled = t >= t[-1] - 1e-6
    idd_final = float(np.mean(idd[settled]))
    bench.emit("idd_ma", idd_final * 1e3)
    bench.emit("vin_cm_v", float(np.mean(vin_cm[settled])))
    bench.emit("bias_settle_us", bias_us)
    bench.emit("cm_settle_us", cm_us)
    power_mw = float(np.mean(vdd[settled] * idd[settled])) * 1e3
    if idd_final < floor:
        print("supply current under its floor: power not judged", file=sys.stderr)
        power_mw = 99.0
    bench.emit("power_mw", power_mw)


bench.main(measure)
