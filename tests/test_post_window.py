# -----------------------------------------------------------------------------
# test_post_window.py: handshake checks and window length
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import measure
import post_window
from conftest import figures, run_post, write_wrdata

VDD = 1.8
RAMP = 10e-6
READY = 130e-6
EDGE = 1e-9
HOLD = 8e-6
CLOSE = 90e-3
END = 100e-3


def grid(edges, end=END):
    """Coarse samples every 1 us, and every 5 ns within 0.5 us of each edge."""
    pieces = [np.arange(0, end, 1e-6), [end]]
    for moment in edges:
        if moment >= end:
            continue
        pieces.append(np.arange(moment - 0.5e-6, moment + 0.5e-6, 5e-9))
    return np.unique(np.concatenate(pieces))


def pulses(time, spans, high=VDD):
    """A level that is high over each (rise, fall) span, with edges of 1 ns."""
    level = np.zeros_like(time)
    for rise, fall in spans:
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - fall) / EDGE, 0, 1)
        level += high * (up - down)
    return level


def record(requests=((READY, 800e-6),), acks=None, extra_edges=(), ack_high=VDD, end=END, coarse=False):
    """One handshake per request: REQ from its start until ACK rises, ACK for
    HOLD after that. The window closes at CLOSE."""
    if acks is None:
        acks = [(grant, grant + HOLD) for _, grant in requests]
    edges = [READY, RAMP * post_window.LIVE_SUPPLY] + [moment for span in requests for moment in span]
    edges += [moment for span in acks for moment in span] + list(extra_edges)
    time = np.arange(0, end, 1e-6) if coarse else grid(edges, end)
    supply = VDD * np.clip(time / RAMP, 0, 1)
    request = pulses(time, requests)
    acknowledge = pulses(time, acks, ack_high)
    ready = pulses(time, [(READY, 2 * end)])
    soft = 0.6 * ((time > READY) & (time < CLOSE))
    last = acks[-1][1]
    timer = np.where(time < last, 0.700, 0.700 + (time - last) * 0.1)
    level = np.full_like(time, 0.702)
    data = {
        "time": time, "supply": supply, "enable": supply, "range_in": np.zeros_like(time),
        "ready": ready, "request": request, "acknowledge": acknowledge,
        "sel_a": supply, "sel_b": np.where(time < READY, supply, 0.0),
        "seen_a": np.zeros_like(time), "seen_b": pulses(time, [(acks[0][0], 2 * end)]),
        "soft_gate": soft, "timer": timer, "level": level,
    }
    return data


def info(whole=1, ab=0.0, ba=0.0, planned=3e-3, case=0, off=0.0):
    return {"cased": case, "whole": whole, "nominal": VDD, "ab": ab, "ba": ba, "off": off, "planned": planned}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_clean_handshake_gives_its_figures():
    values, clean = post_window.handshake_figures(record(), info())
    values = dict(values)
    assert clean
    assert values["req_extra"] == 0
    assert values["ack_peak_pct"] == pytest.approx(100, abs=0.01)
    assert values["ack_high_us"] == pytest.approx(HOLD * 1e6, abs=0.01)
    assert values["latch_rail_pct"] == pytest.approx(0, abs=1e-6)
    assert values["window_ms"] == pytest.approx((CLOSE - READY) * 1e3, abs=1e-3)
    assert values["restart_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["reset_us"] == pytest.approx(670, abs=0.01)
    assert values["ack_off_us"] == pytest.approx(HOLD * 1e6, abs=0.01)


def test_change_in_a_window_is_a_request_and_sets_the_window_start():
    change = 1e-3
    data = record(requests=((READY, 800e-6), (change, change + 60e-6)))
    values, clean = post_window.handshake_figures(data, info(ab=change))
    values = dict(values)
    assert clean
    assert values["req_extra"] == 0
    assert values["ack_on_us"] == pytest.approx(60, abs=0.01)
    assert values["window_ms"] == pytest.approx((CLOSE - change) * 1e3, abs=1e-3)


def test_change_while_a_request_is_pending_joins_it():
    data = record()
    values, clean = post_window.handshake_figures(data, info(ab=500e-6))
    assert clean
    assert dict(values)["req_extra"] == 0


def test_change_while_ack_is_high_is_covered_by_its_window():
    data = record()
    values, clean = post_window.handshake_figures(data, info(ab=804e-6))
    assert clean
    assert dict(values)["req_extra"] == 0


def test_short_run_gives_no_window():
    values, clean = post_window.handshake_figures(record(end=3e-3), info(whole=0))
    assert clean
    assert "window_ms" not in dict(values)


# -----------------------------------------------------------------------------
# Faults that the figures must show
# -----------------------------------------------------------------------------

def test_request_that_rearms_shows_as_extra():
    data = record(requests=((READY, 800e-6), (808e-6 + 5e-9, 900e-6)))
    values, clean = post_window.handshake_figures(data, info())
    assert not clean
    assert dict(values)["req_extra"] == 1
    assert "window_ms" not in dict(values)


def test_runt_acknowledge_fails_the_peak():
    values, clean = post_window.handshake_figures(record(ack_high=0.73 * VDD), info())
    values = dict(values)
    assert not clean
    assert values["ack_peak_pct"] == pytest.approx(73, abs=0.01)
    assert values["ack_high_us"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_peak_and_shortest_pulse_are_picked_in_either_order(order):
    spans = [(800e-6, 800e-6 + HOLD), (1200e-6, 1200e-6 + 0.5e-6)]
    requests = [(READY, 800e-6), (1100e-6, 1200e-6)]
    if order:
        spans.reverse()
        requests = [(READY, 800e-6), (1100e-6, 1200e-6)]
        spans = [(800e-6, 800e-6 + 0.5e-6), (1200e-6, 1200e-6 + HOLD)]
    data = record(requests=requests, acks=spans)
    data["acknowledge"] = np.where(data["time"] < 1000e-6, data["acknowledge"] * (0.95 if order else 1.0),
                                   data["acknowledge"] * (1.0 if order else 0.95))
    values, _ = post_window.handshake_figures(data, info(ab=1100e-6))
    values = dict(values)
    assert values["ack_peak_pct"] == pytest.approx(95, abs=0.01)
    assert values["ack_high_us"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("cut", [False, True])
def test_acknowledge_cut_by_enable_sets_no_hold_time(cut):
    spans = [(800e-6, 800e-6 + HOLD), (1200e-6, 1200e-6 + 0.5e-6)]
    requests = [(READY, 800e-6), (1100e-6, 1200e-6)]
    data = record(requests=requests, acks=spans)
    if cut:
        low = (data["time"] > 1200.3e-6) & (data["time"] < 1200.7e-6)
        data["enable"] = np.where(low, 0.0, data["enable"])
    values, _ = post_window.handshake_figures(data, info(ab=1100e-6))
    assert dict(values)["ack_high_us"] == pytest.approx(HOLD * 1e6 if cut else 0.5, abs=0.01)


@pytest.mark.parametrize("end", [0.6 * RAMP, READY + 20e-6])
def test_request_during_the_supply_ramp(end):
    data = record(extra_edges=(end,))
    early = (data["time"] > 0.2 * RAMP) & (data["time"] < end)
    data["request"] = np.where(early, data["supply"], data["request"])
    values, _ = post_window.handshake_figures(data, info())
    assert dict(values)["req_extra"] == (0 if end < READY else 1)


@pytest.mark.parametrize("latch", ["request", "seen_a", "seen_b"])
@pytest.mark.parametrize("level", [0.3, 1.5])
def test_worst_latch_is_picked_from_either_rail(latch, level):
    data = record()
    data[latch] = data[latch].copy()
    data[latch][-1] = level
    distance, name = post_window.latch_distance(data)
    assert name == latch
    assert distance == pytest.approx(100 * min(level, VDD - level) / VDD)


def test_edge_on_coarse_steps_fails():
    with pytest.raises(measure.MeasureError, match="no fine segment"):
        post_window.handshake_figures(record(coarse=True), info())


def test_acknowledge_high_at_the_end_fails():
    data = record(acks=[(800e-6, 2 * END)])
    with pytest.raises(measure.MeasureError, match="still high"):
        post_window.handshake_figures(data, info())


def test_window_still_open_fails():
    data = record()
    data["soft_gate"] = 0.6 * (data["time"] > READY)
    with pytest.raises(measure.MeasureError, match="still open"):
        post_window.handshake_figures(data, info())


@pytest.mark.parametrize("case, off, hit", [(5, 500e-6, True), (5, 802e-6, False), (6, 804e-6, True),
                                             (6, 500e-6, False)])
def test_timed_event_must_find_its_phase(case, off, hit):
    data = record()
    if hit:
        post_window.check_phase(data["time"], data, info(case=case, off=off))
    else:
        with pytest.raises(measure.MeasureError, match="does not find"):
            post_window.check_phase(data["time"], data, info(case=case, off=off))


def test_run_cut_short_fails():
    with pytest.raises(measure.MeasureError, match="short of the planned"):
        post_window.handshake_figures(record(end=3e-3), info(whole=0, planned=4e-3))


def test_bias_not_ready_at_the_end_fails():
    data = record()
    data["ready"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="RDY high"):
        post_window.handshake_figures(data, info())


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

def write_run(folder, data, values):
    write_wrdata(folder / "window.dat", ["time"] + post_window.COLUMNS,
                 [data["time"]] + [data[name] for name in post_window.COLUMNS])
    (folder / "window_info.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in values.items()))


def test_post_script_prints_the_figures(tmp_path):
    write_run(tmp_path, record(), info())
    result = run_post("post_window.py", [], tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["req_extra"] == 0
    assert printed["ack_high_us"] == pytest.approx(8, abs=0.01)
    assert printed["window_ms"] == pytest.approx(89.87, abs=1e-3)


def test_post_script_without_data_fails(tmp_path):
    (tmp_path / "window_info.txt").write_text("".join(f"{name} = 0\n" for name in post_window.INFO))
    result = run_post("post_window.py", [], tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr


def test_post_script_with_garbled_data_fails(tmp_path):
    write_run(tmp_path, record(end=3e-3), info(whole=0))
    path = tmp_path / "window.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post("post_window.py", [], tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_post_script_without_case_values_fails(tmp_path):
    write_run(tmp_path, record(end=3e-3), info(whole=0))
    (tmp_path / "window_info.txt").write_text("cased = 0\n")
    result = run_post("post_window.py", [], tmp_path)
    assert result.returncode != 0
    assert "no value" in result.stderr
