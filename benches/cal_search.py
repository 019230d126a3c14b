# ---------------------------------------------------------------------------
# cal_search.py    trim search of the offset calibration on transistors
# ---------------------------------------------------------------------------

import argparse
import ctypes
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench
from tiameas.sar import BITS, search
from tiameas.spice import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "tia.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
DRIVE = ROOT / "benches" / "drive.spice"
LOADS = ROOT / "benches" / "top_loads.spice"
LIBRARY = "/usr/local/lib/libngspice.so"

# Comparator drive of one decision, from the start of its transient. The
# operating point at the trial code holds the TIA settled and AZ high, so
# it stands for an auto-zero run to its end: the plan's 500 ns are some
# fifteen time constants of the preamplifier's loads on their storage, and
# bench cmp shows the offset stored within them from a saturated start.
# The transient covers the fall of AZ, 50 ns of hold and a clock of 20 ns,
# three times the slowest decision of bench cmp (6.3 ns at ss_cold).
EDGE      = 1e-9
AZ_FALL   = 10e-9
CLK_RISE  = AZ_FALL + 50e-9
CLK_HIGH  = 20e-9
STOP      = CLK_RISE + CLK_HIGH + 5e-9
# also the largest time step that ngspice takes
STEP      = 5e-9

# CMP counts as a decision only within this share of the supply from a rail
RAIL_SHARE = 0.2
# supply that the deck sees may differ from SIGNOFF_VDD by this much
VDD_TOLERANCE = 1e-3

SAVED = ("outp", "outn", "cmp", "vdd", "vsup#branch")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g} {level}" for time, level in points) + ")"


def deck(header, netlist, high_range, inject_ua, nodesets=None):
    az = pwl([(0, "{vdd}"), (AZ_FALL, "{vdd}"), (AZ_FALL + EDGE, 0)])
    clock = pwl([(0, 0), (CLK_RISE, 0), (CLK_RISE + EDGE, "{vdd}"),
                 (CLK_RISE + CLK_HIGH, "{vdd}"), (CLK_RISE + CLK_HIGH + EDGE, 0)])
    half = inject_ua * 1e-6 / 2
    drivers = "\n".join(f"vd{bit} d{bit}_drive 0 dc 0" for bit in reversed(range(BITS)))
    return f"""cal_search    trim search of one sample
.include {header}
.include {netlist}
.include {TOP}
.include {FIXTURE}
.include {DRIVE}
.include {LOADS}

vsup vdd 0 {{vdd}}
ven  en_drive  0 {{vdd}}
vrng rng_drive 0 {"{vdd}" if high_range else 0}

* iin_p - iin_n injected at the inputs
iinp vref inp dc {half:.6e}
iinn vref inn dc {-half:.6e}

{drivers}
vaz  az_drive     0 {az}
vclk cmpclk_drive 0 {clock}

xdut vdd 0 inp inn outp outn vcm en rng d6 d5 d4 d3 d2 d1 d0 cmpclk az cmp tia
{nodeset_lines(nodesets or {})}
.control
set num_threads=1
.endc

.end
"""


def nodeset_lines(nodesets):
    if not nodesets:
        return ""
    return "\n".join(f".nodeset v({name})={volts:.6g}" for name, volts in nodesets.items()) + "\n"


# ---------------------------------------------------------------------------
# libngspice
# ---------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)

# A singular matrix or a failed gmin step is a warning that ngspice recovers
# from, so only these lines void a run.
FAILURE = re.compile(r"^\s*(error|fatal)|aborted|doanalyses|timestep too small"
                     r"|no such command|^\s*command '.*' failed|simulation interrupted",
                     re.IGNORECASE)


def first_failure(lines):
    """First line of ngspice output that reports a failed step, or None."""
    for line in lines:
        if FAILURE.search(line):
            return line.strip()
    return None


class Ngspice:
    """One session of the shared library. A circuit loaded once keeps its
    mismatch draw over every analysis run on it."""

    def __init__(self, library=LIBRARY):
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise MeasureError(f"cannot load {library}: {error}") from error
        self.lines = []
        self.exit_status = None
        self.callbacks = (SEND_CHAR(self.receive), SEND_STAT(self.status),
                          CONTROLLED_EXIT(self.exit))
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT,
                                              ctypes.c_void_p, ctypes.c_void_p,
                                              ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def receive(self, text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        self.lines.extend(part.rstrip() for part in line.splitlines())
        return 0

    def status(self, text, ident, user):
        return 0

    def exit(self, status, immediate, quit, ident, user):
        self.exit_status = status
        return 0

    def command(self, text):
        start = len(self.lines)
        code = self.library.ngSpice_Command(text.encode())
        failure = first_failure(self.lines[start:])
        if failure is None and self.exit_status is not None:
            failure = f"ngspice asked to exit with status {self.exit_status}"
        if failure is None and code != 0:
            failure = f"returned {code}"
        if failure is not None:
            raise MeasureError(f"ngspice '{text}': {failure}")

    def names(self):
        """Names of the vectors of the current plot."""
        plot = self.library.ngSpice_CurPlot()
        if not plot:
            raise MeasureError("ngspice has no current plot")
        vectors = self.library.ngSpice_AllVecs(plot)
        names = []
        while vectors and vectors[len(names)]:
            names.append(vectors[len(names)].decode())
        return names

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise MeasureError(f"ngspice holds no vector {name}")
        length = info.contents.length
        if length < 1 or not info.contents.real:
            raise MeasureError(f"vector {name} holds no real data")
        return finite(name, np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy())


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1:
        raise MeasureError(f"vector {name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"vector {name} holds values that are not finite")
    return values


def level_at(time, values, at, name):
    """Value of a transient vector at one instant."""
    time = finite("time", time)
    values = finite(name, values)
    if values.size != time.size or time.size < 2:
        raise MeasureError(f"{name} has {values.size} points against {time.size} of time")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not strictly increasing")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"transient ends at {time[-1]:.4g} s, before {name} is read "
                           f"at {at:.4g} s")
    return float(np.interp(at, time, values))


def logic(volts, vdd):
    """CMP as 1 or 0; a level between the rails' bands fails."""
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    if volts <= RAIL_SHARE * vdd:
        return 0
    raise MeasureError(f"CMP at {volts:.3f} V of {vdd:.3f} V is neither high nor low")


# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------

class Sample:
    """The TIA of one corner or mismatch draw, driven at a trim code."""

    def __init__(self, session, vdd, floor_ma):
        self.session = session
        self.vdd = vdd
        self.floor_ma = floor_ma
        self.sims = 0
        self.outputs_mv = []

    def apply(self, value):
        for bit in range(BITS):
            level = self.vdd if value >> bit & 1 else 0.0
            self.session.command(f"alter vd{bit} dc = {level:.6g}")

    def run(self, analysis):
        self.sims += 1
        self.session.command(analysis)

    def operating_point(self, index):
        """Output in mV and supply current in mA at one point of the plot."""
        vectors = {name: self.session.vector(name) for name in SAVED}
        sizes = {values.size for values in vectors.values()}
        if len(sizes) != 1 or index >= min(sizes):
            raise MeasureError(f"vectors of unequal length {sorted(sizes)}")
        vdd = vectors["vdd"][index]
        if abs(vdd - self.vdd) > VDD_TOLERANCE:
            raise MeasureError(f"supply {vdd:.4f} V in the deck against SIGNOFF_VDD {self.vdd:.4f} V")
        output_mv = (vectors["outp"][index] - vectors["outn"][index]) * 1e3
        idd_ma = -vectors["vsup#branch"][index] * 1e3
        if idd_ma < self.floor_ma:
            raise MeasureError(f"supply current {idd_ma:.4g} mA under its floor "
                               f"{self.floor_ma:.4g} mA, the TIA is dead")
        return output_mv, idd_ma

    def decide(self, value):
        """Comparator's answer at a trial code after its own auto-zero."""
        self.apply(value)
        self.run(f"tran {STEP:.4g} {STOP:.4g}")
        output_mv, _ = self.operating_point(0)
        time = self.session.vector("time")
        cmp = level_at(time, self.session.vector("cmp"), CLK_RISE + CLK_HIGH, "cmp")
        self.outputs_mv.append(output_mv)
        try:
            return logic(cmp, self.vdd)
        except MeasureError as error:
            raise MeasureError(f"code {value}: {error}") from error

    def settle(self, value):
        """Output in mV and supply current in mA at the final code."""
        self.apply(value)
        self.run("op")
        return self.operating_point(0)


# A full operating point of the TIA takes about a thousand Newton
# iterations of gmin stepping, most of them for the bias and trim reference
# loops. The sample is therefore solved once at the first trial code and
# loaded again with a nodeset of every node but the code's own logic
# levels, the bit drivers and their inverses in the DAC, which swing from
# rail to rail. No other node moves by more than some 60 mV over the codes.
# Every operating point after that converges directly, in some ten
# iterations, to the same solution.
NODESET_CODE = 64
CODE_NODES   = re.compile(r"d\d|d\d_drive|xdut\.xdac\.db\d")


def starting_point(sample):
    """Nodesets for every node but the code's logic levels."""
    sample.apply(NODESET_CODE)
    sample.run("op")
    names = [name for name in sample.session.names() if "#" not in name]
    if not names:
        raise MeasureError(f"the operating point at code {NODESET_CODE} holds no node voltage")
    nodesets = {name: float(sample.session.vector(name)[0]) for name in sorted(names)
                if not CODE_NODES.fullmatch(name)}
    if not nodesets:
        raise MeasureError("no node is left for a nodeset")
    return nodesets


def calibrate(sample):
    """Search, then the figures at the final code and one line a decision."""
    found = search(sample.decide)
    if len(sample.outputs_mv) != len(found.trials):
        raise MeasureError(f"{len(sample.outputs_mv)} outputs for {len(found.trials)} decisions")
    residual_mv, idd_ma = sample.settle(found.code)
    for value in (residual_mv, idd_ma):
        if not math.isfinite(value):
            raise MeasureError(f"figure at the final code is {value}")
    lines = [f"decision {number}: code {trial.code:3d}  output {output:9.3f} mV  cmp {trial.above}"
             for number, (trial, output) in enumerate(zip(found.trials, sample.outputs_mv), 1)]
    figures = {"residual_mv": residual_mv, "code": found.code, "n_sims": sample.sims,
               "idd_ma": idd_ma}
    return figures, lines


def report(figures, lines):
    for line in lines:
        print(line)
    for name, value in figures.items():
        bench.emit(name, value)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="trim search of one sample")
    parser.add_argument("--range", required=True, choices=("L", "H"))
    parser.add_argument("--inject-ua", type=float, default=0.0,
                        help="iin_p - iin_n injected at the inputs, in uA")
    options = parser.parse_args(argv)
    if not math.isfinite(options.inject_ua):
        parser.error("--inject-ua must be finite")
    return options


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def copy_input(folder, name, source):
    target = folder / name
    try:
        if Path(source).resolve() != target.resolve():
            target.write_text(Path(source).read_text())
    except OSError as error:
        raise MeasureError(f"{name} from {source}: {error}") from error
    return target


def ngspice_init():
    """Commands of the .spiceinit that signoff gives every ngspice run. The
    shared library does not read it, and without its ngbehavior the kit's
    multi-finger devices and mismatch draws differ from the decks'."""
    path = Path(setting("SPICE_USERINIT_DIR")) / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"ngspice init {path}: {error}") from error
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith(("*", "#"))]
    if not any(line.replace(" ", "").startswith("setngbehavior=") for line in lines):
        raise MeasureError(f"{path} sets no ngbehavior")
    return lines


def measure(options):
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = copy_input(folder, "header.spice", setting("SIGNOFF_HEADER"))
    netlist = copy_input(folder, "cells.spice", setting("SIGNOFF_NETLIST"))
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD: {error}") from error
    floor_ma = bench.idd_floor_ma()

    high_range = options.range == "H"
    start = folder / "start.sp"
    start.write_text(deck(header, netlist, high_range, options.inject_ua))
    init = ngspice_init()

    # BSIM4 writes its parameter checks into the working folder
    os.chdir(folder)
    session = Ngspice()
    try:
        for line in init:
            session.command(line)
        session.command(f"source {start}")
        sample = Sample(session, vdd, floor_ma)
        nodesets = starting_point(sample)
        path = folder / "search.sp"
        path.write_text(deck(header, netlist, high_range, options.inject_ua, nodesets))
        session.command("remcirc")
        session.command(f"source {path}")
        session.command("save " + " ".join(SAVED))
        return calibrate(sample)
    finally:
        (folder / "search.log").write_text("\n".join(session.lines) + "\n")


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        figures, lines = measure(options)
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures, lines)


if __name__ == "__main__":
    main()
