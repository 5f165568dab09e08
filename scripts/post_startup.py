#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_startup.py: settling time of the common-mode loops after power-up
# -----------------------------------------------------------------------------

import argparse
import sys

import measure

SIGNALS = ["vcm", "vin", "dfp", "dfn"]


def main():
    parser = argparse.ArgumentParser(description="Time from 90% supply until the loops stay within a band.")
    parser.add_argument("--band", required=True, help="settling band in V")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        band = measure.parse_number(args.band, "--band")
        folder = measure.data_dir(args.dir)
        reference = measure.read_values(folder / "startup_op.txt", SIGNALS)
        data = measure.read_table(folder / "startup.dat", "time", ["supply"] + SIGNALS)
        settled, name = measure.settle_time(
            data["time"], data["supply"], {key: data[key] for key in SIGNALS}, reference, band)
        if name:
            print(f"note: {name} settles last", file=sys.stderr)
        return [("settle_ms", settled * 1e3)]

    measure.run("post_startup", compute)


if __name__ == "__main__":
    main()
