#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# records.py: long records on the real-number model
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_run  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_run import MODEL  # noqa: E402

RECORDS    = ROOT / "build" / "records"
IMAGES     = ROOT / "doc" / "img"

# the datasheet keeps the spectrum and the THD curve; the rest stay in build/
BUILD_IMAGES = ROOT / "build" / "records" / "img"

CORNERS    = ["tt", "slow_cold", "fast_hot"]
NAMES      = ["R1", "CT_A", "CT_B", "R_P", "COPY", "G_F", "G_OUT", "I_CLIP", "I_OS",
              "LOOP_DC", "LOOP_POLE", "VN_DENSITY"]
POSITIVE   = ["R1", "CT_A", "CT_B", "R_P", "COPY", "I_CLIP", "LOOP_DC", "LOOP_POLE", "VN_DENSITY"]
RANGES     = {"A": (0, 50e-3), "B": (1, 100e-3)}    # RANGE pin, full scale in V peak
STYLE      = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
COLOUR     = {"A": "C0", "B": "C1"}

FREQ       = 1e3        # Hz, level and noise records
HARMONICS  = 9
BAND       = (100.0, 10e3)
SEED       = 1
SETTLE     = 1e-3       # s, enable to tone, past the shortened release window
STEPS      = [1e-3, 1e-4, 1e-5, 1e-6]

LEVEL_POINTS   = 31
LEVEL_PERIODS  = 10
NEAR_CLIP      = [0.99, 1.002, 1.005, 1.01, 1.02, 1.03, 1.05, 1.1, 1.2]
NOISE_PERIODS  = 1000   # 1 s, 1 Hz bins
HP_FREQS       = [1, 2, 5, 10, 20, 50, 100, 200, 500, 1000]
HP_PERIODS     = 4
PER_PERIOD     = 1000   # least samples per period, and per time constant
DRIFT_LIMIT    = 1e-4   # first against last period, relative
THD_LEVELS     = [0.1, 0.3, 1.0, 2.0]


# -----------------------------------------------------------------------------
# Parameters from the model bench
# -----------------------------------------------------------------------------

def model_default(name):
    """A parameter that the model bench leaves at the model's own default (CM, R_LOAD)."""
    pattern = rf"parameter\s+real\s+{name}\s*=\s*({measure.NUMBER.pattern})\s*,"
    match = re.search(pattern, MODEL.read_text())
    if not match:
        raise MeasureError(f"{MODEL}: no default for {name}")
    return float(match.group(1))


def bench_folder(runs, corner):
    return runs / corner / "spec" / "model" / corner


def read_parameters(runs, corner):
    path = bench_folder(runs, corner) / "model_params.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file; run the model bench at {corner} (make records-params)")
    values = measure.read_values(path, NAMES)
    extra = set(line.split("=")[0].strip() for line in path.read_text().splitlines() if line.strip()) - set(NAMES)
    if extra:
        raise MeasureError(f"{path}: unknown names {' '.join(sorted(extra))}")
    for name in POSITIVE:
        if not values[name] > 0:
            raise MeasureError(f"{path}: {name} = {values[name]:g} must be positive")
    for name in ["G_F", "G_OUT"]:
        if values[name] < 0:
            raise MeasureError(f"{path}: {name} = {values[name]:g} is negative")
    values["CM"] = model_default("CM")
    values["R_LOAD"] = model_default("R_LOAD")
    return values


def bench_figures(runs, corner, names):
    return measure.read_log_values(bench_folder(runs, corner) / "command.log", names)


def capacitance(parameters, range_name):
    return parameters["CT_A"] + (parameters["CT_B"] if range_name == "B" else 0.0)


def corner_hz(parameters, range_name):
    return 1 / (2 * math.pi * parameters["R_P"] * capacitance(parameters, range_name))


# -----------------------------------------------------------------------------
# The model's equations in continuous time
# -----------------------------------------------------------------------------

def transfer_equation(parameters, range_name, freq):
    """i_od / v_m in A/V: the direct microphone current plus R1 and G_F on the high-passed charge."""
    p = parameters
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    ct = capacitance(p, range_name)
    tau = p["R_P"] * ct
    loop = p["LOOP_DC"] / (1 + p["LOOP_DC"]) / (1 + 1j * w / (2 * math.pi * p["LOOP_POLE"] * (1 + p["LOOP_DC"])))
    share = 1 / (1 + p["G_OUT"] * p["R_LOAD"] / 2)
    return p["COPY"] * loop * share * p["CM"] * (1j * w + (2 / p["R1"] + p["G_F"]) / ct * 1j * w * tau / (1 + 1j * w * tau))


def clip_level(parameters, range_name, freq):
    """Peak v_m at which Mo1's signal current, times COPY, reaches I_CLIP."""
    p = parameters
    w = 2 * math.pi * freq
    ct = capacitance(p, range_name)
    tau = p["R_P"] * ct
    ideal = p["COPY"] * p["CM"] * (1j * w + (2 / p["R1"] + p["G_F"]) / ct * 1j * w * tau / (1 + 1j * w * tau))
    return p["I_CLIP"] / abs(ideal)


def start_phase(parameters, range_name, freq, step):
    """Tone phase at its first sample that leaves the charge on Ct in its steady state.

    The model integrates by backward Euler with leak a = STEP / (R_P Ct). A sine that
    starts from zero charge at phase arg((1 + a) exp(j w STEP) - 1) is then on its
    periodic solution from the first sample, which tends to atan(w R_P Ct).
    """
    leak = step / (parameters["R_P"] * capacitance(parameters, range_name))
    return float(np.angle((1 + leak) * np.exp(2j * math.pi * freq * step) - 1))


# -----------------------------------------------------------------------------
# Build and run the driver
# -----------------------------------------------------------------------------

class Model:
    """model_drive with the model, built once for one parameter set and STEP."""

    def __init__(self, simulator, folder, parameters, step, noise):
        self.folder = folder
        self.step = step
        self.parameters = parameters
        self.runs = 0
        settings = {name: parameters[name] for name in NAMES}
        if not noise:
            settings["VN_DENSITY"] = 0.0
        settings["STEP"] = step
        settings["SEED"] = SEED

        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        self.image = model_run.build(folder, settings, simulator)

    def record(self, range_name, freq, amplitude, periods):
        """Samples of vm and iod over whole periods, the tone started in its steady state."""
        per_period = 1 / (freq * self.step)
        if abs(per_period - round(per_period)) > 1e-6 * per_period or round(per_period) < PER_PERIOD:
            raise MeasureError(f"STEP {self.step:g} s gives no whole number of at least {PER_PERIOD} samples a period at {freq:g} Hz")
        per_period = round(per_period)
        tone = max(round(SETTLE / self.step), 10)
        first = tone + per_period

        self.runs += 1
        arguments = [f"+FREQ={freq:.17e}", f"+AMPLITUDE={amplitude:.17e}",
                     f"+PHASE={start_phase(self.parameters, range_name, freq, self.step):.17e}",
                     f"+RANGE={RANGES[range_name][0]}", f"+TONE={tone}", f"+FIRST={first}"]
        vm, iod = model_run.record(self.folder, self.image, f"run{self.runs:03d}", arguments,
                                   periods * per_period)
        return vm, iod, periods


def step_for(freq, tau):
    """Largest STEP that gives PER_PERIOD samples a period and a time constant."""
    for step in STEPS:
        if step * freq * PER_PERIOD <= 1 + 1e-9 and step * PER_PERIOD <= tau:
            return step
    raise MeasureError(f"no STEP in {STEPS} suits {freq:g} Hz with a time constant of {tau:g} s")


# -----------------------------------------------------------------------------
# Analysis
# -----------------------------------------------------------------------------

def phasors(values, periods, harmonics):
    """Peak phasors of harmonics 1..N over a record of whole periods."""
    count = len(values)
    index = np.arange(count)
    orders = np.arange(1, harmonics + 1)[:, None]
    kernel = np.exp(-2j * math.pi * orders * periods * index[None, :] / count)
    return 2 * (kernel @ values) / count


def tone_figures(vm, iod, periods):
    """Transfer in A/V, THD in % and the drift of the fundamental from the first to the last period."""
    per_period = len(iod) // periods
    gain = measure.transfer(phasors(vm, periods, 1)[0], phasors(iod, periods, 1)[0])
    thd = measure.thd_percent(phasors(iod, periods, HARMONICS))
    first = phasors(iod[:per_period], 1, 1)[0]
    last = phasors(iod[-per_period:], 1, 1)[0]
    return gain, thd, abs(last / first - 1)


def crossing(x, y, level):
    """First x, on log axes, at which y rises through level; None if it never does."""
    for index in range(1, len(y)):
        if y[index - 1] < level <= y[index]:
            share = math.log(level / y[index - 1]) / math.log(y[index] / y[index - 1])
            return math.exp(math.log(x[index - 1]) + share * math.log(x[index] / x[index - 1]))
    return None


# -----------------------------------------------------------------------------
# Results table
# -----------------------------------------------------------------------------

RESULTS = RECORDS / "records.csv"
HEADER  = ["record", "corner", "range", "figure", "value", "unit", "source"]


def other_results(record):
    if not RESULTS.is_file():
        return []
    with open(RESULTS, newline="") as stream:
        return [row for row in csv.DictReader(stream) if row["record"] != record]


def write_table(rows):
    with open(RESULTS, "w", newline="") as stream:
        table = csv.DictWriter(stream, HEADER)
        table.writeheader()
        table.writerows(rows)


def write_results(record, rows):
    """Replace this record's rows in build/records/records.csv."""
    for corner, range_name, figure, value, _, _ in rows:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{record} {corner} {range_name} {figure} has no value")
    write_table(other_results(record) + [
        {"record": record, "corner": corner, "range": range_name, "figure": figure,
         "value": f"{value:.6g}", "unit": unit, "source": source}
        for corner, range_name, figure, value, unit, source in rows])
    for corner, range_name, figure, value, unit, _ in rows:
        print(f"{record} {corner} {range_name}: {figure} = {value:.6g} {unit}")


def save(fig, name, folder=IMAGES):
    folder.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(folder / name, dpi=100)
    plt.close(fig)


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# -----------------------------------------------------------------------------
# Record 1: transfer and THD against level
# -----------------------------------------------------------------------------

def level(args):
    rows, curves = [], {}
    points = open(RECORDS / "level_points.csv", "w", newline="")
    table = csv.writer(points)
    table.writerow(["corner", "range", "level_mv", "gm_ma_v", "thd_pct", "drift"])
    for corner in args.corners:
        parameters = read_parameters(args.runs, corner)
        source = relative(bench_folder(args.runs, corner))
        model = Model(args.simulator, RECORDS / "sim" / f"level_{corner}", parameters, 1e-6, noise=False)
        for range_name, (_, full_scale) in RANGES.items():
            clip = clip_level(parameters, range_name, FREQ)
            levels = np.unique(np.concatenate((np.geomspace(1e-3, 3 * full_scale, LEVEL_POINTS),
                                               full_scale * np.array(THD_LEVELS), clip * np.array(NEAR_CLIP))))
            gains, thds, drifts = [], [], []
            for amplitude in levels:
                vm, iod, periods = model.record(range_name, FREQ, amplitude, LEVEL_PERIODS)
                gain, thd, drift = tone_figures(vm, iod, periods)
                gains.append(abs(gain))
                thds.append(thd)
                drifts.append(drift)
                table.writerow([corner, range_name, f"{amplitude * 1e3:.6g}", f"{abs(gain) * 1e3:.6g}",
                                f"{thd:.6g}", f"{drift:.3g}"])
            if max(drifts) > DRIFT_LIMIT:
                raise MeasureError(f"{corner} range {range_name}: the fundamental drifts by {max(drifts):.3g} over the record")
            gains, thds = np.array(gains), np.array(thds)
            bend = crossing(levels, thds, 1.0)
            at_full = int(np.argmin(np.abs(levels - full_scale)))
            curves[corner, range_name] = (levels, gains / gains[0], thds, clip)
            rows += [
                (corner, range_name, "gm_small_ma_v",   1e3 * gains[0], "mA/V", source),
                (corner, range_name, "gm_fs_ma_v",      1e3 * gains[at_full], "mA/V", source),
                (corner, range_name, "thd_fs_pct",      thds[at_full], "%", source),
                (corner, range_name, "clip_mv",         1e3 * clip, "mV peak", source),
                (corner, range_name, "thd_1pct_mv",     None if bend is None else 1e3 * bend, "mV peak", source),
                (corner, range_name, "gm_3fs_rel",      gains[-1] / gains[0], "", source),
                (corner, range_name, "thd_3fs_pct",     thds[-1], "%", source),
                (corner, range_name, "drift_max",       max(drifts), "", source),
            ]
            for level_value in THD_LEVELS:
                at = int(np.argmin(np.abs(levels - level_value * full_scale)))
                rows.append((corner, range_name, f"thd_pct_level_{level_value:g}", thds[at], "%", source))
    points.close()
    write_results("level", rows)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for (corner, range_name), (levels, gains, thds, clip) in curves.items():
        label = f"range {range_name}, {corner}"
        top.semilogx(1e3 * levels, 20 * np.log10(gains), STYLE[corner], color=COLOUR[range_name], label=label)
        bottom.loglog(1e3 * levels, thds, STYLE[corner], color=COLOUR[range_name], label=label)
        for axis in (top, bottom):
            axis.axvline(1e3 * clip, color=COLOUR[range_name], lw=0.6, alpha=0.5)
    top.set_ylabel("transfer re 1 mV (dB)")
    top.set_ylim(-7, 0.5)
    bottom.set_ylabel("THD (%)")
    bottom.set_ylim(1e-3, 100)
    bottom.set_xlabel("v_m (mV peak), 1 kHz")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    bottom.legend(fontsize=7, ncol=2)
    top.set_title("Linearity against level, model, parameters from the model bench; lines at I_CLIP", fontsize=9)
    bottom.text(1.2, 2e-3, "below clip the THD is at the numerical floor, near 1e-13 %", fontsize=7)
    save(fig, "records_level.png", BUILD_IMAGES)


# -----------------------------------------------------------------------------
# Record 2: long spectrum with the noise term
# -----------------------------------------------------------------------------

def noise(args):
    corner, range_name = "tt", "A"
    parameters = read_parameters(args.runs, corner)
    bench_vn = bench_figures(args.runs, corner, ["vn_uv"])["vn_uv"] * 1e-6
    source = relative(bench_folder(args.runs, corner))
    step = 1e-6
    amplitude = RANGES[range_name][1]
    model = Model(args.simulator, RECORDS / "sim" / f"noise_{corner}", parameters, step, noise=True)
    vm, iod, periods = model.record(range_name, FREQ, amplitude, NOISE_PERIODS)
    count = len(iod)

    # fundamental from vm and iod, the same bin
    tone_bin = periods
    output = np.fft.rfft(iod)
    gain = measure.transfer(np.fft.rfft(vm)[tone_bin], output[tone_bin])
    expected = complex(transfer_equation(parameters, range_name, FREQ))

    # Offset, a slope and the tone are fitted together and removed. A slope fitted alone
    # would take part of the tone, which is not orthogonal to a ramp.
    index = np.arange(count)
    angle = 2 * math.pi * periods * index / count
    basis = np.vstack((np.ones(count), index / count, np.cos(angle), np.sin(angle))).T
    fit, *_ = np.linalg.lstsq(basis, iod, rcond=None)
    residual = iod - basis @ fit
    tone_rms = math.hypot(fit[2], fit[3]) / math.sqrt(2)

    # rms per bin, then referred to v_m through the model's equations
    spectrum = np.fft.rfft(residual)
    freq = np.arange(len(spectrum)) / (count * step)
    power = 2 * np.abs(spectrum) ** 2 / count ** 2
    power_in = np.zeros_like(power)
    power_in[1:] = power[1:] / np.abs(transfer_equation(parameters, range_name, freq[1:])) ** 2

    inside = (freq >= BAND[0] - 1e-9) & (freq <= BAND[1] + 1e-9)
    weight = inside.astype(float)
    weight[np.flatnonzero(inside)[[0, -1]]] = 0.5
    band_bins = weight.sum()
    weight[tone_bin] = 0.0
    vn = math.sqrt(np.sum(weight * power_in) * band_bins / weight.sum())
    vn_out = math.sqrt(np.sum(weight * power) * band_bins / weight.sum())
    harmonic = max(abs(output[tone_bin * order]) for order in range(2, HARMONICS + 1))
    harmonic_dbc = 20 * math.log10(harmonic / abs(output[tone_bin]))

    design = parameters["VN_DENSITY"] * math.sqrt(BAND[1] - BAND[0])
    snr = 20 * math.log10(amplitude / math.sqrt(2) / vn)
    rows = [
        (corner, range_name, "record_s",          count * step, "s", source),
        (corner, range_name, "resolution_hz",     1 / (count * step), "Hz", source),
        (corner, range_name, "gm_ma_v",           1e3 * abs(gain), "mA/V", source),
        (corner, range_name, "gm_equation_ma_v",  1e3 * abs(expected), "mA/V", source),
        (corner, range_name, "vn_uv",             1e6 * vn, "uV rms", source),
        (corner, range_name, "vn_bench_uv",       1e6 * bench_vn, "uV rms", source),
        (corner, range_name, "vn_generator_uv",   1e6 * design, "uV rms", source),
        (corner, range_name, "vn_ratio",          vn / bench_vn, "", source),
        (corner, range_name, "vn_out_na",         1e9 * vn_out, "nA rms", source),
        (corner, range_name, "snr_db",            snr, "dB", source),
        (corner, range_name, "snr_out_db",        20 * math.log10(tone_rms / vn_out), "dB", source),
        (corner, range_name, "harmonic_max_dbc",  harmonic_dbc, "dBc", source),
    ]
    write_results("noise", rows)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    full = power.copy()
    full[tone_bin] = tone_rms ** 2
    shown = (freq >= 1) & (freq <= 100e3)
    ax.semilogx(freq[shown], 10 * np.log10(full[shown] / tone_rms ** 2), color="C0", lw=0.4)
    ax.axvspan(*BAND, color="C2", alpha=0.1)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("i_od in 1 Hz bins (dBc)")
    ax.set_ylim(-140, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"Output spectrum, model, tt, range A, 50 mV at 1 kHz, {count * step:g} s, SEED {SEED}; "
                 f"vn {1e6 * vn:.3g} uV", fontsize=8)
    save(fig, "records_spectrum.png")


# -----------------------------------------------------------------------------
# Record 3: high-pass corner
# -----------------------------------------------------------------------------

def highpass(args):
    rows, curves = [], {}
    points = open(RECORDS / "highpass_points.csv", "w", newline="")
    table = csv.writer(points)
    table.writerow(["corner", "range", "freq_hz", "step_s", "gm_ma_v", "phase_deg", "error_db", "error_deg", "drift"])
    for corner in args.corners:
        parameters = read_parameters(args.runs, corner)
        source = relative(bench_folder(args.runs, corner))
        tau = parameters["R_P"] * parameters["CT_A"]
        steps = {freq: step_for(freq, tau) for freq in HP_FREQS}
        results = {name: {} for name in RANGES}
        for step in sorted(set(steps.values()), reverse=True):
            model = Model(args.simulator, RECORDS / "sim" / f"highpass_{corner}_{step:g}", parameters, step, noise=False)
            for freq in [freq for freq in HP_FREQS if steps[freq] == step]:
                for range_name, (_, full_scale) in RANGES.items():
                    vm, iod, periods = model.record(range_name, freq, full_scale / 5, HP_PERIODS)
                    gain, _, drift = tone_figures(vm, iod, periods)
                    results[range_name][freq] = (gain, drift)
        for range_name in RANGES:
            freqs = np.array(HP_FREQS, dtype=float)
            gains = np.array([results[range_name][freq][0] for freq in HP_FREQS])
            drifts = [results[range_name][freq][1] for freq in HP_FREQS]
            if max(drifts) > DRIFT_LIMIT:
                raise MeasureError(f"{corner} range {range_name}: the fundamental drifts by {max(drifts):.3g} over a record")
            expected = transfer_equation(parameters, range_name, freqs)
            error_db = 20 * np.log10(np.abs(gains / expected))
            error_deg = np.degrees(np.angle(gains / expected))
            for freq, gain, err_db, err_deg, drift in zip(HP_FREQS, gains, error_db, error_deg, drifts):
                table.writerow([corner, range_name, freq, f"{steps[freq]:g}", f"{1e3 * abs(gain):.8g}",
                                f"{np.degrees(np.angle(gain)):.5g}", f"{err_db:.3g}", f"{err_deg:.3g}", f"{drift:.3g}"])
            normalised = np.abs(gains) / abs(gains[-1])
            fc = corner_hz(parameters, range_name)

            # The corner read back at 1 Hz: from the phase lead at every corner, and from
            # the magnitude where the droop is large enough to read
            fc_phase = freqs[0] * math.tan(np.angle(gains[0]))
            fc_magnitude = freqs[0] * math.sqrt(1 / normalised[0] ** 2 - 1) if normalised[0] < 10 ** (-1 / 20) else None
            curves[corner, range_name] = (freqs, normalised, fc)
            rows += [
                (corner, range_name, "fc_equation_hz",  fc, "Hz", source),
                (corner, range_name, "tau_s",           1 / (2 * math.pi * fc), "s", source),
                (corner, range_name, "gm_1k_ma_v",      1e3 * abs(gains[-1]), "mA/V", source),
                (corner, range_name, "rel_1hz_db",      20 * math.log10(normalised[0]), "dB", source),
                (corner, range_name, "rel_1hz_eq_db",   20 * math.log10(abs(expected[0] / expected[-1])), "dB", source),
                (corner, range_name, "phase_1hz_deg",   float(np.degrees(np.angle(gains[0]))), "deg", source),
                (corner, range_name, "phase_1hz_eq_deg", float(np.degrees(np.angle(expected[0]))), "deg", source),
                (corner, range_name, "error_max_db",    float(np.max(np.abs(error_db))), "dB", source),
                (corner, range_name, "error_max_deg",   float(np.max(np.abs(error_deg))), "deg", source),
                (corner, range_name, "drift_max",       max(drifts), "", source),
            ]
            rows.append((corner, range_name, "fc_phase_hz", fc_phase, "Hz", source))
            if fc_magnitude is not None:
                rows.append((corner, range_name, "fc_magnitude_hz", fc_magnitude, "Hz", source))
    points.close()
    write_results("highpass", rows)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    fine = np.geomspace(1, 1e3, 200)
    for (corner, range_name), (freqs, normalised, fc) in curves.items():
        ax.semilogx(freqs, 20 * np.log10(normalised), "o", ms=3, color=COLOUR[range_name])
        ax.semilogx(fine, 20 * np.log10(fine / np.sqrt(fine ** 2 + fc ** 2)), STYLE[corner], lw=0.8,
                    color=COLOUR[range_name], label=f"range {range_name}, {corner}, fc {fc:.3g} Hz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("transfer re 1 kHz (dB)")
    ax.set_ylim(-18, 1)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("High-pass, model (dots) against 1/(2 pi R_P Ct) (lines), parameters from the model bench", fontsize=8)
    save(fig, "records_highpass.png", BUILD_IMAGES)


# -----------------------------------------------------------------------------
# Record 4: THD against level on the transistors
# -----------------------------------------------------------------------------

def thd(args):
    folder = args.thd / "spec" / "thd"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no thd runs; run make records-thd")
    found = {}
    for run in folder.glob("tt_level_*_rng_*"):
        match = re.fullmatch(r"tt_level_([0-9.]+)_rng_([01])(\.0)?", run.name)
        if not match:
            raise MeasureError(f"{run}: run folder not understood")
        found[float(match.group(1)), int(match.group(2))] = run

    rows, curves = [], {}
    for rng, range_name in ((0, "A"), (1, "B")):
        values = []
        for level_value in THD_LEVELS:
            run = found.get((level_value, rng))
            if run is None:
                raise MeasureError(f"{folder}: no run at level={level_value:g} rng={rng}")
            figures = measure.read_log_values(run / "post.log", ["thd_pct", "vds_min_mv"])
            values.append(figures["thd_pct"])
            source = relative(run)
            rows += [("tt", range_name, f"thd_pct_level_{level_value:g}", figures["thd_pct"], "%", source),
                     ("tt", range_name, f"vds_min_mv_level_{level_value:g}", figures["vds_min_mv"], "mV", source)]
        curves[range_name] = values
    write_results("thd", rows)

    fig, ax = plt.subplots(figsize=(6, 3.6))
    for range_name, values in curves.items():
        full_scale = RANGES[range_name][1]
        ax.loglog(THD_LEVELS, values, "o-", color=COLOUR[range_name],
                  label=f"range {range_name} ({1e3 * full_scale:g} mV peak at level 1)")
    ax.set_xlabel("v_m over full scale, 1 kHz")
    ax.set_ylabel("THD of i_od (%)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("THD against level, extracted core, tt, signoff run bench thd", fontsize=9)
    save(fig, "thd_level.png")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Long records on the real-number model, and THD against level.")
    parser.add_argument("record", choices=["level", "noise", "highpass", "thd"])
    parser.add_argument("--runs", type=Path, default=RECORDS, help="folder holding each corner's model bench run")
    parser.add_argument("--thd", type=Path, default=RECORDS / "thd", help="signoff run folder of bench thd")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    args = parser.parse_args()
    args.corners = args.corners.split(",")
    if unknown := [corner for corner in args.corners if corner not in CORNERS]:
        sys.exit(f"records: error: unknown corner {' '.join(unknown)}")

    RECORDS.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        {"level": level, "noise": noise, "highpass": highpass, "thd": thd}[args.record](args)
    except MeasureError as error:
        # a failed record leaves no earlier figures of its own in the table
        write_table(other_results(args.record))
        print(f"records {args.record}: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"records {args.record}: done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
