#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py: model parameters from block runs, model against transistors
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_run  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS       = ROOT / "benches" / "model"

FREQ        = 1e3       # Hz, comparison and loop gain
AMPLITUDE   = 10e-3     # V peak, a fifth of range A's full scale
PERIODS     = 20
STEP        = 1e-6      # s, the model's update interval
BAND        = (100.0, 10e3)
SEED        = 1

# the settings that signoff gives its own ngspice runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

NODES = ["inp", "inn", "fp", "fn", "xp", "xn", "d1p", "d1n", "gp", "gn",
         "outp", "outn", "pb", "vcmfb", "vref", "soft", "vdd"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{name} names no file: {os.environ[name]}")
    return folder


def run_deck(folder, name, values):
    """Run one of the model's decks in the run folder and read its figures."""
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace(".include header.spice", f".include {os.environ['SIGNOFF_HEADER']}")
    text = text.replace(".include cells.spice", f".include {os.environ['SIGNOFF_NETLIST']}")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}.sp; see {log}")
    for line in log.read_text().splitlines():
        if line.startswith("note:"):
            print(f"note: {name}: {line[5:].strip()}")
    return measure.read_log_values(log, values)


def block_parameters(folder):
    """Everything the model takes, from the blocks at this corner."""
    loop = run_deck(folder, "loop", ["ios_ua", "loop_re", "loop_im"] + [f"v_{node}" for node in NODES])
    lines = [f".param v_{node}={loop['v_' + node]:.9g}" for node in NODES]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")

    feedback = run_deck(folder, "feedback", ["r1_ohm", "ct_a_f", "ct_b_f",
                                             "rp_ohm_gmin1e-21", "rp_ohm_gmin1e-22"])
    out = run_deck(folder, "out", ["copy", "g_f_s", "g_out_s", "i_clip_a"])

    noise = measure.read_table(folder / "loop_noise.dat", "frequency", ["inoise_spectrum"])
    vn = measure.integrated_noise(noise["frequency"], noise["inoise_spectrum"], *BAND)

    loop_dc, loop_pole = measure.single_pole(loop["loop_re"], loop["loop_im"], FREQ)

    # R_p is taken once gmin no longer counts
    rp = feedback["rp_ohm_gmin1e-22"]
    rp_shift = 100 * abs(feedback["rp_ohm_gmin1e-21"] / rp - 1)
    if rp_shift > 5:
        raise MeasureError(f"R_p moves by {rp_shift:.3g}% when gmin is cut from 1e-21 to 1e-22 S")

    return {
        "R1":         feedback["r1_ohm"],
        "CT_A":       feedback["ct_a_f"],
        "CT_B":       feedback["ct_b_f"],
        "R_P":        rp,
        "COPY":       out["copy"],
        "G_F":        out["g_f_s"],
        "G_OUT":      out["g_out_s"],
        "I_CLIP":     out["i_clip_a"],
        "I_OS":       loop["ios_ua"] * 1e-6,
        "LOOP_DC":    loop_dc,
        "LOOP_POLE":  loop_pole,
        "VN_DENSITY": vn / math.sqrt(BAND[1] - BAND[0]),
    }, abs(complex(loop["loop_re"], loop["loop_im"])), vn


def run_model(folder, parameters):
    """Range A transfer of the model at FREQ under Icarus Verilog."""
    image = model_run.build(folder, {**parameters, "SEED": SEED, "STEP": STEP}, "icarus")

    # tone from 1 ms, judged from 3 ms over whole periods
    tone, first, samples = round(1e-3 / STEP), round(3e-3 / STEP), round(PERIODS / (FREQ * STEP)) + 1
    arguments = [f"+FREQ={FREQ:g}", f"+AMPLITUDE={AMPLITUDE:g}", "+PHASE=0", "+RANGE=0",
                 f"+TONE={tone}", f"+FIRST={first}"]
    vm, iod = model_run.record(folder, image, "model_run", arguments, samples)

    time = (first + np.arange(samples)) * STEP
    start, stop = time[0], time[-1]
    return 1e3 * abs(measure.tone(time, iod, FREQ, start, stop)) / abs(measure.tone(time, vm, FREQ, start, stop))


def main():
    def compute():
        folder = environment()
        (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

        parameters, loop_gain, vn = block_parameters(folder)
        (folder / "model_params.txt").write_text(
            "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

        gm_model = run_model(folder, parameters)
        gm_transistors = run_deck(folder, "amp", ["gm_ma_v"])["gm_ma_v"]

        return [
            ("r1_kohm",        parameters["R1"] * 1e-3),
            ("ct_a_pf",        parameters["CT_A"] * 1e12),
            ("ct_b_pf",        parameters["CT_B"] * 1e12),
            ("rp_gohm",        parameters["R_P"] * 1e-9),
            ("copy",           parameters["COPY"]),
            ("g_f_us",         parameters["G_F"] * 1e6),
            ("g_out_us",       parameters["G_OUT"] * 1e6),
            ("i_clip_ua",      parameters["I_CLIP"] * 1e6),
            ("ios_ua",         parameters["I_OS"] * 1e6),
            ("loop_1k_db",     20 * math.log10(loop_gain)),
            ("loop_pole_hz",   parameters["LOOP_POLE"]),
            ("vn_uv",          vn * 1e6),
            ("gm_tr_ma_v",     gm_transistors),
            ("gm_a_ma_v",      gm_model),
            ("err_pct",        100 * (gm_model / gm_transistors - 1)),
        ]

    measure.run("model", compute)


if __name__ == "__main__":
    main()
