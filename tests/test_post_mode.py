# -----------------------------------------------------------------------------
# test_post_mode.py: offset figures around a mode change
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
import post_mode
from conftest import figures, run_post, write_wrdata

CHANGE = 2.25e-3
OPEN = 2.3e-3
CLOSE = 70e-3
END = 80e-3


def record(freq=1e3, before=0.3e-6, after=-0.2e-6, windows=((OPEN, CLOSE),), step=2e-6, end=END):
    """Load current with a full-scale tone, its mean `before` until CLOSE and `after` from it,
    and SOFT at 0.6 V inside each window."""
    time = np.arange(0, end + step / 2, step)
    level = np.where(time < CLOSE, before, after)
    iod = level + 6.76e-6 * np.sin(2 * math.pi * freq * time)
    soft = np.zeros_like(time)
    for start, stop in windows:
        soft[(time >= start) & (time < stop)] = 0.6
    return time, iod, soft


def write_case(folder, freq=1e3, ready=1, **kwargs):
    time, iod, soft = record(freq=freq, **kwargs)
    write_wrdata(folder / "mode.dat", ["time", "iod", "soft"], [time, iod, soft])
    (folder / "mode_info.txt").write_text(f"change = {CHANGE}\ntone = {freq}\nready = {ready}\n")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("before, after", [(0.3e-6, -0.2e-6), (-0.2e-6, 0.3e-6)])
def test_means_before_and_after_the_close(before, after):
    time, iod, soft = record(before=before, after=after)
    result = dict(post_mode.mode_figures(time, iod, soft, CHANGE, 1e3))
    assert result["ios_ua"] == pytest.approx(1e6 * before, abs=1e-3)
    assert result["closed_ua"] == pytest.approx(1e6 * after, abs=1e-3)
    assert result["topen_ms"] == pytest.approx(1e3 * OPEN, abs=3e-3)
    assert result["tclose_ms"] == pytest.approx(1e3 * CLOSE, abs=3e-3)


def test_low_tone_gives_the_closed_mean_only():
    time, iod, soft = record(freq=100, end=CLOSE + 12e-3)
    result = dict(post_mode.mode_figures(time, iod, soft, CHANGE, 100))
    assert "ios_ua" not in result
    assert result["closed_ua"] == pytest.approx(-0.2, abs=1e-3)


def test_last_close_counts():
    windows = ((OPEN, 30e-3), (40e-3, CLOSE))
    time, iod, soft = record(windows=windows)
    start, stop = post_mode.release_window(time, soft, CHANGE)
    assert start == pytest.approx(OPEN, abs=3e-6)
    assert stop == pytest.approx(CLOSE, abs=3e-6)


# -----------------------------------------------------------------------------
# Runs that must give no figure
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("windows, message", [
    ((), "never opens"),
    (((1e-3, CLOSE),), "already open"),
    (((OPEN, END + 1e-3),), "still open"),
])
def test_bad_release_window_fails(windows, message):
    time, iod, soft = record(windows=windows)
    with pytest.raises(measure.MeasureError, match=message):
        post_mode.mode_figures(time, iod, soft, CHANGE, 1e3)


def test_close_too_late_for_a_period_fails():
    time, iod, soft = record(windows=((OPEN, END - 1.5e-3),))
    with pytest.raises(measure.MeasureError, match="outside the data"):
        post_mode.mode_figures(time, iod, soft, CHANGE, 1e3)


# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------

def test_script_prints_the_figures(tmp_path):
    write_case(tmp_path)
    result = run_post("post_mode.py", ["--ready"], tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ios_ua"] == pytest.approx(0.3, abs=1e-3)
    assert values["closed_ua"] == pytest.approx(-0.2, abs=1e-3)


def test_script_refuses_a_run_that_was_not_ready(tmp_path):
    write_case(tmp_path, ready=0)
    result = run_post("post_mode.py", ["--ready"], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not start with the bias ready" in result.stderr


@pytest.mark.parametrize("missing", ["mode.dat", "mode_info.txt"])
def test_script_fails_on_a_missing_file(tmp_path, missing):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post("post_mode.py", [], tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_value(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "mode.dat"
    path.write_text(path.read_text() + " 8.1e-02  1.0e-7x  0.0\n")
    result = run_post("post_mode.py", [], tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr
