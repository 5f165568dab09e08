#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py: datasheet figures from the last signoff run
# -----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure

CORNERS = ["tt", "slow_cold", "fast_hot"]
STYLE = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}


def transfer(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for rng, label in ((0, "A"), (1, "B")):
            data = measure.read_table(runs / "ac" / corner / f"ac_rng{rng}.dat", "frequency", ["gm"])
            ax.loglog(data["frequency"], data["gm"], STYLE[corner],
                      color="C0" if rng == 0 else "C1", label=f"range {label}, {corner}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|i_od / v_m| (mA/V)")
    ax.set_ylim(1e-3, 0.5)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("Transfer, extracted core, signoff run bench ac", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=100)


def noise(runs, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = measure.read_table(runs / "noise" / corner / "noise.dat", "frequency", ["inoise_spectrum"])
        ax.loglog(data["frequency"], 1e9 * data["inoise_spectrum"], STYLE[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Input noise, range A, extracted core, signoff run bench noise", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "noise.png", dpi=100)


def function(runs, out):
    data = measure.read_table(runs / "func" / "tt" / "func.dat", "time", ["vm", "iod"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(1e3 * data["time"], 1e3 * data["vm"], color="C2")
    top.set_ylabel("v_m (mV)")
    bottom.plot(1e3 * data["time"], 1e6 * data["iod"], color="C0")
    bottom.set_ylabel("i_od (uA)")
    bottom.set_xlabel("time (ms)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_title("Power-up, EN at 0.2 ms, RANGE to B at 4.5 ms; extracted core, tt, bench func", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "func.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's PNG figures.")
    parser.add_argument("--runs", default="build/signoff/bielec/spec", help="signoff run folder")
    parser.add_argument("--out", required=True, help="output folder")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        transfer(runs, out)
        noise(runs, out)
        function(runs, out)
    except measure.MeasureError as error:
        sys.exit(f"plots: {error}; run signoff first")


if __name__ == "__main__":
    main()
