# ---------------------------------------------------------------------------
# noise.py    input-referred noise and device contributions
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

from tiameas import checks
from tiameas.spice import MeasureError

BOLTZMANN = 1.380649e-23

_DEVICE = (re.compile(r"onoise\.m\.(\S+)\.msky130_fd_pr__\w+"),
           re.compile(r"onoise_r\.(\S+)\.r(?:body|head)"))
_LINE = re.compile(r"^(onoise\S*)\s*=\s*(\S+)", re.MULTILINE)


def input_noise(vn_out, zt):
    """Input-referred noise current: output density over |transimpedance|,
    both taken for vout_diff and iin_p - iin_n at one frequency."""
    if not (math.isfinite(vn_out) and math.isfinite(zt)):
        raise MeasureError("output noise or transimpedance is not finite")
    if vn_out <= 0 or zt <= 0:
        raise MeasureError("output noise and transimpedance must be above zero")
    return vn_out / zt


def input_density(freq, vn_out, freq_ac, zt):
    """Input-referred density at every point of a .noise sweep, each the
    output density over |zt| from an ac sweep at the same frequencies."""
    freq = checks.scale(freq, "noise frequency", positive=True)
    freq_ac = checks.scale(freq_ac, "ac frequency", positive=True)
    if freq_ac.shape != freq.shape or not np.allclose(freq_ac, freq, rtol=1e-9, atol=0):
        raise MeasureError("the noise and ac sweeps differ in frequency")
    vn_out = checks.trace(vn_out, freq.size, "output density")
    zt = checks.trace(zt, freq.size, "transimpedance", kind=complex)
    return np.array([input_noise(float(vn), float(abs(z))) for vn, z in zip(vn_out, zt)])


def contributions(text):
    """Output noise power of each device, summed over its parts, from the
    'print all' listing of a one-point .noise run.

    ngspice lists every part as a density in V/rtHz unless sqrnoise is
    set, so each is squared before the parts of a device add up.
    """
    parts = {}
    for name, value in _LINE.findall(text):
        for pattern in _DEVICE:
            device = pattern.fullmatch(name)
            if device:
                try:
                    density = float(value)
                except ValueError as error:
                    raise MeasureError(f"{name}: {value!r} is not a number") from error
                if not math.isfinite(density) or density < 0:
                    raise MeasureError(f"{name}: {density} is not a noise density")
                parts[device.group(1)] = parts.get(device.group(1), 0.0) + density ** 2
                break
    if not parts:
        raise MeasureError("no device contributions in the noise listing")
    return parts


def resistor_noise(rf, temp_c):
    """Input-referred noise of the two feedback resistors, 8kT/Rf."""
    if not rf > 0:
        raise MeasureError(f"feedback resistance {rf} must be above zero")
    if not temp_c > -273.15:
        raise MeasureError(f"temperature {temp_c} C is not above absolute zero")
    return math.sqrt(8 * BOLTZMANN * (temp_c + 273.15) / rf)
