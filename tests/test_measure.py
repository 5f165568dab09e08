# -----------------------------------------------------------------------------
# test_measure.py: known-answer tests of the measurement code
# -----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

import measure
from conftest import figures, run_post, write_wrdata

FREQ = 1e3
OMEGA = 2 * math.pi * FREQ


def sine(time, amplitude, phase_deg, order=1):
    return amplitude * np.cos(order * OMEGA * time + math.radians(phase_deg))


# -----------------------------------------------------------------------------
# Tone fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase_deg", [30.0, -120.0])
def test_tone_amplitude_and_phase_on_uneven_samples(uneven_time, phase_deg):
    values = 0.3 + sine(uneven_time, 0.05, phase_deg)
    phasor = measure.tone(uneven_time, values, FREQ, 1e-3, 4e-3)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-4)
    assert math.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=0.05)


def test_tone_uses_whole_periods_only(uneven_time):
    # 2.7 periods: the fit must drop the partial one, or the second harmonic leaks in
    values = sine(uneven_time, 0.05, 10.0) + sine(uneven_time, 0.02, 0.0, order=2)
    phasor = measure.tone(uneven_time, values, FREQ, 1e-3, 3.7e-3)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-4)


def test_window_to_printed_digits_keeps_last_period():
    # (5.5e-3 - 5e-4) * 1e3 comes out just below 5 in floating point
    time = np.linspace(0, 6e-3, 6001)
    start, stop = measure.parse_window("5e-4:5.5e-3", "--a")
    grid, _ = measure.uniform_periods(time, np.zeros_like(time), 1e3, start, stop, 1)
    assert len(grid) == 5 * measure.SAMPLES_PER_PERIOD


@pytest.mark.parametrize("window", [(-1e-3, 2e-3), (4e-3, 7e-3)])
def test_window_outside_data_fails(uneven_time, window):
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.tone(uneven_time, sine(uneven_time, 1, 0), FREQ, *window)


def test_window_shorter_than_a_period_fails(uneven_time):
    with pytest.raises(measure.MeasureError, match="shorter than one period"):
        measure.tone(uneven_time, sine(uneven_time, 1, 0), FREQ, 1e-3, 1.9e-3)


def test_coarse_data_fails():
    time = np.linspace(0, 4e-3, 41)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.tone(time, sine(time, 1, 0), FREQ, 1e-3, 3e-3)


@pytest.mark.parametrize("text", ["4e-3", "4e-3:", "6e-3:4e-3", "4e-3:6e-3x", "nan:1"])
def test_bad_window_text_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_window(text, "--a")


# -----------------------------------------------------------------------------
# Transfer and load current
# -----------------------------------------------------------------------------

def test_transfer_of_phasors():
    gain = measure.transfer(0.05 * np.exp(0.2j), 6.76e-6 * np.exp(0.25j))
    assert abs(gain) * 1e3 == pytest.approx(0.1352, rel=1e-6)
    assert np.angle(gain) == pytest.approx(0.05, abs=1e-9)


def test_swapped_legs_fail():
    with pytest.raises(measure.MeasureError, match="swapped differential legs"):
        measure.transfer(0.05, -6.76e-6)


@pytest.mark.parametrize("vm, iod, message", [(0.0, 6.76e-6, "no tone in vm"), (0.05, 0.0, "no tone in iod")])
def test_missing_tone_fails(vm, iod, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.transfer(vm, iod)


def test_load_current_is_half_the_sink_difference():
    assert measure.load_current(16.76e-6, 3.24e-6) == pytest.approx(6.76e-6, rel=1e-9)


def test_transfer_from_sinks():
    gain = measure.transfer_from_sinks(16.76e-6, 3.24e-6, 0.05)
    assert abs(gain) * 1e3 == pytest.approx(0.1352, rel=1e-4)


def test_transfer_from_swapped_sinks_fails():
    with pytest.raises(measure.MeasureError, match="swapped differential legs"):
        measure.transfer_from_sinks(3.24e-6, 16.76e-6, 0.05)


# -----------------------------------------------------------------------------
# Distortion and headroom
# -----------------------------------------------------------------------------

def test_thd_of_second_and_third_harmonic(uneven_time):
    values = (1e-6 + sine(uneven_time, 6.76e-6, 20.0)
              + sine(uneven_time, 0.01 * 6.76e-6, 70.0, order=2)
              + sine(uneven_time, 0.005 * 6.76e-6, -35.0, order=3))
    phasors = measure.harmonic_phasors(uneven_time, values, FREQ, 1e-3, 5e-3, 9)
    assert measure.thd_percent(phasors) == pytest.approx(1.118, abs=1e-3)


@pytest.mark.parametrize("order, expected", [(9, 1.0), (10, 0.0)])
def test_thd_counts_harmonics_two_to_nine(uneven_time, order, expected):
    values = sine(uneven_time, 1.0, 0.0) + sine(uneven_time, 0.01, 0.0, order=order)
    phasors = measure.harmonic_phasors(uneven_time, values, FREQ, 1e-3, 5e-3, 9)
    assert measure.thd_percent(phasors) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("names", [("fp", "outn"), ("outn", "fp")])
@pytest.mark.parametrize("low", ["fp", "outn"])
def test_window_minimum_picks_the_lowest(uneven_time, names, low):
    levels = {"fp": 0.30, "outn": 0.35}
    levels[low] -= 0.10
    columns = {name: levels[name] + sine(uneven_time, 0.05, 0.0) for name in names}
    value, name = measure.window_minimum(uneven_time, columns, 1e-3, 3e-3)
    assert name == low
    assert value == pytest.approx(levels[low] - 0.05, abs=1e-6)


def test_window_minimum_ignores_data_outside_the_window(uneven_time):
    values = np.where(uneven_time < 1e-3, 0.0, 0.4 - 0.1 * uneven_time / 6e-3)
    value, _ = measure.window_minimum(uneven_time, {"fp": values}, 2e-3, 3e-3)
    assert value == pytest.approx(0.4 - 0.1 * 3e-3 / 6e-3, abs=1e-6)


# -----------------------------------------------------------------------------
# Integrated noise
# -----------------------------------------------------------------------------

def log_sweep(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def test_white_noise():
    freq = log_sweep(10, 1e5, 20)
    rms = measure.integrated_noise(freq, np.full_like(freq, 20e-9), 100, 1e4)
    assert rms * 1e6 == pytest.approx(20e-3 * math.sqrt(9900), rel=1e-9)


def test_white_noise_between_sweep_points():
    freq = log_sweep(10, 1e5, 20)
    rms = measure.integrated_noise(freq, np.full_like(freq, 20e-9), 150, 7000)
    assert rms * 1e6 == pytest.approx(20e-3 * math.sqrt(6850), rel=1e-9)


def test_flicker_noise():
    # density^2 = K / f integrates to K ln(f2 / f1); 100 nV/sqrt(Hz) at 1 kHz
    freq = log_sweep(10, 1e5, 100)
    coefficient = (100e-9) ** 2 * 1e3
    rms = measure.integrated_noise(freq, np.sqrt(coefficient / freq), 100, 1e4)
    assert rms == pytest.approx(math.sqrt(coefficient * math.log(100)), rel=1e-3)


@pytest.mark.parametrize("band", [(50, 1e4), (100, 2e5)])
def test_noise_band_beyond_data_fails(band):
    freq = log_sweep(100, 1e5, 20)
    with pytest.raises(measure.MeasureError, match="not spanned"):
        measure.integrated_noise(freq, np.full_like(freq, 1e-8), *band)


# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

def test_read_table_by_name(tmp_path):
    time = np.array([0.0, 1e-6, 3e-6])
    write_wrdata(tmp_path / "a.dat", ["time", "iod", "vm"], [time, [1, 2, 3], [4, 5, 6]])
    table = measure.read_table(tmp_path / "a.dat", "time", ["vm", "iod"])
    assert list(table["vm"]) == [4, 5, 6]
    assert list(table["iod"]) == [1, 2, 3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="file not found"):
        measure.read_table(tmp_path / "func.dat", "time", ["vm"])


def test_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "a.dat", ["time", "vm"], [[0, 1e-6], [0, 1]])
    with pytest.raises(measure.MeasureError, match="no column 'iod'"):
        measure.read_table(tmp_path / "a.dat", "time", ["vm", "iod"])


@pytest.mark.parametrize("row", [" 2e-6  1.0e-3x", " 2e-6  nan", " 2e-6", " 2e-6 1e999", " 2e-6  1_0"])
def test_garbled_value_fails(tmp_path, row):
    path = tmp_path / "a.dat"
    write_wrdata(path, ["time", "vm"], [[0, 1e-6], [0, 1]])
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, "time", ["vm"])


def test_wrong_scale_fails(tmp_path):
    write_wrdata(tmp_path / "a.dat", ["frequency", "vm"], [[1, 2], [0, 1]])
    with pytest.raises(measure.MeasureError, match="must start with time"):
        measure.read_table(tmp_path / "a.dat", "time", ["vm"])


def test_ngspice_file_is_read(ngspice_cases):
    table = measure.read_table(ngspice_cases / "rc_noise.dat", "frequency", ["inoise_spectrum"])
    assert len(table["frequency"]) == 81
    assert table["frequency"][0] == 10


# -----------------------------------------------------------------------------
# Post scripts
# -----------------------------------------------------------------------------

def write_func(folder, time, gain_a, gain_b, swap=False):
    switch = 3.05e-3
    vm = sine(time, 0.05, 15.0)
    gain = np.where(time < switch, abs(gain_a), abs(gain_b))
    iod = 0.2e-6 + gain * sine(time, 0.05, 15.0 + math.degrees(np.angle(gain_a)))
    write_wrdata(folder / "func.dat", ["time", "vm", "iod"], [time, vm, -iod if swap else iod])


def test_post_func(tmp_path, uneven_time):
    write_func(tmp_path, uneven_time, 0.135e-3 * np.exp(0.03j), 0.0675e-3 * np.exp(0.03j))
    result = run_post("post_func.py", ["--freq", "1000", "--a", "1e-3:3e-3", "--b", "4e-3:6e-3"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gm_a_ma_v"] == pytest.approx(0.135, rel=1e-4)
    assert values["gm_b_ma_v"] == pytest.approx(0.0675, rel=1e-4)
    assert values["ratio_ba"] == pytest.approx(0.5, rel=1e-4)


def test_post_func_swapped_legs_fail(tmp_path, uneven_time):
    write_func(tmp_path, uneven_time, 0.135e-3, 0.0675e-3, swap=True)
    result = run_post("post_func.py", ["--freq", "1000", "--a", "1e-3:3e-3", "--b", "4e-3:6e-3"], tmp_path)
    assert result.returncode != 0
    assert "swapped differential legs" in result.stderr
    assert result.stdout == ""


def test_post_func_window_outside_data_fails(tmp_path, uneven_time):
    write_func(tmp_path, uneven_time, 0.135e-3, 0.0675e-3)
    result = run_post("post_func.py", ["--freq", "1000", "--a", "1e-3:3e-3", "--b", "5e-3:7e-3"], tmp_path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr
    assert result.stdout == ""


def test_post_func_on_ngspice_data(tmp_path, ngspice_cases):
    shutil.copy(ngspice_cases / "rc_func.dat", tmp_path / "func.dat")
    result = run_post("post_func.py", ["--freq", "1000", "--a", "0:2e-3", "--b", "2.1e-3:4.1e-3"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = abs(1 / 7.4e3 + 1j * OMEGA * 1.1e-9) * 1e3
    assert values["gm_a_ma_v"] == pytest.approx(expected, rel=1e-4)
    assert values["ratio_ba"] == pytest.approx(0.5, rel=1e-4)


def test_post_thd(tmp_path, uneven_time):
    time = uneven_time
    vm = sine(time, 0.05, 0.0)
    iod = (sine(time, 6.76e-6, 0.0) + sine(time, 0.01 * 6.76e-6, 40.0, order=2)
           + sine(time, 0.005 * 6.76e-6, 0.0, order=3))
    drains = {
        "fp": 0.30 + sine(time, 0.050, 0.0),
        "fn": 0.30 - sine(time, 0.071, 0.0),
        "outp": 0.28 + sine(time, 0.010, 0.0),
        "outn": 0.28 - sine(time, 0.010, 0.0),
    }
    write_wrdata(tmp_path / "thd.dat", ["time", "vm", "iod", *drains], [time, vm, iod, *drains.values()])
    result = run_post("post_thd.py", ["--freq", "1000", "--window", "1e-3:5e-3"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["thd_pct"] == pytest.approx(1.118, abs=1e-3)
    assert values["vds_min_mv"] == pytest.approx(229.0, abs=0.01)


def test_post_thd_missing_column_fails(tmp_path, uneven_time):
    time = uneven_time
    columns = [time, sine(time, 0.05, 0), sine(time, 6.76e-6, 0), time * 0 + 0.3, time * 0 + 0.3, time * 0 + 0.3]
    write_wrdata(tmp_path / "thd.dat", ["time", "vm", "iod", "fp", "fn", "outp"], columns)
    result = run_post("post_thd.py", ["--freq", "1000", "--window", "1e-3:5e-3"], tmp_path)
    assert result.returncode != 0
    assert "no column 'outn'" in result.stderr
    assert result.stdout == ""


def test_post_noise_on_ngspice_data(tmp_path, ngspice_cases):
    shutil.copy(ngspice_cases / "rc_noise.dat", tmp_path / "noise.dat")
    result = run_post("post_noise.py", ["--f1", "100", "--f2", "10000"], tmp_path)
    assert result.returncode == 0, result.stderr
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert figures(result.stdout)["vn_a_uv"] == pytest.approx(thermal * math.sqrt(9900) * 1e6, rel=1e-4)


def test_post_noise_band_beyond_data_fails(tmp_path, ngspice_cases):
    shutil.copy(ngspice_cases / "rc_noise.dat", tmp_path / "noise.dat")
    result = run_post("post_noise.py", ["--f1", "1", "--f2", "10000"], tmp_path)
    assert result.returncode != 0
    assert "not spanned" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script, args", [
    ("post_func.py", ["--freq", "1000", "--a", "1e-3:3e-3", "--b", "4e-3:6e-3"]),
    ("post_thd.py", ["--freq", "1000", "--window", "1e-3:5e-3"]),
    ("post_noise.py", ["--f1", "100", "--f2", "10000"]),
])
def test_post_missing_file_fails(tmp_path, script, args):
    result = run_post(script, args, tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert result.stdout == ""


def test_post_without_data_folder_fails():
    result = run_post("post_noise.py", ["--f1", "100", "--f2", "10000"], None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_post_garbled_data_fails(tmp_path, ngspice_cases):
    shutil.copy(ngspice_cases / "rc_noise.dat", tmp_path / "noise.dat")
    text = (tmp_path / "noise.dat").read_text().replace("4.07137357e-09", "4.07137357e-O9", 1)
    (tmp_path / "noise.dat").write_text(text)
    result = run_post("post_noise.py", ["--f1", "100", "--f2", "10000"], tmp_path)
    assert result.returncode != 0
    assert "garbled value" in result.stderr
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Settling after power-up
# -----------------------------------------------------------------------------

def ramp_record():
    time = np.linspace(0, 5e-3, 5001)
    supply = np.minimum(time / 10e-6, 1.0) * 1.8
    # an exponential approach from 0.3 V below the reference, time constant 0.2 ms
    slow = 0.5 - 0.3 * np.exp(-time / 0.2e-3)
    fast = 0.5 - 0.3 * np.exp(-time / 0.05e-3)
    return time, supply, slow, fast


def test_settle_time_known_answer():
    time, supply, slow, fast = ramp_record()
    settled, name = measure.settle_time(time, supply, {"slow": slow}, {"slow": 0.5}, 5e-3)
    # 0.3 exp(-t/tau) = 5 mV at t = tau ln 60, measured from 90% of the supply at 9 us
    expected = 0.2e-3 * math.log(60) - 9e-6
    assert settled == pytest.approx(expected, abs=2e-6)
    assert name == "slow"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_settle_time_takes_the_last_signal_in_either_order(order):
    time, supply, slow, fast = ramp_record()
    traces = {"slow": slow, "fast": fast}
    signals = {name: traces[name] for name in order}
    settled, name = measure.settle_time(time, supply, signals, {"slow": 0.5, "fast": 0.5}, 5e-3)
    assert name == "slow"
    assert settled == pytest.approx(0.2e-3 * math.log(60) - 9e-6, abs=2e-6)


def test_settle_time_sign_of_error_does_not_matter():
    time, supply, slow, _ = ramp_record()
    mirrored = 1.0 - slow
    settled, _ = measure.settle_time(time, supply, {"x": mirrored}, {"x": 0.5}, 5e-3)
    assert settled == pytest.approx(0.2e-3 * math.log(60) - 9e-6, abs=2e-6)


def test_settle_time_unsettled_record_fails():
    time, supply, slow, _ = ramp_record()
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.settle_time(time, supply, {"slow": slow}, {"slow": 0.6}, 5e-3)


def test_settle_time_dead_supply_fails():
    time, _, slow, _ = ramp_record()
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.settle_time(time, np.zeros_like(time), {"slow": slow}, {"slow": 0.5}, 5e-3)


def test_post_startup_missing_reference_fails(tmp_path):
    time, supply, slow, fast = ramp_record()
    write_wrdata(tmp_path / "startup.dat", ["time", "supply", "vcm", "vin", "dfp", "dfn"],
                 [time, supply, slow, fast, fast - 0.5, fast - 0.5])
    (tmp_path / "startup_op.txt").write_text("supply = 1.8\nvcm = 0.5\nvin = 0.5\ndfp = 0\n")
    result = run_post("post_startup.py", ["--band", "5e-3"], tmp_path)
    assert result.returncode != 0
    assert "no value for dfn" in result.stderr
    assert result.stdout.strip() == ""


def test_post_startup_prints_settle_ms(tmp_path):
    time, supply, slow, fast = ramp_record()
    write_wrdata(tmp_path / "startup.dat", ["time", "supply", "vcm", "vin", "dfp", "dfn"],
                 [time, supply, slow, fast, fast - 0.5, fast - 0.5])
    (tmp_path / "startup_op.txt").write_text("supply = 1.8\nvcm = 0.5\nvin = 0.5\ndfp = 0\ndfn = 0\n")
    result = run_post("post_startup.py", ["--band", "5e-3"], tmp_path)
    assert result.returncode == 0, result.stderr
    expected_ms = (0.2e-3 * math.log(60) - 9e-6) * 1e3
    assert figures(result.stdout)["settle_ms"] == pytest.approx(expected_ms, abs=2e-3)


# -----------------------------------------------------------------------------
# Model parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("a0, pole", [(300.0, 2e3), (1e5, 10.0)])
def test_single_pole_through_one_loop_gain(a0, pole):
    loop = a0 / complex(1, FREQ / pole)
    fitted_a0, fitted_pole = measure.single_pole(loop.real, loop.imag, FREQ)
    assert fitted_a0 == pytest.approx(a0, rel=1e-9)
    assert fitted_pole == pytest.approx(pole, rel=1e-9)


@pytest.mark.parametrize("loop", [complex(250, 120), complex(-250, -120)])
def test_single_pole_refuses_a_leading_or_inverted_loop(loop):
    with pytest.raises(measure.MeasureError):
        measure.single_pole(loop.real, loop.imag, FREQ)


def test_log_values_pass_over_other_lines(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("Circuit: bielec\nrdy_v = 1.79989\nnote: ready\nloop_re = 250.276\n"
                   "loop_im = -121.731\nv_inp = 0.43333\n")
    values = measure.read_log_values(log, ["loop_re", "loop_im"])
    assert values == {"loop_re": 250.276, "loop_im": -121.731}


@pytest.mark.parametrize("text", [
    "loop_re = 250.276\n",                                   # loop_im missing
    "loop_re = 250.276\nloop_im = \n",                       # printed empty
    "loop_re = 250.276\nloop_im = -121.7\nloop_im = -1\n",   # printed twice
    "Error: RHS invalid\nloop_re = 250.276\nloop_im = -121.7\n",
])
def test_log_values_fail_on_a_missing_empty_repeated_or_error_line(tmp_path, text):
    log = tmp_path / "loop.log"
    log.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_log_values(log, ["loop_re", "loop_im"])


def test_log_values_fail_on_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_log_values(tmp_path / "none.log", ["loop_re"])
