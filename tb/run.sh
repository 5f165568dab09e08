#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh: logic benches of the model in Icarus and Verilator
# ----------------------------------------------------------------------------
set -u

cd "$(dirname "$0")/.."

# relative, so that a copied project writes into its own build folder
out=${SIGNOFF_DIR:-build/tb}
sources=(model/bielec_model.sv rtl/bielec_ctrl.sv)
status=0

note() { echo "note: $*"; }

# figure NAME LOG: the last integer printed as "NAME = N", or nothing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" 2>/dev/null | tail -n 1
}

# show LOG: the first failed checks, then where the log is
show() {
    grep '^note: FAIL' "$2" | head -n 20 | sed "s/^note: /note: $1: /"
    note "$1: log in $2"
}

# bench SIMULATOR LOG: prints fail_SIMULATOR only for a bench that ran to its end
bench() {
    local checks failures
    checks=$(figure bench_checks "$2")
    failures=$(figure bench_failures "$2")
    if [ -z "$(figure bench_end "$2")" ] || [ -z "$checks" ] || [ -z "$failures" ]; then
        note "$1: the bench did not reach its end"
        show "$1" "$2"
        status=1
    elif [ "$checks" -eq 0 ]; then
        note "$1: the bench ran no checks"
        status=1
    else
        note "$1: $checks checks, $failures failed"
        [ "$failures" -eq 0 ] || show "$1" "$2"
        echo "fail_$1 = $failures"
    fi
}

for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { note "$tool is not on PATH"; status=1; }
done
[ "$status" -eq 0 ] || exit 1

mkdir -p "$out/icarus" "$out/verilator" "$out/reset" || exit 1

# ------------------------------------------------------------------- Icarus --

if iverilog -g2012 -I tb -s bielec_tb -o "$out/icarus/bielec_tb.vvp" \
        tb/bielec_tb.sv "${sources[@]}" >"$out/icarus/build.log" 2>&1; then
    vvp -n "$out/icarus/bielec_tb.vvp" >"$out/icarus/run.log" 2>&1 \
        || { note "icarus: the run failed"; status=1; }
    bench icarus "$out/icarus/run.log"
else
    note "icarus: the build failed, log in $out/icarus/build.log"
    status=1
fi

# ---------------------------------------------------------------- Verilator --

# The bench's waits are computed at run time, which Verilator cannot prove
# nonzero (ZERODLY); none of them is zero.
if verilator --binary --timing -j 2 -Wno-ZERODLY -Itb --top-module bielec_tb \
        -Mdir "$out/verilator/obj" -o bielec_tb \
        tb/bielec_tb.sv "${sources[@]}" >"$out/verilator/build.log" 2>&1; then
    "$out/verilator/obj/bielec_tb" +verilator+seed+1 +verilator+rand+reset+0 \
        >"$out/verilator/run.log" 2>&1 \
        || { note "verilator: the run failed"; status=1; }
    bench verilator "$out/verilator/run.log"
else
    note "verilator: the build failed, log in $out/verilator/build.log"
    status=1
fi

# -------------------------------------------------------------- reset test --

log=$out/reset/run.log
if iverilog -g2012 -I tb -s bielec_reset_tb -o "$out/reset/bielec_reset_tb.vvp" \
        tb/bielec_reset_tb.sv "${sources[@]}" >"$out/reset/build.log" 2>&1; then
    vvp -n "$out/reset/bielec_reset_tb.vvp" >"$log" 2>&1 \
        || { note "reset: the run failed"; status=1; }
    unknown=$(figure reset_unknown "$log")
    if [ -z "$(figure reset_end "$log")" ] || [ -z "$unknown" ]; then
        note "reset: the test did not reach its end, log in $log"
        status=1
    else
        # a missing acknowledge is the logic bench's to judge; the count stands
        [ "$(figure reset_acknowledged "$log")" = 1 ] \
            || note "reset: no first acknowledge in both ranges, counted at the give-up time"
        echo "reset_x = $unknown"
    fi
else
    note "reset: the build failed, log in $out/reset/build.log"
    status=1
fi

exit "$status"
