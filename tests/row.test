# A net on a gate and on a strip of the same row

test row-gate-strip {the gate bus and the strip bus of X extract as one net} -body {
    gazlay::mos unit_gate_strip -device nfet_01v8 -w 1 -l 0.15 -pattern AB -nets {A {X G S} B {D X S}}
    extracted_devices unit_gate_strip
} -result {{G {S X} VSS} {X {D S} VSS}}

test row-cross-coupled {a cross-coupled pair needs two jumpers, which keep the full rules} -body {
    gazlay::mos unit_cross -device pfet_01v8 -w 0.42 -l 0.5 -pattern AB -nets {A {X Y VDD} B {Y X VDD}}
    list [extracted_devices unit_cross] [drc_errors unit_cross]
} -result {{{X {VDD Y} VDD} {Y {VDD X} VDD}} 0}

# Bus order

test row-order {-order puts the named buses nearest the diffusion, gate and strip side alike} -body {
    gazlay::mos unit_order -device nfet_01v8 -w 1 -l 0.15 -pattern AB -order {Y X GB} -nets {A {X GA S} B {Y GB S}}
    lmap bus [dict get $gazlay::shapes(unit_order) buses] {lindex $bus 0}
} -result {GB GA Y X S}

test row-order-default {without -order the buses follow the nets' first appearance} -body {
    gazlay::mos unit_order_default -device nfet_01v8 -w 1 -l 0.15 -pattern AB -nets {A {X GA S} B {Y GB S}}
    lmap bus [dict get $gazlay::shapes(unit_order_default) buses] {lindex $bus 0}
} -result {GA GB X S Y}

test row-order-unknown {-order naming a net the row does not have is refused} -body {
    refused unit_order_bad {gazlay::mos unit_order_bad -device nfet_01v8 -w 1 -l 0.15 -order {X Z}} \
        "*-order names X, which is no net of the row (nets: D, G, S, VSS)*"
} -result refused
