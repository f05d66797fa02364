#!/usr/bin/env bash
# Netlist every testbench schematic in benches/ with xschem: export_schematics.sh [OUTDIR]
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
    symbols=$(sed -n 's/^C {\(cell\|bias\|latch\|inv\|unit\)\.sym}.*/\1/p' "$sch" | sort -u)
    case " $(echo $symbols) " in
        *" cell "* | *" unit "*) ;;
        *) problems+=("places neither cell.sym nor unit.sym") ;;
    esac
    for symbol in $symbols; do
        grep -qi "^\.subckt $symbol " "$netlist" || problems+=("no .subckt $symbol in $netlist")
    done
    if grep -q 'IS MISSING' "$netlist"; then
        problems+=("a symbol is missing in $netlist")
    fi

    if ((${#problems[@]})); then
        for problem in "${problems[@]}"; do
            echo "export_schematics: $name: $problem" >&2
        done
        failed=1
    else
        echo "exported $name"
    fi
done

exit $failed
