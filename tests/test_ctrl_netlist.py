# -----------------------------------------------------------------------------
# test_ctrl_netlist.py: synthesised control logic simulated on kit cells
# -----------------------------------------------------------------------------

import fnmatch
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ctrl_spice
import measure
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))
import spice_verilog  # noqa: E402

NETLIST = ROOT / "build" / "bielec_ctrl.spice"
STEP = 100e-9
EDGE = 1e-9
VDD = 1.8
DONT_USE = ("sky130_fd_sc_hd__probe_p_*", "sky130_fd_sc_hd__probec_p_*", "sky130_fd_sc_hd__lpflow_*")


def expected(enable, range_b, ready):
    return {"ben": enable, "sela": (not ready) or (not range_b), "selb": (not ready) or range_b}


@pytest.fixture(scope="module")
def kit():
    missing = [tool for tool in ("make", "yosys", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"not on PATH: {' '.join(missing)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    paths = {
        "models": Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice",
        "cells": Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    }
    for path in paths.values():
        if not path.is_file():
            pytest.fail(f"kit file missing: {path}")
    return paths


@pytest.fixture(scope="module")
def netlist(kit):
    result = subprocess.run(["make", "ctrl"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"make ctrl failed:\n{result.stdout}\n{result.stderr}")
    return NETLIST.read_text()


def cell_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# -----------------------------------------------------------------------------
# Netlist structure
# -----------------------------------------------------------------------------

def test_netlist_structure(kit, netlist):
    lines = netlist.splitlines()
    assert "generated" in lines[0]
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckt == [".subckt bielec_ctrl EN RANGE RDY ACK BEN SELA SELB REQ VDD VSS"]

    pins = cell_pins(kit["cells"])
    instances = [line.split() for line in lines if line.startswith("X")]
    assert instances
    driven = set()
    for fields in instances:
        cell = fields[-1]
        nets = fields[1:-1]
        assert cell in pins, cell
        assert not any(fnmatch.fnmatch(cell, pattern) for pattern in DONT_USE), cell
        assert len(nets) == len(pins[cell]), fields
        for pin, net in zip(pins[cell], nets):
            if pin in ("VPWR", "VPB"):
                assert net == "VDD", fields
            elif pin in ("VGND", "VNB"):
                assert net == "VSS", fields
            elif pin in ("X", "Y", "HI", "LO", "Q", "Q_N"):
                driven.add(net)
    assert {"BEN", "SELA", "SELB", "REQ"} <= driven


# -----------------------------------------------------------------------------
# Netlist writer checks
# -----------------------------------------------------------------------------

WRITER_PINS = {
    "sky130_fd_sc_hd__buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
    "sky130_fd_sc_hd__lpflow_isobufsrc_1": ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def yosys_module(cells):
    ports = {
        "EN": {"direction": "input", "bits": [2]},
        "BEN": {"direction": "output", "bits": [3]},
    }
    return {"modules": {"bielec_ctrl": {"ports": ports, "cells": cells}}}


def buffer(source, sink):
    return {"type": "sky130_fd_sc_hd__buf_1", "port_directions": {"A": "input", "X": "output"},
            "connections": {"A": [source], "X": [sink]}}


def test_writer_connects_power_pins():
    pins, lines = ctrl_spice.convert(yosys_module({"b": buffer(2, 3)}), "bielec_ctrl", WRITER_PINS)
    assert pins == ["EN", "BEN", "VDD", "VSS"]
    assert lines == ["Xb EN VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_1"]


def test_writer_keeps_plain_names():
    module = yosys_module({"$abc$1": buffer(2, 5), "kept": buffer(5, 3)})
    module["modules"]["bielec_ctrl"]["netnames"] = {"$auto$5": {"bits": [5]}, "middle": {"bits": [5]}}
    _, lines = ctrl_spice.convert(module, "bielec_ctrl", WRITER_PINS)
    assert lines == ["X1 EN VSS VSS VDD VDD middle sky130_fd_sc_hd__buf_1",
                     "Xkept middle VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_1"]


@pytest.mark.parametrize("cells, message", [
    ({}, "input EN reaches no cell"),
    ({"b": buffer(2, 4)}, "output BEN is not driven by a cell"),
    ({"b": buffer("1", 3)}, "tied to constant"),
    ({"b": buffer(2, 3), "t": {"type": "sky130_fd_sc_hd__conb_1",
                              "port_directions": {"HI": "output", "LO": "output"},
                              "connections": {"HI": [5]}}}, "pin LO of cell t"),
    ({"b": {"type": "sky130_fd_sc_hd__lpflow_isobufsrc_1",
            "port_directions": {"A": "input", "SLEEP": "input", "X": "output"},
            "connections": {"A": [2], "SLEEP": [2], "X": [3]}}}, "dont_use"),
])
def test_writer_rejects_bad_netlists(cells, message):
    with pytest.raises(ctrl_spice.NetlistError, match=message):
        ctrl_spice.convert(yosys_module(cells), "bielec_ctrl", WRITER_PINS)


# -----------------------------------------------------------------------------
# SPICE netlist to Verilog for the logic benches
# -----------------------------------------------------------------------------

CELLS_TEXT = """
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
.ends
"""


def test_verilog_keeps_instances_and_probes_latches():
    netlist = """* test
.subckt bielec_ctrl EN RDY BEN REQ VDD VSS
X1 EN VSS VSS VDD VDD BEN sky130_fd_sc_hd__buf_1
Xrequest_latch EN RDY EN VSS VSS VDD VDD REQ sky130_fd_sc_hd__dlrtp_1
.ends bielec_ctrl
"""
    module, storage = spice_verilog.convert(netlist, CELLS_TEXT, "bielec_ctrl")
    assert "module bielec_ctrl (EN, RDY, BEN, REQ);" in module
    assert "  output wire REQ;" in module and "  input wire RDY;" in module
    assert "  sky130_fd_sc_hd__buf_1 X1 (.A(EN), .X(BEN));" in module
    assert "  sky130_fd_sc_hd__dlrtp_1 request_latch (.D(EN), .GATE(RDY), .RESET_B(EN), .Q(REQ));" in module
    macros = spice_verilog.probes("bielec_ctrl", storage)
    assert "`define BIELEC_CTRL_STORED 1" in macros
    assert "`define BIELEC_CTRL_STATE(p) {p.REQ}" in macros
    assert "force p.request_latch.RESET_B = 1'b1;" in macros


@pytest.mark.parametrize("line, message", [
    ("X1 EN VDD VSS VDD VDD BEN sky130_fd_sc_hd__buf_1", "pin VGND on VDD"),
    ("X1 EN VSS VSS VDD VDD sky130_fd_sc_hd__buf_1", "nets for the 6 pins"),
    ("X1 EN VSS VSS VDD VDD BEN sky130_fd_sc_hd__inv_1", "not a kit cell"),
])
def test_verilog_rejects_bad_netlists(line, message):
    netlist = f".subckt bielec_ctrl EN BEN VDD VSS\n{line}\n.ends\n"
    with pytest.raises(spice_verilog.NetlistError, match=message):
        spice_verilog.convert(netlist, CELLS_TEXT, "bielec_ctrl")


# -----------------------------------------------------------------------------
# Truth table in ngspice
# -----------------------------------------------------------------------------

def pwl(bit):
    """PWL source text for one input, step k holding bit(k) for STEP."""
    points = [(0.0, VDD * bit(0))]
    for step in range(1, 8):
        if bit(step) != bit(step - 1):
            points.append((step * STEP, VDD * bit(step - 1)))
            points.append((step * STEP + EDGE, VDD * bit(step)))
    return "PWL(" + " ".join(f"{time:.4g} {level:g}" for time, level in points) + ")"


def test_truth_table(kit, netlist, tmp_path):
    deck = f"""bielec_ctrl truth table
.lib {kit['models']} tt
.include {kit['cells']}
.include {NETLIST}
.temp 27

VDD    vdd   0 {VDD}
VSS    vss   0 0
VEN    en    0 {pwl(lambda k: k >> 2 & 1)}
VRANGE range 0 {pwl(lambda k: k >> 1 & 1)}
VRDY   rdy   0 {pwl(lambda k: k & 1)}
VACK   ack   0 0
XCTRL  en range rdy ack ben sela selb req vdd vss bielec_ctrl
CBEN   ben   0 5f
CSELA  sela  0 5f
CSELB  selb  0 5f

.control
set num_threads=1
tran 0.1n {8 * STEP:g}
let ben = v(ben)
let sela = v(sela)
let selb = v(selb)
set wr_singlescale
set wr_vecnames
wrdata ctrl.dat ben sela selb
.endc
.end
"""
    (tmp_path / "ctrl.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ctrl.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    data = measure.read_table(tmp_path / "ctrl.dat", "time", ["ben", "sela", "selb"])
    for step in range(8):
        enable, range_b, ready = step >> 2 & 1, step >> 1 & 1, step & 1
        sample = (step + 1) * STEP - 5e-9
        for name, high in expected(enable, range_b, ready).items():
            level = float(np.interp(sample, data["time"], data[name]))
            target = VDD if high else 0.0
            assert abs(level - target) < 0.1 * VDD, (
                f"EN={enable} RANGE={range_b} RDY={ready}: {name.upper()} at {level:.3f} V")


# -----------------------------------------------------------------------------
# Release request in ngspice
# -----------------------------------------------------------------------------

# Inputs as (time in units of SLOT, EN, RANGE, RDY, ACK), each held until the
# next row; each check is (time in units of SLOT, expected REQ). The seen
# latches capture for the whole of ACK, so a step of 1 ns is enough.
SLOT = 100e-9
MAX_STEP = 1e-9
SEQUENCE = [
    (0.0, 0, 0, 0, 0),
    (1.0, 1, 0, 0, 0),
    (2.0, 1, 0, 1, 0),
    (4.0, 1, 0, 1, 1),
    (5.0, 1, 0, 1, 0),
    (7.0, 1, 1, 1, 0),
    (7.1, 1, 0, 1, 0),
    (9.0, 1, 0, 1, 1),
    (9.5, 1, 1, 1, 1),
    (10.0, 1, 1, 1, 0),
    (12.0, 1, 0, 1, 0),
    (13.0, 0, 0, 1, 0),
    (14.0, 0, 0, 0, 0),
    (15.0, 1, 0, 0, 0),
    (16.0, 1, 0, 1, 0),
]
CHECKS = [
    (0.9, 0),    # EN low holds REQ reset
    (1.9, 0),    # no change before RDY
    (3.9, 1),    # RDY rising requests a release
    (4.9, 0),    # ACK clears it
    (6.9, 0),    # and it stays clear
    (8.9, 1),    # a RANGE pulse of a tenth of a slot is caught
    (9.9, 0),    # a change while ACK is high raises no request
    (11.9, 0),   # nor once ACK has fallen
    (12.9, 1),   # a change after ACK has fallen requests
    (13.9, 0),   # EN dropping resets REQ at once
    (15.9, 0),   # EN back, RDY still low: no request
    (17.9, 1),   # RDY rising again
]


def sequence_pwl(column):
    points = []
    for index, row in enumerate(SEQUENCE):
        level = VDD * row[column]
        time = row[0] * SLOT
        if index and SEQUENCE[index - 1][column] != row[column]:
            points.append((time, VDD * SEQUENCE[index - 1][column]))
            points.append((time + EDGE, level))
        elif not index:
            points.append((time, level))
    return "PWL(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def test_release_request(kit, netlist, tmp_path):
    deck = f"""bielec_ctrl release request
.lib {kit['models']} tt
.include {kit['cells']}
.include {NETLIST}
.temp 27

VDD    vdd   0 {VDD}
VSS    vss   0 0
VEN    en    0 {sequence_pwl(1)}
VRANGE range 0 {sequence_pwl(2)}
VRDY   rdy   0 {sequence_pwl(3)}
VACK   ack   0 {sequence_pwl(4)}
XCTRL  en range rdy ack ben sela selb req vdd vss bielec_ctrl
CREQ   req   0 5f

.control
set num_threads=1
tran 1n {18 * SLOT:g} 0 {MAX_STEP:g}
let req = v(req)
set wr_singlescale
set wr_vecnames
wrdata ctrl.dat req
.endc
.end
"""
    (tmp_path / "ctrl.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ctrl.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    data = measure.read_table(tmp_path / "ctrl.dat", "time", ["req"])
    for time, high in CHECKS:
        level = float(np.interp(time * SLOT, data["time"], data["req"]))
        target = VDD if high else 0.0
        assert abs(level - target) < 0.1 * VDD, f"REQ at {time} slots is {level:.3f} V"
