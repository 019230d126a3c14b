# ---------------------------------------------------------------------------
# make_cases.py    loop-gain records of the loop tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).resolve().relative_to(HERE.parents[2])
sys.path.insert(0, str(HERE.parent))

import writers  # noqa: E402

SIZE_LIMIT = 60_000


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def write(name, note, text):
    writers.write_text(HERE / name, SCRIPT, note, text, SIZE_LIMIT)


def write_record(name, note, columns):
    writers.write_record(HERE / name, SCRIPT, note, columns, SIZE_LIMIT)


def wrdata_pair(freq, first, second, names):
    """wrdata layout of two complex vectors over frequency."""
    header = " ".join(["frequency", names[0], names[0], names[1], names[1]])
    rows = [f" {f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
            for f, a, b in zip(freq, first, second)]
    return header + "\n" + "\n".join(rows) + "\n"


# ---------------------------------------------------------------------------
# Loops
# ---------------------------------------------------------------------------

def two_pole(freq, a0, f1, f2):
    s = 2j * np.pi * freq
    return a0 / (1 + s / (2 * np.pi * f1)) / (1 + s / (2 * np.pi * f2))


def three_pole(freq, dc, p1, p2):
    """dc over a single pole at p1 and a double pole at p2."""
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)) ** 2)


def profile(freq, points):
    """Piecewise-linear curve in log f through (f, value) points."""
    f_points, values = zip(*points)
    return np.interp(np.log10(freq), np.log10(f_points), values)


def three_crossings(pm_low, pm_high):
    """|T| crosses 1 at 1 kHz, 10 kHz and 100 kHz; PM set at the outer two."""
    freq = np.logspace(1, 7, 121)
    level_db = profile(freq, [(10, 60), (1e3, 0), (3e3, -10), (1e4, 0),
                              (3e4, 10), (1e5, 0), (1e7, -60)])
    phase = profile(freq, [(10, -90), (3e2, pm_low - 180), (3e3, pm_low - 180),
                           (5e3, -100), (2e4, -100), (3e4, pm_high - 180),
                           (1e7, pm_high - 180)])
    return freq, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


# ---------------------------------------------------------------------------
# Single loop of the Middlebrook tests
# ---------------------------------------------------------------------------

def single_loop():
    freq = np.logspace(2, 9, 141)
    s = 2j * np.pi * freq
    gain = 300 / (1 + s / (2 * np.pi * 20e3))
    z_out = 2e3 / (1 + s * 2e3 * 3e-12)
    z_in = 5e3 / (1 + s * 5e3 * 1e-12)
    span = "141 points 100 Hz to 1 GHz"
    write_record("single_loop.txt",
                 f"gain 300 with a pole at 20 kHz, Zo 2 kohm || 3 pF, Zi 5 kohm || 1 pF, {span}",
                 {"frequency": freq, "gain": gain, "z_out": z_out, "z_in": z_in})

    # Voltage run: v(b) - v(a) = 1, current b -> load is v(b)/Zi
    v_b = 1 / (1 + gain + z_out / z_in)
    v_a = v_b - 1

    # Current run: 1 A into the node, i_b = v/Zi, i_a = (-G*v - v)/Zo
    node = 1 / (1 / z_in + (1 + gain) / z_out)
    i_b = node / z_in
    i_a = (-gain * node - node) / z_out
    write_record("single_loop_injections.txt",
                 f"both injection runs of single_loop.txt, 1 V and 1 A injected, {span}",
                 {"frequency": freq, "v_a": v_a, "v_b": v_b, "i_a": i_a, "i_b": i_b})


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def phase_margin_loops():
    freq = np.logspace(0, 10, 201)
    span = "201 points 1 Hz to 10 GHz"
    for name, a0, f1, f2 in [("two_pole_1k_1meg.txt", 1e3, 1e3, 1e6),
                             ("two_pole_10_200k.txt", 1e4, 10.0, 2e5),
                             ("two_pole_10k_300k.txt", 100.0, 1e4, 3e5)]:
        write_record(name, f"two-pole loop, a0 {a0:g}, poles {f1:g} Hz and {f2:g} Hz, {span}",
                     {"frequency": freq, "loop": two_pole(freq, a0, f1, f2)})

    freq = np.logspace(0, 10, 301)
    s = 2j * np.pi * freq
    poles = (1e3, 1e5, 2e5)
    loop = 1e4 / np.prod([1 + s / (2 * np.pi * p) for p in poles], axis=0)
    write_record("three_pole_1k_100k_200k.txt",
                 "three-pole loop, a0 1e4, poles 1 kHz, 100 kHz and 200 kHz, "
                 "301 points 1 Hz to 10 GHz",
                 {"frequency": freq, "loop": loop})

    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    loop = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 3e6))
    write_record("integrator_1meg_3meg.txt",
                 "integrator of unity gain at 1 MHz with a pole at 3 MHz, "
                 "161 points 10 Hz to 1 GHz",
                 {"frequency": freq, "loop": loop})


def several_crossings():
    span = "121 points 10 Hz to 10 MHz"
    for name, pm_low, pm_high in [("crossings_worst_high.txt", 62.0, 31.0),
                                  ("crossings_worst_low.txt", 31.0, 62.0)]:
        freq, loop = three_crossings(pm_low, pm_high)
        write_record(name, f"|T| crosses 1 at 1, 10 and 100 kHz, PM {pm_low:g} deg at "
                           f"1 kHz and {pm_high:g} deg at 100 kHz, {span}",
                     {"frequency": freq, "loop": loop})

    # 60 degrees less phase between 5 and 20 kHz puts 20 deg at the rising crossing
    freq, loop = three_crossings(62.0, 61.0)
    phase = np.degrees(np.angle(loop))
    middle = (freq > 5e3) & (freq < 2e4)
    loop[middle] = abs(loop[middle]) * np.exp(1j * np.radians(phase[middle] - 60))
    write_record("crossings_rising.txt",
                 "|T| crosses 1 at 1, 10 and 100 kHz, PM 62 deg at 1 kHz, 61 deg at "
                 f"100 kHz, phase lowered 60 deg from 5 to 20 kHz, {span}",
                 {"frequency": freq, "loop": loop})


def failing_loops():
    freq = np.logspace(0, 6, 61)
    span = "61 points 1 Hz to 1 MHz"
    for name, a0, f1, f2 in [("no_crossing.txt", 1e6, 1e3, 1e6),
                             ("below_one.txt", 0.5, 1e3, 1e6),
                             ("two_pole_100_100k.txt", 1e3, 1e2, 1e5)]:
        write_record(name, f"two-pole loop, a0 {a0:g}, poles {f1:g} Hz and {f2:g} Hz, {span}",
                     {"frequency": freq, "loop": two_pole(freq, a0, f1, f2)})

    freq = np.logspace(0, 8, 81)
    s = 2j * np.pi * freq
    band_pass = 100 * (s / (2 * np.pi * 1e2)) / (1 + s / (2 * np.pi * 1e2)) ** 2
    write_record("band_pass.txt",
                 "band-pass of gain 100 with a zero at 0 and a double pole at 100 Hz, "
                 "81 points 1 Hz to 100 MHz",
                 {"frequency": freq, "loop": band_pass})


# ---------------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------------

def gain_margin_loops():
    # 100 points a decade keep each file under the size limit
    freq = np.logspace(3, 10, 701)
    span = "701 points 1 kHz to 10 GHz"
    for name, dc, sign in [("gm_three_pole_1000.txt", 1000.0, 1),
                           ("gm_three_pole_4000.txt", 4000.0, 1),
                           ("gm_three_pole_1000_inverted.txt", 1000.0, -1)]:
        inverted = ", sign inverted" if sign < 0 else ""
        write_record(name, f"dc {dc:g}, pole at 100 kHz, double pole at 100 MHz{inverted}, "
                           f"{span}",
                     {"frequency": freq, "loop": sign * three_pole(freq, dc, 1e5, 1e8)})

    freq = np.logspace(3, 7, 200)
    write_record("gm_single_pole.txt",
                 "gain 100 with a pole at 1e5 / 2 pi Hz, 200 points 1 kHz to 10 MHz",
                 {"frequency": freq, "loop": 100.0 / (1 + 2j * np.pi * freq / 1e5)})


# ---------------------------------------------------------------------------
# Injection files of a loop bench
# ---------------------------------------------------------------------------

def injection(count, mode):
    """wrdata text of one injection run over the first count of 101
    frequencies. A split with Tv = Ti = T' solves
    (T'^2 - 1)/(2T' + 2) = (T' - 1)/2 = T, so va = -(2T + 1) vb gives T."""
    freq = np.logspace(4, 9, 101)[:count]
    split = 2 * three_pole(freq, 300.0, 1e5, 3e8) + 1
    vb = np.ones(freq.size, dtype=complex)
    names = {"v": ("va", "vb"), "i": ("ia", "ib")}[mode]
    return wrdata_pair(freq, -split * vb, vb, names)


def injection_files():
    # the .dat files hold the wrdata layout after their first line
    loop = "dc 300, pole at 100 kHz, double pole at 300 MHz"
    full = "101 points 10 kHz to 1 GHz"
    write("injection_cv.dat", f"voltage injection of {loop}, {full}", injection(101, "v"))
    write("injection_ci.dat", f"current injection of {loop}, {full}", injection(101, "i"))
    write("injection_short_cv.dat",
          f"voltage injection of {loop}, first 100 of the {full}", injection(100, "v"))

    lines = injection(101, "i").splitlines(keepends=True)
    lines[7] = lines[7].replace("e", "x", 1)
    write("injection_garbled_ci.dat",
          f"current injection of {loop}, {full}, first e of data row 7 written as x",
          "".join(lines))


if __name__ == "__main__":
    single_loop()
    phase_margin_loops()
    several_crossings()
    failing_loops()
    gain_margin_loops()
    injection_files()
