#!/usr/bin/env bash
# Step study of the tran testbench: scripts/tran_steps.sh FOLDER TMAX...
# Runs the exported deck at tt with a short power-up and each largest step,
# then the spectrum script, and prints one line of figures per step.
set -u

fail() {
    echo "tran_steps: $*" >&2
    exit 1
}

[ $# -ge 2 ] || fail "usage: tran_steps.sh FOLDER TMAX..."
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/build/xschem/tran.spice
folder=$1
shift
[ -s "$deck" ] || fail "no deck at $deck; run make schematics first"
grep -q '^let tmax = ' "$deck" || fail "$deck sets no tmax"
grep -q '^let k0 = ' "$deck" || fail "$deck sets no k0"
grep -q '^let tvdd = ' "$deck" || fail "$deck sets no tvdd"

# The study variant starts settled: supplies and IREF are DC from the operating
# point at t = 0, the inputs start at their held levels and the clocks start after
# 20 samples, so a 2 ps run stays affordable.
# Every run of the study gets the same stimulus.
for step in "$@"; do
    run=$folder/tmax_$step
    mkdir -p "$run" || fail "cannot make $run"
    sed -e "s/^let tmax = .*/let tmax = $step/" -e 's/^let k0 = .*/let k0 = 20/' -e 's/^let settled = .*/let settled = 1/' \
        -e 's/^let tvdd = .*/let tvdd = 1p/' -e 's/^let tramp = .*/let tramp = 1p/' \
        -e 's/^Vdda vdda 0 .*/Vdda vdda 0 {vdda}/' -e 's/^Vdd vdd 0 .*/Vdd vdd 0 {vdd}/' \
        -e 's/^Iref vdda iref .*/Iref vdda iref 125u/' \
        -e 's/^\(tran .*\) uic$/\1/' -e '/^alter @vdda\[pwl\]/d' -e '/^alter @vdd\[pwl\]/d' -e '/^alter @iref\[pwl\]/d' \
        -e '/^Xdut /a .nodeset v(iref)=1.07 v(xdut.vbc)=1.44 v(xdut.vc)=2.64 v(outp)=3.3 v(outn)=3.2' \
        "$deck" > "$run/tran.spice"
    grep -q '^tran .* uic$' "$run/tran.spice" && fail "the study variant still starts without an operating point"
    for line in '^let settled = 1$' '^Vdda vdda 0 {vdda}$' '^Vdd vdd 0 {vdd}$' '^Iref vdda iref 125u$' '^\.nodeset '; do
        grep -q "$line" "$run/tran.spice" || fail "the study variant lacks $line"
    done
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
    [ -s "$run/spectrum.txt" ] || fail "no spectrum for tmax $step (see $run)"
    echo "tmax $step: $(tr '\n' ' ' < "$run/spectrum.txt")"
done
