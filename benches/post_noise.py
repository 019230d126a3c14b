# ---------------------------------------------------------------------------
# post_noise.py    input-referred noise and its largest contributors
# ---------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata, require
from tiameas.noise import (contributions, feedback_devices, input_density, input_noise,
                           resistor_noise)
from tiameas.spice import MeasureError, write_wrdata

SHOWN = 6
# every device of the feedback block, schematic or extracted: its resistors,
# TGs and the range inverter, whose noise stays on a DC gate
FEEDBACK = re.compile(r"xdut\.xfb\.")
FLAT = re.compile(r"xdut\.(x[^.]+)")
TRIM = re.compile(r"\.xdac\.")
# --point: the deck ran the 500 kHz point alone, with no density curve
POINT = "--point" in sys.argv[1:]
if POINT:
    sys.argv.remove("--point")

# the TG and poly flicker move the share slightly off 8kT/Rf
RF_AGREEMENT = 0.05


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        bench.emit("in_pa", 99.0)
        return

    in_a = input_noise(require(figures, "vn_out"), require(figures, "zt_500k"))
    try:
        listing = (folder / "noise_parts.txt").read_text()
    except OSError as error:
        raise MeasureError(f"noise listing: {error}") from error
    parts = contributions(listing)
    total = sum(parts.values())
    for name, power in sorted(parts.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"contributor {name} {100 * power / total:.1f} %")

    # the feedback resistors' share against 8kT/Rf, both sides together. A
    # drawn top is flat, so its feedback devices are found in its netlist.
    flat = set()
    netlist = folder / "cells.spice"
    if netlist.is_file() and re.search(r"^\.subckt\s+tia\s", netlist.read_text(), re.M | re.I):
        flat = feedback_devices(netlist.read_text())

    def in_feedback(name):
        match = FLAT.match(name)
        return bool(FEEDBACK.search(name)) or bool(match and match.group(1) in flat)

    share = sum(power for name, power in parts.items() if in_feedback(name)) / total
    temp_c = bench.temperature()
    rf_a = in_a * math.sqrt(share)
    expected_a = resistor_noise(require(figures, "zt_low"), temp_c)
    bench.emit("rf_noise_pa", rf_a * 1e12)
    bench.emit("rf_expected_pa", expected_a * 1e12)
    if abs(rf_a / expected_a - 1) > RF_AGREEMENT:
        raise MeasureError(
            f"feedback noise {rf_a:.3g} A/rtHz against {expected_a:.3g} from 8kT/Rf")
    bench.emit("in_pa", in_a * 1e12)

    # the trim DAC's own share
    trim_parts = [power for name, power in parts.items() if TRIM.search(name)]
    if not trim_parts:
        raise MeasureError("no noise contribution of the trim DAC in the listing")
    trim = sum(trim_parts) / total
    bench.emit("dac_noise_pa", in_a * math.sqrt(trim) * 1e12)

    # density curve of the sweep, in A/rtHz; the full-scale decks run the
    # 500 kHz point alone
    if POINT:
        return
    out = read_wrdata(folder / "noise_out.dat", ["onoise_spectrum"])
    ac = read_wrdata(folder / "noise_zt.dat", ["zt"])
    density = input_density(out["frequency"], out["onoise_spectrum"],
                            ac["frequency"], ac["zt"])
    write_wrdata(folder / "noise_density.dat",
                 {"frequency": out["frequency"], "in_density": density})


bench.main(measure)
