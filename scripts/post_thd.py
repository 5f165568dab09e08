#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_thd.py: output current THD and output pair headroom
# -----------------------------------------------------------------------------

import argparse

import measure

HARMONICS = 9
DRAINS = ["fp", "fn", "outp", "outn"]


def main():
    parser = argparse.ArgumentParser(description="THD of iod and least drain voltage of Mo1 and Mo2.")
    parser.add_argument("--freq", required=True, help="tone frequency in Hz")
    parser.add_argument("--window", required=True, help="window T0:T1 in s")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        freq = measure.parse_number(args.freq, "--freq")
        start, stop = measure.parse_window(args.window, "--window")
        data = measure.read_table(measure.data_dir(args.dir) / "thd.dat", "time", ["vm", "iod"] + DRAINS)
        time = data["time"]

        # Polarity check on the fundamental
        vm = measure.tone(time, data["vm"], freq, start, stop)
        phasors = measure.harmonic_phasors(time, data["iod"], freq, start, stop, HARMONICS)
        measure.transfer(vm, phasors[0])

        thd = measure.thd_percent(phasors)
        lowest, _ = measure.window_minimum(time, {name: data[name] for name in DRAINS}, start, stop)
        return [("thd_pct", thd), ("vds_min_mv", lowest * 1e3)]

    measure.run("post_thd", compute)


if __name__ == "__main__":
    main()
