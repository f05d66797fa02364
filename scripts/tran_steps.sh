#!/usr/bin/env bash
# Step study of the tran testbench: scripts/tran_steps.sh FOLDER TMAX...
# Runs the exported deck at tt with each largest step for the record, then the
# spectrum script, and prints one line of figures per step.
set -u

fail() {
    echo "tran_steps: $*" >&2
    exit 1
}

[ $# -ge 2 ] || fail "usage: tran_steps.sh FOLDER TMAX..."
root=$(cd "$(dirname "$0")/.." && pwd)
deck=${TRAN_DECK:-$root/build/xschem/tran.spice}
folder=$1
shift
[ -s "$deck" ] || fail "no deck at $deck; run make schematics first"
[ "$(grep -c '^let tmax = ' "$deck")" -eq 1 ] || fail "$deck does not set tmax exactly once"
grep -q '^let tmax_power = ' "$deck" || fail "$deck has no coarse power-up part"

# Only the record's step changes. The record starts from its own operating
# point, so the power-up's step does not reach it.
for step in "$@"; do
    [[ $step =~ ^[0-9.]+[pn]$ ]] || fail "step '$step' is not a time such as 40p"
    run=$folder/tmax_$step
    mkdir -p "$run" || fail "cannot make $run"
    sed -e "s/^let tmax = .*/let tmax = $step/" "$deck" > "$run/tran.spice"
    grep -q "^let tmax = $step\$" "$run/tran.spice" || fail "the step was not set in $run/tran.spice"
    (
        start=$(date +%s)
        BENCH_TIMEOUT=${BENCH_TIMEOUT:-14400} bash "$root/scripts/run_bench.sh" "$run/tran.spice" tt "$run/bench" > "$run/bench.txt" || exit 1
        python3 "$root/cace/scripts/spectrum.py" --folder "$run/bench" > "$run/spectrum.txt" || exit 1
        echo "seconds $(( $(date +%s) - start ))" >> "$run/spectrum.txt"
    ) &
done
wait

for step in "$@"; do
    run=$folder/tmax_$step
    # the seconds line comes only after the bench and the spectrum both passed
    grep -q '^seconds ' "$run/spectrum.txt" 2>/dev/null || fail "no spectrum for tmax $step (see $run)"
    echo "tmax $step: $(tr '\n' ' ' < "$run/spectrum.txt")"
done
