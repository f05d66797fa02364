#!/usr/bin/env bash
# A cell study deck with the stack subcircuit replaced by an extracted cell_msb: extracted_deck.sh DECK EXTRACTED
set -euo pipefail
deck=${1:?deck}
extracted=${2:?extracted netlist}
fail() { echo "extracted_deck: $*" >&2; exit 1; }
[ -s "$deck" ] || fail "no deck $deck"
[ -s "$extracted" ] || fail "no extracted netlist $extracted"
grep -q '^\.subckt stack ' "$deck" || fail "$deck has no .subckt stack"
grep -q '^\.subckt cell_msb OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS$' "$extracted" \
    || fail "$extracted has no .subckt cell_msb with the stack's ports"

# The study reads the source cascode's Vdsat on XMSC. The extraction names its
# fingers X0, X1 and so on; each carries the same share of the current at the
# same bias, so the first finger found on x, VBC and CS is named XMSC. With
# wire resistance a terminal sits on a piece of its net, NET__piece.
awk -v extracted="$extracted" '
    function net(name) { sub(/__.*/, "", name); return name }
    /^\.subckt stack / {
        parameters = ""
        for (i = 2; i <= NF; i++) if ($i ~ /=/) parameters = parameters " " $i
        while ((getline line < extracted) > 0) {
            if (line ~ /^\.subckt cell_msb /) { sub(/cell_msb/, "stack", line); line = line parameters }
            else if (line ~ /^\.ends/) line = ".ends"
            else if (!named && line ~ /^X[0-9]+ / ) {
                split(line, word, " ")
                drain = net(word[2]); source = net(word[4])
                if (net(word[3]) == "VBC" && ((drain == "x" && source == "CS") || (drain == "CS" && source == "x"))) {
                    sub(/^X[0-9]+ /, "XMSC ", line)
                    named = 1
                }
            }
            print line
        }
        skipping = 1
        next
    }
    skipping && /^\.ends/ { skipping = 0; next }
    !skipping { print }
    END { if (!named) { print "extracted_deck: no source cascode finger on x, VBC and CS" > "/dev/stderr"; exit 1 } }
' "$deck"
