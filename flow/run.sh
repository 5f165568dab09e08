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

# Flow
# Make runs in the run's folder, because extraction in the final report
# writes a file into the working directory. KLayout and the OpenROAD GUI keep
# settings under HOME, so the run gets a HOME of its own.
rm -rf "$work"
mkdir -p "$work/home"
mkdir -m 700 "$work/runtime"
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
orfs=(make --file="$flow_home/Makefile" FLOW_HOME="$flow_home"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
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

# Figures
echo "note: the flow took $elapsed s, in $work"
python3 - "$work/logs/$stage" "$work/reports/$stage" "$timing" <<'EOF'
import json
import math
import sys
from pathlib import Path

logs, reports, timing = (Path(name) for name in sys.argv[1:4])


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


def count(key):
    if not row(key).isdigit():
        fail(f"{key} is {row(key)!r} in {timing}, not a count")
    return int(row(key))


timed, setup_count, hold_count = count("endpoints"), count("setup_endpoints"), count("hold_endpoints")
if not setup_count or not hold_count:
    fail(f"{setup_count} endpoints timed for setup and {hold_count} for hold")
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

final = logs / "6_report.json"
flow_setup = metric(final, "finish__timing__setup__ws", float)
flow_hold = metric(final, "finish__timing__hold__ws", float)

print(f"note: {timed} endpoints timed, {setup_count} for setup and {hold_count} for hold")
print(f"note: not timed, as the latch enables are no clocks: {untimed}")
for name, (worst_setup, worst_hold) in corners.items():
    print(f"note: corner {name}: setup {worst_setup:.4f} ns, hold {worst_hold:.4f} ns")
print(f"note: the flow's final report: setup {flow_setup:.4f} ns, hold {flow_hold:.4f} ns")
print(f"note: {drc} routing DRC violations ({route.name}, {drc_report.name}), {antenna} antenna nets (check_antennas after detailed route)")
print(f"violations = {drc + antenna}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
EOF
