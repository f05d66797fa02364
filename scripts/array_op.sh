#!/usr/bin/env bash
# Operating point of a src_dac netlist at full scale, with every unit source's voltage:
#   scripts/array_op.sh NETLIST FOLDER [DEVICES]   flatten, run at tt, report
#   scripts/array_op.sh report FOLDER              report again from FOLDER's figures
# Writes FOLDER/array.txt and prints it. Exit 1 when nothing could be measured,
# 2 when the unit source voltages spread by more than 1 mV.
set -u

fail() {
    echo "array_op: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
gate_v=1.063
drain_v=0.36
limit_mv=1
ports="G DA DB DC DD DE DF DG DH DI DJ DK DL DM DN DO DR DW DX DY DZ VSS"
drains="DA DB DC DD DE DF DG DH DI DJ DK DL DM DN DO DR DW DX DY DZ"

# report: currents, unit sources sorted by place (top row first), spread
report() {
    local folder=$1
    [ -s "$folder/devices.txt" ] || fail "no device list $folder/devices.txt"
    [ -s "$folder/figures.txt" ] || fail "no figures $folder/figures.txt"
    awk -v drains="$drains" -v limit="$limit_mv" -v netlist="$(cat "$folder/netlist.txt" 2>/dev/null)" '
        function bad(message) { print "array_op: " message > "/dev/stderr"; failed = 1; exit 1 }
        function number(text) { return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
        FILENAME ~ /figures\.txt$/ {
            if (NF != 2 || !number($2)) bad("garbled figure line " FNR ": " $0)
            figure[$1] = $2 + 0
            next
        }
        /^#/ { next }
        {
            if (NF != 6 || $1 !~ /^[0-9]+$/ || !number($4) || !number($5)) bad("garbled device line " FNR ": " $0)
            units++
            index_of[units] = $1; name[units] = $2; port[units] = $3; x[units] = $4 + 0; y[units] = $5 + 0
        }
        END {
            if (failed) exit 1
            if (units == 0) bad("no unit device in the device list")
            printf "# src_dac at full scale, tt: G 1.063 V, drains 0.36 V, VSS 0; %s\n", netlist
            printf "# current PORT uA; source KEY DEVICE PORT mV, KEY the gate corner x,y in um\n"
            count = split(drains, list, " ")
            for (i = 1; i <= count; i++) {
                key = "current_" tolower(list[i]) "_ua"
                if (!(key in figure)) bad("no current of " list[i] " among the figures")
                printf "current %s %.4f\n", list[i], figure[key]
            }
            # top row first, then left to right
            for (i = 1; i <= units; i++) order[i] = i
            for (i = 2; i <= units; i++) {
                item = order[i]
                for (j = i - 1; j >= 1 && (y[order[j]] < y[item] || (y[order[j]] == y[item] && x[order[j]] > x[item])); j--)
                    order[j + 1] = order[j]
                order[j + 1] = item
            }
            for (n = 1; n <= units; n++) {
                i = order[n]
                key = "source_" index_of[i] "_mv"
                if (!(key in figure)) bad("no source voltage of " name[i] " among the figures")
                value = figure[key]
                place = sprintf("%.3f,%.3f", x[i], y[i])
                printf "source %s %s %s %.5f\n", place, name[i], port[i], value
                if (n == 1 || value > high) { high = value; highname = name[i]; highplace = place }
                if (n == 1 || value < low) { low = value; lowname = name[i]; lowplace = place }
            }
            spread = high - low
            printf "spread %.5f %s %s %s %s\n", spread, highname, highplace, lowname, lowplace
            over = spread > limit
            printf "# %d unit devices, sources %.5f to %.5f mV, spread %s the %s mV limit\n", units, low, high, \
                (over ? "over" : "within"), limit
            exit (over ? 2 : 0)
        }
    ' "$folder/figures.txt" "$folder/devices.txt" > "$folder/array.txt"
    status=$?
    [ $status -le 2 ] || fail "the report could not be written"
    if [ $status -eq 1 ]; then
        rm -f "$folder/array.txt"
        exit 1
    fi
    cat "$folder/array.txt"
    [ -s "$folder/timing.txt" ] && cat "$folder/timing.txt"
    exit $status
}

[ $# -ge 2 ] || fail "usage: array_op.sh NETLIST FOLDER [DEVICES] | array_op.sh report FOLDER"
if [ "$1" = report ]; then
    report "$2"
fi
netlist=$1
folder=$2
devices=${3:-$root/build/array/src_dac.devices}
[ -s "$netlist" ] || fail "no netlist at $netlist"
[ -s "$devices" ] || fail "no device map at $devices (scripts/array_devices.tcl writes it)"
mkdir -p "$folder" || fail "cannot make $folder"
folder=$(cd "$folder" && pwd)
rm -f "$folder/array.txt" "$folder/figures.txt" "$folder/devices.txt" "$folder/timing.txt"

# Flatten the subcircuit into plain elements with renamed nodes (ports keep
# their names), find each node's port through the resistors, and match every
# device with the map by name and terminal nets, and by gate tap where the
# node name still shows Magic's tap. Every line must be understood.
awk -v ports="$ports" -v cir="$folder/array.cir" -v units="$folder/devices.txt" '
    function bad(message) { print "array_op: " message > "/dev/stderr"; failed = 1; exit 1 }
    function value(text) { return tolower(text) ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(t|g|meg|k|m|u|n|p|f)?$/ }
    function node(name,   key) {
        key = tolower(name)
        if (key == "0" || key == "gnd") bad("ground node " name " inside the subcircuit, line " number)
        if (!(key in renamed)) {
            renamed[key] = (key in port_name) ? port_name[key] : "n" (++nodes)
            parent[renamed[key]] = renamed[key]
            original[renamed[key]] = name
        }
        return renamed[key]
    }
    function root(item) {
        while (parent[item] != item) { parent[item] = parent[parent[item]]; item = parent[item] }
        return item
    }
    function process(text,   word, count, last, i, a, b, params, kind) {
        count = split(text, word, /[ \t]+/)
        kind = tolower(substr(word[1], 1, 1))
        if (kind == ".") {
            if (tolower(word[1]) == ".subckt") {
                if (subckts++) bad("a second .subckt on line " number)
                if (tolower(word[2]) != "src_dac") bad("the subcircuit is " word[2] ", not src_dac")
                for (i = 3; i <= count; i++) {
                    if (!(tolower(word[i]) in port_name)) bad("unexpected port " word[i] " of src_dac")
                    listed[port_name[tolower(word[i])]] = 1
                }
                for (i in port_name) if (!(port_name[i] in listed)) bad("port " port_name[i] " is missing from src_dac")
                inside = 1
                return
            }
            if (tolower(word[1]) == ".ends" && inside) { inside = 0; ended = 1; return }
            if (tolower(word[1]) == ".end" && !inside) return
            bad("unexpected line " number ": " text)
        }
        if (!inside) bad("element outside the subcircuit, line " number ": " word[1])
        if (tolower(word[1]) in seen) bad("element " word[1] " named twice, line " number)
        seen[tolower(word[1])] = 1
        if (kind == "r" || kind == "c") {
            if (count != 4 || !value(word[4]) || word[4] + 0 <= 0) bad("garbled line " number ": " text)
            a = node(word[2]); b = node(word[3])
            print word[1], a, b, word[4] > cir
            if (kind == "r") parent[root(a)] = root(b)
            return
        }
        if (kind != "x") bad("unexpected element on line " number ": " text)
        last = count
        while (last > 1 && word[last] ~ /=/) last--
        if (last != 6 || tolower(word[last]) != "sky130_fd_pr__nfet_g5v0d10v5")
            bad("line " number " is no four-terminal nfet_g5v0d10v5: " text)
        params = ""
        for (i = last + 1; i <= count; i++) params = params " " word[i]
        devices++
        device[devices] = word[1]
        for (i = 1; i <= 4; i++) terminal[devices, i] = node(word[i + 1])
        print word[1], terminal[devices, 1], terminal[devices, 2], terminal[devices, 3], terminal[devices, 4], word[last] params > cir
    }
    function net(item,   top) {
        top = root(item)
        if (!(top in port_of)) bad("node " original[item] " reaches no port through resistors")
        return port_of[top]
    }
    BEGIN {
        count = split(ports, list, " ")
        for (i = 1; i <= count; i++) port_name[tolower(list[i])] = list[i]
    }
    FILENAME != ARGV[ARGC - 1] {
        if (/^#/) next
        if (NF != 6 || $2 !~ /^[0-9]+$/) bad("garbled device map line " FNR ": " $0)
        key = tolower($1)
        if (key in map_tap) bad("device " $1 " twice in the device map")
        map_tap[key] = $2; map_x[key] = $3; map_y[key] = $4
        map_first[key] = toupper($5); map_second[key] = toupper($6)
        mapped++
        next
    }
    {
        sub(/\r$/, "")
        if (/^\+/) {
            if (pending == "") bad("continuation with nothing to continue, line " FNR)
            pending = pending " " substr($0, 2)
            next
        }
        if (pending != "") process(pending)
        pending = ""
        if (/^[ \t]*(\*|$)/) next
        sub(/^[ \t]+/, "")
        sub(/[ \t]+$/, "")
        pending = $0
        number = FNR
    }
    END {
        if (failed) exit 1
        if (pending != "") process(pending)
        if (!subckts) bad("no .subckt src_dac in the netlist")
        if (!ended) bad("the subcircuit has no .ends")
        if (!devices) bad("no device in the netlist")
        if (!mapped) bad("the device map is empty")

        # each port its own net
        for (i in port_name) {
            name = port_name[i]
            if (!(name in parent)) parent[name] = name
            top = root(name)
            if (top in port_of) bad("ports " port_of[top] " and " name " are joined by resistors")
            port_of[top] = name
        }

        for (k = 1; k <= devices; k++) {
            key = tolower(device[k])
            if (!(key in map_tap)) bad("device " device[k] " is not in the device map")
            if (key in matched) bad("device " device[k] " twice in the netlist")
            matched[key] = 1
            first = net(terminal[k, 1]); gate = net(terminal[k, 2]); second = net(terminal[k, 3])
            if (gate != "G" || net(terminal[k, 4]) != "VSS")
                bad("device " device[k] " has its gate on " gate " and body on " net(terminal[k, 4]))
            if (first != map_first[key] || second != map_second[key])
                bad("device " device[k] " joins " first " and " second ", the map says " map_first[key] " and " map_second[key])
            if (tolower(original[terminal[k, 2]]) ~ /^g(__label[0-9]+x|\.)t[0-9]+$/) {
                tap = original[terminal[k, 2]]
                sub(/.*t/, "", tap)
                if (tap != map_tap[key]) bad("device " device[k] " has gate tap " tap ", the map says " map_tap[key])
            }
            if (first == "VSS" && second == "VSS") continue
            if (first == "VSS" && second ~ /^D/) source = terminal[k, 1]
            else if (second == "VSS" && first ~ /^D/) source = terminal[k, 3]
            else bad("device " device[k] " joins " first " and " second ", no drain and VSS")
            drain = first == "VSS" ? second : first
            print ++kept, device[k], drain, map_x[key], map_y[key], source > units
        }
        for (key in map_tap) if (!(key in matched)) bad("device " toupper(substr(key, 1, 1)) substr(key, 2) " of the map is not in the netlist")
        if (!kept) bad("no unit device, every device is a dummy")
    }
' "$devices" "$netlist" || exit 1
echo "$netlist" > "$folder/netlist.txt"

# deck: every port held, the drain currents and every unit source printed
{
    echo "* src_dac operating point at full scale"
    echo ".include $folder/array.cir"
    echo "Vg G 0 $gate_v"
    for port in $drains; do
        echo "V${port,,} $port 0 $drain_v"
    done
    echo "Vvss VSS 0 0"
    echo ".option klu"
    echo ".control"
    echo "rusage netloadtime netparsetime"
    echo "rusage"
    echo "op"
    echo "rusage"
    echo "rusage totiter"
    echo "set numdgt=10"
    for port in $drains; do
        echo "let current_${port,,}_ua = -i(v${port,,}) * 1e6"
        echo "print current_${port,,}_ua"
    done
    while read -r index name drain x y source; do
        echo "let source_${index}_mv = (v($source) - v(VSS)) * 1e3"
        echo "print source_${index}_mv"
    done < "$folder/devices.txt"
    echo ".endc"
    echo ".end"
} > "$folder/array_op.spice"

"$root/scripts/run_bench.sh" "$folder/array_op.spice" tt "$folder/run" > /dev/null || exit 1
cp "$folder/run/figures.txt" "$folder/figures.txt"

# times from ngspice's own counters: the netlist read (the kit models
# included), then the operating point, by the elapsed time before and after it
awk '
    function seconds() { sub(/.*= */, ""); return $0 + 0 }
    /^Netlist loading time/ { load = seconds() }
    /^Netlist parsing time/ { parse = seconds() }
    /^Total elapsed time/ { elapsed[++marks] = seconds() }
    /^Total analysis time/ { analysis = seconds() }
    /^Total iterations/ { iterations = seconds() }
    END {
        if (marks != 2 || iterations == 0) { print "array_op: no run times in the log" > "/dev/stderr"; exit 1 }
        printf "# read %.1f s (load %.2f, parse %.2f), operating point %.2f s elapsed, %.2f s analysis, %d iterations\n", \
            elapsed[1], load, parse, elapsed[2] - elapsed[1], analysis, iterations
    }
' "$folder/run/run.log" > "$folder/timing.txt" || exit 1

report "$folder"
