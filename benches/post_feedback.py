# ---------------------------------------------------------------------------
# post_feedback.py    range-H resistance of each feedback side
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.spice import MeasureError

STEP = 0.05     # output to input, V

# The current into the held input is positive on side P and negative on
# side N, whose output sits below its input.
SIDES = {"p": ("i_inn", 1), "n": ("i_inp", -1)}


def measure(folder):
    data = read_wrdata(folder / "feedback_h.dat", ["i_inn", "i_inp"])
    rng = data["v-sweep"]
    if len(rng) != 2 or not rng[-1] > rng[0]:
        raise MeasureError(f"RNG steps {list(rng)}, expected range L then range H")
    for side, (name, sign) in SIDES.items():
        current = sign * float(data[name][-1])
        # A point where ngspice gave up can still be written, so the reading is checked here.
        if not math.isfinite(current) or current <= 0:
            raise MeasureError(f"side {side}: current {current:g} A into the input is not a valid reading")
        bench.emit(f"rh_{side}_dbohm", 20 * math.log10(STEP / current))


bench.main(measure)
