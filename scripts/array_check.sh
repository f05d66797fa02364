#!/usr/bin/env bash
# Our own src_dac netlist against signoff's full RC netlist, on the array bench:
#   scripts/array_check.sh OWN REFERENCE FOLDER [OWN_DEVICES [REFERENCE_DEVICES]]
#   scripts/array_check.sh compare OWN_REPORT REFERENCE_REPORT
# Every drain current (the 19 cells and DR) must agree within 0.1 % and every
# unit source voltage within 0.3 mV, each device paired with the one at the
# same gate position. Exit 1 when either misses or anything cannot be read.
set -u

fail() {
    echo "array_check: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
current_limit_pct=0.1
source_limit_mv=0.3

compare() {
    local own=$1 reference=$2
    [ -s "$own" ] || fail "no report $own"
    [ -s "$reference" ] || fail "no report $reference"
    awk -v current_limit="$current_limit_pct" -v source_limit="$source_limit_mv" '
        function bad(message) { print "array_check: " message > "/dev/stderr"; failed = 1; exit 1 }
        function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        FNR == 1 { side = (side == "" ? "own" : "reference") }
        /^#/ || NF == 0 { next }
        $1 == "current" {
            if (NF != 3 || !number($3)) bad("garbled line in the " side " report: " $0)
            if ((side, $2) in current) bad($2 " twice in the " side " report")
            current[side, $2] = $3 + 0
            if (side == "reference") ports[++port_count] = $2
            else own_ports++
            next
        }
        $1 == "source" {
            if (NF != 5 || !number($5)) bad("garbled line in the " side " report: " $0)
            if ((side, $2) in volts) bad("two devices at " $2 " in the " side " report")
            volts[side, $2] = $5 + 0
            name[side, $2] = $3
            drain[side, $2] = $4
            if (side == "reference") keys[++key_count] = $2
            else own_keys++
            next
        }
        $1 == "spread" { next }
        { bad("garbled line in the " side " report: " $0) }
        END {
            if (failed) exit 1
            if (side != "reference") bad("the reference report could not be read")
            if (!port_count || !key_count) bad("the reference report holds no current or no source")
            if (own_ports != port_count) bad("the own report has " own_ports " currents, the reference " port_count)

            worst_current = -1
            for (i = 1; i <= port_count; i++) {
                port = ports[i]
                if (!(("own", port) in current)) bad("no current of " port " in the own report")
                reference_value = current["reference", port]
                if (reference_value <= 0) bad("the reference current of " port " is not positive")
                deviation = 100 * (current["own", port] - reference_value) / reference_value
                size = deviation < 0 ? -deviation : deviation
                if (size > worst_current) { worst_current = size; worst_port = port; worst_signed = deviation }
            }

            worst_source = -1
            for (i = 1; i <= key_count; i++) {
                key = keys[i]
                if (!(("own", key) in volts)) bad("no device at " key " (" name["reference", key] " of the reference) in the own netlist")
                if (drain["own", key] != drain["reference", key])
                    bad("the device at " key " drains into " drain["own", key] " in the own netlist and " drain["reference", key] " in the reference")
                deviation = volts["own", key] - volts["reference", key]
                size = deviation < 0 ? -deviation : deviation
                if (size > worst_source) { worst_source = size; worst_key = key; source_signed = deviation }
            }
            if (own_keys != key_count) bad("the own netlist has " own_keys " unit devices, the reference " key_count)

            current_ok = worst_current <= current_limit
            source_ok = worst_source <= source_limit
            printf "current %s %+.4f %% (own %.4f uA, reference %.4f uA), limit %s %%: %s\n", worst_port, worst_signed, \
                current["own", worst_port], current["reference", worst_port], current_limit, (current_ok ? "pass" : "FAIL")
            printf "source %s %s %+.5f mV (own %.5f mV, reference %.5f mV), limit %s mV: %s\n", \
                name["reference", worst_key], worst_key, source_signed, volts["own", worst_key], volts["reference", worst_key], \
                source_limit, (source_ok ? "pass" : "FAIL")
            printf "array_check: %d currents and %d unit sources compared: %s\n", port_count, key_count, \
                (current_ok && source_ok ? "PASS" : "FAIL")
            exit (current_ok && source_ok ? 0 : 1)
        }
    ' "$own" "$reference"
}

[ $# -ge 3 ] || fail "usage: array_check.sh OWN REFERENCE FOLDER [OWN_DEVICES [REFERENCE_DEVICES]] | array_check.sh compare OWN_REPORT REFERENCE_REPORT"
if [ "$1" = compare ]; then
    compare "$2" "$3"
    exit $?
fi
own=$1
reference=$2
folder=$3
own_devices=${4:-$root/build/array/src_dac.devices}
reference_devices=${5:-$own_devices}
[ -s "$own" ] || fail "no own netlist at $own"
[ -s "$reference" ] || fail "no reference netlist at $reference"
mkdir -p "$folder" || fail "cannot make $folder"
rm -f "$folder/own/array.txt" "$folder/reference/array.txt"

# both operating points at once; a spread over its limit still gives a report
"$root/scripts/array_op.sh" "$own" "$folder/own" "$own_devices" > "$folder/own.log" 2>&1 &
own_job=$!
"$root/scripts/array_op.sh" "$reference" "$folder/reference" "$reference_devices" > "$folder/reference.log" 2>&1
reference_status=$?
wait $own_job
own_status=$?
for side in own reference; do
    status=${side}_status
    if [ "${!status}" -ne 0 ] && [ "${!status}" -ne 2 ]; then
        cat "$folder/$side.log" >&2
        fail "the $side netlist gave no operating point"
    fi
done
grep -h '^# read' "$folder/own.log" | sed 's/^# /own: /'
grep -h '^# read' "$folder/reference.log" | sed 's/^# /reference: /'
compare "$folder/own/array.txt" "$folder/reference/array.txt"
