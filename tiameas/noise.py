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


def feedback_devices(netlist, top="tia"):
    """Instances of the feedback network in a flat extraction of the top,
    none where the top is the hierarchical schematic:
    every chain of poly resistors in series from an output to an input or
    to a range switch node, and the switches on those nodes. Nets are told
    by name: OUTP, OUTN, INP, INN, and the switch nodes that the schematic
    calls xfb/midp and xfb/midn."""
    lines, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == top
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            lines.append([field.lower() for field in fields])
    if not lines:
        raise MeasureError(f"no instances of subcircuit {top} in the netlist")
    if not any("sky130_fd_pr__" in " ".join(fields) for fields in lines):
        return set()
    switches = {"xfb_midp", "xfb_midn"}
    ends = {"inp", "inn"} | switches
    resistors, found = {}, set()
    for fields in lines:
        model = next((f for f in fields[1:] if "sky130_fd_pr__" in f), "")
        if "res_high_po" in model:
            resistors[fields[0]] = fields[1:3]
        elif "fet" in model and switches & set(fields[1:5:2]):
            found.add(fields[0])
    ties = {}
    for name, (a, b) in resistors.items():
        for net in (a, b):
            ties.setdefault(net, []).append(name)
    for start in ("outp", "outn"):
        for first in ties.get(start, []):
            chain, net, device = [first], start, first
            while True:
                a, b = resistors[device]
                net = b if a == net else a
                if net in ends:
                    found.update(chain)
                    break
                onward = [other for other in ties.get(net, []) if other != device]
                if len(onward) != 1 or net.startswith(("out", "vss", "vdd")):
                    break
                device = onward[0]
                chain.append(device)
    return found


def resistor_noise(rf, temp_c):
    """Input-referred noise of the two feedback resistors, 8kT/Rf."""
    if not rf > 0:
        raise MeasureError(f"feedback resistance {rf} must be above zero")
    if not temp_c > -273.15:
        raise MeasureError(f"temperature {temp_c} C is not above absolute zero")
    return math.sqrt(8 * BOLTZMANN * (temp_c + 273.15) / rf)
