#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_func.py: range A and B transfer from the func bench
# -----------------------------------------------------------------------------

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Transfer of the func bench in two time windows.")
    parser.add_argument("--freq", required=True, help="tone frequency in Hz")
    parser.add_argument("--a", required=True, help="range A window T0:T1 in s")
    parser.add_argument("--b", required=True, help="range B window T0:T1 in s")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        freq = measure.parse_number(args.freq, "--freq")
        window_a = measure.parse_window(args.a, "--a")
        window_b = measure.parse_window(args.b, "--b")
        data = measure.read_table(measure.data_dir(args.dir) / "func.dat", "time", ["vm", "iod"])
        time = data["time"]

        gains = []
        for start, stop in (window_a, window_b):
            vm = measure.tone(time, data["vm"], freq, start, stop)
            iod = measure.tone(time, data["iod"], freq, start, stop)
            gains.append(abs(measure.transfer(vm, iod)) * 1e3)

        return [("gm_a_ma_v", gains[0]), ("gm_b_ma_v", gains[1]), ("ratio_ba", gains[1] / gains[0])]

    measure.run("post_func", compute)


if __name__ == "__main__":
    main()
