# ---------------------------------------------------------------------------
# make_cases.py    frequency responses of the bandwidth tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).resolve().relative_to(HERE.parents[2])
sys.path.insert(0, str(HERE.parent))

import writers  # noqa: E402

SIZE_LIMIT = 60_000


def write_record(name, note, columns):
    writers.write_record(HERE / name, SCRIPT, note, columns, SIZE_LIMIT)


def first_order(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def second_order(freq, gain, f0, q):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


# ---------------------------------------------------------------------------
# First and second order
# ---------------------------------------------------------------------------

def first_order_responses():
    freq = np.logspace(3, 9, 121)
    span = "121 points 1 kHz to 1 GHz"
    for name, gain, pole in [("first_order_1234k.txt", 2.2e4, 1.234e6),
                             ("first_order_330k.txt", 2.2e4, 3.3e5),
                             ("first_order_47meg.txt", 2.2e4, 47e6),
                             ("first_order_200k.txt", 10.0, 2e5)]:
        write_record(name, f"first order, gain {gain:g}, pole {pole:g} Hz, {span}",
                     {"frequency": freq, "H": first_order(freq, gain, pole)})


def second_order_responses():
    freq = np.logspace(3, 10, 561)
    for q in (0.5, 0.707, 2.0, 5.0):
        write_record(f"second_order_q{q:g}.txt",
                     f"second order, gain 3, f0 8 MHz, Q {q:g}, 561 points 1 kHz to 10 GHz",
                     {"frequency": freq, "H": second_order(freq, 3.0, 8e6, q)})


# ---------------------------------------------------------------------------
# Shaped levels
# ---------------------------------------------------------------------------

def shaped_responses():
    freq = np.logspace(2, 9, 141)
    s = 1j * freq
    write_record("high_pass_low_pass.txt",
                 "(s/1e3)/(1 + s/1e3)/(1 + s/5e6) with s = j f, 141 points 100 Hz to 1 GHz",
                 {"frequency": freq, "H": (s / 1e3) / (1 + s / 1e3) / (1 + s / 5e6)})

    freq = np.logspace(4, 9, 101)
    level_db = np.interp(np.log10(freq), [4, 5, 6, 6.5, 7, 8, 9], [0, 0, -4, -1, 2, -10, -40])
    write_record("fall_then_recover.txt",
                 "level piecewise linear in log f through 0, 0, -4, -1, 2, -10, -40 dB at "
                 "1e4, 1e5, 1e6, 10^6.5, 1e7, 1e8, 1e9 Hz, 101 points",
                 {"frequency": freq, "H": 10 ** (level_db / 20)})

    freq = np.logspace(3, 8, 101)
    level_db = np.interp(np.log10(freq), [3, 4, 5, 6, 7, 8], [0, 6, 0, -1, -20, -40])
    write_record("peak_below_ref.txt",
                 "level piecewise linear in log f through 0, 6, 0, -1, -20, -40 dB at "
                 "1e3 to 1e8 Hz by decades, 101 points",
                 {"frequency": freq, "H": 10 ** (level_db / 20)})


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def failing_responses():
    for name, gain, pole, freq, span in [
        ("first_order_100meg_from_1meg.txt", 1.0, 1e8, np.logspace(6, 9, 31),
         "31 points 1 MHz to 1 GHz"),
        ("first_order_10meg_to_10meg.txt", 1.0, 1e7, np.logspace(3, 7, 41),
         "41 points 1 kHz to 10 MHz"),
        ("first_order_1meg.txt", 1.0, 1e6, np.logspace(3, 9, 61),
         "61 points 1 kHz to 1 GHz"),
    ]:
        write_record(name, f"first order, gain {gain:g}, pole {pole:g} Hz, {span}",
                     {"frequency": freq, "H": first_order(freq, gain, pole)})


if __name__ == "__main__":
    first_order_responses()
    second_order_responses()
    shaped_responses()
    failing_responses()
