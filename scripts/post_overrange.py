#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_overrange.py: ringing into and out of the output clip
# -----------------------------------------------------------------------------

import argparse

import numpy as np

import measure

NODES = ["fp", "fn"]


def main():
    parser = argparse.ArgumentParser(description="Ringing of iod and the F nodes about a smooth envelope.")
    parser.add_argument("--window", required=True, help="window T0:T1 in s")
    parser.add_argument("--span", required=True, help="half-width of the envelope fit in s")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        start, stop = measure.parse_window(args.window, "--window")
        span = measure.parse_number(args.span, "--span")
        data = measure.read_table(measure.data_dir(args.dir) / "overrange.dat", "time", ["vm", "iod"] + NODES)
        time = data["time"]

        # The smooth envelope must reach both clips, or the record says nothing
        # about their edges; a ringing clip still counts as reached.
        grid, samples, fitted = measure.envelope(time, data["iod"], start, stop, span)
        high, low, _ = measure.clip_levels(np.interp(grid, time, data["vm"]), fitted)

        ring = float(np.max(np.abs(samples - fitted)))
        node_ring = max(measure.ring_peak(time, data[name], start, stop, span)[0] for name in NODES)
        return [
            ("ring_ua", ring * 1e6),
            ("ring_f_mv", node_ring * 1e3),
            ("clip_high_ua", high * 1e6),
            ("clip_low_ua", low * 1e6),
        ]

    measure.run("post_overrange", compute)


if __name__ == "__main__":
    main()
