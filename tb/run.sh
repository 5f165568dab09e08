#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: logic benches of the RTL and the cell netlist
# ----------------------------------------------------------------------------
set -u

cd "$(dirname "$0")/.."

# relative, so that a copied project writes into its own build folder
out=${SIGNOFF_DIR:-build/tb}
model=(model/bielec_model.sv)
rtl=(rtl/bielec_ctrl.sv)
seeds=(1 2 3 4 5)
status=0

note() { echo "note: $*"; }

# figure NAME LOG: the last integer printed as "NAME = N", or nothing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" 2>/dev/null | tail -n 1
}

# show LABEL LOG: the first failed checks, then where the log is
show() {
    grep '^note: FAIL' "$2" | head -n 20 | sed "s/^note: /note: $1: /"
    note "$1: log in $2"
}

# tally LABEL LOG: adds a finished bench's failures to total, else clears whole
tally() {
    local checks failures
    checks=$(figure bench_checks "$2")
    failures=$(figure bench_failures "$2")
    if [ -z "$(figure bench_end "$2")" ] || [ -z "$checks" ] || [ -z "$failures" ]; then
        note "$1: the bench did not reach its end"
        show "$1" "$2"
        whole=0
    elif [ "$checks" -eq 0 ]; then
        note "$1: the bench ran no checks"
        whole=0
    else
        note "$1: $checks checks, $failures failed"
        [ "$failures" -eq 0 ] || show "$1" "$2"
        total=$((total + failures))
    fi
}

# build LABEL LOG COMMAND...: a build that logs, or clears whole
build() {
    local label=$1 log=$2
    shift 2
    "$@" >"$log" 2>&1 && return 0
    note "$label: the build failed, log in $log"
    whole=0
    return 1
}

# run LABEL LOG COMMAND...: a simulation whose failure clears whole
run() {
    local label=$1 log=$2
    shift 2
    "$@" >"$log" 2>&1 || { note "$label: the run failed"; whole=0; }
    tally "$label" "$log"
}

# result NAME: prints NAME = total only when every part ran to its end
result() {
    if [ "$whole" -eq 1 ]; then
        echo "$1 = $total"
    else
        note "$1: not every part ran to its end, no figure"
        status=1
    fi
}

for tool in iverilog vvp verilator yosys python3; do
    command -v "$tool" >/dev/null || { note "$tool is not on PATH"; status=1; }
done
[ -n "${PDK_ROOT:-}" ] || { note "PDK_ROOT is not set"; status=1; }
[ "$status" -eq 0 ] || exit 1

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
kit=("$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v")
for file in "${kit[@]}" "$cells/spice/sky130_fd_sc_hd.spice" "$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"; do
    [ -r "$file" ] || { note "missing kit file $file"; status=1; }
done
[ "$status" -eq 0 ] || exit 1

mkdir -p "$out/icarus" "$out/verilator" "$out/netlist" "$out/reset" || exit 1

# ------------------------------------------------------------ cell netlist --

# The cell netlist is synthesised here from the present sources, exactly as
# make ctrl does, and must equal build/bielec_ctrl.spice, which ngspice
# simulates. A stale build/bielec_ctrl.spice counts as one failure of the
# netlist bench, so that the figure still stands.
netlist=$out/netlist/bielec_ctrl.v
probes=$out/netlist/probes.svh
spice=$out/netlist/bielec_ctrl.spice
netlist_ok=1
stale=0
if ! TMPDIR=/tmp LIBERTY=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib CTRL_JSON=$out/netlist/bielec_ctrl.json \
        yosys -q -l "$out/netlist/yosys.log" -c rtl/bielec_ctrl.tcl >/dev/null 2>&1; then
    note "netlist: synthesis failed, log in $out/netlist/yosys.log"
    netlist_ok=0
elif ! python3 scripts/ctrl_spice.py --json "$out/netlist/bielec_ctrl.json" \
        --cells "$cells/spice/sky130_fd_sc_hd.spice" --out "$spice" >"$out/netlist/spice.log" 2>&1; then
    note "netlist: the SPICE netlist could not be written, log in $out/netlist/spice.log"
    netlist_ok=0
elif ! python3 tb/spice_verilog.py --netlist "$spice" \
        --cells "$cells/spice/sky130_fd_sc_hd.spice" --out "$netlist" --probes "$probes" \
        >"$out/netlist/convert.log" 2>&1; then
    note "netlist: conversion failed, log in $out/netlist/convert.log"
    netlist_ok=0
elif ! cmp -s "$spice" build/bielec_ctrl.spice; then
    note "netlist: build/bielec_ctrl.spice is missing or differs from the present sources; run make ctrl"
    stale=1
fi

# The latches are kit UDPs, which keep a unit delay so that the request
# loop settles in order; the gates have none.
cell_models=(-DFUNCTIONAL "-DUNIT_DELAY=#1" "$probes")

# ------------------------------------------------------------------- Icarus --

total=0
whole=1
dir=$out/icarus
if build icarus "$dir/build.log" iverilog -g2012 -I tb -s bielec_tb -o "$dir/bielec_tb.vvp" \
        tb/bielec_tb.sv "${model[@]}" "${rtl[@]}"; then
    run icarus "$dir/run.log" vvp -n "$dir/bielec_tb.vvp"
fi
if build icarus "$dir/logic_build.log" iverilog -g2012 -I tb -s bielec_logic_tb \
        -o "$dir/bielec_logic_tb.vvp" tb/bielec_logic_tb.sv "${rtl[@]}"; then
    for seed in "${seeds[@]}"; do
        run "icarus seed $seed" "$dir/logic_$seed.log" vvp -n "$dir/bielec_logic_tb.vvp" "+seed=$seed"
    done
fi
result fail_icarus

# ---------------------------------------------------------------- Verilator --

# The bench's waits are computed at run time, which Verilator cannot prove
# nonzero (ZERODLY); none of them is zero. The request loop through the
# latches is combinational to Verilator (UNOPTFLAT) and settles in a pass.
verilate=(verilator --binary --timing -j 2 -Wno-ZERODLY -Wno-UNOPTFLAT -Itb)

total=0
whole=1
dir=$out/verilator
if build verilator "$dir/build.log" "${verilate[@]}" --top-module bielec_tb \
        -Mdir "$dir/obj" -o bielec_tb tb/bielec_tb.sv "${model[@]}" "${rtl[@]}"; then
    run verilator "$dir/run.log" "$dir/obj/bielec_tb" +verilator+seed+1 +verilator+rand+reset+0
fi

# each seed also draws every latch's state at power-up
if build verilator "$dir/logic_build.log" "${verilate[@]}" --top-module bielec_logic_tb \
        -Mdir "$dir/logic_obj" -o bielec_logic_tb tb/bielec_logic_tb.sv "${rtl[@]}"; then
    for seed in "${seeds[@]}"; do
        run "verilator seed $seed" "$dir/logic_$seed.log" "$dir/logic_obj/bielec_logic_tb" \
            "+seed=$seed" "+verilator+seed+$seed" +verilator+rand+reset+2
    done
fi
result fail_verilator

# ------------------------------------------------------------- cell netlist --

total=$stale
whole=$netlist_ok
dir=$out/netlist
if [ "$netlist_ok" -eq 1 ]; then
    if build netlist "$dir/build.log" iverilog -g2012 -I tb -s bielec_tb -o "$dir/bielec_tb.vvp" \
            "${cell_models[@]}" tb/bielec_tb.sv "${model[@]}" "$netlist" "${kit[@]}"; then
        run netlist "$dir/run.log" vvp -n "$dir/bielec_tb.vvp"
    fi

    # each seed presets every latch through its pins at power-up
    if build netlist "$dir/logic_build.log" iverilog -g2012 -I tb -s bielec_logic_tb \
            -o "$dir/bielec_logic_tb.vvp" "${cell_models[@]}" tb/bielec_logic_tb.sv "$netlist" "${kit[@]}"; then
        for seed in "${seeds[@]}"; do
            run "netlist seed $seed" "$dir/logic_$seed.log" vvp -n "$dir/bielec_logic_tb.vvp" "+seed=$seed"
        done
    fi
fi
result fail_netlist

# -------------------------------------------------------------- reset test --

# reset_test LABEL LOG: adds the unknown count, or clears whole
reset_test() {
    local unknown
    unknown=$(figure reset_unknown "$2")
    if [ -z "$(figure reset_end "$2")" ] || [ -z "$unknown" ]; then
        note "$1: the test did not reach its end, log in $2"
        whole=0
        return
    fi
    # a missing acknowledge is the logic bench's to judge; the count stands
    [ "$(figure reset_acknowledged "$2")" = 1 ] \
        || note "$1: no first acknowledge in both ranges, counted at the give-up time"
    note "$1: $unknown unknown bits"
    total=$((total + unknown))
}

total=0
whole=1
dir=$out/reset
if build reset "$dir/build.log" iverilog -g2012 -I tb -s bielec_reset_tb -o "$dir/rtl.vvp" \
        tb/bielec_reset_tb.sv "${model[@]}" "${rtl[@]}"; then
    vvp -n "$dir/rtl.vvp" >"$dir/rtl.log" 2>&1 || { note "reset: the run failed"; whole=0; }
    reset_test "reset rtl" "$dir/rtl.log"
fi
if [ "$netlist_ok" -eq 0 ]; then
    whole=0
elif build reset "$dir/netlist_build.log" iverilog -g2012 -I tb -s bielec_reset_tb \
        -o "$dir/netlist.vvp" "${cell_models[@]}" tb/bielec_reset_tb.sv "${model[@]}" "$netlist" "${kit[@]}"; then
    vvp -n "$dir/netlist.vvp" >"$dir/netlist.log" 2>&1 || { note "reset: the netlist run failed"; whole=0; }
    reset_test "reset netlist" "$dir/netlist.log"
fi
result reset_x

exit "$status"
