#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh: control logic through the stock ORFS flow
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
stage=sky130hd/bielec_ctrl/base
timing=$work/timing.txt
equiv=$run/equiv
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd
cores=${NUM_CORES:-1}

# The endpoints that the final timing must reach, and no others
expected_endpoints="BEN REQ SELA SELB"

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Tools and kit
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
[[ -r $flow_home/Makefile ]] || fail "no ORFS Makefile in $flow_home"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
# at most two cores, the project's limit for one job
if [[ ! $cores =~ ^[0-9]+$ || $cores -lt 1 ]]; then
  fail "NUM_CORES is $cores, not a count"
elif (( cores > 2 )); then
  echo "note: NUM_CORES is $cores; the flow runs on 2"
  cores=2
fi
for file in "$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" "$cells/spice/sky130_fd_sc_hd.spice"; do
  [[ -r $file ]] || fail "missing kit file $file"
done
[[ -r $root/build/bielec_ctrl.spice ]] || fail "build/bielec_ctrl.spice is missing; run make ctrl"

# Flow
# Make runs in the run's folder, because extraction in the final report
# writes a file into the working directory. KLayout and the OpenROAD GUI keep
# settings under HOME, so the run gets a HOME of its own.
rm -rf "$work"
mkdir -p "$work/home"
mkdir -m 700 "$work/runtime"
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
orfs=(make --file="$flow_home/Makefile" FLOW_HOME="$flow_home"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")
start=$SECONDS
if ! (cd "$run" && "${orfs[@]}" finish) >"$run/flow.log" 2>&1; then
  cause=$(grep -m 1 -E '^\[?ERROR|^Error' "$run/flow.log" || echo "no error line")
  fail "the flow failed: $cause; see $run/flow.log"
fi
elapsed=$((SECONDS - start))

# Final timing at both corners
(cd "$run" && BIELEC_TIMING=$timing "${orfs[@]}" run \
  RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack) \
  >"$run/slack.log" 2>&1 || fail "slack.tcl failed; see $run/slack.log"

# Equivalence of the simulated netlist and the final one
# The SPICE netlist that ngspice simulates is written as Verilog and proved
# equal to the routed netlist, latch for latch.
rm -rf "$equiv"
mkdir -p "$equiv"
python3 "$root/tb/spice_verilog.py" --netlist "$root/build/bielec_ctrl.spice" \
  --cells "$cells/spice/sky130_fd_sc_hd.spice" --out "$equiv/simulated.v" --probes "$equiv/probes.svh" \
  >"$equiv/convert.log" 2>&1 || fail "the simulated netlist could not be written as Verilog; see $equiv/convert.log"
LIBERTY=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib SIMULATED=$equiv/simulated.v \
  PLACED=$work/results/$stage/6_final.v EQUIV_DIR=$equiv \
  yosys -q -l "$equiv/yosys.log" -c "$root/flow/equiv.tcl" >/dev/null 2>&1 \
  || echo "note: the equivalence run stopped early; see $equiv/yosys.log"

# Figures
echo "note: the flow took $elapsed s on $cores cores, in $work"
python3 - "$work/logs/$stage" "$work/reports/$stage" "$timing" "$equiv" "$expected_endpoints" <<'EOF'
import json
import math
import re
import sys
from pathlib import Path

logs, reports, timing, equiv = (Path(name) for name in sys.argv[1:5])
expected = set(sys.argv[5].split())


def fail(text):
    sys.exit(f"run.sh: {text}")


def metric(path, key, kind=int):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no metric {key} in {path}: {error}")
    if kind is float:
        return finite(value, key)
    if not isinstance(value, int) or value < 0:
        fail(f"metric {key} in {path} is {value!r}, not a count")
    return value


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{what} is {text!r}, not a number")
    # OpenSTA gives 1e39 where no path was timed
    if not math.isfinite(value) or abs(value) > 1e29:
        fail(f"{what} is {text!r}, which no timed path gives")
    return value


# Routing DRC and antenna checks after detailed route
route = logs / "5_2_route.json"
drc = metric(route, "detailedroute__route__drc_errors")
antenna = metric(route, "detailedroute__antenna__violating__nets")
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"missing {drc_report}")
listed = drc_report.read_text().count("violation type:")
if listed != drc:
    fail(f"{drc_report} lists {listed} violations, the metric {drc}")

# Slack and endpoints
try:
    rows = {words[0]: words[1:] for words in map(str.split, timing.read_text().splitlines()) if words}
except OSError as error:
    fail(f"no timing from slack.tcl: {error}")


def row(key):
    if not rows.get(key):
        fail(f"no line {key} in {timing}")
    return rows[key][0]


def names(key):
    if key not in rows:
        fail(f"no line {key} in {timing}")
    return set(rows[key])


for key in ("endpoints", "setup_endpoints", "hold_endpoints"):
    if names(key) != expected:
        missing = " ".join(sorted(expected - names(key))) or "none"
        extra = " ".join(sorted(names(key) - expected)) or "none"
        fail(f"{key} are not the expected set {' '.join(sorted(expected))}: missing {missing}, extra {extra}")
setup = finite(row("setup_slack_ns"), "setup slack")
hold = finite(row("hold_slack_ns"), "hold slack")
untimed = " ".join(rows.get("untimed", [])) or "none"
corners = {}
for words in map(str.split, timing.read_text().splitlines()):
    if words[:1] == ["corner"]:
        if len(words) != 4:
            fail(f"unreadable line in {timing}: {' '.join(words)}")
        corners[words[1]] = [finite(text, f"slack at {words[1]}") for text in words[2:]]
if len(corners) < 2:
    fail(f"{timing} holds {len(corners)} corners, not slow and fast")

# Equivalence: storage cells by name and kind, cut ports, then the proof
def design(name):
    try:
        return json.loads((equiv / name).read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no netlists in {equiv / name}: {error}")


def storage(module):
    return {name: re.sub(r"_\d+$", "", cell["type"])
            for name, cell in module["cells"].items() if not cell["type"].startswith("$")}


def ports(module):
    return {name: port["direction"] for name, port in module["ports"].items()}


cells = design("cells.json")
simulated, placed = storage(cells["simulated"]), storage(cells["placed"])
if not simulated:
    fail("the simulated netlist holds no latch to match")
differences = len(set(simulated) ^ set(placed))
differences += sum(simulated[name] != placed[name] for name in set(simulated) & set(placed))
cut = design("ports.json")
simulated, placed = ports(cut["simulated"]), ports(cut["placed"])
differences += len(set(simulated) ^ set(placed))
differences += sum(simulated[name] != placed[name] for name in set(simulated) & set(placed))
if differences == 0:
    try:
        status = (equiv / "status.txt").read_text()
    except OSError as error:
        fail(f"no equivalence status: {error}")
    found = re.search(r"Found (\d+) \$equiv cells", status)
    proven = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", status)
    if not found or not proven or int(found.group(1)) != int(proven.group(1)) + int(proven.group(2)):
        fail(f"unreadable equivalence status in {equiv / 'status.txt'}")
    outputs = sum(direction == "output" for direction in simulated.values())
    if int(found.group(1)) < outputs:
        fail(f"{found.group(1)} equivalences for {outputs} outputs")
    differences = int(proven.group(2))
    print(f"note: {proven.group(1)} of {found.group(1)} equivalences proven over {outputs} outputs and latch inputs")
else:
    print(f"note: the netlists differ in their latches or cut ports ({equiv / 'ports.json'})")

final = logs / "6_report.json"
flow_setup = metric(final, "finish__timing__setup__ws", float)
flow_hold = metric(final, "finish__timing__hold__ws", float)

print(f"note: timed for setup and hold, as expected: {' '.join(sorted(expected))}")
print(f"note: not timed, as the latch enables are no clocks: {untimed}")
for name, (worst_setup, worst_hold) in corners.items():
    print(f"note: corner {name}: setup {worst_setup:.4f} ns, hold {worst_hold:.4f} ns")
print(f"note: the flow's final report: setup {flow_setup:.4f} ns, hold {flow_hold:.4f} ns")
print(f"note: {drc} routing DRC violations ({route.name}, {drc_report.name}), {antenna} antenna nets (check_antennas after detailed route)")
print(f"violations = {drc + antenna}")
print(f"netlist_differences = {differences}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
