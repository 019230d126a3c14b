# ---------------------------------------------------------------------------
# make_cases.py    sine and two-tone records of the spectrum tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).resolve().relative_to(HERE.parents[2])
sys.path.insert(0, str(HERE.parent))

import writers  # noqa: E402

SIZE_LIMIT    = 60_000
ARCHIVE_LIMIT = 240_000

F0   = 1e6
F1   = 1.0e6
F2   = 1.1e6
SEED = 7


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

def write_record(folder, name, note, columns):
    writers.write_record(folder / name, SCRIPT, note, columns, SIZE_LIMIT)


def write_archive(folder, name, note, columns):
    writers.write_archive(folder / name, SCRIPT, note, columns, ARCHIVE_LIMIT)


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

def uneven_time(duration, max_step, seed):
    """Time axis with steps between a quarter and all of max_step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.0, int(2 * duration / max_step) + 10) * max_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < duration]
    return np.append(t, duration)


def two_tone(t, a1, a2, low_product, high_product):
    """Tones at F1 and F2 with products at 2*F1 - F2 and 2*F2 - F1."""
    return (a1 * np.sin(2 * np.pi * F1 * t) + a2 * np.sin(2 * np.pi * F2 * t + 0.5)
            + low_product * np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.0)
            + high_product * np.sin(2 * np.pi * (2 * F2 - F1) * t - 0.2))


def steps_note(max_step):
    return (f"uneven steps of {max_step / 4 * 1e9:.3g} to {max_step * 1e9:.3g} ns, "
            f"seed {SEED}")


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def make(folder):
    fine = 1 / F0 / 200

    # Short sine
    t = uneven_time(3 / F0, fine, SEED)
    write_record(folder, "sine_3_periods.txt",
                 f"sin(2 pi 1 MHz t) over 3 us, uneven steps of 1.25 to 5 ns, seed {SEED}",
                 {"time": t, "v": np.sin(2 * np.pi * F0 * t)})

    t = uneven_time(5 / F0, fine, SEED)
    write_archive(folder, "sine_5_periods.npz",
                  f"sin(2 pi 1 MHz t) over 5 us, {steps_note(fine)}",
                  {"time": t, "v": np.sin(2 * np.pi * F0 * t)})

    # Offset, fundamental and third, phases taken 8 periods before the end
    t = uneven_time(12 / F0, fine, SEED)
    start = t[-1] - 8 / F0
    v = 0.25 + 0.4 * np.cos(2 * np.pi * F0 * (t - start) + 0.7) \
        + 0.03 * np.cos(2 * np.pi * 3 * F0 * (t - start) - 1.1)
    write_archive(folder, "cosines_12_periods.npz",
                  "0.25 V + 0.4 V cos(2 pi 1 MHz (t - t8) + 0.7) "
                  "+ 0.03 V cos(2 pi 3 MHz (t - t8) - 1.1), t8 8 us before the end, "
                  f"over 12 us, {steps_note(fine)}",
                  {"time": t, "v": v})

    # Clean sine ending off a period
    t = uneven_time(10.37 / F0, fine, SEED)
    write_archive(folder, "clean_sine.npz",
                  f"0.3 V sin(2 pi 1 MHz t + 0.4) over 10.37 us, {steps_note(fine)}",
                  {"time": t, "v": 0.3 * np.sin(2 * np.pi * F0 * t + 0.4)})

    # Second harmonic that falls away after 4 us
    t = uneven_time(10 / F0, fine, SEED)
    distorted = t < 4 / F0
    fundamental = np.sin(2 * np.pi * F0 * t)
    v = fundamental + np.where(distorted, 0.5, 1e-3) * np.sin(2 * np.pi * 2 * F0 * t)
    write_archive(folder, "late_clean_second.npz",
                  "sin(2 pi 1 MHz t) + k sin(2 pi 2 MHz t), k 0.5 before 4 us and 1e-3 "
                  f"after, over 10 us, {steps_note(fine)}",
                  {"time": t, "v": v})

    # Harmonics of known amplitude
    t = uneven_time(9.5 / F0, fine, SEED)
    amplitude = 0.35
    for hd2_db, hd3_db in ((-40.0, -60.0), (-72.5, -55.0)):
        v = amplitude * (np.sin(2 * np.pi * F0 * t)
                         + 10 ** (hd2_db / 20) * np.cos(2 * np.pi * 2 * F0 * t + 0.3)
                         + 10 ** (hd3_db / 20) * np.sin(2 * np.pi * 3 * F0 * t - 2.0))
        write_archive(folder, f"harmonics_{-hd2_db:g}_{-hd3_db:g}.npz",
                      f"0.35 V (sin(2 pi 1 MHz t) + 10^({hd2_db:g}/20) cos(2 pi 2 MHz t + 0.3) "
                      f"+ 10^({hd3_db:g}/20) sin(2 pi 3 MHz t - 2)), over 9.5 us, "
                      f"{steps_note(fine)}",
                      {"time": t, "v": v})

    # Two tones over two beats
    tone_step = 1 / F2 / 200
    t = uneven_time(2 / (F2 - F1), tone_step, SEED)
    write_archive(folder, "two_tone_2_beats.npz",
                  "0.1 V sin(2 pi 1 MHz t) + 0.1 V sin(2 pi 1.1 MHz t + 0.5) "
                  "+ 1e-4 V cos(2 pi 0.9 MHz t + 1) + 1e-4 V sin(2 pi 1.2 MHz t - 0.2), "
                  f"over 20 us, {steps_note(tone_step)}",
                  {"time": t, "v": two_tone(t, 0.1, 0.1, 1e-4, 1e-4)})

    # Products of -60 and -70 dBc, either way round, over 4.3 beats
    t = uneven_time(4.3 / (F2 - F1), tone_step, SEED)
    for name, low_db, high_db in (("low_worse", -60.0, -70.0), ("high_worse", -70.0, -60.0)):
        v = two_tone(t, 0.1, 0.1, 0.1 * 10 ** (low_db / 20), 0.1 * 10 ** (high_db / 20))
        write_archive(folder, f"two_tone_{name}.npz",
                      "0.1 V sin(2 pi 1 MHz t) + 0.1 V sin(2 pi 1.1 MHz t + 0.5) "
                      f"+ 0.1 V 10^({low_db:g}/20) cos(2 pi 0.9 MHz t + 1) "
                      f"+ 0.1 V 10^({high_db:g}/20) sin(2 pi 1.2 MHz t - 0.2), "
                      f"over 43 us, {steps_note(tone_step)}",
                      {"time": t, "v": v})

    # Unequal tones over three beats
    t = uneven_time(3 / (F2 - F1), tone_step, SEED)
    write_archive(folder, "two_tone_unequal.npz",
                  "0.2 V sin(2 pi 1 MHz t) + 0.05 V sin(2 pi 1.1 MHz t + 0.5) "
                  "+ 2e-5 V cos(2 pi 0.9 MHz t + 1) + 2e-5/3 V sin(2 pi 1.2 MHz t - 0.2), "
                  f"over 30 us, {steps_note(tone_step)}",
                  {"time": t, "v": two_tone(t, 0.2, 0.05, 2e-5, 2e-5 / 3)})

    # Tones at 1.05 and 1.1 MHz, whose common frequency is 50 kHz
    near_step = 1 / 1.1e6 / 200
    t = uneven_time(2 / 5e4, near_step, SEED)
    v = (0.1 * np.sin(2 * np.pi * 1.05e6 * t) + 0.1 * np.sin(2 * np.pi * 1.1e6 * t)
         + 1e-4 * np.sin(2 * np.pi * (2 * 1.1e6 - 1.05e6) * t))
    write_archive(folder, "two_tone_gcd_50k.npz",
                  "0.1 V sin(2 pi 1.05 MHz t) + 0.1 V sin(2 pi 1.1 MHz t) "
                  f"+ 1e-4 V sin(2 pi 1.15 MHz t), over 40 us, {steps_note(near_step)}",
                  {"time": t, "v": v})


if __name__ == "__main__":
    make(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
