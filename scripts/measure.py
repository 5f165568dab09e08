# -----------------------------------------------------------------------------
# measure.py: transfer, THD and integrated noise from ngspice data
# -----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SAMPLES_PER_PERIOD = 256
STEPS_PER_HARMONIC = 32
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Numbers and data files
# -----------------------------------------------------------------------------

def parse_number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise MeasureError(f"{what}: {text!r} is not a number")
    return float(text)


def parse_window(text, what):
    parts = text.split(":")
    if len(parts) != 2:
        raise MeasureError(f"{what}: {text!r} must be given as T0:T1")
    start = parse_number(parts[0], what)
    stop = parse_number(parts[1], what)
    if not stop > start:
        raise MeasureError(f"{what}: {text!r} ends before it starts")
    return start, stop


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read it ({error.strerror})")


def read_table(path, scale, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict holding the scale column (time or frequency) and the named columns.
    """
    path = Path(path)
    text = read_text(path)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header = lines[0][1].split()
    if header[0] != scale:
        raise MeasureError(f"{path}: the header must start with {scale}, not {header[0]!r}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values under {len(header)} column names")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}, line {number}: garbled value {field!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} decreases")

    table = {scale: data[:, 0]}
    for name in columns:
        found = [index for index, label in enumerate(header) if label == name]
        if not found:
            raise MeasureError(f"{path}: no column {name!r} (the header names {' '.join(header)})")
        if len(found) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(found)} times")
        table[name] = data[:, found[0]]
    return table


# -----------------------------------------------------------------------------
# Tone fit on whole periods
# -----------------------------------------------------------------------------

def uniform_periods(time, values, freq, start, stop, harmonics):
    """Resample onto a uniform grid over the whole periods of freq that fit from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not freq > 0:
        raise MeasureError(f"frequency {freq!r} must be positive")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")

    # A window given to the printed digits must not lose its last period
    periods = math.floor((stop - start) * freq * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than one period at {freq:g} Hz")
    end = start + periods / freq

    # A repeated time point keeps its later value, because np.interp needs rising points
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    values = values[keep]

    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), len(time) - 1)
    step = np.max(np.diff(time[first:last + 1]))
    limit = 1 / (freq * harmonics * STEPS_PER_HARMONIC)
    if step > limit * (1 + 1e-6):
        raise MeasureError(
            f"data too coarse: a step of {step:g} s in the window, at most {limit:g} s "
            f"for harmonic {harmonics} of {freq:g} Hz")

    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (freq * SAMPLES_PER_PERIOD)
    return grid, np.interp(grid, time, values)


def harmonic_phasors(time, values, freq, start, stop, harmonics=1):
    """Peak phasors A*exp(j*phi) of harmonics 1..N of freq, for a signal A*cos(2*pi*k*freq*t + phi).

    Single-bin DFT on whole periods, so the offset and the other harmonics drop out.
    """
    grid, samples = uniform_periods(time, values, freq, start, stop, harmonics)
    orders = np.arange(1, harmonics + 1)[:, None]
    kernel = np.exp(-2j * math.pi * freq * orders * grid[None, :])
    return 2 * (kernel @ samples) / len(grid)


def tone(time, values, freq, start, stop):
    return harmonic_phasors(time, values, freq, start, stop, 1)[0]


# -----------------------------------------------------------------------------
# Transfer and load current
# -----------------------------------------------------------------------------

def transfer(vm, iod):
    """Transfer iod/vm in A/V from two phasors (or signed values) of one tone."""
    vm = complex(vm)
    iod = complex(iod)
    if abs(vm) < 1e-9:
        raise MeasureError("no tone in vm")
    if abs(iod) < 1e-15:
        raise MeasureError("no tone in iod")
    gain = iod / vm
    if gain.real <= 0:
        raise MeasureError(
            f"swapped differential legs: the in-phase part of iod/vm is {gain.real * 1e3:.4g} mA/V, "
            f"not positive")
    return gain


def load_current(sink_p, sink_n):
    """Current in the next stage's load, half the difference of the output sinks."""
    return (np.asarray(sink_p) - np.asarray(sink_n)) / 2


def transfer_from_sinks(sink_p, sink_n, vm):
    return transfer(vm, load_current(sink_p, sink_n))


# -----------------------------------------------------------------------------
# Distortion and headroom
# -----------------------------------------------------------------------------

def thd_percent(phasors):
    """THD in % from the phasors of harmonics 1..N (fundamental first)."""
    phasors = np.asarray(phasors)
    if len(phasors) < 2:
        raise MeasureError("THD needs the fundamental and at least one harmonic")
    fundamental = abs(phasors[0])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(np.sum(np.abs(phasors[1:]) ** 2)) / fundamental


def window_minimum(time, columns, start, stop):
    """Least value of any column over start..stop, with the column's name."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)

    lowest = None
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        candidates = np.concatenate((values[inside], np.interp([start, stop], time, values)))
        value = float(np.min(candidates))
        if lowest is None or value < lowest[0]:
            lowest = (value, name)
    if lowest is None:
        raise MeasureError("no columns to search")
    return lowest


# -----------------------------------------------------------------------------
# Settling after power-up
# -----------------------------------------------------------------------------

def read_values(path, names):
    """Read 'name = value' lines, as ngspice's print writes them, for the names asked."""
    path = Path(path)
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2:
            raise MeasureError(f"{path}, line {number}: not a 'name = value' line")
        values[parts[0].strip()] = parse_number(parts[1], f"{path}, line {number}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return {name: values[name] for name in names}


def settle_time(time, supply, signals, references, band):
    """Time from the supply reaching 90% of its final value until every signal stays
    within band of its reference; returns the time and the last signal to settle."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    above = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if supply[-1] <= 0 or not len(above):
        raise MeasureError("the supply never rises")
    start = time[above[0]]

    latest = (0.0, None)
    for name, values in signals.items():
        error = np.abs(np.asarray(values, dtype=float) - references[name])
        outside = np.nonzero((error > band) & (time >= start))[0]
        if not len(outside):
            continue
        last = outside[-1]
        if last == len(time) - 1:
            raise MeasureError(f"{name} has not settled by the end of the record ({time[-1]:g} s)")
        settled = time[last + 1] - start
        if settled > latest[0]:
            latest = (settled, name)
    return latest


# -----------------------------------------------------------------------------
# Integrated noise
# -----------------------------------------------------------------------------

def integrated_noise(freq, density, low, high):
    """RMS over low..high of a density in units/sqrt(Hz), trapezoid in power over frequency."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency points must be positive and increasing")
    if np.any(np.asarray(density) < 0):
        raise MeasureError("negative noise density")
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")

    # Allow for the printed digits of the sweep's end points
    tolerance = 1e-6
    if low < freq[0] * (1 - tolerance) or high > freq[-1] * (1 + tolerance):
        raise MeasureError(
            f"band {low:g} to {high:g} Hz is not spanned by the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    low = max(low, freq[0])
    high = min(high, freq[-1])

    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate((np.interp([low], freq, power), power[inside], np.interp([high], freq, power)))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return math.sqrt(area)


# -----------------------------------------------------------------------------
# Ringing about a smooth envelope
# -----------------------------------------------------------------------------

GRID_PER_SPAN = 100


def local_quadratic(values, half):
    """Least-squares quadratic through each run of 2*half+1 points, read at its centre.

    The first and last half points have no full run and come back as NaN.
    """
    values = np.asarray(values, dtype=float)
    if half < 1 or len(values) < 2 * half + 1:
        raise MeasureError(f"need at least {2 * half + 1} points for a fit over {half} a side")
    offsets = np.arange(-half, half + 1, dtype=float)
    basis = np.vstack((np.ones_like(offsets), offsets, offsets ** 2)).T
    weights = np.linalg.pinv(basis)[0]
    fitted = np.full(len(values), np.nan)
    fitted[half:-half] = np.convolve(values, weights[::-1], mode="valid")
    return fitted


def envelope(time, values, start, stop, span):
    """Values on a uniform grid over start..stop and their local quadratic fit over
    plus and minus span; returns the grid, the values and the fit."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not span > 0:
        raise MeasureError("the fit span must be positive")
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start - span < time[0] or stop + span > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s with a fit span of {span:g} s lies outside the data "
            f"({time[0]:g} to {time[-1]:g} s)")

    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    values = values[keep]
    first = max(np.searchsorted(time, start - span, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop + span, side="left"), len(time) - 1)
    step = np.max(np.diff(time[first:last + 1]))
    limit = span / 10
    if step > limit * (1 + 1e-6):
        raise MeasureError(f"data too coarse: a step of {step:g} s in the window, at most {limit:g} s")

    grid_step = span / GRID_PER_SPAN
    grid = np.arange(start - span, stop + span + grid_step / 2, grid_step)
    samples = np.interp(grid, time, values)
    fitted = local_quadratic(samples, GRID_PER_SPAN)
    inside = (grid >= start) & (grid <= stop) & np.isfinite(fitted)
    return grid[inside], samples[inside], fitted[inside]


def ring_peak(time, values, start, stop, span):
    """Largest departure of values from their local quadratic fit over plus and minus
    span, taken over start..stop; returns the departure and its time.

    A clip corner leaves a small departure; ringing much faster than span does not fit.
    """
    grid, samples, fitted = envelope(time, values, start, stop, span)
    departure = np.abs(samples - fitted)
    index = int(np.argmax(departure))
    return float(departure[index]), float(grid[index])


def clip_levels(vm, iod, linear_share=0.25, clipped_share=0.9):
    """Clip levels of iod (highest and lowest) once a drive vm has been shown to clip.

    The small-signal gain is fitted where |vm| is below linear_share of its peak. Each
    side must stay below clipped_share of what that gain would give at the drive's peak.
    """
    vm = np.asarray(vm, dtype=float)
    iod = np.asarray(iod, dtype=float)
    peak = np.max(np.abs(vm))
    if not peak > 0:
        raise MeasureError("no drive in vm")
    small = np.abs(vm) <= linear_share * peak
    if np.count_nonzero(small) < 10 or np.ptp(vm[small]) < linear_share * peak:
        raise MeasureError("too few small-signal points to fit the gain")
    gain, offset = np.polyfit(vm[small], iod[small], 1)
    if gain <= 0:
        raise MeasureError(f"swapped differential legs: the small-signal gain is {gain * 1e3:.4g} mA/V")

    high = float(np.max(iod))
    low = float(np.min(iod))
    expected_high = offset + gain * np.max(vm)
    expected_low = offset + gain * np.min(vm)
    if high - offset > clipped_share * (expected_high - offset):
        raise MeasureError(f"no positive clip: iod reaches {high * 1e6:.4g} uA of a linear {expected_high * 1e6:.4g} uA")
    if low - offset < clipped_share * (expected_low - offset):
        raise MeasureError(f"no negative clip: iod reaches {low * 1e6:.4g} uA of a linear {expected_low * 1e6:.4g} uA")
    return high, low, gain


# -----------------------------------------------------------------------------
# Post script support
# -----------------------------------------------------------------------------

def read_log_values(path, names):
    """Read 'name = value' lines of the names asked from an ngspice log.

    Other lines are passed over, but a line that ngspice starts with 'Error'
    voids the run, and so does a name printed twice or printed empty.
    """
    path = Path(path)
    text = read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().lower().startswith("error"):
            raise MeasureError(f"{path}, line {number}: {line.strip()}")
        parts = line.split("=")
        if len(parts) != 2 or parts[0].strip() not in names:
            continue
        name = parts[0].strip()
        if name in values:
            raise MeasureError(f"{path}, line {number}: {name} printed twice")
        values[name] = parse_number(parts[1], f"{path}, line {number}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {' '.join(missing)}")
    return values


def single_pole(t_re, t_im, freq):
    """DC gain and pole of T = a0 / (1 + j f / fp) through one complex loop gain.

    A loop gain with no lagging phase, or with a negative real part, has no
    such fit.
    """
    if not (t_re > 0 and t_im < 0):
        raise MeasureError(f"loop gain {t_re:g} {t_im:+g}j at {freq:g} Hz has no single-pole fit")
    magnitude_sq = t_re * t_re + t_im * t_im
    return magnitude_sq / t_re, freq * t_re / -t_im


def data_dir(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no data folder: set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def run(program, compute):
    """Print the figures returned by compute, or exit non-zero with the reason.

    Every figure is computed before the first is printed, so a failure never
    leaves part of a result behind.
    """
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
