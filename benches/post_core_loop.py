# ---------------------------------------------------------------------------
# post_core_loop.py    CMFB loop margin of the core alone
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, require
from tiameas.loop import injected_loop, phase_margin

# The core alone draws its stage currents from the ideal 20 and 10 uA
# references, so a core that is off or half-biased sits far below this.
CORE_IDD_FLOOR_MA = 0.5


def measure(folder):
    figures = bench.log_figures(folder)
    if require(figures, "idd_ma") < CORE_IDD_FLOOR_MA:
        print("core supply current under its floor", file=sys.stderr)
        bench.emit("pm_cm_deg", 0.0)
        return
    freq, T_cm = injected_loop(folder, "c")
    pm_cm, fc_cm = phase_margin(freq, T_cm)
    bench.emit("fc_cm_mhz", fc_cm / 1e6)
    bench.emit("pm_cm_deg", pm_cm)


bench.main(measure)
