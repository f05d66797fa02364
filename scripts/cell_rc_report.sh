#!/usr/bin/env bash
# Resistor counts of signoff's extraction with wire resistance, and the time of
# one operating point on it against the capacitance-only one, for every layout
# cell: cell_rc_report.sh FOLDER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:?folder}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
cd "$root"
fail() { echo "cell_rc_report: $*" >&2; exit 1; }
cells="cell_msb cell_b8 cell_b4 cell_b2 cell_b1 drivers_msb bias"
declare -A seconds

# port levels of a held state: code high, LOP high, CLK high
level() {
    case $1 in
        OUTP|OUTN) echo 3.2 ;; CS) echo 0.36 ;; VBS) echo 1.07 ;; VBC) echo 1.435 ;; VC) echo 2.64 ;;
        DP|LOPI|D|CLK|LOP|VDD) echo 1.8 ;; DN|LONI|LON|VSS) echo 0 ;; NR) echo 0.36 ;; VDDA) echo 3.3 ;;
        *) fail "no level for port $1" ;;
    esac
}

for view in c rc; do
    config=signoff/gazlay.toml
    [ $view = rc ] && config=signoff/cell_rc.toml
    # shellcheck disable=SC2086
    signoff extract "$config" $cells > /dev/null || fail "signoff extract failed ($view)"
    for cell in $cells; do
        cp "build/extracted/$cell.spice" "$folder/$cell.$view.spice"
    done
done

echo "| Cell | Resistors | Of them on VSS | Operating point, C (s) | Operating point, RC (s) |"
echo "|---|---|---|---|---|"
for cell in $cells; do
    for view in c rc; do
        netlist=$folder/$cell.$view.spice
        ports=$(sed -n "s/^\.subckt $cell //p" "$netlist")
        [ -n "$ports" ] || fail "no .subckt $cell in $netlist"
        {
            echo "* $cell, $view extraction, one operating point"
            echo ".include $netlist"
            echo "Xdut $ports $cell"
            for port in $ports; do
                if [ "$port" = IREF ]; then
                    echo "Iref VDDA IREF 125u"
                else
                    echo "V$port $port 0 $(level "$port")"
                fi
            done
            echo ".control"
            echo "op"
            echo "let solved = 1"
            echo "echo \"solved = \$&solved\""
            echo ".endc"
            echo ".end"
        } > "$folder/$cell.$view.op.spice"
        start=$(date +%s.%N)
        scripts/run_bench.sh "$folder/$cell.$view.op.spice" tt "$folder/$cell/$view" > /dev/null
        seconds[$view]=$(echo "$(date +%s.%N) - $start" | bc)
    done
    total=$(grep -c '^R' "$folder/$cell.rc.spice" || true)
    vss=$(awk '/^R/ { a = $2; b = $3; sub(/__.*/, "", a); sub(/__.*/, "", b); if (a == "VSS" || b == "VSS") n++ } END { print n + 0 }' "$folder/$cell.rc.spice")
    printf '| %s | %d | %d | %.1f | %.1f |\n' "$cell" "$total" "$vss" "${seconds[c]}" "${seconds[rc]}"
done
