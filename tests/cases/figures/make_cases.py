# ---------------------------------------------------------------------------
# make_cases.py    tone, kick and start-up records of the figure tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).resolve().relative_to(HERE.parents[2])
sys.path.insert(0, str(HERE.parent))

import writers  # noqa: E402

SIZE_LIMIT    = 60_000
ARCHIVE_LIMIT = 120_000
SEED          = 11

# Two-range tone
F0       = 100e3
IIN_PEAK = 20e-6
END_L    = 40e-6
END_H    = 80e-6
ZT_L_DB  = 86.0
ZT_H_DB  = 72.0

# Common-mode kick, as on the loop bench
KICK_ON  = 2e-6
KICK_OFF = 5e-6
KICK_END = 8e-6
VCM      = 0.7

# Start-up, as on the start-up bench
RAMP_END  = 2e-6
EN_FALL   = 8e-6
EN_RISE   = 10e-6
START_END = 14e-6
IDD_ON    = 1.3e-3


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

def uneven_time(stop, max_step, seed, marks=()):
    """Time axis from 0 to stop with steps between a quarter and all of
    max_step, holding every mark as a sample, as ngspice does at breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.0, int(2 * stop / max_step) + 10) * max_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    for mark in marks:
        t = t[abs(t - mark) > max_step / 100]
    return np.union1d(t, [*marks, stop])


def two_range_output(t):
    """Sine of the range L transimpedance up to END_L, of range H after it,
    on a common mode with a small third harmonic."""
    peak = IIN_PEAK * 10 ** (np.where(t <= END_L, ZT_L_DB, ZT_H_DB) / 20)
    phase = 2 * np.pi * F0 * t + 0.4
    return 0.9 + peak * (np.sin(phase) + 0.05 * np.sin(3 * phase))


def kick(t, tau_on, tau_off, step=20e-3):
    """Output common mode with a first-order rise and a first-order fall."""
    rise = step * (1 - np.exp(-(t - KICK_ON) / tau_on))
    top = step * (1 - np.exp(-(KICK_OFF - KICK_ON) / tau_on))
    fall = top * np.exp(-(t - KICK_OFF) / tau_off)
    return VCM + np.where(t < KICK_ON, 0.0, np.where(t < KICK_OFF, rise, fall))


def ringing(t, direction, tau=200e-9, freq=5e6, step=15e-3):
    """Output common mode with a damped ring from KICK_ON."""
    x = np.maximum(t - KICK_ON, 0.0)
    ring = 1 - np.exp(-x / tau) * np.cos(2 * np.pi * freq * x)
    return VCM + direction * step * ring


def bias(t, tau_ramp, tau_enable, level_ramp=10e-6, level_enable=10e-6):
    after_ramp = level_ramp * (1 - np.exp(-(t - RAMP_END) / tau_ramp))
    after_enable = level_enable * (1 - np.exp(-(t - EN_RISE) / tau_enable))
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [0.0, after_ramp, 0.0], after_enable)


def output_cm(t, tau_ramp, tau_enable, dip=0.6):
    """Output common mode that starts dip below 0.7 V at the end of the
    ramp and at EN rising, and recovers with its own time constant."""
    after_ramp = VCM - dip * np.exp(-(t - RAMP_END) / tau_ramp)
    after_enable = VCM - dip * np.exp(-(t - EN_RISE) / tau_enable)
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [VCM, after_ramp, VCM], after_enable)


def supply(t, on_ramp=IDD_ON, on_enable=IDD_ON):
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [0.0, on_ramp, 0.0], on_enable)


def ns(tau):
    return f"{tau * 1e9:.0f}n"


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def make(folder):
    # Two-range tone
    for name, seed in (("two_range_tone.txt", 11), ("two_range_tone_other_steps.txt", 3)):
        t = uneven_time(END_H, 1 / F0 / 100, seed)
        write_record(folder, name, "100 kHz tone of 20 uA peak at 86 dBohm to 40 us and "
                                   "72 dBohm to 80 us, third harmonic at 5%, on 0.9 V, "
                                   f"uneven steps of 25 to 100 ns, seed {seed}",
                     {"time": t, "vout": two_range_output(t)})

    # Common-mode kick
    t = uneven_time(KICK_END, 2e-9, SEED, marks=(KICK_ON, KICK_OFF))
    steps = f"uneven steps of 0.5 to 2 ns holding 2 and 5 us, seed {SEED}"
    for tau_on, tau_off, step in ((100e-9, 250e-9, 20e-3), (250e-9, 100e-9, 20e-3),
                                  (150e-9, 80e-9, 20e-3), (100e-9, 100e-9, 20e-3),
                                  (200e-9, 200e-9, 2e-3)):
        name = f"kick_{ns(tau_on)}_{ns(tau_off)}" + ("_small" if step < 20e-3 else "")
        write_archive(folder, f"{name}.npz",
                      f"0.7 V, a kick of {step * 1e3:g} mV on at 2 us with tau "
                      f"{tau_on * 1e9:.0f} ns and off at 5 us with tau {tau_off * 1e9:.0f} ns, "
                      f"to 8 us in {steps}",
                      {"time": t, "vcm": kick(t, tau_on, tau_off, step)})

    # Ringing edge
    t = uneven_time(KICK_OFF, 2e-9, SEED, marks=(KICK_ON,))
    for name, direction in (("ringing_rising.npz", 1), ("ringing_falling.npz", -1)):
        write_archive(folder, name,
                      f"0.7 V, from 2 us {direction * 15:+d} mV (1 - exp(-x/200 ns) "
                      "cos(2 pi 5 MHz x)) with x the time after 2 us, to 5 us in uneven "
                      f"steps of 0.5 to 2 ns holding 2 us, seed {SEED}",
                      {"time": t, "vcm": ringing(t, direction)})

    # Bias reference at start-up
    t = uneven_time(START_END, 5e-9, SEED, marks=(RAMP_END, EN_FALL, EN_RISE))
    steps = f"to 14 us in uneven steps of 1.25 to 5 ns holding 2, 8 and 10 us, seed {SEED}"
    for name, tau_ramp, tau_enable, level_ramp, level_enable in (
            ("bias_300n_700n.npz", 300e-9, 700e-9, 10e-6, 10e-6),
            ("bias_700n_300n.npz", 700e-9, 300e-9, 10e-6, 10e-6),
            ("bias_dead_ramp.npz", 300e-9, 700e-9, 1e-6, 10e-6),
            ("bias_dead_enable.npz", 300e-9, 700e-9, 10e-6, 1e-6),
            ("bias_enable_5.2u.npz", 300e-9, 700e-9, 10e-6, 5.2e-6)):
        write_archive(folder, name,
                      f"bias current rising to {level_ramp * 1e6:g} uA with tau "
                      f"{tau_ramp * 1e9:.0f} ns from the ramp end at 2 us, zero from EN "
                      f"falling at 8 us, rising to {level_enable * 1e6:g} uA with tau "
                      f"{tau_enable * 1e9:.0f} ns from EN rising at 10 us, {steps}",
                      {"time": t, "ibias": bias(t, tau_ramp, tau_enable,
                                                level_ramp, level_enable)})

    # Output common mode and supply current at start-up
    for tau_ramp, tau_enable, dip in ((1.0e-6, 0.44e-6, 0.6), (0.3e-6, 0.7e-6, 0.6),
                                      (0.7e-6, 0.3e-6, 0.6), (3e-6, 0.3e-6, 0.6),
                                      (0.3e-6, 0.3e-6, 0.6), (0.3e-6, 0.3e-6, 0.45)):
        name = f"startup_cm_{ns(tau_ramp)}_{ns(tau_enable)}"
        if dip != 0.6:
            name += f"_dip_{dip * 1e3:.0f}m"
        write_archive(folder, f"{name}.npz",
                      f"0.7 V, {dip * 1e3:g} mV below it at the ramp end at 2 us and at EN "
                      f"rising at 10 us, recovering with tau {tau_ramp * 1e9:.0f} ns and "
                      f"{tau_enable * 1e9:.0f} ns, supply current of 1.3 mA from 2 to 8 us "
                      f"and from 10 us, {steps}",
                      {"time": t, "vcm": output_cm(t, tau_ramp, tau_enable, dip),
                       "idd": supply(t)})

    for dead in ("ramp", "enable"):
        currents = {"on_ramp": IDD_ON, "on_enable": IDD_ON}
        currents[f"on_{dead}"] = 0.5 * IDD_ON
        write_archive(folder, f"startup_dead_{dead}.npz",
                      "0.7 V throughout, supply current of 1.3 mA from 2 to 8 us and from "
                      f"10 us but 0.65 mA in the {dead} phase, {steps}",
                      {"time": t, "vcm": np.full(t.size, VCM),
                       "idd": supply(t, **currents)})


if __name__ == "__main__":
    make(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
