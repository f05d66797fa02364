# Generator calls: bad input stops cleanly, good input draws and writes its netlist

# Devices

test device-nokit {an unknown kit device is refused} -body {
    refused bad_kit {gazlay::mos bad_kit -device nokit -w 1 -l 0.15} \
        "*unknown device 'nokit'*nfet_01v8*"
} -result refused

test device-quad-pfet {the quad takes only thin-oxide nfets} -body {
    refused bad_quadp {gazlay::quad bad_quadp -device pfet_01v8 -w 1 -l 0.15} \
        "*device 'pfet_01v8' is not allowed*"
} -result refused

# Width and length at and just under each device's minimum

foreach {device wmin lmin} {nfet_01v8 0.42 0.15 pfet_01v8 0.42 0.15 nfet_g5v0d10v5 0.42 0.5 pfet_g5v0d10v5 0.42 0.5} {
    set wunder [format %.3f [expr {$wmin - 0.005}]]
    set lunder [format %.3f [expr {$lmin - 0.005}]]

    test w-under-$device "W just under the minimum of $device" -body {
        refused w_under_$device [list gazlay::mos w_under_$device -device $device -w $wunder -l $lmin] \
            "*-w $wunder um is under the minimum of $wmin um*"
    } -result refused

    test l-under-$device "L just under the minimum of $device" -body {
        refused l_under_$device [list gazlay::mos l_under_$device -device $device -w $wmin -l $lunder] \
            "*-l $lunder um is under the minimum of $lmin um*"
    } -result refused

    test at-minimum-$device "W and L at the minimum of $device" -body {
        drawn at_min_$device [list gazlay::mos at_min_$device -device $device -w $wmin -l $lmin]
    } -result [list at_min_$device 1 1]
}

test w-off-grid {a width off the 5 nm grid is refused} -body {
    refused off_grid {gazlay::mos off_grid -device nfet_01v8 -w 1.002 -l 0.15} "*off the 0.005 um grid*"
} -result refused

test w-not-number {a width that is not a number is refused} -body {
    refused not_number {gazlay::mos not_number -device nfet_01v8 -w wide -l 0.15} "*-w 'wide' is not a number*"
} -result refused

# Fingers and patterns

test fingers-zero {zero fingers are refused} -body {
    refused no_fingers {gazlay::quad no_fingers -w 1 -l 0.15 -fingers 0} "*-fingers must be 1 or more, got 0*"
} -result refused

test fingers-fraction {a fractional finger count is refused} -body {
    refused half_finger {gazlay::mos half_finger -device nfet_01v8 -w 1 -l 0.15 -fingers 1.5} "*not a whole number*"
} -result refused

test quad-abba {ABBA names two devices of a four-device quad} -body {
    refused quad_abba {gazlay::quad quad_abba -w 8 -l 0.15 -fingers 2 -pattern ABBA} \
        "*pattern 'ABBA' uses letters AB, but 4 devices need exactly ABCD*"
} -result refused

test quad-letters-missing {three letters for four devices} -body {
    refused quad_abc {gazlay::quad quad_abc -w 1 -l 0.15 -fingers 1 -pattern ABC} \
        "*uses letters ABC, but 4 devices need exactly ABCD*"
} -result refused

test quad-letter-extra {a fifth letter for four devices} -body {
    refused quad_abcde {gazlay::quad quad_abcde -w 1 -l 0.15 -fingers 1 -pattern ABCDE} \
        "*uses letters ABCDE, but 4 devices need exactly ABCD*"
} -result refused

test quad-slots-too-many {eight slots for four devices of one finger} -body {
    refused quad_slots {gazlay::quad quad_slots -w 1 -l 0.15 -fingers 1 -pattern ABCDDCBA} \
        "*has 8 slots, but 4 devices x 1 fingers need 4*"
} -result refused

test quad-slots-too-few {four slots for four devices of two fingers} -body {
    refused quad_few {gazlay::quad quad_few -w 1 -l 0.15 -fingers 2 -pattern ABCD} \
        "*has 4 slots, but 4 devices x 2 fingers need 8*"
} -result refused

test quad-unbalanced {C three times and B once} -body {
    refused quad_unbalanced {gazlay::quad quad_unbalanced -w 1 -l 0.15 -fingers 2 -pattern AABCDDCC} \
        "*unbalanced: B appears 1 times, each letter needs 2*"
} -result refused

test mos-unbalanced {A three times and B once} -body {
    refused mos_unbalanced {gazlay::mos mos_unbalanced -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -pattern AAAB} \
        "*unbalanced: A appears 3 times, each letter needs 2*"
} -result refused

test mos-lower-case {pattern letters must be upper case} -body {
    refused mos_lower {gazlay::mos mos_lower -device nfet_01v8 -w 1 -l 0.15 -fingers 1 -pattern a} \
        "*must be upper-case letters only*"
} -result refused

test mos-skipped-letter {letters must run from A without a gap} -body {
    refused mos_gap {gazlay::mos mos_gap -device nfet_01v8 -w 1 -l 0.15 -fingers 1 -pattern AC} \
        "*uses letters AC, but 2 devices need exactly AB*"
} -result refused

# Options and names

test option-unknown {an unknown option is refused} -body {
    refused opt_unknown {gazlay::quad opt_unknown -w 1 -l 0.15 -width 2} "*unknown option '-width'*"
} -result refused

test option-missing {a required option is refused when missing} -body {
    refused opt_missing {gazlay::quad opt_missing -w 1} "*option -l is required*"
} -result refused

test option-odd {options must come in pairs} -body {
    refused opt_odd {gazlay::quad opt_odd -w 1 -l} "*options must come in pairs*"
} -result refused

test ring-wrong-kind {an n-well ring cannot hold an nfet row} -body {
    refused ring_kind {gazlay::mos ring_kind -device nfet_01v8 -w 1 -l 0.15 -ring nwell} \
        "*-ring nwell does not fit*"
} -result refused

test nets-body-no-ring {a terminal on the body net needs the ring} -body {
    refused nets_body {gazlay::mos nets_body -device nfet_01v8 -w 1 -l 0.15 -ring none -nets {A {D G VSS}}} \
        "*net VSS is the body net, which only the ring can reach*"
} -result refused

test nets-body-tied {a source on the body net is tied to the ring, not made a second port} -body {
    gazlay::mos body_tied -device nfet_01v8 -w 1 -l 0.15 -nets {A {D G VSS}}
    set channel [open [file join [gazlay::output] body_tied.spice]]
    set text [read $channel]
    close $channel
    lrange [split [string trim $text] \n] 1 end
} -result [list ".subckt body_tied D G VSS" "XMA D G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1" ".ends body_tied"]

# MOS capacitors: drain and source on the body net, the gate as the plate

test mos-cap-body {a 5 V nfet capacitor has drain, source and body on VSS} -body {
    gazlay::mos unit_cap -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 2 -nets {A {VSS IREF VSS}}
    netlist_lines unit_cap
} -result [list ".subckt unit_cap IREF VSS" \
    "XMA VSS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 m=2" ".ends unit_cap"]

test mos-cap-other-net {a capacitor whose drain and source are on a net other than the body is refused} -body {
    refused cap_other {gazlay::mos cap_other -device nfet_g5v0d10v5 -w 20 -l 4 -nets {A {X IREF X}}} \
        "*device A has drain and source both on X, which only the body net VSS may have*"
} -result refused

test mos-cap-pfet-vss {a pfet capacitor on VSS is refused, its body is VDDA} -body {
    refused cap_pvss {gazlay::mos cap_pvss -device pfet_g5v0d10v5 -w 4 -l 1 -nets {A {VSS G VSS}}} \
        "*drain and source both on VSS, which only the body net VDDA may have*"
} -result refused

test mos-cap-pfet-vdda {a 5 V pfet capacitor sits on VDDA} -body {
    gazlay::mos unit_pcap -device pfet_g5v0d10v5 -w 4 -l 1 -nets {A {VDDA G VDDA}}
    netlist_lines unit_pcap
} -result [list ".subckt unit_pcap G VDDA" \
    "XMA VDDA G VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 m=1" ".ends unit_pcap"]

test name-taken {a second call with the same name is refused and keeps the first cell} -body {
    gazlay::mos twice -device nfet_01v8 -w 1 -l 0.15
    set code [catch {gazlay::mos twice -device nfet_01v8 -w 2 -l 0.15} message]
    list $code [string match "*cell 'twice' exists already*" $message] [leftover twice]
} -result {1 1 {1 1}}

test drawing-error {an error while drawing removes the half-drawn cell} -body {
    set code [catch {gazlay::Drawing half_drawn {gazlay::Paint ndiff 0 0 1 1; error boom}} message]
    list $code $message [gazlay::CellExists half_drawn]
} -result {1 boom 0}

# Netlists

test quad-msb-netlist {the MSB quad netlist: four devices, W, L, m and connections} -body {
    gazlay::quad unit_quad_msb -device nfet_01v8 -w 8 -l 0.15 -fingers 2 -pattern ABCDDCBA
    set channel [open [file join [gazlay::output] unit_quad_msb.spice]]
    set text [read $channel]
    close $channel
    lrange [split [string trim $text] \n] 1 end
} -result [list \
    ".subckt unit_quad_msb P N A B LOP LON VSS" \
    "XM4 P LOP A VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=2" \
    "XM5 N LON A VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=2" \
    "XM6 N LOP B VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=2" \
    "XM7 P LON B VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=2" \
    ".ends unit_quad_msb"]

test pfet-row-netlist {a pfet row has its body on VDD} -body {
    gazlay::mos unit_prow -device pfet_01v8 -w 2 -l 0.15 -fingers 4
    set channel [open [file join [gazlay::output] unit_prow.spice]]
    set text [read $channel]
    close $channel
    lrange [split [string trim $text] \n] 1 end
} -result [list \
    ".subckt unit_prow D G S VDD" \
    "XMA D G S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=4" \
    ".ends unit_prow"]

test pfet5v-row-netlist {a 5 V pfet row has its body on VDDA} -body {
    gazlay::mos unit_p5row -device pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABBA -nets {A {DA G VDDA} B {DB G VDDA}}
    netlist_lines unit_p5row
} -result [list \
    ".subckt unit_p5row DA G DB VDDA" \
    "XMA DA G VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 m=2" \
    "XMB DB G VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 m=2" \
    ".ends unit_p5row"]

test ring-vdda {a standalone n-well ring around a 5 V pfet row is on VDDA} -body {
    gazlay::mos bare_p5 -device pfet_g5v0d10v5 -w 1 -l 0.5 -ring none
    gazlay::ring ringed_p5 -type nwell -around bare_p5
    lindex [netlist_lines ringed_p5] end-2
} -result {.subckt ringed_p5 D G S VDDA}

test ring-vdda-on-vdd {an n-well ring on VDD would leave the 5 V pfets' VDDA body open} -body {
    refused ring_p5vdd {gazlay::ring ring_p5vdd -type nwell -around bare_p5 -net VDD} \
        "*-net VDD leaves the body port VDDA of bare_p5 unconnected*"
} -result refused

# Finger arrangement

test arrange-quad-msb {ABCDDCBA shares every strip: nine strips on one island} -body {
    set slots {}
    foreach letter [split ABCDDCBA ""] {
        lappend slots [concat $letter [dict get {A {P LOP A} B {N LON A} C {N LOP B} D {P LON B}} $letter]]
    }
    set islands [gazlay::Arrange $slots]
    list [llength $islands] [lindex $islands 0 0]
} -result {1 {P A N B P B N A P}}

test arrange-break {ABAB with separate drains breaks into two islands} -body {
    set slots {{A DA GA S} {B DB GB S} {A DA GA S} {B DB GB S}}
    lmap island [gazlay::Arrange $slots] {lindex $island 0}
} -result {{DA S DB} {DA S DB}}

test arrange-single {one device alternates source and drain} -body {
    lindex [gazlay::Arrange {{A D G S} {A D G S} {A D G S}}] 0 0
} -result {S D S D}

# Standalone ring

test ring-around {a ring wraps a ringless quad and carries its ports} -body {
    gazlay::quad bare_quad -w 1 -l 0.15 -ring none
    gazlay::ring ringed_quad -type substrate -around bare_quad
    set channel [open [file join [gazlay::output] ringed_quad.spice]]
    set text [read $channel]
    close $channel
    list [regexp {\.subckt bare_quad P N A B LOP LON VSS} $text] \
        [regexp {\.subckt ringed_quad P N A B LOP LON VSS\nXbare_quad P N A B LOP LON VSS bare_quad} $text]
} -result {1 1}

test ring-unknown-cell {a ring around a cell that does not exist is refused} -body {
    refused ring_none {gazlay::ring ring_none -type substrate -around no_such_cell} \
        "*-around 'no_such_cell' is not a cell drawn by gazlay*"
} -result refused

test ring-bad-type {a ring type other than substrate or nwell is refused} -body {
    refused ring_type {gazlay::ring ring_type -type deep -around bare_quad} \
        "*-type 'deep' must be substrate or nwell*"
} -result refused

test ring-wrong-kind {an n-well ring cannot hold the quad's nfets} -body {
    refused ring_kind2 {gazlay::ring ring_kind2 -type nwell -around bare_quad} \
        "*-type nwell does not fit bare_quad, whose body needs a substrate ring*"
} -result refused

test ring-wrong-supply {a substrate ring on another net would leave the quad's body port open} -body {
    refused ring_supply {gazlay::ring ring_supply -type substrate -around bare_quad -net VDD} \
        "*-net VDD leaves the body port VSS of bare_quad unconnected*"
} -result refused
