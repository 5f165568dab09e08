#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# post_noise.py: input noise integrated over a band
# -----------------------------------------------------------------------------

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Integrated input noise from an ngspice .noise sweep.")
    parser.add_argument("--f1", required=True, help="lower band edge in Hz")
    parser.add_argument("--f2", required=True, help="upper band edge in Hz")
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    def compute():
        low = measure.parse_number(args.f1, "--f1")
        high = measure.parse_number(args.f2, "--f2")
        data = measure.read_table(measure.data_dir(args.dir) / "noise.dat", "frequency", ["inoise_spectrum"])
        rms = measure.integrated_noise(data["frequency"], data["inoise_spectrum"], low, high)
        return [("vn_a_uv", rms * 1e6)]

    measure.run("post_noise", compute)


if __name__ == "__main__":
    main()
