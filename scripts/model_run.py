# -----------------------------------------------------------------------------
# model_run.py: build and run the model's driver
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, read_log_values

ROOT    = Path(__file__).resolve().parent.parent
MODEL   = ROOT / "model" / "bielec_model.sv"
DRIVER  = ROOT / "benches" / "model_drive.sv"
CONTROL = ROOT / "rtl" / "bielec_ctrl.sv"


def build(folder, settings, simulator):
    """Compile model_drive with its parameters set; returns the command that runs it."""
    values = [(name, f"{value:.17e}" if isinstance(value, float) else str(value))
              for name, value in settings.items()]
    sources = [str(MODEL), str(DRIVER), str(CONTROL)]
    if simulator == "verilator":
        command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "model_drive",
                   "-Mdir", str(folder / "obj")] + [f"-G{name}={value}" for name, value in values] + sources
        image = [str(folder / "obj" / "Vmodel_drive")]
    else:
        vvp = folder / "model_drive.vvp"
        command = ["iverilog", "-g2012", "-s", "model_drive", "-o", str(vvp)] + \
                  [f"-Pmodel_drive.{name}={value}" for name, value in values] + sources
        image = ["vvp", "-n", str(vvp)]
    for tool in [command[0], image[0]]:
        if "/" not in tool and not shutil.which(tool):
            raise MeasureError(f"{tool} is not on PATH")

    (folder / "parameters.txt").write_text("".join(f"{name} = {value}\n" for name, value in values))
    log = folder / "build.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}; see {log}")
    if simulator == "verilator" and "%Warning" in log.read_text():
        raise MeasureError(f"verilator warned; see {log}")
    return image


def record(folder, image, name, arguments, samples):
    """Run the driver with its plusargs; returns the samples of vm and iod."""
    data_file = folder / f"{name}.dat"
    log = folder / f"{name}.log"
    arguments = arguments + [f"+SAMPLES={samples}", f"+OUT={data_file.name}"]
    (folder / f"{name}.args").write_text(" ".join(arguments) + "\n")
    with open(log, "w") as out:
        result = subprocess.run(image + arguments, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model run exited with {result.returncode}; see {log}")
    if "model_drive: done" not in log.read_text():
        raise MeasureError(f"the model run did not finish; see {log}")
    counts = read_log_values(log, ["samples_written", "steps_not_ready"])
    if counts["steps_not_ready"] != 0:
        raise MeasureError(f"{counts['steps_not_ready']:.0f} steps of the tone found the model not ready "
                           f"in its range or its release window open; see {log}")
    data = read_samples(data_file, samples)
    if counts["samples_written"] != samples:
        raise MeasureError(f"{data_file}: {counts['samples_written']:.0f} samples written, {samples} asked")
    return data[:, 0], data[:, 1]


def read_samples(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the samples ({error})")
    if data.shape != (count, 2):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]}, {count} rows of 2 expected")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value out of floating-point range")
    return data
