#!/usr/bin/env bash
# Netlist every testbench in benches/ and the block with xschem: export_schematics.sh [OUTDIR]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/xschem}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# xschem will not start without a writable ~/.xschem
if [ -z "${HOME:-}" ] || ! mkdir -p "$HOME/.xschem" 2>/dev/null; then
    HOME=$(mktemp -d)
    export HOME
    trap 'rm -rf "$HOME"' EXIT
    mkdir -p "$HOME/.xschem"
fi

# the kit's default device format, with junction areas and perimeters
netlist_command='xschem netlist'

shopt -s nullglob
benches=(benches/*.sch)
if ((${#benches[@]} == 0)); then
    echo "export_schematics: no schematics in benches/" >&2
    exit 1
fi

failed=0
for sch in "${benches[@]}"; do
    name=$(basename "$sch" .sch)
    netlist="$out/$name.spice"
    log="$out/$name.log"
    rm -f "$netlist"

    if ! xschem -q -x -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
            -o "$out" -N "$name.spice" --command "$netlist_command" "$sch" \
            </dev/null >"$log" 2>&1; then
        echo "export_schematics: $name: xschem failed, see $log" >&2
        failed=1
        continue
    fi
    if [ ! -s "$netlist" ]; then
        echo "export_schematics: $name: no netlist written" >&2
        failed=1
        continue
    fi

    # every project symbol placed on the bench needs its .subckt in the deck
    problems=()
    symbols=$(sed -n 's/^C {\(cell\|stack\|drivers\|bias\|latch\|inv\|nand\|unit\|mixdac\|walk\)\.sym}.*/\1/p' "$sch" | sort -u)
    case " $(echo $symbols) " in
        *" cell "* | *" unit "* | *" mixdac "*) ;;
        *) problems+=("places none of cell.sym, unit.sym and mixdac.sym") ;;
    esac
    for symbol in $symbols; do
        grep -qi "^\.subckt $symbol " "$netlist" || problems+=("no .subckt $symbol in $netlist")
    done
    if grep -q 'IS MISSING' "$netlist"; then
        problems+=("a symbol is missing in $netlist")
    fi

    # The unit sources live in the source array, so a bench must draw them on
    # the CS pin of each cell and the NR pin of the bias. A bench without them
    # still simulates, with no current in the cell.
    while read -r instance net; do
        problems+=("$instance has no source device with its drain on $net")
    done < <(awk '
        /^\.subckt / { exit }
        /^X/ {
            symbol = ""
            for (i = 2; i <= NF && $i !~ /=/; i++) symbol = $i
            if (symbol == "cell") need[$1] = $8
            if (symbol == "bias") need[$1] = $3
            if (symbol == "sky130_fd_pr__nfet_g5v0d10v5" && $4 == "0") drain[$2] = 1
        }
        END { for (instance in need) if (!(need[instance] in drain)) print instance, need[instance] }
    ' "$netlist")

    if ((${#problems[@]})); then
        for problem in "${problems[@]}"; do
            echo "export_schematics: $name: $problem" >&2
        done
        failed=1
    else
        echo "exported $name"
    fi
done

# The block, with mixdac itself as a subcircuit, then flattened: ngspice
# expands a flat netlist several times faster than the parameterised hierarchy
rm -f "$out/mixdac_hier.spice" "$out/mixdac.spice"
if ! xschem -q -x -s --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$out" -N mixdac_hier.spice --command "$netlist_command" xschem/mixdac.sch \
        </dev/null >"$out/mixdac_hier.log" 2>&1; then
    echo "export_schematics: mixdac: xschem failed, see $out/mixdac_hier.log" >&2
    failed=1
elif [ ! -s "$out/mixdac_hier.spice" ] || grep -q 'IS MISSING' "$out/mixdac_hier.spice"; then
    echo "export_schematics: mixdac: no netlist, or a symbol is missing in it" >&2
    failed=1
elif python3 scripts/flatten_netlist.py "$out/mixdac_hier.spice" mixdac > "$out/mixdac.spice.part"; then
    mv "$out/mixdac.spice.part" "$out/mixdac.spice"
    echo "exported mixdac"
else
    failed=1
fi

# The layout cells' LVS netlists: the stack and the drivers at each weight
# and the bias branch, each flattened with its sizes evaluated
if [ -s "$out/mixdac_hier.spice" ]; then
    layouts=(
        "cell_msb stack OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS : units=16 wsw=16 wlo=16 wcas=20"
        "cell_b8 stack OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS : units=8 wsw=8 wlo=8 wcas=10"
        "cell_b4 stack OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS : units=4 wsw=4 wlo=4 wcas=5"
        "cell_b2 stack OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS : units=2 wsw=2 wlo=2 wcas=2.5"
        "cell_b1 stack OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS : units=1 wsw=1 wlo=1 wcas=1.25"
        "drivers_msb drivers D CLK LOP LON DP DN LOPI LONI VDD VSS : wsw=16 wlo=16"
        "drivers_b8 drivers D CLK LOP LON DP DN LOPI LONI VDD VSS : wsw=8 wlo=8"
        "drivers_b4 drivers D CLK LOP LON DP DN LOPI LONI VDD VSS : wsw=4 wlo=4"
        "drivers_b2 drivers D CLK LOP LON DP DN LOPI LONI VDD VSS : wsw=2 wlo=2"
        "drivers_b1 drivers D CLK LOP LON DP DN LOPI LONI VDD VSS : wsw=1 wlo=1"
        "bias bias IREF NR VBC VC VDDA VSS :"
    )
    for entry in "${layouts[@]}"; do
        read -r name subckt rest <<<"${entry%%:*}"
        parameters=${entry#*:}
        {
            cat "$out/mixdac_hier.spice"
            printf '.subckt %s_lvs %s\nX1 %s %s%s\n.ends\n' "$name" "$rest" "$rest" "$subckt" "$parameters"
        } > "$out/$name.hier"
        if python3 scripts/flatten_netlist.py "$out/$name.hier" "${name}_lvs" > "$out/$name.spice.part"; then
            sed -e "s/^\.subckt ${name}_lvs /.subckt $name /" -e "s/^\.ends ${name}_lvs\$/.ends $name/" \
                -e 's/\bx1\.//g' "$out/$name.spice.part" > "$out/$name.spice"
            rm -f "$out/$name.spice.part" "$out/$name.hier"
            echo "exported $name"
        else
            failed=1
        fi
    done
fi

exit $failed
