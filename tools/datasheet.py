# ---------------------------------------------------------------------------
# datasheet.py    datasheet of the TIA from one whole sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import fnmatch
import hashlib
import io
import json
import math
import re
import string
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tiameas.loop import injected_loop  # noqa: E402
from tiameas.spice import MeasureError, parse_figures, read_wrdata  # noqa: E402

GENERATOR = "tools/datasheet.py"
FIGSIZE = (6.0, 3.5)
DPI = 100
PNG_LIMIT = 120_000
COLORS = ["#1f77b4", "#2ca02c", "#d62728", "#ff7f0e", "#9467bd", "#8c564b", "#17becf"]

# start-up benches: supply ramp, then EN low and high again
RAMP_END_US = 2.0
EN_FALL_US = 8.0
EN_RISE_US = 10.0
STARTUP_CORNER = "ss_cold"
TYPICAL = "tt"

# figures of the start-up benches in the tables of section 7
ENABLE_BENCHES = ("startup_l", "startup_h")
ENABLE_FIGURES = [("cm_excursion_mv", "largest excursion", "mV"),
                  ("cm_extreme_v", "voltage reached", "V")]
OPEN_BENCHES = ("startup_open_l", "startup_open_h")
OPEN_FIGURES = [("cm_ramp_us", "settling after the ramp", "us"),
                ("cm_enable_us", "settling after EN", "us"),
                ("vin_cm_v", "settled input common mode", "V"),
                ("idd_ma", "settled supply current", "mA")]

MODEL_FIGURES = ["zt_err_db", "im3_dbc", "noise_l_pa", "noise_h_pa", "hd3_l_dbc",
                 "ota_a0_db", "ota_gbw_mhz", "ota_p1_khz", "ota_p2_mhz", "ota_p3_mhz",
                 "ota_zero_mhz"]
ACCURACY_KEYS = {"zt_db": "dB", "noise_pct": "%", "hd3_db": "dB"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff calls an extracted netlist layout in values.csv, and a run of kind
# models that is not on the schematic configured
NETLIST_WORDS = {"layout": "extracted"}


class DatasheetError(Exception):
    """An input of the datasheet is missing or cannot be read."""


def number(value):
    return f"{value:.4g}"


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from error


def read_data(path, names):
    try:
        return read_wrdata(path, names)
    except MeasureError as error:
        words = str(error)
        raise DatasheetError(words if str(path) in words else f"{path}: {words}") from error


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from error


def figure_of(figures, name, where):
    """Finite figure of a log, or a clear failure naming the log."""
    if name not in figures:
        raise DatasheetError(f"{where}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: figure {name} is {value}")
    return value


def log_figures(path, names):
    figures = parse_figures(read_text(path))
    return {name: figure_of(figures, name, path) for name in names}


# ---------------------------------------------------------------------------
# Configuration, pending list and model accuracy
# ---------------------------------------------------------------------------

class Config:
    """Rows and corners of a sign-off configuration and its includes."""

    def __init__(self, path):
        self.path = Path(path)
        self.root = self.path.resolve().parent.parent
        data = read_toml(self.path)
        self.name = data.get("name", self.path.stem)
        self.rows = list(data.get("spec", []))
        self.corner_data = list(data.get("corner", []))
        include = data.get("include")
        if include:
            included = read_toml(self.root / include)
            self.rows = list(included.get("spec", [])) + self.rows
            self.corner_data = list(included.get("corner", [])) + self.corner_data
        self.corners = [corner.get("name") for corner in self.corner_data]
        if not self.corners or None in self.corners:
            raise DatasheetError(f"{self.path}: no corners, or one without a name")
        for row in self.rows:
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{self.path}: a row without name or figure")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{self.path}: row {row['name']} has no limit")

    def display(self):
        try:
            return str(self.path.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.path)


def read_pending(path):
    """(key, reason) of every row of the pending list."""
    items = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}: row {line.strip()!r} gives no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and \
                fnmatch.fnmatchcase(config, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_accuracy(path):
    data = read_toml(path)
    accuracy = {}
    for key in ACCURACY_KEYS:
        value = data.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: {key} must be a number above zero")
        accuracy[key] = float(value)
    return accuracy


# ---------------------------------------------------------------------------
# Sign-off runs
# ---------------------------------------------------------------------------

class Run:
    """Folder of one whole sign-off run of a configuration."""

    def __init__(self, folder, config, commit):
        self.folder = Path(folder)
        self.config = config
        self.commit = commit
        report_path = self.folder / "report.json"
        try:
            self.report = json.loads(read_text(report_path))
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report_path}: not JSON ({error})") from error
        if not isinstance(self.report, dict):
            raise DatasheetError(f"{report_path}: not a report")
        # the report holds no date, so the run is dated by its report file
        stamp = report_path.stat().st_mtime
        self.date = datetime.datetime.fromtimestamp(stamp).strftime("%Y-%m-%d %H:%M")
        self.netlists = self.read_netlists(self.folder / "netlists")
        self.values = self.read_values(self.folder / "spec" / "values.csv")
        self.changed = self.changed_inputs(report_path)
        self.cache = {}

    def read_values(self, path):
        lines = [line for line in read_text(path).splitlines()
                 if line.strip() and not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {reader.fieldnames} is not {VALUES_HEADER}")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}:{line}: wrong number of fields")
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}:{line}: value {record['value']!r}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {record['value']!r}")
            where = record["where"]
            corner = where.split(",")[0].split(" sample ")[0].strip()
            if corner not in self.config.corners:
                raise DatasheetError(f"{path}:{line}: unknown corner in {where!r}")
            kind = "sample" if " sample " in where else "statistic" if "," in where else "corner"
            netlist = NETLIST_WORDS.get(record["netlist"], record["netlist"])
            if netlist == "configured" and "schematic" not in self.netlists.values():
                netlist = "extracted"
            values.setdefault(record["row"], []).append(
                {"where": where, "corner": corner, "kind": kind, "value": value,
                 "unit": record["unit"], "netlist": netlist})
        if not values and self.report.get("checks", {}).get("spec", {}).get(
                "status") not in ("fail", "open"):
            raise DatasheetError(f"{path}: no figures")
        return values

    def read_netlists(self, folder):
        # a run whose extraction failed or stands open writes no netlists;
        # its transistor figures are then none, and label() says so
        if not folder.is_dir() and self.report.get("checks", {}).get("pex", {}).get(
                "status") in ("fail", "open"):
            return {}
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no netlists of the run")
        netlists = {}
        for path in sorted(folder.glob("*.spice")):
            parts = path.name.split(".")
            netlists[parts[0]] = "schematic" if "schematic" in parts[1:] else "extracted"
        if not netlists:
            raise DatasheetError(f"{folder}: no netlists of the run")
        return netlists

    def changed_inputs(self, report_path):
        """Inputs of the run whose files have changed since, by their hashes."""
        inputs = self.report.get("inputs")
        if not isinstance(inputs, dict) or not inputs:
            raise DatasheetError(f"{report_path}: no inputs with their hashes")
        changed = []
        for name, digest in sorted(inputs.items()):
            path = self.config.root / name
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed

    def status(self, name, stretch):
        """signoff's own word on a row: pass or fail, or for a stretch row
        the start of its note."""
        where = self.folder / "report.json"
        spec = self.report.get("checks", {}).get("spec")
        if not isinstance(spec, dict):
            raise DatasheetError(f"{where}: no spec check")
        if stretch:
            prefix = f"stretch row {name}, "
            for note in spec.get("notes", []):
                if isinstance(note, str) and note.startswith(prefix):
                    return note[len(prefix):].split(":")[0]
        else:
            for item in spec.get("items", []):
                if isinstance(item, dict) and item.get("name") == name:
                    return str(item.get("status"))
        raise DatasheetError(f"{where}: no status of row {name}")

    def label(self):
        """Netlist label of the run's transistor curves."""
        if not self.netlists:
            return "not extracted"
        return "extracted" if "extracted" in self.netlists.values() else "schematic"

    def netlist_words(self):
        extracted = [cell for cell, kind in self.netlists.items() if kind == "extracted"]
        schematic = [cell for cell, kind in self.netlists.items() if kind == "schematic"]
        words = []
        if extracted:
            words.append(f"{', '.join(extracted)} extracted from the layout")
        if schematic:
            words.append(f"{', '.join(schematic)} schematic")
        return " and ".join(words)

    def inputs_words(self):
        if not self.changed:
            return "unchanged since the run"
        return f"changed since the run: {', '.join(self.changed)}"

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of bench {bench} at {corner}")
        return folder

    def figures(self, bench, corner, names, log="post.log"):
        return log_figures(self.bench(bench, corner) / log, names)

    def data(self, bench, corner, name, vectors):
        key = (bench, corner, name)
        if key not in self.cache:
            self.cache[key] = read_data(self.bench(bench, corner) / name, vectors)
        return self.cache[key]

    def loop(self, bench, corner, mode):
        """Loop gain of one injection mode, as post_loop.py takes it."""
        key = (bench, corner, mode)
        if key not in self.cache:
            try:
                self.cache[key] = injected_loop(self.bench(bench, corner), mode)
            except MeasureError as error:
                raise DatasheetError(f"{bench} at {corner}: {error}") from error
        return self.cache[key]

    def describe(self):
        return (f"run {self.config.name} of {self.config.display()} on {self.date}, "
                f"commit {self.commit}")

    def verdict(self):
        verdict = self.report.get("verdict")
        if not isinstance(verdict, str) or not verdict:
            raise DatasheetError(f"{self.folder / 'report.json'}: no verdict")
        return verdict


def commit_name(root):
    """Commit of HEAD and whether the tree is clean, leaving out the
    datasheet's own outputs."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":!doc/datasheet.md", ":!doc/*.png"],
                                 cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit ({error})") from error
    return f"{commit}, {'uncommitted changes' if changes else 'clean tree'}"


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

def limit_words(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def margin(row, value):
    """Distance inside the limits, negative outside."""
    margins = []
    if row.get("min") is not None:
        margins.append(value - row["min"])
    if row.get("max") is not None:
        margins.append(row["max"] - value)
    return min(margins)


def judge_row(row, run, pending):
    """Cells, worst figure and status of one row in one run."""
    entries = run.values.get(row["name"], [])
    corners = row.get("corners", run.config.corners)
    reason = pending_reason(pending, run.config.name, row["name"])
    cells = {}
    judged = []
    for corner in run.config.corners:
        here = [entry for entry in entries if entry["corner"] == corner]
        if not here:
            cells[corner] = "not measured" if corner in corners and not row.get("samples") \
                else ""
            continue
        values = [entry["value"] for entry in here]
        judged += [(value, corner) for value in values]
        if row.get("samples"):
            if here[0]["kind"] == "statistic":
                what = f"{row.get('statistic')} of {row['samples']}"
            else:
                what = f"{len(values)} samples"
            cells[corner] = f"{number(min(values))} / {number(max(values))} ({what})"
        else:
            cells[corner] = " / ".join(number(value) for value in values)

    measured = [corner for corner in corners if any(e["corner"] == corner for e in entries)]
    if row.get("samples"):
        missing = [] if entries else ["samples"]
    else:
        missing = [corner for corner in corners if corner not in measured]
    if judged:
        value, corner = min(judged, key=lambda pair: margin(row, pair[0]))
        spread = len({c for _, c in judged}) > 1 and not row.get("samples")
        if spread and len({v for v, _ in judged}) == 1:
            worst = f"{number(value)} at every corner"
        else:
            worst = f"{number(value)} at {corner}" if spread else number(value)
    else:
        worst = "no figure"

    if missing and not judged:
        status = "not measured"
    elif missing:
        status = f"not measured at {', '.join(missing)}"
    elif all(margin(row, v) >= 0 for v, _ in judged):
        status = "met"
    else:
        status = "missed"

    # the figures and signoff's verdict on them must agree
    verdict = run.status(row["name"], row.get("stretch"))
    agrees = verdict in ("pass", "fail") and (verdict == "pass") == (status == "met") \
        or verdict.startswith("met") and status == "met" \
        or verdict.startswith(("missed", "not measured")) and status != "met" \
        or verdict == "error" and status == "not measured"
    if not agrees:
        raise DatasheetError(f"row {row['name']}: signoff says {verdict!r}, "
                             f"the figures of values.csv say {status}")
    ok = status == "met"
    if reason is not None:
        status = f"open, {status}"
    if row.get("stretch"):
        status = f"stretch, {status}"
    netlists = ", ".join(sorted({entry["netlist"] for entry in entries})) or "none"
    if row["figure"].startswith("model."):
        netlists = f"model ({netlists})"
    return {"row": row, "cells": cells, "worst": worst, "status": status,
            "netlist": netlists, "pending": reason, "ok": ok, "run": run}


def spec_table(judgements, corners):
    header = ["Row", "Limit", "Unit"] + corners + ["Worst", "Status", "Netlist"]
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for item in judgements:
        row = item["row"]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = [name, limit_words(row), row.get("unit", "")]
        cells += [item["cells"].get(corner, "") for corner in corners]
        cells += [item["worst"], item["status"], item["netlist"]]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

class Figures:
    """PNGs held in memory until every input has been read."""

    # A caption carries this mark of its figure until the sheet is whole,
    # because the figures are generated in another order than they are placed.
    MARK = re.compile("\0([^\0]+)\0")

    def __init__(self):
        self.items = []

    def caption(self, name, data, words, alt):
        if any(name == item for item, _ in self.items):
            raise DatasheetError(f"figure {name} is generated twice")
        self.items.append((name, data))
        return f"![{alt}]({name})\n\n*Figure \0{name}\0. {words}*"

    def add(self, name, fig, caption, alt):
        buffer = io.BytesIO()
        fig.savefig(buffer, format="png", dpi=DPI)
        plt.close(fig)
        data = buffer.getvalue()
        if len(data) >= PNG_LIMIT:
            raise DatasheetError(f"{name}: {len(data)} bytes, over {PNG_LIMIT}")
        return self.caption(name, data, f"{caption} Generated by {GENERATOR}.", alt)

    def place(self, name, caption, alt, folder):
        if not (folder / name).is_file():
            raise DatasheetError(f"{folder / name}: picture missing")
        return self.caption(name, None, caption, alt)

    def number(self, body):
        """The sheet with its figures numbered in their order of appearance."""
        order = self.MARK.findall(body)
        for name, _ in self.items:
            if name not in order:
                raise DatasheetError(f"figure {name} is generated but not placed")
            if order.count(name) > 1:
                raise DatasheetError(f"figure {name} is placed {order.count(name)} times")
        numbers = {name: index for index, name in enumerate(order, start=1)}
        return self.MARK.sub(lambda match: str(numbers[match.group(1)]), body)


def axes(rows=1):
    fig, grid = plt.subplots(rows, 1, figsize=FIGSIZE, dpi=DPI, sharex=True, squeeze=False)
    return fig, [ax for (ax,) in grid]


def finish(fig, ax_list):
    # fixed margins, because tight_layout costs seconds on log axes
    for ax in ax_list:
        ax.grid(True, linewidth=0.3, alpha=0.6)
        ax.tick_params(labelsize=7)
        ax.minorticks_off()
    fig.subplots_adjust(left=0.12, right=0.97, bottom=0.13, top=0.92, hspace=0.12, wspace=0.3)


def plot_zt(run, figures):
    fig, (ax,) = axes()
    corners = run.config.corners
    for style, bench in (("-", "small_l"), ("--", "small_h")):
        for color, corner in zip(COLORS, corners):
            data = run.data(bench, corner, "small.dat", ["zt"])
            ax.semilogx(data["frequency"], 20 * np.log10(np.abs(data["zt"])), style,
                        color=color, linewidth=0.9,
                        label=corner if bench == "small_l" else None)
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("transimpedance (dBohm)", fontsize=8)
    ax.legend(fontsize=7, ncol=len(corners), loc="lower left")
    ax.set_title(f"range L solid, range H dashed, {run.label()}", fontsize=8)
    finish(fig, [ax])
    return figures.add(
        "datasheet_zt.png", fig,
        f"Transimpedance vout_diff / (iin_p - iin_n) of range L (solid) and range H "
        f"(dashed) at every corner, from small_l and small_h, {run.label()}, "
        f"{run.describe()}.", "Transimpedance against frequency")


def plot_loop(run, figures, mode, what):
    fig, (top, bottom) = axes(2)
    corners = run.config.corners
    for style, bench in (("-", "loop_l"), ("--", "loop_h")):
        for color, corner in zip(COLORS, corners):
            freq, loop = run.loop(bench, corner, mode)
            top.semilogx(freq, 20 * np.log10(np.abs(loop)), style, color=color,
                         linewidth=0.9, label=corner if bench == "loop_l" else None)
            bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), style,
                            color=color, linewidth=0.9)
    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("|T| (dB)", fontsize=8)
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    top.legend(fontsize=7, ncol=len(corners), loc="lower left")
    top.set_title(f"{what} loop, range L solid, range H dashed, {run.label()}", fontsize=8)
    finish(fig, [top, bottom])
    return figures.add(
        f"datasheet_loop_{'diff' if mode == 'd' else 'cm'}.png", fig,
        f"{what.capitalize()} loop gain T and its phase by double injection, range L "
        f"(solid) and range H (dashed) at every corner, from loop_l and loop_h, "
        f"{run.label()}, {run.describe()}.", f"{what.capitalize()} loop gain")


def plot_noise(run, figures, limits):
    fig, (ax,) = axes()
    corners = run.config.corners
    for style, bench in (("-", "noise_l"), ("--", "noise_h")):
        for color, corner in zip(COLORS, corners):
            data = run.data(bench, corner, "noise_density.dat", ["in_density"])
            ax.loglog(data["frequency"], data["in_density"] * 1e12, style, color=color,
                      linewidth=0.9, label=corner if bench == "noise_l" else None)
    for marker, bench in (("v", "noise_l"), ("^", "noise_h")):
        ax.plot([500e3], [limits[bench]], marker, color="black", markersize=5,
                label=f"limit {bench}")
    ticks = [1, 2, 5, 10, 20, 50, 100, 200, 500]
    low, high = ax.get_ylim()
    ax.set_yticks([tick for tick in ticks if low <= tick <= high])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("input noise (pA/rtHz)", fontsize=8)
    ax.legend(fontsize=7, ncol=4, loc="upper right")
    ax.set_title(f"range L solid, range H dashed, {run.label()}", fontsize=8)
    finish(fig, [ax])
    return figures.add(
        "datasheet_noise.png", fig,
        f"Input-referred noise current density of range L (solid) and range H (dashed) "
        f"at every corner, from the sweeps of noise_l and noise_h, {run.label()}, "
        f"{run.describe()}. The markers are the limits at 500 kHz.",
        "Input noise current density")


def plot_hd3(run, figures, model, limit):
    fig, (ax,) = axes()
    for color, corner in zip(COLORS, run.config.corners):
        data = model[corner]["hd3_sweep"]
        ax.plot(data["vout_vpp"], data["hd3_dbc"], "-", color=color, linewidth=0.9,
                label=f"{corner}, model")
        circuit = run.figures("hd3_l", corner, ["vout_vpp", "hd3_dbc"])
        ax.plot([circuit["vout_vpp"]], [circuit["hd3_dbc"]], "o", color=color, markersize=4)
    ax.axhline(limit, color="black", linewidth=0.6, linestyle=":")
    ax.set_xlabel("differential output (Vpp)", fontsize=8)
    ax.set_ylabel("HD3 (dBc)", fontsize=8)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    ax.set_title(f"range L, 200 kHz, lines model, dots {run.label()}", fontsize=8)
    finish(fig, [ax])
    return figures.add(
        "datasheet_hd3.png", fig,
        f"Third harmonic in range L at 200 kHz against the differential output amplitude. "
        f"The lines are the model (hd3_sweep.dat of the model bench), the dots the "
        f"transistors of hd3_l ({run.label()}), and the dotted line the limit, "
        f"{run.describe()}.", "HD3 against output amplitude")


def plot_startup(run, figures):
    fig, (top, bottom) = axes(2)
    later = []
    for color, bench in zip(COLORS, ("startup_l", "startup_h")):
        data = run.data(bench, STARTUP_CORNER, "startup.dat", ["vdd", "vout_cm", "idd"])
        time_us = data["time"] * 1e6
        top.plot(time_us, data["vout_cm"], color=color, linewidth=0.9,
                 label=f"output common mode, {bench}")
        bottom.plot(time_us, data["idd"] * 1e3, color=color, linewidth=0.9, label=bench)
        if bench == "startup_l":
            top.plot(time_us, data["vdd"], color="gray", linewidth=0.7, label="VDD")
        later.append(data["idd"][time_us > 0.1] * 1e3)

    # the charging spike of the first step would hide the rest of the current
    later = np.concatenate(later)
    bottom.set_ylim(min(0.0, later.min()) - 0.1, 1.2 * later.max())
    for ax in (top, bottom):
        for instant in (RAMP_END_US, EN_FALL_US, EN_RISE_US):
            ax.axvline(instant, color="black", linewidth=0.5, linestyle=":")
    top.set_ylabel("voltage (V)", fontsize=8)
    bottom.set_ylabel("supply current (mA)", fontsize=8)
    bottom.set_xlabel("time (us)", fontsize=8)
    top.legend(fontsize=6, loc="lower right")
    top.set_title(f"{STARTUP_CORNER}, EN low from {EN_FALL_US:g} to {EN_RISE_US:g} us, "
                  f"{run.label()}", fontsize=8)
    finish(fig, [top, bottom])
    return figures.add(
        "datasheet_startup.png", fig,
        f"Start-up at {STARTUP_CORNER}: supply ramp with EN high, EN low at "
        f"{EN_FALL_US:g} us and high at {EN_RISE_US:g} us, from startup_l and startup_h, "
        f"{run.label()}, {run.describe()}. The supply current is cut off below 0.1 us, "
        f"where the first step charges the circuit.", "Start-up transient")


def preload(run):
    """Every data file of the curves, read before the first plot."""
    for corner in run.config.corners:
        for rng in ("l", "h"):
            run.data(f"small_{rng}", corner, "small.dat", ["zt"])
            run.data(f"noise_{rng}", corner, "noise_density.dat", ["in_density"])
            for mode in ("d", "c"):
                run.loop(f"loop_{rng}", corner, mode)
        run.figures("hd3_l", corner, ["vout_vpp", "hd3_dbc"])
    for bench in ENABLE_BENCHES:
        run.data(bench, STARTUP_CORNER, "startup.dat", ["vdd", "vout_cm", "idd"])
    for corner in run.config.corners:
        for bench in ENABLE_BENCHES:
            run.figures(bench, corner, [name for name, _, _ in ENABLE_FIGURES])
        for bench in OPEN_BENCHES:
            run.figures(bench, corner, [name for name, _, _ in OPEN_FIGURES])


def offset_samples(run, row):
    folders = sorted((run.folder / "spec" / "offset_l").glob("tt_sample_*"))
    if not folders:
        raise DatasheetError(f"{run.folder / 'spec' / 'offset_l'}: no mismatch samples")
    if row is not None and len(folders) != row.get("samples"):
        raise DatasheetError(f"offset_l: {len(folders)} samples, the row asks for "
                             f"{row.get('samples')}")
    return [log_figures(folder / "post.log", ["vos_mv", "vcm_v"]) for folder in folders]


def plot_offset(run, figures, samples, rows):
    fig, grid = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    for ax, name, unit, row in ((grid[0], "vos_mv", "output offset (mV)", rows["vos_mv"]),
                                (grid[1], "vcm_v", "output common mode (V)", rows["vcm_v"])):
        ax.hist([sample[name] for sample in samples], bins=10, color=COLORS[0],
                edgecolor="white")
        for key in ("min", "max"):
            if row is not None and row.get(key) is not None:
                ax.axvline(row[key], color="black", linewidth=0.6, linestyle=":")
        ax.set_xlabel(unit, fontsize=8)
        ax.set_ylabel("samples", fontsize=8)
    grid[0].set_title(f"{len(samples)} seeds at tt, range L, {run.label()}", fontsize=8)
    finish(fig, list(grid))
    return figures.add(
        "datasheet_offset.png", fig,
        f"Untrimmed differential output offset (vos_mv) and settled output common mode "
        f"(vcm_v) of the {len(samples)} fixed-seed mismatch samples of offset_l at tt, with "
        f"the limits dotted, {run.label()}, {run.describe()}.", "Mismatch histograms")


def plot_dac(run, figures):
    """Trim transfer and its steps at tt, both ranges."""
    from tiameas.trim import ZERO_CODE, read_codes, transfer
    fig, (top, bottom) = axes(2)
    for index, rng in enumerate(("l", "h")):
        folder = run.bench(f"dac_{rng}", TYPICAL)
        try:
            vout = read_codes(folder / "dac_codes.dat")["vout_mv"]
            found = transfer(vout)
        except MeasureError as error:
            raise DatasheetError(f"dac_{rng} at {TYPICAL}: {error}") from error
        codes = np.arange(vout.size)
        label = f"range {rng.upper()}, LSB {found['lsb_mv']:.3f} mV"
        top.plot(codes - ZERO_CODE, vout, color=COLORS[index], linewidth=0.9, label=label)
        bottom.plot(codes[1:] - ZERO_CODE, np.diff(vout) / found["lsb_mv"] - 1,
                    color=COLORS[index], linewidth=0.8)
    top.set_ylabel("OUTP - OUTN (mV)", fontsize=8)
    bottom.set_ylabel("DNL (LSB)", fontsize=8)
    bottom.set_xlabel("code - 64", fontsize=8)
    top.legend(fontsize=7)
    finish(fig, [top, bottom])
    return figures.add(
        "datasheet_dac.png", fig,
        f"Output offset of the trim at each of its 128 codes, read 0.9 us into each code of "
        f"dac_l and dac_h, and its step against the mean LSB (DNL), at {TYPICAL}, with "
        f"{run.netlist_words()}, {run.describe()}.", "Trim transfer and DNL")


def residual_samples(run, bench, row):
    folders = sorted((run.folder / "spec" / bench).glob("tt_sample_*"))
    if row is not None and len(folders) != row.get("samples"):
        raise DatasheetError(f"{bench}: {len(folders)} samples, the row asks for "
                             f"{row.get('samples')}")
    return [log_figures(folder / "command.log", ["residual_mv"])["residual_mv"]
            for folder in folders]


def plot_residual(run, figures, rows):
    fig, grid = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    for ax, rng in zip(grid, ("l", "h")):
        values = residual_samples(run, f"cal_{rng}", rows[rng])
        ax.hist(values, bins=10, color=COLORS[0], edgecolor="white")
        ax.set_xlabel(f"residual offset, range {rng.upper()} (mV)", fontsize=8)
        ax.set_ylabel("samples", fontsize=8)
        ax.set_title(f"{len(values)} seeds, 3 sigma {3 * np.std(values):.2f} mV", fontsize=8)
    finish(fig, list(grid))
    return figures.add(
        "datasheet_residual.png", fig,
        f"Output offset left by the trim search (cal_l and cal_h) over the fixed-seed "
        f"mismatch samples at tt, with {run.netlist_words()}, {run.describe()}.",
        "Residual histograms")


CMP_FIGURES = [("cmp", "t_decide_ns", "decision, 1 mV after auto-zero", "ns"),
               ("cmp", "cin_ff", "input capacitance a side", "fF"),
               ("cmp", "kick_mv", "kickback at the TIA outputs", "mV"),
               ("cmp", "gain_pre", "preamplifier gain", ""),
               ("cmp", "idd_ua", "supply current, idle", "uA")]


def cmp_table(run):
    corners = run.config.corners
    lines = ["| Figure | Unit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for bench, name, words, unit in CMP_FIGURES:
        cells = [number(run.figures(bench, corner, [name])[name]) for corner in corners]
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + (f"\n\nFrom the bench cmp of {run.describe()}, the "
                               f"comparator alone, schematic.")


def plot_zt_model(run, figures, compare, accuracy):
    fig, (top, bottom) = axes(2)
    freq = compare["frequency"]
    for color, rng in zip(COLORS, ("l", "h")):
        model, circuit = compare[f"zt_{rng}_model"], compare[f"zt_{rng}_circuit"]
        top.semilogx(freq, circuit, "-", color=color, linewidth=1.2,
                     label=f"range {rng.upper()}, {run.label()}")
        top.semilogx(freq, model, "--", color="black", linewidth=0.7,
                     label="model" if rng == "l" else None)
        bottom.semilogx(freq, model - circuit, color=color, linewidth=0.9)
    for sign in (-1, 1):
        bottom.axhline(sign * accuracy["zt_db"], color="black", linewidth=0.6, linestyle=":")
    top.set_ylabel("transimpedance (dBohm)", fontsize=8)
    bottom.set_ylabel("model - circuit (dB)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    top.set_title(f"{TYPICAL}, model against {run.label()}", fontsize=8)
    finish(fig, [top, bottom])
    return figures.add(
        "datasheet_zt_model.png", fig,
        f"Transimpedance of the model (dashed) and of the transistors ({run.label()}) at "
        f"{TYPICAL}, both ranges, with the difference and the stated accuracy dotted, "
        f"from zt_compare.dat of the model bench, {run.describe()}.",
        "Model against transistors")


def plot_ota(run, figures, open_loop):
    fig, (top, bottom) = axes(2)
    freq = open_loop["frequency"]
    top.semilogx(freq, open_loop["gain_db"], color=COLORS[0], linewidth=1.2,
                 label=f"OTA, {run.label()}")
    top.semilogx(freq, open_loop["fit_gain_db"], "--", color="black", linewidth=0.8,
                 label="model fit")
    bottom.semilogx(freq, open_loop["phase_deg"], color=COLORS[0], linewidth=1.2)
    bottom.semilogx(freq, open_loop["fit_phase_deg"], "--", color="black", linewidth=0.8)
    top.set_ylabel("gain (dB)", fontsize=8)
    bottom.set_ylabel("phase (deg)", fontsize=8)
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    top.set_title(f"OTA open loop at {TYPICAL}", fontsize=8)
    finish(fig, [top, bottom])
    return figures.add(
        "datasheet_ota.png", fig,
        f"Differential open-loop gain and phase of the OTA at {TYPICAL}, simulated "
        f"({run.label()}) and as fitted for the model (dashed), from ota_open_loop.dat of "
        f"the model bench, {run.describe()}.", "OTA open loop and fit")


# ---------------------------------------------------------------------------
# Model bench
# ---------------------------------------------------------------------------

def read_model(run):
    model = {}
    for corner in run.config.corners:
        folder = run.bench("model", corner)
        model[corner] = {
            "figures": log_figures(folder / "command.log", MODEL_FIGURES),
            "zt_compare": read_data(folder / "zt_compare.dat",
                                    ["zt_l_model", "zt_l_circuit", "zt_h_model", "zt_h_circuit"]),
            "hd3_sweep": read_data(folder / "hd3_sweep.dat", ["hd3_dbc"]),
            "ota_open_loop": read_data(folder / "ota_open_loop.dat",
                                       ["gain_db", "phase_deg", "fit_gain_db", "fit_phase_deg"]),
        }
        if "vout_vpp" not in model[corner]["hd3_sweep"]:
            raise DatasheetError(f"{folder / 'hd3_sweep.dat'}: first column is not vout_vpp")
        if "frequency" not in model[corner]["zt_compare"] or \
                "frequency" not in model[corner]["ota_open_loop"]:
            raise DatasheetError(f"{folder}: model data without a frequency column")
    return model


def ota_table(run, model):
    corners = run.config.corners
    rows = [("Open-loop DC gain", "dB", "ota_a0_db"),
            ("Gain-bandwidth product", "MHz", "ota_gbw_mhz"),
            ("First pole", "kHz", "ota_p1_khz"),
            ("Second pole", "MHz", "ota_p2_mhz"),
            ("Third pole", "MHz", "ota_p3_mhz"),
            ("Zero (negative in the right half plane)", "MHz", "ota_zero_mhz")]
    header = ["Figure", "Unit", "Source"] + corners
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for words, unit, name in rows:
        cells = [number(model[corner]["figures"][name]) for corner in corners]
        lines.append(f"| {words} | {unit} | model fit | " + " | ".join(cells) + " |")
    for bench in ("loop_l", "loop_h"):
        cells = [number(run.figures(bench, corner, ["gm_diff_db"])["gm_diff_db"])
                 for corner in corners]
        lines.append(f"| Differential gain margin, range {bench[-1].upper()} | dB | "
                     f"{run.label()}, {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_comparison(run, model, accuracy):
    """Comparison table of model and transistors, and the misses."""
    corners = run.config.corners
    pairs = [("noise_l_pa", "noise_l", "in_pa", "pA/rtHz", "noise_pct"),
             ("noise_h_pa", "noise_h", "in_pa", "pA/rtHz", "noise_pct"),
             ("hd3_l_dbc", "hd3_l", "hd3_dbc", "dBc", "hd3_db")]
    header = ["Figure", "Corner", "Model", run.label().capitalize(), "Difference", "Accuracy",
              "Result"]
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    misses = []
    for model_name, bench, circuit_name, unit, key in pairs:
        for corner in corners:
            model_value = model[corner]["figures"][model_name]
            circuit = run.figures(bench, corner, [circuit_name])[circuit_name]
            if key == "noise_pct":
                if circuit <= 0:
                    raise DatasheetError(f"{bench} at {corner}: {circuit_name} = {circuit}")
                difference = 100 * (model_value - circuit) / circuit
                diff_words = f"{difference:+.3g} %"
            else:
                difference = model_value - circuit
                diff_words = f"{difference:+.3g} dB"
            limit = accuracy[key]
            result = "within" if abs(difference) <= limit else "miss"
            lines.append(f"| {bench}.{circuit_name} ({unit}) | {corner} | {number(model_value)} | "
                         f"{number(circuit)} | {diff_words} | {number(limit)} "
                         f"{ACCURACY_KEYS[key]} | {result} |")
            if result == "miss":
                misses.append(f"{model_name} at {corner}: model {number(model_value)} {unit} "
                              f"against {number(circuit)} {unit} on the transistors, "
                              f"{diff_words}, beyond the stated {number(limit)} "
                              f"{ACCURACY_KEYS[key]}")
    for corner in corners:
        error = model[corner]["figures"]["zt_err_db"]
        if abs(error) > accuracy["zt_db"]:
            misses.append(f"zt_err_db at {corner}: {number(error)} dB between the model's "
                          f"transimpedance and the transistors', beyond the stated "
                          f"{number(accuracy['zt_db'])} dB")
    return "\n".join(lines), misses


def model_rows_table(run, model, rows):
    corners = run.config.corners
    header = ["Figure", "Row", "Limit", "Unit"] + corners
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for name, words in (("zt_err_db", "worst transimpedance error against the transistors"),
                        ("im3_dbc", "two-tone IM3 in range H")):
        row = rows.get(f"model.{name}")
        if row is None:
            raise DatasheetError(f"no row of the configuration judges model.{name}")
        cells = [number(model[corner]["figures"][name]) for corner in corners]
        title = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {words}, model | {title} | {limit_words(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def read_gds(gds):
    """Layout of a GDS and its one top cell."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise DatasheetError(f"the klayout module is needed to read {gds}") from error
    if not Path(gds).is_file():
        raise DatasheetError(f"{gds}: no GDS")
    layout = db.Layout()
    layout.read(str(gds))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise DatasheetError(f"{gds}: {len(tops)} top cells")
    return layout, tops[0]


def layout_size(run, gds):
    """Width and height of a cell in um from the bounding box of its GDS,
    which must hold the area that its run reports."""
    _, top = read_gds(gds)
    box = top.dbbox()
    area = run.report.get("figures", {}).get(f"{top.name}.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{run.folder / 'report.json'}: no area of {top.name}")
    if abs(box.width() * box.height() / area - 1) > 0.01:
        raise DatasheetError(f"{gds}: {box.width():.1f} by {box.height():.1f} um does not "
                             f"give the {area:.0f} um2 of run {run.config.name}")
    return top.name, box.width(), box.height()


def check_status(runs):
    """DRC, LVS and LEF of every drawn configuration, as its run reports them."""
    lines = ["| Configuration | Check | Status | Result |", "|---|---|---|---|"]
    for run in runs:
        where = run.folder / "report.json"
        checks = run.report.get("checks")
        if not isinstance(checks, dict):
            raise DatasheetError(f"{where}: no checks")
        for name in ("drc", "lvs", "lef"):
            check = checks.get(name)
            if not isinstance(check, dict) or not isinstance(check.get("status"), str):
                raise DatasheetError(f"{where}: no {name} check")
            texts = [str(item.get("text", "")) for item in check.get("items", [])
                     if isinstance(item, dict)]
            if check["status"] == "n/a":
                texts = [str(note) for note in check.get("notes", [])] or ["not applicable"]
            if not texts:
                raise DatasheetError(f"{where}: the {name} check has no items")
            lines.append(f"| {run.config.name} | {name.upper()} | {check['status']} | "
                         f"{'; '.join(texts)} |")
    return "\n".join(lines)


def cell_areas(runs):
    """Area of each drawn cell as its configuration's run reports it."""
    lines = ["| Cell | Area (um2) | Run |", "|---|---|---|"]
    for run in runs:
        figures = run.report.get("figures", {})
        found = sorted((key[:-len(".area_um2")], value) for key, value in figures.items()
                       if key.endswith(".area_um2") and isinstance(value, (int, float)))
        if not found:
            raise DatasheetError(f"{run.folder / 'report.json'}: no cell area")
        lines += [f"| {cell} | {value:.0f} | {run.config.name} |" for cell, value in found]
    return "\n".join(lines)


def pin_table(gds):
    """Each pin label of the top cell with its metal, the edge that it sits
    on and its place from the cell's lower left corner."""
    layout, top = read_gds(gds)
    box = top.dbbox()
    metals = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5 or info.layer not in metals:
            continue
        for shape in top.shapes(index).each():
            text = shape.dtext
            x, y = text.x - box.left, text.y - box.bottom
            edges = {"left": x, "right": box.width() - x, "bottom": y, "top": box.height() - y}
            edge = min(edges, key=edges.get)
            if edges[edge] > 2.0:
                raise DatasheetError(f"{gds}: pin {text.string} is not on the cell's edge")
            pins.append((text.string, metals[info.layer], edge, x, y))
    if not pins:
        raise DatasheetError(f"{gds}: no pin labels")
    lines = ["| Pin | Metal | Edge | x (um) | y (um) |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {metal} | {edge} | {x:.2f} | {y:.2f} |"
              for name, metal, edge, x, y in sorted(pins, key=lambda pin: (pin[2], -pin[4], pin[3]))]
    return "\n".join(lines)


MISMATCH_COLUMNS = ["corner", "samples", "vos_mean_mv", "vos_low_mv", "vos_high_mv",
                    "vcm_min_v", "vcm_max_v", "idd_mean_ma", "idd_sigma_pct",
                    "bw_h_min_mhz", "pm_diff_h_min_deg"]


def mismatch_table(path, corners):
    """The per-corner summary of make mc, with the line that names its run."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("# generated by tools/mismatch.py"):
        raise DatasheetError(f"{path}: no line naming its generator")
    reader = csv.DictReader(lines[1:])
    missing = [name for name in MISMATCH_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    rows = {}
    for record in reader:
        try:
            rows[record["corner"]] = {name: float(record[name])
                                      for name in MISMATCH_COLUMNS if name != "corner"}
        except (TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: corner {record.get('corner')} ({error})") from error
    absent = [corner for corner in corners if corner not in rows]
    if absent:
        raise DatasheetError(f"{path}: no samples at {', '.join(absent)}")
    table = ["| Corner | Samples | Offset mean (mV) | Offset 3 sigma (mV) | Common mode (V) | "
             "Supply current (mA) | Current sigma (%) | Least bw_h (MHz) | Least pm_diff_h (deg) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        row = rows[corner]
        table.append(f"| {corner} | {row['samples']:.0f} | {number(row['vos_mean_mv'])} | "
                     f"{number(row['vos_low_mv'])} to {number(row['vos_high_mv'])} | "
                     f"{number(row['vcm_min_v'])} to {number(row['vcm_max_v'])} | "
                     f"{number(row['idd_mean_ma'])} | {number(row['idd_sigma_pct'])} | "
                     f"{number(row['bw_h_min_mhz'])} | {number(row['pm_diff_h_min_deg'])} |")
    source = lines[0].lstrip("# ").replace("generated by ", "")
    return (f"The figures below come from {source}. Each corner ran the same fixed seeds.\n\n"
            + "\n".join(table))


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def features(run):
    at = TYPICAL
    small_l = run.figures("small_l", at, ["zt_db", "bw_mhz", "peak_db"])
    small_h = run.figures("small_h", at, ["zt_db", "bw_mhz", "peak_db"])
    peak = max(small_l["peak_db"], small_h["peak_db"])
    peaking = "without peaking" if peak == 0 else f"with at most {number(peak)} dB of peaking"
    noise_l = run.figures("noise_l", at, ["in_pa"])["in_pa"]
    noise_h = run.figures("noise_h", at, ["in_pa"])["in_pa"]
    hd3 = run.figures("hd3_l", at, ["hd3_dbc"])["hd3_dbc"]
    power = run.figures("startup_l", at, ["power_mw"])["power_mw"]
    lines = [
        f"The figures of this list are taken at {at} ({run.label()}, {run.describe()}).",
        "",
        f"- Transimpedance of {number(small_l['zt_db'])} dBohm in range L and "
        f"{number(small_h['zt_db'])} dBohm in range H, selected by RNG",
        f"- -3 dB bandwidth of {number(small_l['bw_mhz'])} MHz in range L and "
        f"{number(small_h['bw_mhz'])} MHz in range H, {peaking}",
        f"- Input noise current of {number(noise_l)} pA/rtHz in range L and "
        f"{number(noise_h)} pA/rtHz in range H at 500 kHz",
        f"- Third harmonic of {number(hd3)} dBc at 1.0 Vpp and 200 kHz in range L",
        f"- Supply power of {number(power)} mW from 1.8 V at 27 C",
        "- Supply of 1.7 to 1.9 V, -40 to 85 C",
        "- Inputs and outputs at a 0.7 V common mode, set by VCM",
    ]
    return "\n".join(lines)


def range_table(run, benches, rows):
    """Figures of the range L and range H benches at every corner, with the
    sentence that names their run."""
    corners = run.config.corners
    header = ["Range", "Figure", "Unit"] + corners
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    for bench in benches:
        figures = {corner: run.figures(bench, corner, [name for name, _, _ in rows])
                   for corner in corners}
        for name, words, unit in rows:
            cells = [number(figures[corner][name]) for corner in corners]
            lines.append(f"| {bench[-1].upper()} | {words} ({name}) | {unit} | "
                         + " | ".join(cells) + " |")
    return (f"The figures come from {' and '.join(benches)}, {run.label()}, "
            f"{run.describe()}.\n\n" + "\n".join(lines))


def runs_section(runs):
    lines = ["Every figure of this datasheet comes from one of the whole sign-off runs "
             "below, each of which ran every bench at every corner.", "",
             "| Run | Configuration | Date | Commit | Verdict | Netlists | Inputs |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        lines.append(f"| {run.config.name} | `signoff run {run.config.display()}` | {run.date} | "
                     f"{run.commit} | {run.verdict()} | {run.netlist_words()} | "
                     f"{run.inputs_words()} |")
    lines += ["", "Every figure is labelled model, schematic or extracted. Extracted means that "
              "every block of its bench that is drawn is the netlist extracted from its layout; "
              "the table of runs above names the blocks that are still schematic."]
    return "\n".join(lines)


def corners_table(config):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in config.corner_data:
        try:
            lines.append(f"| {corner['name']} | {corner['process']} | {number(corner['vdd'])} | "
                         f"{number(corner['temp'])} | {corner.get('res', 'typical')} |")
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{config.path}: corner {corner.get('name')} ({error})") \
                from error
    return "\n".join(lines)


def open_items(pending, judgements, misses):
    if pending:
        lines = ["The parts and rows below stand in the pending list with the reason given "
                 "there.", "", "| Item | Reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in pending]
    else:
        lines = ["The pending list is empty."]
    failing = [item for item in judgements if not item["ok"]]
    lines += ["", "The rows below are not met in the run, or not measured."]
    lines += [""] + ([f"- {item['row']['name']} ({item['run'].config.name}): {item['status']}"
                      + (f", worst {item['worst']}" if item["worst"] != "no figure" else "")
                      for item in failing] or ["- none"])
    lines += ["", "The model figures below differ from the transistors by more than the "
              "model's stated accuracy."]
    lines += [""] + ([f"- {miss}" for miss in misses] or ["- none"])
    return "\n".join(lines)


def build(args):
    commit = commit_name(ROOT)
    config = Config(args.config)
    core_config = Config(args.core_config)
    pending = read_pending(args.pending)
    accuracy = read_accuracy(args.accuracy)
    run = Run(args.run, config, commit)
    core_run = Run(args.core_run, core_config, commit)
    if len(args.drawn_runs) != len(args.drawn_configs):
        raise DatasheetError("every drawn run needs its configuration")
    drawn = [Run(folder, Config(path), commit)
             for folder, path in zip(args.drawn_runs, args.drawn_configs)]
    out = Path(args.out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no folder for the datasheet")

    judgements = [judge_row(row, run, pending) for row in config.rows]
    judgements += [judge_row(row, core_run, pending) for row in core_config.rows]
    for block in drawn:
        judgements += [judge_row(row, block, pending) for row in block.config.rows]
    by_figure = {row["figure"]: row for row in config.rows + core_config.rows}

    def limit_of(figure, key):
        row = by_figure.get(figure)
        if row is None or row.get(key) is None:
            raise DatasheetError(f"no row of the configuration gives a {key} for {figure}")
        return row[key]

    model = read_model(run)
    offset_row = by_figure.get("offset_l.vos_mv")
    samples = offset_samples(run, offset_row)
    table, misses = model_comparison(run, model, accuracy)
    cell, width, height = layout_size(core_run, args.gds)
    top_run = drawn[-1]
    top_cell, top_width, top_height = layout_size(top_run, args.top_gds)

    fields = {
        "runs": runs_section([run, core_run] + drawn),
        "features": features(run),
        "corners": corners_table(config),
        "spec_intro": (
            f"Every row of {config.display()}, of {core_config.display()} and of the drawn "
            f"blocks' own configurations is given below with its limit, its figure at every "
            f"corner, the worst figure, its status and the netlist that signoff reports. The "
            f"figures come from the runs of section 5."),
        "spec_table": spec_table(judgements, config.corners),
        "spec_notes": (
            "Stretch rows are printed and gate nothing. Mismatch rows give the lower and upper "
            "bound of their statistic, or the least and greatest of their samples, at tt. A "
            "row marked open stands in the pending list and is shown with the figure that the "
            "run gave. The netlist column is the word of values.csv, in which signoff calls a "
            "figure schematic while any block of its bench is schematic. The run "
            f"{run.config.name} has {run.netlist_words()}, and its transistor figures are "
            f"labelled {run.label()} elsewhere in this datasheet, though any schematic block "
            "named here is on the schematic in every bench of the run. Rows of the model are "
            "marked model."),
        "enable_table": range_table(run, ENABLE_BENCHES, ENABLE_FIGURES),
        "open_table": range_table(run, OPEN_BENCHES, OPEN_FIGURES),
        "ota_table": ota_table(run, model),
        "model_table": model_rows_table(run, model, by_figure),
        "accuracy": (f"{number(accuracy['zt_db'])} dB in transimpedance, "
                     f"{number(accuracy['noise_pct'])} % in noise and "
                     f"{number(accuracy['hd3_db'])} dB in HD3"),
        "compare_table": table,
        "model_misses": ("The model misses its stated accuracy in these cases:\n\n"
                         + "\n".join(f"- {miss}" for miss in misses)) if misses
        else "The model holds its stated accuracy at every corner.",
        "layout_size": (f"The top cell `{top_cell}` is {top_width:.1f} by {top_height:.1f} um, "
                        f"{top_width * top_height / 1e6:.4f} mm2, from the bounding box of its "
                        f"GDS in {top_run.describe()}. It places the core cell `{cell}`, "
                        f"{width:.1f} by {height:.1f} um, and the two other leaves. The area of "
                        f"each drawn cell is given below.\n\n"
                        + cell_areas([top_run, core_run] + drawn[:-1])),
        "pin_table": (f"Every pin of the top is labelled on metal at the cell's edge, as given "
                      f"below from the GDS of {top_run.describe()}.\n\n" + pin_table(args.top_gds)),
        "layout_checks": ("The checks of the drawn cells are given below, each from the whole run "
                          "of its configuration in section 5.\n\n"
                          + check_status([top_run, core_run] + drawn[:-1])),
        "mismatch_table": mismatch_table(args.mismatch, config.corners),
        "open_items": open_items(pending, judgements, misses),
        "cmp_table": cmp_table(run),
    }
    limits = {"noise_l": limit_of("noise_l.in_pa", "max"),
              "noise_h": limit_of("noise_h.in_pa", "max"),
              "hd3_l": limit_of("hd3_l.hd3_dbc", "max")}
    preload(run)
    for picture in ("layout.png", "layout_tia.png"):
        if not (out / picture).is_file():
            raise DatasheetError(f"{out / picture}: no picture of the layout")

    figures = Figures()
    fields["figure_zt"] = plot_zt(run, figures)
    fields["figure_loop_diff"] = plot_loop(run, figures, "d", "differential")
    fields["figure_loop_cm"] = plot_loop(run, figures, "c", "common-mode")
    fields["figure_noise"] = plot_noise(run, figures, limits)
    fields["figure_hd3"] = plot_hd3(run, figures, model, limits["hd3_l"])
    fields["figure_startup"] = plot_startup(run, figures)
    fields["figure_offset"] = plot_offset(run, figures, samples, {
        "vos_mv": offset_row, "vcm_v": by_figure.get("offset_l.vcm_v")})
    fields["figure_dac"] = plot_dac(run, figures)
    fields["figure_residual"] = plot_residual(run, figures, {
        "l": by_figure.get("cal_l.residual_mv"), "h": by_figure.get("cal_h.residual_mv")})
    fields["figure_ota"] = plot_ota(run, figures, model[TYPICAL]["ota_open_loop"])
    fields["figure_zt_model"] = plot_zt_model(run, figures, model[TYPICAL]["zt_compare"],
                                              accuracy)
    fields["figure_layout"] = figures.place(
        "layout.png", f"Layout of tia_core, from which its extracted netlist is taken, as "
        f"checked in {core_run.describe()}. Generated by layout/tia_core.py.",
        "Layout of tia_core", out)
    fields["figure_top"] = figures.place(
        "layout_tia.png", f"Layout of the top cell tia with its three leaves, as checked in "
        f"{top_run.describe()}. Generated by layout/tia.py.", "Layout of tia", out)

    template = read_text(args.template)
    if template.startswith("<!--"):
        template = template.split("-->", 1)[1].lstrip("\n")
    try:
        body = string.Template(template).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{args.template}: placeholder {error} has no value") from error
    unused = [name for name in fields if "${" + name + "}" not in template]
    if unused:
        raise DatasheetError(f"{args.template}: no place for {', '.join(unused)}")
    body = figures.number(body)
    head = (f"<!-- Generated by {GENERATOR} from "
            f"{', '.join(item.describe() for item in [run, core_run] + drawn)}. "
            f"Do not edit by hand. -->\n")
    return head + body, figures.items


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet of the TIA from whole sign-off runs")
    parser.add_argument("--run", default=ROOT / "build" / "signoff" / "tia")
    parser.add_argument("--core-run", default=ROOT / "build" / "signoff" / "tia_core")
    parser.add_argument("--config", default=ROOT / "signoff" / "tia.toml")
    parser.add_argument("--core-config", default=ROOT / "signoff" / "tia_core.toml")
    parser.add_argument("--pending", default=ROOT / "signoff" / "pending")
    parser.add_argument("--accuracy", default=ROOT / "model" / "accuracy.toml")
    parser.add_argument("--gds", default=ROOT / "build" / "layout" / "tia_core.gds")
    parser.add_argument("--top-gds", default=ROOT / "build" / "layout" / "tia.gds")
    parser.add_argument("--drawn-runs", nargs="+", default=[
        ROOT / "build" / "signoff" / name for name in ("tia_bias", "tia_feedback", "tia_layout")],
        help="whole runs of the drawn blocks' configurations, the top's last")
    parser.add_argument("--drawn-configs", nargs="+", default=[
        ROOT / "signoff" / f"{name}.toml" for name in ("tia_bias", "tia_feedback", "tia_layout")])
    parser.add_argument("--mismatch", default=ROOT / "doc" / "mismatch.csv")
    parser.add_argument("--template", default=ROOT / "tools" / "datasheet_template.md")
    parser.add_argument("--out", default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        text, pictures = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    for name, data in pictures:
        if data is not None:
            (out / name).write_bytes(data)
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: {out / 'datasheet.md'} and {sum(d is not None for _, d in pictures)} "
          f"plots written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
