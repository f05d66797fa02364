# A net on a gate and on a strip of the same row

test row-gate-strip {the gate bus and the strip bus of X extract as one net} -body {
    gazlay::mos unit_gate_strip -device nfet_01v8 -w 1 -l 0.15 -pattern AB -nets {A {X G S} B {D X S}}
    extracted_devices unit_gate_strip
} -result {{G {S X} VSS} {X {D S} VSS}}

test row-cross-coupled {a cross-coupled pair needs two jumpers, which keep the full rules} -body {
    gazlay::mos unit_cross -device pfet_01v8 -w 0.42 -l 0.5 -pattern AB -nets {A {X Y VDD} B {Y X VDD}}
    list [extracted_devices unit_cross] [drc_errors unit_cross]
} -result {{{X {VDD Y} VDD} {Y {VDD X} VDD}} 0}
