# ---------------------------------------------------------------------------
# mismatch.py    per-corner summary of the make mc sweep
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from provenance import commit_name  # noqa: E402

from tiameas.spice import MeasureError, parse_figures, require  # noqa: E402

SAMPLES = 30

# bench, figure printed by it, column of the summary
FIGURES = (
    ("offset_l", "vos_mv",      "vos"),
    ("offset_l", "vcm_v",       "vcm"),
    ("offset_l", "idd_ma",      "idd"),
    ("small_h",  "bw_mhz",      "bw_h"),
    ("loop_h",   "pm_diff_deg", "pm_diff_h"),
    ("cal_l",    "residual_mv", "res_l"),
    ("cal_h",    "residual_mv", "res_h"),
)

# limits of the specification and of the project's rows
VOS_MAX_MV     = 60.0
VCM_RANGE_V    = (0.68, 0.72)
BW_H_MIN_MHZ   = 3.5
PM_DIFF_MIN    = 55.0
RESIDUAL_MV    = 3.0

COLUMNS = ["corner", "samples", "vos_mean_mv", "vos_sigma_mv", "vos_low_mv", "vos_high_mv",
           "vcm_min_v", "vcm_max_v", "idd_mean_ma", "idd_sigma_pct", "idd_min_ma", "idd_max_ma",
           "bw_h_min_mhz", "pm_diff_h_min_deg",
           "res_l_mean_mv", "res_l_sigma_mv", "res_l_worst_mv",
           "res_h_mean_mv", "res_h_sigma_mv", "res_h_worst_mv"]


def sample_figures(folder):
    """Figures that one sample's deck and post printed."""
    text = ""
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            text += path.read_text(errors="replace")
    if not text:
        raise MeasureError(f"{folder}: no run.log")
    return parse_figures(text)


def corner_samples(sweep, corner, samples=SAMPLES):
    """{column: array over the samples} of one corner's sweep folder."""
    values = {}
    for bench, figure, column in FIGURES:
        pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)\Z")
        runs = {}
        for folder in (sweep / "spec" / bench).glob(f"{corner}_sample_*"):
            match = pattern.match(folder.name)
            if match:
                runs[int(match.group(1))] = folder
        if sorted(runs) != list(range(1, samples + 1)):
            raise MeasureError(f"{sweep}: {bench} has samples {sorted(runs)}, "
                               f"not 1 to {samples}")
        values[column] = np.array([require(sample_figures(runs[k]), figure)
                                   for k in sorted(runs)])
    return values


def summary(corner, values, samples=SAMPLES):
    vos, idd = values["vos"], values["idd"]
    mean, sigma = float(np.mean(vos)), float(np.std(vos, ddof=1))
    return {
        "corner": corner,
        "samples": samples,
        "vos_mean_mv": mean,
        "vos_sigma_mv": sigma,
        "vos_low_mv": mean - 3 * sigma,
        "vos_high_mv": mean + 3 * sigma,
        "vcm_min_v": float(values["vcm"].min()),
        "vcm_max_v": float(values["vcm"].max()),
        "idd_mean_ma": float(np.mean(idd)),
        "idd_sigma_pct": 100 * float(np.std(idd, ddof=1) / np.mean(idd)),
        "idd_min_ma": float(idd.min()),
        "idd_max_ma": float(idd.max()),
        "bw_h_min_mhz": float(values["bw_h"].min()),
        "pm_diff_h_min_deg": float(values["pm_diff_h"].min()),
        **residual("res_l", values["res_l"]),
        **residual("res_h", values["res_h"]),
    }


def residual(name, values):
    """Mean, sigma and the larger end of mean +- 3 sigma of the residual
    after the trim search."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {f"{name}_mean_mv": mean, f"{name}_sigma_mv": sigma,
            f"{name}_worst_mv": abs(mean) + 3 * sigma}


def misses(row):
    found = []
    if max(abs(row["vos_low_mv"]), abs(row["vos_high_mv"])) > VOS_MAX_MV:
        found.append(f"offset 3 sigma {row['vos_low_mv']:.4g} to {row['vos_high_mv']:.4g} mV")
    if row["vcm_min_v"] < VCM_RANGE_V[0] or row["vcm_max_v"] > VCM_RANGE_V[1]:
        found.append(f"common mode {row['vcm_min_v']:.4g} to {row['vcm_max_v']:.4g} V")
    if row["bw_h_min_mhz"] < BW_H_MIN_MHZ:
        found.append(f"bw_h {row['bw_h_min_mhz']:.4g} MHz")
    if row["pm_diff_h_min_deg"] < PM_DIFF_MIN:
        found.append(f"pm_diff_h {row['pm_diff_h_min_deg']:.4g} deg")
    for name in ("res_l", "res_h"):
        if 3 * row[f"{name}_sigma_mv"] > RESIDUAL_MV:
            found.append(f"{name} 3 sigma {3 * row[f'{name}_sigma_mv']:.4g} mV")
    return found


def netlists(folder):
    """What the sweep's log says stayed schematic, or that every block was
    extracted."""
    log = Path(str(folder).rstrip("/") + ".log")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{log}: {error}") from error
    match = re.search(r"Schematic of ([^;]+);", text)
    return f"schematic of {match.group(1)}" if match else "every block extracted"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="summary CSV")
    parser.add_argument("sweeps", nargs="+", help="CORNER=FOLDER of each signoff sim --out")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()

    rows, missed, kinds = [], [], set()
    try:
        for entry in args.sweeps:
            corner, _, folder = entry.partition("=")
            if not folder:
                raise MeasureError(f"{entry!r} is not CORNER=FOLDER")
            kinds.add(netlists(folder))
            row = summary(corner, corner_samples(Path(folder), corner, args.samples), args.samples)
            rows.append(row)
            missed += [f"{corner}: {text}" for text in misses(row)]
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")

    # the summary itself is left out, or the file it replaces would count
    # as an uncommitted change
    commit = commit_name(leave_out=(Path(args.out).resolve().relative_to(ROOT),)
                         if Path(args.out).resolve().is_relative_to(ROOT) else ())
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by tools/mismatch.py from make mc at commit {commit}, "
                     f"{args.samples} fixed seeds a corner, {'; '.join(sorted(kinds))}\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) and math.isfinite(value)
                                   else value) for key, value in row.items()})
    for row in rows:
        print(f"{row['corner']:<8} offset {row['vos_low_mv']:7.2f} to {row['vos_high_mv']:6.2f} mV, "
              f"cm {row['vcm_min_v']:.4f} to {row['vcm_max_v']:.4f} V, "
              f"idd {row['idd_mean_ma']:.3f} mA sigma {row['idd_sigma_pct']:.1f} %, "
              f"bw_h {row['bw_h_min_mhz']:.4g} MHz, pm_diff_h {row['pm_diff_h_min_deg']:.4g} deg, "
              f"residual 3 sigma {3 * row['res_l_sigma_mv']:.3g} (L) {3 * row['res_h_sigma_mv']:.3g} mV (H)")
    for text in missed:
        print(f"missed {text}")


if __name__ == "__main__":
    main()
