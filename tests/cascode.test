# Cascode pair and the CMOS pair

test cascode-netlist {the MSB cascode pair: M8 and M9 on VC, W, L and m} -body {
    gazlay::cascode unit_casc -w 10 -l 0.5 -fingers 2 -pattern ABBA
    netlist_lines unit_casc
} -result [list \
    ".subckt unit_casc OUTP OUTN SP SN VC VSS" \
    "XM8 OUTP VC SP VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=2" \
    "XM9 OUTN VC SN VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 m=2" \
    ".ends unit_casc"]

test cascode-thin-oxide {the cascode pair takes only the 5 V nfet} -body {
    refused casc_thin {gazlay::cascode casc_thin -device nfet_01v8 -w 10 -l 0.5} \
        "*device 'nfet_01v8' is not allowed here*"
} -result refused

test cascode-l-under {L just under 0.5 um} -body {
    refused casc_short {gazlay::cascode casc_short -w 10 -l 0.495} "*-l 0.495 um is under the minimum of 0.5 um*"
} -result refused

test cascode-abba-one-finger {ABBA holds four slots, one finger each needs two} -body {
    refused casc_slots {gazlay::cascode casc_slots -w 10 -l 0.5 -fingers 1 -pattern ABBA} \
        "*has 4 slots, but 2 devices x 1 fingers need 2*"
} -result refused

test cascode-three-letters {three letters for a pair} -body {
    refused casc_abc {gazlay::cascode casc_abc -w 10 -l 0.5 -fingers 1 -pattern ABC} \
        "*uses letters ABC, but 2 devices need exactly AB*"
} -result refused

test cascode-islands {ABBA on a pair with no shared source or drain gives three islands} -body {
    set slots {{A OUTP VC SP} {B OUTN VC SN} {B OUTN VC SN} {A OUTP VC SP}}
    lmap island [gazlay::Arrange $slots] {lindex $island 0}
} -result {{SP OUTP} {SN OUTN SN} {SP OUTP}}

test cmos-inverter-netlist {the default pair is an inverter with both bodies on their rings} -body {
    gazlay::cmos unit_inv -wp 2 -wn 1
    netlist_lines unit_inv
} -result [list \
    ".subckt unit_inv_p OUT IN VDD" \
    "XMp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1" \
    ".ends unit_inv_p" "" \
    ".subckt unit_inv_n OUT IN VSS" \
    "XMn OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1" \
    ".ends unit_inv_n" "" \
    ".subckt unit_inv OUT IN VDD VSS" \
    "Xunit_inv_p OUT IN VDD unit_inv_p" \
    "Xunit_inv_n OUT IN VSS unit_inv_n" \
    ".ends unit_inv"]

test cmos-cross-body {an nfet terminal on VDD is refused and leaves no child cell} -body {
    set result [refused cmos_cross {gazlay::cmos cmos_cross -wp 2 -wn 1 -nets {p {OUT IN VDD} n {OUT IN VDD}}} \
        "*the n device cannot reach VDD*"]
    list $result [gazlay::CellExists cmos_cross_p] [gazlay::CellExists cmos_cross_n]
} -result {refused 0 0}

test cmos-wp-under {a pfet width just under the minimum} -body {
    refused cmos_narrow {gazlay::cmos cmos_narrow -wp 0.415 -wn 1} "*-wp 0.415 um is under the minimum of 0.42 um*"
} -result refused

test cmos-nets-garbled {the nets option must name p and n} -body {
    refused cmos_nets {gazlay::cmos cmos_nets -wp 1 -wn 1 -nets {p {OUT IN VDD}}} \
        "*-nets must give {drain gate source} for p and for n*"
} -result refused

test cmos-child-taken {a child name already in use stops the call before drawing} -body {
    gazlay::mos taken_n -device nfet_01v8 -w 1 -l 0.15
    set result [refused taken {gazlay::cmos taken -wp 1 -wn 1} "*cell 'taken_n' exists already*"]
    list $result [gazlay::CellExists taken_p]
} -result {refused 0}
