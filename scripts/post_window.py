#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_window.py: release handshake checks and window length
# -----------------------------------------------------------------------------

import argparse

import numpy as np

import measure

FINE_STEP = 10e-9
FINE_SPAN = 0.2e-6
STEP_SLACK = 1.001
LIVE_SUPPLY = 0.5
HIGH_SHARE = 0.9
LOW_SHARE = 0.1
SOFT_OFF = 0.1
RESTART_DELAY = 200e-6
HANDSHAKE_GAP = 100e-9
EARLY_GAP = 10e-9

COLUMNS = ["supply", "enable", "range_in", "ready", "request", "acknowledge", "sel_a", "sel_b",
           "seen_a", "seen_b", "soft_gate", "timer", "level"]
INFO = ["cased", "whole", "nominal", "ab", "ba", "off", "planned"]
LATCHES = ["request", "seen_a", "seen_b"]


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, values, supply, share, nominal):
    """Times and directions (+1 up, -1 down) at which values cross share of the
    local supply. Samples taken while the supply is below half its nominal value
    count as low, since no logic works there."""
    time = np.asarray(time, dtype=float)
    excess = np.asarray(values, dtype=float) - share * np.asarray(supply, dtype=float)
    live = np.asarray(supply, dtype=float) > LIVE_SUPPLY * nominal
    high = live & (excess > 0)
    found = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        before, after = excess[index], excess[index + 1]
        if live[index] and live[index + 1] and before != after:
            moment = time[index] + (time[index + 1] - time[index]) * before / (before - after)
        else:
            moment = time[index + 1]
        found.append((float(moment), 1 if high[index + 1] else -1))
    return found


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def check_fine_steps(time, edges, name):
    """Every step that overlaps FINE_SPAN either side of an edge is at most FINE_STEP."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    for moment, _ in edges:
        first = max(np.searchsorted(time, moment - FINE_SPAN, side="right") - 1, 0)
        last = min(np.searchsorted(time, moment + FINE_SPAN, side="left"), len(time) - 1)
        if last <= first:
            raise measure.MeasureError(f"no samples around the {name} edge at {moment * 1e6:.3f} us")
        largest = float(np.max(steps[first:last]))
        if largest > FINE_STEP * STEP_SLACK:
            raise measure.MeasureError(
                f"a step of {largest * 1e9:.1f} ns lies within {FINE_SPAN * 1e6:g} us of the {name} edge "
                f"at {moment * 1e6:.3f} us; the run has no fine segment there")


# -----------------------------------------------------------------------------
# Handshake figures
# -----------------------------------------------------------------------------

def expected_requests(time, data, nominal, changes):
    """Requests that the stimulus makes: every rise of RDY, and every RANGE edge
    that arrives while RDY is high and both REQ and ACK are low. An edge that
    arrives while REQ is high joins the pending request, and one that arrives
    while ACK is high is taken into the seen state and covered by the window
    that starts when ACK falls."""
    ready_rises = [moment for moment, way in crossings(time, data["ready"], data["supply"], 0.5, nominal)
                   if way > 0]
    count = len(ready_rises)
    for moment in changes:
        supply = value_at(time, data["supply"], moment)
        ready = value_at(time, data["ready"], moment) > 0.5 * supply
        pending = value_at(time, data["request"], moment) > 0.5 * supply
        granted = value_at(time, data["acknowledge"], moment) > 0.5 * supply
        if ready and not pending and not granted:
            count += 1
    return count, ready_rises


def check_phase(time, data, info):
    """Case 4 changes RANGE and case 6 drops EN while ACK is high, case 5 drops
    EN while REQ is high and ACK low."""
    case = round(info["cased"])
    moment = info["ab"] if case == 4 else info["off"]
    if case not in (4, 5, 6):
        return
    if not moment > 0:
        raise measure.MeasureError(f"case {case} has no event time")
    supply = value_at(time, data["supply"], moment)
    request = value_at(time, data["request"], moment) / supply
    acknowledge = value_at(time, data["acknowledge"], moment) / supply
    if case == 5:
        hit = request > HIGH_SHARE and acknowledge < LOW_SHARE
        phase = "REQ high and ACK low"
    else:
        hit = acknowledge > HIGH_SHARE
        phase = "ACK high"
    if not hit:
        raise measure.MeasureError(f"case {case}: the event at {moment * 1e6:.3f} us does not find {phase}")


def acknowledge_pulses(time, acknowledge, supply, nominal):
    """Start, peak share of the supply, longest stretch above HIGH_SHARE of it
    and end of every pulse of ACK above LOW_SHARE of the supply, once the
    supply is above half its nominal value."""
    time = np.asarray(time, dtype=float)
    acknowledge = np.asarray(acknowledge, dtype=float)
    supply = np.asarray(supply, dtype=float)
    live = supply > LIVE_SUPPLY * nominal
    if not np.any(live):
        raise measure.MeasureError("the supply never comes up")
    above_low = live & (acknowledge > LOW_SHARE * supply)
    pulses = []
    index = 0
    while index < len(time):
        if not above_low[index]:
            index += 1
            continue
        start = index
        while index < len(time) and above_low[index]:
            index += 1
        stop = index
        if stop == len(time):
            raise measure.MeasureError(f"ACK is still high at the end of the record ({time[-1]:g} s)")
        if start == 0 or not live[start - 1]:
            raise measure.MeasureError("ACK is already high when the supply comes up")
        share = acknowledge[start:stop] / supply[start:stop]
        peak = float(np.max(share))
        longest = 0.0
        cursor = start
        while cursor < stop:
            if share[cursor - start] <= HIGH_SHARE:
                cursor += 1
                continue
            begin = cursor
            while cursor < stop and share[cursor - start] > HIGH_SHARE:
                cursor += 1
            rise = edge_time(time, acknowledge, supply, begin - 1, begin)
            fall = edge_time(time, acknowledge, supply, cursor - 1, cursor)
            longest = max(longest, fall - rise)
        pulses.append((float(time[start]), peak, longest, float(time[stop])))
    if not pulses:
        raise measure.MeasureError("ACK never rises")
    return pulses


def edge_time(time, values, supply, before, after):
    """Crossing of HIGH_SHARE of the supply between two samples."""
    low = values[before] - HIGH_SHARE * supply[before]
    high = values[after] - HIGH_SHARE * supply[after]
    if low == high:
        return float(time[after])
    return float(time[before] + (time[after] - time[before]) * low / (low - high))


def latch_distance(data):
    """Largest distance of a latch output from its nearer rail at the end, in
    percent of the supply, with the latch that has it."""
    supply = float(data["supply"][-1])
    worst, name = -1.0, ""
    for latch in LATCHES:
        level = float(data[latch][-1])
        distance = 100 * min(abs(level), abs(supply - level)) / supply
        if distance > worst:
            worst, name = distance, latch
    return worst, name


# -----------------------------------------------------------------------------
# Window figures
# -----------------------------------------------------------------------------

def window_close(time, soft):
    """Last time SOFT falls below SOFT_OFF; it must stay below to the end."""
    time = np.asarray(time, dtype=float)
    soft = np.asarray(soft, dtype=float)
    high = soft >= SOFT_OFF
    if high[-1]:
        raise measure.MeasureError(f"the release window is still open at the end of the record ({time[-1]:g} s)")
    if not np.any(high):
        raise measure.MeasureError("the release window never opens")
    last = np.nonzero(high)[0][-1]
    pair = soft[last:last + 2]
    return float(np.interp(SOFT_OFF, pair[::-1], time[last:last + 2][::-1]))


def handshake_figures(data, info):
    time = data["time"]
    nominal = info["nominal"]
    if not nominal > 0:
        raise measure.MeasureError(f"nominal supply {nominal:g} V is not positive")
    supply = data["supply"]
    if time[-1] < info["planned"] * (1 - 1e-4):
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, short of the planned {info['planned']:g} s")

    # the run ends ready, with the switches as RANGE selects
    end_supply = float(supply[-1])
    range_b = data["range_in"][-1] > 0.5 * end_supply
    sel_a_high = data["sel_a"][-1] > HIGH_SHARE * end_supply
    sel_b_high = data["sel_b"][-1] > HIGH_SHARE * end_supply
    sel_a_low = data["sel_a"][-1] < LOW_SHARE * end_supply
    sel_b_low = data["sel_b"][-1] < LOW_SHARE * end_supply
    switches = (sel_b_high and sel_a_low) if range_b else (sel_a_high and sel_b_low)
    if not (data["ready"][-1] > HIGH_SHARE * end_supply and switches):
        raise measure.MeasureError("the run does not end with RDY high and the switches as RANGE selects")

    # the timed stimulus of cases 4 to 6 found its phase
    check_phase(time, data, info)

    # every edge of REQ and ACK on fine steps
    request_edges = crossings(time, data["request"], supply, 0.5, nominal)
    acknowledge_edges = crossings(time, data["acknowledge"], supply, 0.5, nominal)
    check_fine_steps(time, request_edges, "REQ")
    check_fine_steps(time, acknowledge_edges, "ACK")
    for name, column in (("SELA", "sel_a"), ("SELB", "sel_b"), ("EN", "enable")):
        check_fine_steps(time, crossings(time, data[column], supply, 0.5, nominal), name)

    changes = [moment for moment in (info["ab"], info["ba"]) if moment > 0]
    requests, ready_rises = expected_requests(time, data, nominal, changes)
    # Under mismatch at slow_cold the request latch was seen to power up high
    # and be reset 5 us into a 10 us supply ramp, before RDY, so a fall counts
    # only once RDY has risen. A request still high when RDY rises began
    # before the bias was ready, and counts as one too many.
    falls = [moment for moment, way in request_edges
             if way < 0 and ready_rises and moment > ready_rises[0]]
    early = 0
    if ready_rises:
        before = ready_rises[0] - EARLY_GAP
        early = int(value_at(time, data["request"], before) > 0.5 * value_at(time, supply, before))
    rises = [moment for moment, way in request_edges if way > 0]
    pulses = acknowledge_pulses(time, data["acknowledge"], supply, nominal)
    latch, _ = latch_distance(data)

    # A pulse that EN cuts short resets the logic with it, so no latch has to
    # capture during it, and it sets no hold time.
    held = [longest for _, _, longest, end in pulses
            if value_at(time, data["enable"], end) > 0.5 * value_at(time, supply, end)]
    if not held:
        raise measure.MeasureError("every ACK pulse ends with EN low")

    figures = [
        ("req_extra", float(len(falls) + early - requests)),
        ("ack_peak_pct", 100 * min(peak for _, peak, _, _ in pulses)),
        ("ack_high_us", 1e6 * min(held)),
        ("latch_rail_pct", latch),
    ]
    clean = (len(falls) + early == requests and figures[1][1] >= 100 * HIGH_SHARE
             and figures[2][1] >= 1.0 and latch <= 100 * LOW_SHARE)
    if not clean:
        return figures, False

    # delays for the model's stand-in, from handshakes whose REQ falls with ACK
    ack_rises = [moment for moment, way in acknowledge_edges if way > 0]
    ack_falls = [moment for moment, way in acknowledge_edges if way < 0]
    handshakes = []
    for start in rises:
        ends = [moment for moment in falls if moment > start]
        grants = [moment for moment in ack_rises if moment > start]
        if ends and grants and abs(ends[0] - grants[0]) < HANDSHAKE_GAP:
            releases = [moment for moment in ack_falls if moment > grants[0]]
            enabled = releases and value_at(time, data["enable"], releases[0]) > 0.5 * value_at(
                time, supply, releases[0])
            if enabled:
                handshakes.append((start, grants[0], ends[0], releases[0]))
    powered = np.nonzero(np.asarray(supply) >= HIGH_SHARE * nominal)[0]
    if len(powered) and ready_rises and ready_rises[0] > time[powered[0]]:
        figures.append(("ready_us", 1e6 * (ready_rises[0] - float(time[powered[0]]))))
    if handshakes and handshakes[0][0] < min(changes + [np.inf]):
        figures.append(("reset_us", 1e6 * (handshakes[0][1] - handshakes[0][0])))
    later = [shake for shake in handshakes if changes and shake[0] >= min(changes)]
    if later:
        figures.append(("ack_on_us", 1e6 * (later[-1][1] - later[-1][0])))
    if handshakes:
        figures.append(("ack_off_us", 1e6 * (handshakes[0][3] - handshakes[0][2])))

    # timer at the end of the last reset against the on level after it
    if ack_falls:
        end = ack_falls[-1]
        if end + RESTART_DELAY <= time[-1]:
            restart = abs(value_at(time, data["timer"], end) - value_at(time, data["level"], end + RESTART_DELAY))
            figures.append(("restart_mv", 1e3 * restart))

    # window from the last change until SOFT is driven off
    if info["whole"] > 0:
        last = max(ready_rises + changes)
        close = window_close(time, data["soft_gate"])
        if not close > last:
            raise measure.MeasureError(f"the window closes at {close:g} s, before the last change at {last:g} s")
        figures.append(("window_ms", 1e3 * (close - last)))
    return figures, True


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Release handshake checks and window length.")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        folder = measure.data_dir(args.dir)
        info = measure.read_values(folder / "window_info.txt", INFO)
        data = measure.read_table(folder / "window.dat", "time", COLUMNS)
        figures, clean = handshake_figures(data, info)
        if not clean:
            print("note: the handshake was not clean, so no timing figures are given")
        return figures

    measure.run("post_window", compute)


if __name__ == "__main__":
    main()
