#!/usr/bin/env bash
# The cell study's op and LO benches on cell_msb as drawn: extracted_study.sh FOLDER
# Runs each bench at tt and ss_hot on the schematic, on signoff's capacitance-only
# extraction and on its extraction with wire resistance, and prints a table.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:?folder}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
cd "$root"
fail() { echo "extracted_study: $*" >&2; exit 1; }

# the two extractions, each copied before the next overwrites it
signoff extract signoff/gazlay.toml cell_msb >/dev/null || fail "signoff extract failed (capacitance)"
cp build/extracted/cell_msb.spice "$folder/cell_msb_c.spice"
signoff extract signoff/cell_rc.toml cell_msb >/dev/null || fail "signoff extract failed (resistance)"
cp build/extracted/cell_msb.spice "$folder/cell_msb_rc.spice"

benches="cell_op cell_lo"
corners="tt ss_hot"
pids=()
for bench in $benches; do
    for view in c rc; do
        scripts/extracted_deck.sh "build/xschem/$bench.spice" "$folder/cell_msb_$view.spice" > "$folder/$bench.$view.spice"
    done
    cp "build/xschem/$bench.spice" "$folder/$bench.schematic.spice"
    for corner in $corners; do
        for view in schematic c rc; do
            ( start=$(date +%s.%N)
              scripts/run_bench.sh "$folder/$bench.$view.spice" "$corner" "$folder/$bench/$corner/$view" > /dev/null
              echo "$(date +%s.%N) - $start" | bc > "$folder/$bench/$corner/$view/seconds" ) &
            pids+=($!)
        done
    done
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
[ $status -eq 0 ] || fail "a run failed; see the run.log files under $folder"

figure() { awk -v name="$2" '$1 == name { print $2; found = 1 } END { if (!found) exit 1 }' "$1/figures.txt" \
    || fail "no $2 in $1/figures.txt"; }
resistors() { grep -c '^R' "$1" || true; }
echo "| Bench | Corner | Figure | Schematic | Extracted, C | Extracted, RC |"
echo "|---|---|---|---|---|---|"
for corner in $corners; do
    for item in "cell_op x_v" "cell_op x_margin" "cell_op casc_margin" "cell_op msb_ua" \
                "cell_lo x_min_v" "cell_lo a_dip_v" "cell_lo quad_share_min" "cell_lo lo_over_rise_v" "cell_lo lo_over_fall_v"; do
        read -r bench name <<<"$item"
        row="| $bench | $corner | $name"
        for view in schematic c rc; do
            row="$row | $(figure "$folder/$bench/$corner/$view" "$name")"
        done
        echo "$row |"
    done
done
echo
echo "| Netlist | Resistors | cell_op at tt (s) | cell_lo at tt (s) |"
echo "|---|---|---|---|"
for view in schematic c rc; do
    count=0
    [ "$view" = schematic ] || count=$(resistors "$folder/cell_msb_$view.spice")
    echo "| $view | $count | $(cat "$folder/cell_op/tt/$view/seconds") | $(cat "$folder/cell_lo/tt/$view/seconds") |"
done
