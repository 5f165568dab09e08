#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ctrl_spice.py: Yosys JSON netlist to SPICE with power pins
# -----------------------------------------------------------------------------

import argparse
import fnmatch
import json
import re
import sys
from pathlib import Path

POWER_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
DONT_USE = ("sky130_fd_sc_hd__probe_p_*", "sky130_fd_sc_hd__probec_p_*", "sky130_fd_sc_hd__lpflow_*")
CELL_PREFIX = "sky130_fd_sc_hd__"
PLAIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class NetlistError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit cell pin order
# -----------------------------------------------------------------------------

def read_cell_pins(path):
    pins = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell SPICE {path}: {error.strerror}")

    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# -----------------------------------------------------------------------------
# Netlist conversion
# -----------------------------------------------------------------------------

def convert(netlist, top, cell_pins):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the Yosys netlist")
    module = modules[top]

    ports = list(module["ports"].items())
    for name, _ in ports:
        if name in ("VDD", "VSS"):
            raise NetlistError(f"port {name} clashes with a supply net")

    # Net names: ports keep theirs, internal nets keep a plain source name
    # where they have one and are numbered otherwise
    names = {}
    for name, port in ports:
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is a bus; only single-bit ports are handled")
        names[port["bits"][0]] = name
    taken = set(names.values()) | {"VDD", "VSS"}
    for name, net in sorted(module.get("netnames", {}).items()):
        bits = net.get("bits", [])
        if (len(bits) == 1 and isinstance(bits[0], int) and bits[0] not in names
                and PLAIN_NAME.fullmatch(name) and name not in taken):
            names[bits[0]] = name
            taken.add(name)

    drivers = {}
    loads = {}
    lines = []
    instances = set()
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a sky130_fd_sc_hd cell")
        if any(fnmatch.fnmatch(kind, pattern) for pattern in DONT_USE):
            raise NetlistError(f"cell {cell_name} uses {kind}, which is on the dont_use list")

        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) connects unknown pins {sorted(extra)}")

        nets = []
        for pin in cell_pins[kind]:
            if pin in POWER_NETS:
                nets.append(POWER_NETS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is unconnected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to constant {bit!r}")
            if pin not in directions:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) has no direction")
            if directions[pin] == "output":
                if bit in drivers:
                    raise NetlistError(f"net {names.get(bit, bit)} has two drivers")
                drivers[bit] = cell_name
            else:
                loads.setdefault(bit, []).append(cell_name)
            if bit not in names:
                number = f"n{bit}"
                while number in taken:
                    number += "_"
                names[bit] = number
                taken.add(number)
            nets.append(names[bit])

        instance = f"X{cell_name}" if PLAIN_NAME.fullmatch(cell_name) else f"X{index}"
        if instance in instances:
            instance = f"X{index}"
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nets)} {kind}")

    # Connectivity checks
    for name, port in ports:
        bit = port["bits"][0]
        if port["direction"] == "input":
            if bit in drivers:
                raise NetlistError(f"input {name} is driven by cell {drivers[bit]}")
            if bit not in loads:
                raise NetlistError(f"input {name} reaches no cell")
        elif port["direction"] == "output":
            if bit not in drivers:
                raise NetlistError(f"output {name} is not driven by a cell")
        else:
            raise NetlistError(f"port {name} has direction {port['direction']}")
    port_bits = {port["bits"][0] for _, port in ports}
    for bit, cell_name in drivers.items():
        if bit not in port_bits and bit not in loads:
            raise NetlistError(f"output of cell {cell_name} drives nothing")
    for bit, cells in loads.items():
        if bit not in drivers and bit not in port_bits:
            raise NetlistError(f"net {names[bit]} feeding {cells[0]} has no driver")

    return [name for name, _ in ports] + ["VDD", "VSS"], lines


def render(top, pins, lines, source):
    header = [
        f"* {top}.spice: generated by scripts/ctrl_spice.py, do not edit",
        f"* Made from the Yosys netlist of {source} mapped to sky130_fd_sc_hd.",
        "* Cell pins VPWR and VPB go to VDD, VGND and VNB to VSS.",
        "",
        f".subckt {top} {' '.join(pins)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as SPICE with power pins.")
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--top", default="bielec_ctrl")
    parser.add_argument("--source", default="rtl/bielec_ctrl.sv")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        try:
            netlist = json.loads(Path(args.json).read_text())
        except OSError as error:
            raise NetlistError(f"cannot read {args.json}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json} is not valid JSON: {error}")
        pins, lines = convert(netlist, args.top, read_cell_pins(args.cells))
    except NetlistError as error:
        sys.exit(f"ctrl_spice: error: {error}")

    Path(args.out).write_text(render(args.top, pins, lines, args.source))


if __name__ == "__main__":
    main()
