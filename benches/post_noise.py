# ---------------------------------------------------------------------------
# post_noise.py    input-referred noise and its largest contributors
# ---------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, require
from tiameas.spice import MeasureError

BOLTZMANN = 1.380649e-23
SHOWN = 6
FEEDBACK = re.compile(r"\.xfb\.x(rf|rh|tg)")
# poly flicker and the TG keep the feedback share a little off 8kT/Rf
RF_AGREEMENT = 0.15


def contributions(path):
    """Noise power of each device at the output, from 'print all'."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    parts = {}
    for name, value in re.findall(r"^(onoise\S*)\s*=\s*(\S+)", text, re.MULTILINE):
        device = (re.fullmatch(r"onoise\.m\.(\S+)\.msky130_fd_pr__\w+", name)
                  or re.fullmatch(r"onoise_r\.(\S+)\.r(?:body|head)", name))
        if device:
            key = device.group(1)
            parts[key] = parts.get(key, 0.0) + float(value)
    if not parts:
        raise MeasureError(f"{path}: no device contributions")
    return parts


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        bench.emit("in_pa", 99.0)
        return

    zt_low = require(figures, "zt_low")
    zt_500k = require(figures, "zt_500k")
    vn_out = require(figures, "vn_out")
    if zt_500k <= 0 or vn_out <= 0:
        raise MeasureError("transimpedance or output noise not above zero")
    in_pa = vn_out / zt_500k * 1e12

    parts = contributions(folder / "noise_parts.txt")
    total = sum(parts.values())
    ranked = sorted(parts.items(), key=lambda item: -item[1])
    for name, power in ranked[:SHOWN]:
        print(f"contributor {name} {100 * power / total:.1f} %")

    # the feedback resistors' share against 8kT/Rf, both sides together
    temp = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    share = sum(power for name, power in parts.items() if FEEDBACK.search(name)) / total
    if share <= 0:
        raise MeasureError("the feedback resistors show no noise")
    rf_pa = in_pa * math.sqrt(share)
    expected_pa = math.sqrt(8 * BOLTZMANN * temp / zt_low) * 1e12
    bench.emit("rf_noise_pa", rf_pa)
    bench.emit("rf_expected_pa", expected_pa)
    if abs(rf_pa / expected_pa - 1) > RF_AGREEMENT:
        raise MeasureError(
            f"feedback noise {rf_pa:.3g} pA/rtHz against {expected_pa:.3g} from 8kT/Rf")
    bench.emit("in_pa", in_pa)


bench.main(measure)
