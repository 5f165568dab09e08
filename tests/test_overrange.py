# -----------------------------------------------------------------------------
# test_overrange.py: ring figure and clip check of the overrange bench
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
from conftest import figures, run_post, write_wrdata

OMEGA = 2 * math.pi * 1e3


# -----------------------------------------------------------------------------
# Envelope and ring
# -----------------------------------------------------------------------------

def clipped_record(time, clip=10e-6, gain=0.135e-3, drive=0.15):
    vm = drive * np.sin(OMEGA * time)
    # a soft clip: tanh keeps the corners smooth, as cut-off does
    iod = clip * np.tanh(gain * vm / clip)
    return vm, iod


def ring_burst(time, at, amplitude, freq=1e6, decay=20e-6):
    after = np.clip(time - at, 0, None)
    return np.where(time >= at, amplitude * np.exp(-after / decay) * np.sin(2 * math.pi * freq * after), 0.0)


def fine_time(stop=1.5e-3, step=0.05e-6):
    return np.arange(0, stop + step / 2, step)


def test_local_quadratic_follows_a_parabola_exactly():
    values = 3.0 - 2.0 * np.arange(50) + 0.25 * np.arange(50) ** 2
    fitted = measure.local_quadratic(values, 5)
    assert np.all(np.isnan(fitted[:5])) and np.all(np.isnan(fitted[-5:]))
    assert np.allclose(fitted[5:-5], values[5:-5], rtol=0, atol=1e-9)


def test_ring_peak_of_a_smooth_clip_is_small():
    time = fine_time()
    _, iod = clipped_record(time)
    peak, _ = measure.ring_peak(time, iod, 5e-5, 1.45e-3, 5e-6)
    assert peak < 0.01e-6


@pytest.mark.parametrize("amplitude", [0.5e-6, 1e-6])
def test_ring_peak_finds_a_burst_and_its_time(amplitude):
    time = fine_time()
    _, iod = clipped_record(time)
    iod = iod + ring_burst(time, 0.40e-3, amplitude)
    peak, at = measure.ring_peak(time, iod, 5e-5, 1.45e-3, 5e-6)
    assert peak == pytest.approx(amplitude, rel=0.03)
    assert 0.40e-3 < at < 0.40e-3 + 1e-6


@pytest.mark.parametrize("order", [(0.3e-3, 0.9e-3), (0.9e-3, 0.3e-3)])
def test_ring_peak_takes_the_larger_burst_in_either_order(order):
    time = fine_time()
    _, iod = clipped_record(time)
    iod = iod + ring_burst(time, order[0], 2e-6) + ring_burst(time, order[1], 0.5e-6)
    peak, at = measure.ring_peak(time, iod, 5e-5, 1.45e-3, 5e-6)
    assert peak == pytest.approx(2e-6, rel=0.03)
    assert order[0] < at < order[0] + 1e-6


def test_ring_peak_ignores_a_burst_outside_the_window():
    time = fine_time()
    _, iod = clipped_record(time)
    iod = iod + ring_burst(time, 1.47e-3, 2e-6, decay=1e-6)
    peak, _ = measure.ring_peak(time, iod, 5e-5, 1.45e-3, 5e-6)
    assert peak < 0.01e-6


def test_ring_peak_on_uneven_steps(uneven_time):
    iod = 10e-6 * np.tanh(2.0 * np.sin(OMEGA * uneven_time)) + ring_burst(uneven_time, 2.2e-3, 1e-6, freq=0.05e6, decay=1e-3)
    peak, at = measure.ring_peak(uneven_time, iod, 1e-3, 5e-3, 50e-6)
    assert peak == pytest.approx(1e-6, rel=0.06)
    assert 2.2e-3 < at < 2.2e-3 + 20e-6


def test_ring_peak_coarse_data_fails():
    time = np.arange(0, 1.5e-3, 1e-6)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.ring_peak(time, np.sin(OMEGA * time), 5e-5, 1.45e-3, 5e-6)


@pytest.mark.parametrize("window", [(0.0, 1e-3), (1e-4, 1.5e-3)])
def test_ring_peak_window_beyond_the_fit_fails(window):
    time = fine_time()
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.ring_peak(time, np.sin(OMEGA * time), *window, 5e-6)


@pytest.mark.parametrize("levels", [(9e-6, -7e-6), (7e-6, -9e-6)])
def test_clip_levels_known_answer(levels):
    time = fine_time()
    vm = 0.15 * np.sin(OMEGA * time)
    iod = np.clip(0.135e-3 * vm, levels[1], levels[0])
    high, low, gain = measure.clip_levels(vm, iod)
    assert high == pytest.approx(levels[0], rel=1e-9)
    assert low == pytest.approx(levels[1], rel=1e-9)
    assert gain == pytest.approx(0.135e-3, rel=1e-6)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_clip_levels_one_side_unclipped_fails(side):
    time = fine_time()
    vm, iod = clipped_record(time)
    linear = 0.135e-3 * vm
    iod = np.where(linear > 0, linear, iod) if side == "positive" else np.where(linear < 0, linear, iod)
    with pytest.raises(measure.MeasureError, match=f"no {side} clip"):
        measure.clip_levels(vm, iod)


def test_clip_levels_swapped_legs_fail():
    time = fine_time()
    vm, iod = clipped_record(time)
    with pytest.raises(measure.MeasureError, match="swapped differential legs"):
        measure.clip_levels(vm, -iod)


def write_overrange(folder, time, burst=0.0, swap=False):
    vm, smooth = clipped_record(time)
    iod = smooth + ring_burst(time, 0.42e-3, burst)
    fp = 0.45 - 1e4 * smooth + ring_burst(time, 0.42e-3, 30 * burst * 1e3)
    fn = 0.45 + 1e4 * smooth
    write_wrdata(folder / "overrange.dat", ["time", "vm", "iod", "fp", "fn"],
                 [time, vm, -iod if swap else iod, fp, fn])


OVERRANGE_ARGS = ["--window", "5e-5:1.45e-3", "--span", "5e-6"]


def test_post_overrange_clean_and_ringing(tmp_path):
    time = fine_time()
    write_overrange(tmp_path, time)
    clean = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert clean.returncode == 0, clean.stderr
    values = figures(clean.stdout)
    assert values["ring_ua"] < 0.01
    assert values["clip_high_ua"] == pytest.approx(10 * math.tanh(0.135e-3 * 0.15 / 10e-6), rel=1e-3)
    assert values["clip_low_ua"] == pytest.approx(-values["clip_high_ua"], rel=1e-3)

    write_overrange(tmp_path, time, burst=1e-6)
    ringing = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert ringing.returncode == 0, ringing.stderr
    values = figures(ringing.stdout)
    assert values["ring_ua"] == pytest.approx(1.0, rel=0.03)
    assert values["ring_f_mv"] == pytest.approx(30.0, rel=0.03)


def test_post_overrange_swapped_legs_fail(tmp_path):
    write_overrange(tmp_path, fine_time(), swap=True)
    result = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert result.returncode != 0
    assert "swapped differential legs" in result.stderr
    assert result.stdout == ""


def test_post_overrange_missing_column_fails(tmp_path):
    time = fine_time()
    vm, iod = clipped_record(time)
    write_wrdata(tmp_path / "overrange.dat", ["time", "vm", "iod", "fp"], [time, vm, iod, vm * 0 + 0.45])
    result = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert result.returncode != 0
    assert "no column 'fn'" in result.stderr
    assert result.stdout == ""


def test_post_overrange_without_data_file_fails(tmp_path):
    # the deck writes no data file unless the circuit was ready throughout
    result = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert result.stdout == ""


def test_post_overrange_ringing_beyond_the_linear_peak(tmp_path):
    # spikes above what the gain would give at the drive's peak must not hide the clip
    time = fine_time()
    write_overrange(tmp_path, time, burst=6e-6)
    result = run_post("post_overrange.py", OVERRANGE_ARGS, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ring_ua"] == pytest.approx(6.0, rel=0.03)
    assert values["clip_high_ua"] == pytest.approx(10 * math.tanh(0.135e-3 * 0.15 / 10e-6), rel=0.01)
