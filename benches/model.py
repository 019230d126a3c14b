# ---------------------------------------------------------------------------
# model.py    fit of the Verilog-A model and its comparison
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata, require
from tiameas.fit import fit_cubic, fit_noise, fit_open_loop, fit_shelf, rc_from_admittance
from tiameas.response import bandwidth
from tiameas.spectrum import coherent, common_frequency, harmonic_dbc, im3_dbc
from tiameas.spice import MeasureError, parse_figures

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "tia.va"
WIRES = ROOT / "benches" / "top_wires.spice"

NGSPICE_MINUTES = 10

# Fit bands. The common-mode output impedance turns capacitive above the
# CMFB's bandwidth, so its shelf stops at 10 MHz.
OPEN_LOOP_BAND    = (10.0, 2e8)
COMMON_BAND       = (10.0, 5e7)
SHELF_BAND        = (10.0, 2e7)
COMMON_SHELF_BAND = (10.0, 1e7)
INPUT_C_BAND      = (1e6, 1e8)
NOISE_BAND        = (1e4, 1e7)
NETWORK_BAND      = (1e3, 1e7)

# comparison and records; the amplitudes are those of tia_hd3.sp
COMPARE_FROM   = 10e3
HD3_TONE       = 200e3
HD3_PERIODS    = 4
HD3_AMPLITUDES = ("0.2", "0.4", "0.6", "0.8", "1.0")
HD3_AT         = "1.0"
IM3_TONES      = (1.9e6, 2.1e6)
IM3_PERIODS    = 8
IM3_TONE_PEAK  = 0.25
# share by which a record's fundamental may miss the amplitude it was set for
AMPLITUDE_SHARE = 0.05


# ---------------------------------------------------------------------------
# Decks and ngspice
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[name] = value
    return values


def place(folder, name):
    """Copy a deck into the run folder with the project's root filled in."""
    try:
        text = (DECKS / f"{name}.sp").read_text()
    except OSError as error:
        raise MeasureError(f"deck {name}: {error}") from error
    path = folder / f"{name}.sp"
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


def ngspice(folder, name):
    """Run one deck in batch and return its printed figures."""
    deck = place(folder, name)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=60 * NGSPICE_MINUTES)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"ngspice on {name}: {error}") from error
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice on {name} exited with {done.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise MeasureError(f"ngspice on {name}: {line.strip()}")
    return parse_figures(text)


def check_alive(figures, name):
    idd = require(figures, "idd_ma")
    floor = bench.idd_floor_ma()
    if idd < floor:
        raise MeasureError(f"{name}: supply current {idd:.4g} mA under its floor {floor:.4g} mA")


def link_inputs(folder, env):
    """header.spice and cells.spice of signoff under fixed names, and the
    top's wire loads."""
    for name, source in (("header.spice", env["SIGNOFF_HEADER"]),
                         ("cells.spice", env["SIGNOFF_NETLIST"]),
                         ("top_wires.spice", WIRES)):
        target = folder / name
        if Path(source).resolve() != target.resolve():
            try:
                target.write_text(Path(source).read_text())
            except OSError as error:
                raise MeasureError(f"{name} from {source}: {error}") from error


# ---------------------------------------------------------------------------
# Block fits
# ---------------------------------------------------------------------------

def band(freq, values, limits):
    keep = (freq >= limits[0]) & (freq <= limits[1])
    if keep.sum() < 4:
        raise MeasureError(f"fewer than 4 points between {limits[0]:g} and {limits[1]:g} Hz")
    return freq[keep], values[keep]


def wire_loads():
    """Wire capacitance of the drawn top at the inputs and outputs."""
    try:
        text = WIRES.read_text()
    except OSError as error:
        raise MeasureError(f"{WIRES}: {error}") from error
    loads = {}
    for line in text.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) == 4 and fields[0] == ".param" and fields[1].startswith("cw_"):
            loads[fields[1][3:].upper()] = parse_value(fields[3])
    try:
        return loads["INP"], loads["OUTP"]
    except KeyError as error:
        raise MeasureError(f"{WIRES}: no wire load at {error}") from error


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"value {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def fit_blocks(folder):
    params = {}
    figures = {}

    # OTA open loop, both paths
    op = ngspice(folder, "ota")
    check_alive(op, "ota")
    params["idd"] = require(op, "idd_ma") * 1e-3
    # the trim DAC and comparator, idle at the code of zero current, draw
    # their own supply beside the OTA's and the bias's
    trim = ngspice(folder, "trim")
    params["idd"] += require(trim, "idd_ma") * 1e-3
    dm = read_wrdata(folder / "ota_dm.dat", ["vod", "vid", "iind"])
    freq = dm["frequency"]
    gain = dm["vod"] / dm["vid"]
    open_loop = fit_open_loop(freq, gain, band=OPEN_LOOP_BAND)
    params.update(a0=open_loop.a0, p1=open_loop.p1_hz, p2=open_loop.p2_hz,
                  p3=open_loop.p3_hz, fz=open_loop.zero_hz)
    figures["open_loop"] = open_loop
    figures["open_loop_data"] = (freq, gain)

    zdm = read_wrdata(folder / "ota_zdm.dat", ["vod"])
    shelf = fit_shelf(*band(zdm["frequency"], zdm["vod"], SHELF_BAND))
    params.update(ro=shelf.r0, ro_fz=shelf.zero_hz, ro_fp=shelf.pole_hz)

    zcm = read_wrdata(folder / "ota_zcm.dat", ["voc"])
    shelf = fit_shelf(*band(zcm["frequency"], zcm["voc"], COMMON_SHELF_BAND))
    params.update(rc=shelf.r0, rc_fz=shelf.zero_hz, rc_fp=shelf.pole_hz)

    vcm = read_wrdata(folder / "ota_vcm.dat", ["voc"])
    common = fit_open_loop(*band(vcm["frequency"], vcm["voc"], COMMON_BAND))
    params.update(c0=common.a0, cp1=common.p1_hz, cp2=common.p2_hz, cp3=common.p3_hz,
                  cfz=common.zero_hz, vcm_ref=0.7, vcm_out=require(op, "vout_cm"))

    # input capacitance, to VSS and between the inputs
    cm = read_wrdata(folder / "ota_cm.dat", ["vic", "iinc"])
    c_common = capacitance(*band(cm["frequency"], cm["iinc"] / cm["vic"], INPUT_C_BAND))
    c_diff = capacitance(*band(freq, dm["iind"] / (dm["vid"] / 2), INPUT_C_BAND))
    if c_diff < c_common:
        raise MeasureError(f"differential input capacitance {c_diff:.3g} F under "
                           f"the common-mode {c_common:.3g} F")
    params.update(cin=c_common, cid=(c_diff - c_common) / 2)

    # output stage
    check_alive(ngspice(folder, "ota_sweep"), "ota_sweep")
    sweep = read_wrdata(folder / "ota_sweep.dat", ["vod", "vid"])
    cubic = fit_cubic(sweep["vod"], sweep["vid"])
    params["a3"] = cubic.a3
    params["xlim"] = 1.5 * float(np.max(np.abs(sweep["vod"])))
    figures["cubic"] = cubic

    # input noise, voltage then current
    check_alive(ngspice(folder, "ota_noise"), "ota_noise")
    en = read_wrdata(folder / "ota_en.dat", ["en"])
    voltage = fit_noise(*band(en["frequency"], en["en"], NOISE_BAND))
    params.update(en_w=voltage.white, en_fc=voltage.corner_hz)
    figures["en"] = voltage

    check_alive(ngspice(folder, "ota_in"), "ota_in")
    params.update(current_noise(folder, en))

    # feedback network
    ngspice(folder, "feedback")
    params.update(feedback(folder))
    return params, figures


def susceptance(freq, admittance):
    """Capacitance of a shunt admittance as the mean of Im(Y)/w."""
    return float(np.mean(admittance.imag / (2 * np.pi * freq)))


def capacitance(freq, admittance):
    """Mean of Im(Y)/w over a band where the input looks like a capacitor.

    The pair's conductance turns negative above 100 MHz, so only the
    susceptance is used, and it must hold within 10 % over the band.
    """
    values = admittance.imag / (2 * np.pi * freq)
    mean = susceptance(freq, admittance)
    if not mean > 0 or np.ptp(values) > 0.1 * mean:
        raise MeasureError(f"input capacitance {values.min():.3g} to {values.max():.3g} F "
                           "is not one capacitor")
    return mean


def current_noise(folder, en):
    """White and flicker input current from the noise behind 100 kohm a side.

    Whatever the voltage noise en does not explain is taken as current. A
    residual below zero, which correlation between the two can give, reads
    as no current noise.
    """
    rs = 100e3
    transfer = read_wrdata(folder / "ota_rs.dat", ["vid"])
    noise = read_wrdata(folder / "ota_in.dat", ["vn_in"])
    freq = transfer["frequency"]
    if noise["frequency"].size != freq.size or not np.allclose(noise["frequency"], freq):
        raise MeasureError("ota_in.dat and ota_rs.dat differ in frequency")
    en_here = np.exp(np.interp(np.log(freq), np.log(en["frequency"]), np.log(en["en"])))
    residual = (noise["vn_in"] ** 2 - (en_here / np.abs(transfer["vid"])) ** 2) / (2 * rs ** 2)
    basis = np.vstack([np.ones_like(freq), 1 / freq]).T
    (white2, flicker2), _ = nnls(basis, residual)
    white = math.sqrt(white2)
    corner = flicker2 / white2 if white2 > 0 else 0.0
    return {"in_w": white, "in_fc": corner}


def feedback(folder):
    networks = {}
    for name in ("l", "h"):
        out = read_wrdata(folder / f"fb_out_{name}.dat", ["ythru", "yout"])
        into = read_wrdata(folder / f"fb_in_{name}.dat", ["yin"])
        freq = out["frequency"]
        r_thru, c_thru = rc_from_admittance(*band(freq, out["ythru"], NETWORK_BAND))
        c_out = susceptance(*band(freq, out["yout"] - out["ythru"], NETWORK_BAND))
        c_in = susceptance(*band(freq, into["yin"] - out["ythru"], NETWORK_BAND))
        networks[name] = (r_thru, c_thru, c_in, c_out)

    wire_in, wire_out = wire_loads()
    r_low, c_low, cin_low, cout_low = networks["l"]
    r_high, _, cin_high, cout_high = networks["h"]
    if not r_high < r_low:
        raise MeasureError(f"range H resistance {r_high:.5g} ohm is not below L {r_low:.5g} ohm")
    return {"rf": r_low, "cf": c_low, "rsw": 1 / (1 / r_high - 1 / r_low),
            "cfi_l": cin_low + wire_in, "cfi_h": cin_high + wire_in,
            "cfo_l": cout_low + wire_out, "cfo_h": cout_high + wire_out}


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def write_model(folder, params, env):
    (folder / "model_header.spice").write_text(
        f".temp {float(env['SIGNOFF_TEMP']):g}\n.param vdd={float(env['SIGNOFF_VDD']):g}\n")
    lines = [".model tia_fit tia"]
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} = {value}")
        lines.append(f"+ {name:<8} = {value:.9g}")
    (folder / "model.param").write_text("\n".join(lines) + "\n")

    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "tia.osdi")],
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"openvaf: {error}") from error
    if done.returncode != 0 or not (folder / "tia.osdi").is_file():
        raise MeasureError(f"openvaf failed: {done.stdout[-400:]} {done.stderr[-400:]}")


def transimpedance(folder, stem):
    data = read_wrdata(folder / f"{stem}.dat", ["zt"])
    return data["frequency"], data["zt"]


def compare(folder):
    """Worst |zt| difference from 10 kHz to the transistors' -3 dB point."""
    worst = {}
    columns = []
    for name in ("l", "h"):
        freq, circuit = transimpedance(folder, f"circuit_{name}")
        model_freq, model = transimpedance(folder, f"model_{name}")
        if model_freq.size != freq.size or not np.allclose(model_freq, freq):
            raise MeasureError(f"model and circuit sweeps differ in range {name.upper()}")
        _, bw_hz, _ = bandwidth(freq, circuit)
        keep = (freq >= COMPARE_FROM) & (freq <= bw_hz)
        if keep.sum() < 10:
            raise MeasureError(f"range {name.upper()}: fewer than 10 points up to {bw_hz:g} Hz")
        error = 20 * np.log10(np.abs(model[keep]) / np.abs(circuit[keep]))
        worst[name] = float(np.max(np.abs(error)))
        columns += [20 * np.log10(np.abs(model)), 20 * np.log10(np.abs(circuit))]
    table = np.column_stack([freq] + columns)
    np.savetxt(folder / "zt_compare.dat", table, fmt="%.9g",
               header="frequency zt_l_model zt_l_circuit zt_h_model zt_h_circuit", comments="")
    return worst


def distortion(folder):
    rows = []
    for vpp in HD3_AMPLITUDES:
        data = read_wrdata(folder / f"hd3_{vpp}.dat", ["vout"])
        peak = abs(coherent(data["time"], data["vout"], HD3_TONE, HD3_PERIODS)[1])
        check_amplitude(f"hd3 at {vpp} Vpp", 2 * peak, float(vpp))
        rows.append((float(vpp), harmonic_dbc(data["time"], data["vout"], HD3_TONE, 3, HD3_PERIODS)))
    np.savetxt(folder / "hd3_sweep.dat", np.array(rows), fmt="%.6g",
               header="vout_vpp hd3_dbc", comments="")
    return dict(rows)[float(HD3_AT)]


def check_amplitude(what, found, wanted):
    if abs(found / wanted - 1) > AMPLITUDE_SHARE:
        raise MeasureError(f"{what}: the record reaches {found:.4g} V against {wanted:.4g} V")


def intermodulation(folder):
    data = read_wrdata(folder / "im3.dat", ["vout"])
    step = common_frequency(*IM3_TONES)
    bins = coherent(data["time"], data["vout"], step, IM3_PERIODS, 1024)
    for tone in IM3_TONES:
        check_amplitude(f"tone at {tone / 1e6:g} MHz", abs(bins[round(tone / step)]),
                        IM3_TONE_PEAK)
    return im3_dbc(data["time"], data["vout"], *IM3_TONES, IM3_PERIODS)


def open_loop_record(folder, fitted, data):
    freq, gain = data
    model = fitted.response(freq)
    table = np.column_stack([freq, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)),
                             20 * np.log10(np.abs(model)), np.degrees(np.angle(model))])
    np.savetxt(folder / "ota_open_loop.dat", table, fmt="%.9g",
               header="frequency gain_db phase_deg fit_gain_db fit_phase_deg", comments="")


def unity_gain_hz(fitted):
    freq = np.logspace(3, 11, 4001)
    level = np.abs(fitted.response(freq))
    below = np.flatnonzero(level < 1)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("fitted open loop never crosses unity gain below 100 GHz")
    k = below[0]
    x = math.log(level[k - 1]) / math.log(level[k - 1] / level[k])
    return float(freq[k - 1] * (freq[k] / freq[k - 1]) ** x)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def measure(folder):
    env = environment()
    link_inputs(folder, env)

    params, fits = fit_blocks(folder)
    circuit = ngspice(folder, "circuit")
    check_alive(circuit, "circuit")
    write_model(folder, params, env)

    model = ngspice(folder, "tia_ac")
    ngspice(folder, "tia_hd3")
    ngspice(folder, "tia_im3")

    worst = compare(folder)
    open_loop = fits["open_loop"]
    open_loop_record(folder, open_loop, fits["open_loop_data"])

    bench.emit("zt_err_db", max(worst.values()))
    bench.emit("zt_err_l_db", worst["l"])
    bench.emit("zt_err_h_db", worst["h"])
    bench.emit("im3_dbc", intermodulation(folder))
    bench.emit("hd3_l_dbc", distortion(folder))
    for name in ("l", "h"):
        in_pa = require(model, f"vn_out_{name}") / require(model, f"zt_500k_{name}") * 1e12
        bench.emit(f"noise_{name}_pa", in_pa)

    idd_ma = require(circuit, "idd_ma")
    model_idd_ma = require(model, "model_idd_ma")
    bench.emit("idd_ma", idd_ma)
    bench.emit("model_idd_ma", model_idd_ma)
    bench.emit("idd_err_pct", abs(model_idd_ma / idd_ma - 1) * 100)
    bench.emit("idd_off_ua", require(circuit, "idd_off_ua"))
    bench.emit("model_idd_off_ua", require(model, "model_idd_off_ua"))

    bench.emit("ota_a0_db", 20 * math.log10(abs(open_loop.a0)))
    bench.emit("ota_gbw_mhz", unity_gain_hz(open_loop) / 1e6)
    bench.emit("ota_p1_khz", open_loop.p1_hz / 1e3)
    bench.emit("ota_p2_mhz", open_loop.p2_hz / 1e6)
    bench.emit("ota_p3_mhz", open_loop.p3_hz / 1e6)
    bench.emit("ota_zero_mhz", open_loop.zero_hz / 1e6)
    bench.emit("ota_fit_err_db", open_loop.error_db)
    bench.emit("ota_a3", fits["cubic"].a3)
    bench.emit("ota_en_nv", fits["en"].white * 1e9)
    bench.emit("ota_en_corner_khz", fits["en"].corner_hz / 1e3)
    bench.emit("ota_in_fa", params["in_w"] * 1e15)
    bench.emit("fb_rf_kohm", params["rf"] / 1e3)
    bench.emit("fb_cf_pf", params["cf"] * 1e12)
    bench.emit("fb_rsw_kohm", params["rsw"] / 1e3)


if __name__ == "__main__":
    bench.main(measure)
