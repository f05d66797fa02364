#!/usr/bin/env bash
# Run one exported testbench at one corner: scripts/run_bench.sh DECK CORNER FOLDER [mismatch]
# Writes FOLDER/deck.sp, FOLDER/run.log and FOLDER/figures.txt (one "name value" per line).
set -u

fail() {
    echo "run_bench: $*" >&2
    exit 1
}

[ $# -ge 3 ] || fail "usage: run_bench.sh DECK CORNER FOLDER [mismatch]"
deck=$1
corner=$2
folder=$3
mismatch=${4:-}
pdk=${PDK_ROOT:-/opt/pdk}
library=$pdk/sky130A/libs.tech/combined/sky130.lib.spice

# corners of the specification: process and temperature
case $corner in
    tt) process=tt temp=27 ;;
    ss_cold) process=ss temp=-40 ;;
    ss_hot) process=ss temp=125 ;;
    ff_cold) process=ff temp=-40 ;;
    ff_hot) process=ff temp=125 ;;
    *) fail "unknown corner '$corner' (tt, ss_cold, ss_hot, ff_cold, ff_hot)" ;;
esac
case $mismatch in
    "") section=$process ;;
    mismatch) section=${process}_mm ;;
    *) fail "the fourth argument must be 'mismatch', got '$mismatch'" ;;
esac

[ -s "$deck" ] || fail "no deck at $deck"
[ -f "$library" ] || fail "no model library at $library"
command -v ngspice >/dev/null || fail "ngspice is not on the PATH"
grep -qi '^\.control' "$deck" || fail "$deck has no .control block, so it prints no figures"

mkdir -p "$folder" || fail "cannot make $folder"
rm -f "$folder/figures.txt" "$folder/run.log"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

# the exported deck's first line is its title; the corner goes in after it
{
    echo "* $(basename "$deck" .spice) at $corner${mismatch:+ with mismatch}"
    echo ".lib $library $section"
    echo ".temp $temp"
    echo ".option seed=1"
    echo ".param vdd=1.8 vdda=3.3"
    tail -n +2 "$deck"
} > "$folder/deck.sp"

( cd "$folder" && timeout "${BENCH_TIMEOUT:-1800}" ngspice -b deck.sp > run.log 2>&1 )
status=$?
[ $status -eq 0 ] || fail "ngspice exited with $status in $folder (see run.log)"

# any ngspice complaint voids the run
if grep -Eiq '(^|[^a-z_])error|timestep too small|singular matrix|no such (vector|variable|device)|not available|out of interval' "$folder/run.log"; then
    grep -Ei '(^|[^a-z_])error|timestep too small|singular matrix|no such|not available|out of interval' "$folder/run.log" | head -5 >&2
    fail "ngspice reported a problem in $folder/run.log"
fi

# figures: "name = number", from echo or meas
sed -nE 's/^([a-z][a-z0-9_]*)[[:space:]]*=[[:space:]]*([^[:space:]]*).*$/\1 \2/p' "$folder/run.log" > "$folder/figures.raw"
: > "$folder/figures.txt"
while read -r name value; do
    if ! [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]]; then
        fail "figure $name has no number ('$value') in $folder/run.log"
    fi
    echo "$name $value" >> "$folder/figures.txt"
done < "$folder/figures.raw"
rm -f "$folder/figures.raw"
[ -s "$folder/figures.txt" ] || fail "no figure was printed in $folder/run.log"
cat "$folder/figures.txt"
