# ---------------------------------------------------------------------------
# loop.py    Middlebrook loop gain and phase margin
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from tiameas import checks
from tiameas.spice import MeasureError, read_wrdata


# ---------------------------------------------------------------------------
# Double injection
# ---------------------------------------------------------------------------

def _ratio(returned, sent, what):
    returned = np.asarray(returned, dtype=complex)
    sent = np.asarray(sent, dtype=complex)
    if returned.shape != sent.shape:
        raise MeasureError(f"{what}: shapes {returned.shape} and {sent.shape} differ")
    if not (np.all(np.isfinite(returned)) and np.all(np.isfinite(sent))):
        raise MeasureError(f"{what}: NaN or inf in the injection data")
    if np.any(sent == 0):
        raise MeasureError(f"{what}: sent signal is zero")
    return -returned / sent


def tv_from(v_a, v_b):
    """Voltage-injection ratio Tv = -v(a)/v(b).

    The series source sits between node a, the amplifier output side
    where the signal returns, and node b, the load or feedback side from
    where it is sent: v(b) - v(a) is the injected voltage.
    """
    return _ratio(v_a, v_b, "tv_from")


def ti_from(i_a, i_b):
    """Current-injection ratio Ti = -i_a/i_b.

    The current source drives the break node; i_b flows from the node
    into the load side, i_a flows out of the amplifier side towards the
    node, so i_b - i_a is the injected current.
    """
    return _ratio(i_a, i_b, "ti_from")


def middlebrook(tv, ti):
    """Loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2) from both injection runs."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"middlebrook: shapes {tv.shape} and {ti.shape} differ")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("middlebrook: NaN or inf in Tv or Ti")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("middlebrook: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def injected_loop(folder, mode):
    """Frequency and loop gain from the two injection runs of one mode,
    written as loop_{mode}v.dat (va, vb) and loop_{mode}i.dat (ia, ib)."""
    volts = read_wrdata(Path(folder) / f"loop_{mode}v.dat", ["va", "vb"])
    amps = read_wrdata(Path(folder) / f"loop_{mode}i.dat", ["ia", "ib"])
    freq = volts["frequency"]
    if freq.shape != amps["frequency"].shape or not np.allclose(
            freq, amps["frequency"], rtol=1e-9):
        raise MeasureError(f"loop_{mode}: the two injections differ in frequency")
    return freq, middlebrook(tv_from(volts["va"], volts["vb"]),
                             ti_from(amps["ia"], amps["ib"]))


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

def _polar(freq, T):
    """Checked axes, |T|, ln|T| and the phase of T in degrees, unwrapped
    from the lowest frequency."""
    freq = checks.scale(freq, "freq", positive=True)
    T = checks.trace(T, freq.size, "T", kind=complex)
    magnitude = np.abs(T)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some frequency")
    return freq, magnitude, np.log(magnitude), np.degrees(np.unwrap(np.angle(T)))


def phase_margin(freq, T):
    """Worst phase margin over the unity-gain crossings of |T|.

    PM = 180 + phase(T) in degrees, with the phase unwrapped from the
    lowest frequency, where it lies in (-180, 180]. Crossings are
    interpolated in log f on log|T| and the phase alike. Returns
    (pm_deg, f_cross_hz) of the smallest margin.
    """
    freq, magnitude, level, phase = _polar(freq, T)
    if level[0] < 0:
        raise MeasureError(
            f"|T| = {magnitude[0]:.4g} below 1 at the lowest frequency {freq[0]:g} Hz")
    above = level > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise MeasureError("|T| never crosses 1")

    margins = []
    log_freq = np.log(freq)
    for k in edges:
        x = level[k] / (level[k] - level[k + 1])
        f_cross = np.exp(log_freq[k] + x * (log_freq[k + 1] - log_freq[k]))
        pm = 180.0 + phase[k] + x * (phase[k + 1] - phase[k])
        margins.append((float(pm), float(f_cross)))
    return min(margins)


# ---------------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------------

def gain_margin(freq, T):
    """Worst gain margin over the crossings of the phase through -180
    degrees (and every 360 degrees from it).

    GM = -20 log10 |T| at each crossing, in dB, with the phase unwrapped
    as in phase_margin and both interpolated in log f. Returns
    (gm_db, f_cross_hz) of the smallest margin.
    """
    freq, _, level, phase = _polar(freq, T)
    # distance above the nearest -180 + k*360 line below each sample
    turns = np.floor((phase + 180.0) / 360.0)
    edges = np.flatnonzero(turns[:-1] != turns[1:])
    if edges.size == 0:
        raise MeasureError("the phase of T never crosses -180 degrees")

    margins = []
    log_freq = np.log(freq)
    for k in edges:
        line = 360.0 * max(turns[k], turns[k + 1]) - 180.0
        x = (phase[k] - line) / (phase[k] - phase[k + 1])
        f_cross = np.exp(log_freq[k] + x * (log_freq[k + 1] - log_freq[k]))
        gm_db = -20.0 / np.log(10.0) * (level[k] + x * (level[k + 1] - level[k]))
        margins.append((float(gm_db), float(f_cross)))
    return min(margins)
