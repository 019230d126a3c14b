# ---------------------------------------------------------------------------
# post_loop.py    loop margins and common-mode kick decay
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.loop import gain_margin, injected_loop, phase_margin
from tiameas.figures import worst_settle
from tiameas.settle import NotSettled

# kick: 20 uA into each output from 2 to 5 us, record to 8 us
FAILED_US = 1000.0
KICK_EDGES = [(2e-6, 5e-6), (5e-6, 8e-6)]
KICK_SETTLE_US = 1.0
KICK_SHARE = 0.1
VCM_TOL_MIN = 0.5e-3
IDD_TOL_MIN = 2e-6


def kick_settle(t, v, tol_min):
    """Worst settling of the kick in us; a record still ringing at its
    end counts as failed rather than unmeasured."""
    try:
        return 1e6 * worst_settle(t, v, KICK_EDGES, KICK_SHARE, tol_min)
    except NotSettled as error:
        print(f"kick not settled: {error}", file=sys.stderr)
        return FAILED_US


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        bench.emit("kick_vcm_us", FAILED_US)
        bench.emit("kick_idd_us", FAILED_US)
        bench.emit("pm_diff_deg", 0.0)
        bench.emit("gm_diff_db", 0.0)
        bench.emit("pm_cm_deg", 0.0)
        return

    freq, T_diff = injected_loop(folder, "d")
    pm_diff, fc_diff = phase_margin(freq, T_diff)
    gm_diff, f180_diff = gain_margin(freq, T_diff)
    freq, T_cm = injected_loop(folder, "c")
    pm_cm, fc_cm = phase_margin(freq, T_cm)

    # the kick covers the common-mode loops left inside the plant
    kick = read_wrdata(folder / "loop_kick.dat", ["vcm_out", "idd"])
    t = kick["time"]
    worst_vcm = kick_settle(t, kick["vcm_out"], VCM_TOL_MIN)
    worst_idd = kick_settle(t, kick["idd"], IDD_TOL_MIN)

    bench.emit("fc_diff_mhz", fc_diff / 1e6)
    bench.emit("f180_diff_mhz", f180_diff / 1e6)
    # loop gain at the band edges of both ranges
    for name, edge in (("t600k_db", 600e3), ("t700k_db", 700e3), ("t3m5_db", 3.5e6)):
        bench.emit(name, 20 * np.log10(np.interp(edge, freq, np.abs(T_diff))))
    bench.emit("fc_cm_mhz", fc_cm / 1e6)
    bench.emit("kick_vcm_us", worst_vcm)
    bench.emit("kick_idd_us", worst_idd)
    bench.emit("pm_diff_deg", pm_diff)
    bench.emit("gm_diff_db", gm_diff)
    if max(worst_vcm, worst_idd) > KICK_SETTLE_US:
        print("common-mode kick rings past 1 us: pm_cm_deg set to 0", file=sys.stderr)
        pm_cm = 0.0
    bench.emit("pm_cm_deg", pm_cm)


bench.main(measure)
