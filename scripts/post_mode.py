#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_mode.py: output offset after a mode change and after the release
# -----------------------------------------------------------------------------

import argparse

import numpy as np

import measure

SOFT_OFF = 0.1


# -----------------------------------------------------------------------------
# Release window and window means
# -----------------------------------------------------------------------------

def release_window(time, soft, after):
    """Times at which SOFT first rises above 0.1 V after `after` and last falls below it.

    SOFT must stay below 0.1 V from the close to the end of the record.
    """
    time = np.asarray(time, dtype=float)
    soft = np.asarray(soft, dtype=float)
    high = soft >= SOFT_OFF

    rising = np.nonzero((time > after) & high)[0]
    if not len(rising):
        raise measure.MeasureError(f"the release window never opens after {after:g} s")
    first = rising[0]
    if first == 0 or high[first - 1]:
        raise measure.MeasureError(f"the release window is already open at {after:g} s")
    start = np.interp(SOFT_OFF, soft[first - 1:first + 1], time[first - 1:first + 1])

    last = np.nonzero(high)[0][-1]
    if last == len(time) - 1:
        raise measure.MeasureError(f"the release window is still open at the end of the record ({time[-1]:g} s)")
    pair = soft[last:last + 2]
    stop = np.interp(SOFT_OFF, pair[::-1], time[last:last + 2][::-1])
    return start, stop


def mean_over_periods(time, values, freq, start, stop):
    """Mean of values over the whole periods of freq that fit from start to stop."""
    _, samples = measure.uniform_periods(time, values, freq, start, stop, 1)
    return float(np.mean(samples))


def mode_figures(time, iod, soft, change, freq, settle=19e-3, quiet=1e-3):
    """Mean load current over the twentieth ms after the change, where a whole
    period fits in it, and over one period starting `quiet` after the close."""
    start, stop = release_window(time, soft, change)
    figures = []
    first = change + settle
    if 1e-3 * freq >= 1 - 1e-9:
        figures.append(("ios_ua", 1e6 * mean_over_periods(time, iod, freq, first, first + 1e-3)))
    begin = stop + quiet
    figures.append(("closed_ua", 1e6 * mean_over_periods(time, iod, freq, begin, begin + 1 / freq)))
    figures.append(("topen_ms", 1e3 * start))
    figures.append(("tclose_ms", 1e3 * stop))
    return figures


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Offset after a mode change and after the release window.")
    parser.add_argument("--ready", action="store_true",
                        help="require ready = 1 in mode_info.txt (runs that start from the operating point)")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        folder = measure.data_dir(args.dir)
        names = ["change", "tone", "ready"] if args.ready else ["change", "tone"]
        info = measure.read_values(folder / "mode_info.txt", names)
        if args.ready and info["ready"] != 1:
            raise measure.MeasureError("the run did not start with the bias ready, the switches as RANGE "
                                       "selects and the release off")
        data = measure.read_table(folder / "mode.dat", "time", ["iod", "soft"])
        return mode_figures(data["time"], data["iod"], data["soft"], info["change"], info["tone"])

    measure.run("post_mode", compute)


if __name__ == "__main__":
    main()
