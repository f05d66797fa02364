# Current cell stacks: bad calls draw nothing, the sizes follow the weight

proc stack_leftover {name} {
    set found {}
    foreach cell [list $name ${name}_sc ${name}_sw ${name}_bleed ${name}_quad ${name}_casc] {
        if {[leftover $cell] ne {0 0}} {
            lappend found $cell
        }
    }
    return $found
}

test stack-units-missing {-units is required} -body {
    refused stack_nounits {gazlay::stack stack_nounits} "*option -units is required*"
} -result refused

foreach {label units} {zero 0 fraction 1.5 word many large 65} {
    test stack-units-$label "-units $units is refused" -body {
        refused stack_bad_$label [list gazlay::stack stack_bad_$label -units $units] \
            "*-units must be a whole number from 1 to 64*"
    } -result refused
}

test stack-narrow-switch {a switch too narrow for two fingers of 0.42 um} -body {
    list [refused stack_narrow {gazlay::stack stack_narrow -units 1 -wsw 0.8} "*-wsw 0.8 um is under the minimum of 0.84 um*"] \
        [stack_leftover stack_narrow]
} -result {refused {}}

test stack-unsplittable {a width with no even split on the grid} -body {
    list [refused stack_odd {gazlay::stack stack_odd -units 1 -wlo 0.845} "*-wlo 0.845 um cannot be split into an even number of fingers*"] \
        [stack_leftover stack_odd]
} -result {refused {}}

test stack-row-taken {a row name that exists already leaves the other rows undrawn} -body {
    gazlay::mos stack_taken_quad -device nfet_01v8 -w 1 -l 0.15 -nets {A {D G S}}
    list [refused stack_taken {gazlay::stack stack_taken -units 2} "*cell 'stack_taken_quad' exists already*"] \
        [lsearch -all -inline -not [stack_leftover stack_taken] stack_taken_quad]
} -result {refused {}}

test stack-unknown-option {an option the generator does not take} -body {
    refused stack_opt {gazlay::stack stack_opt -units 2 -wide 3} "*unknown option '-wide'*"
} -result refused

# Three units: wsw and wlo 3 um split as two fingers of 1.5 um per device, wcas 3.75 um as
# two of 1.875 um, the source cascode three fingers of 2.5 um
test stack-three-units {the three-unit stack holds its five rows, with the stack's ports} -body {
    gazlay::stack stack_three -units 3
    set lines [netlist_lines stack_three]
    list [lsearch -inline $lines ".subckt stack_three *"] \
        [lsort [lmap line $lines {expr {[string match Xstack_three_* $line] ? [lindex [split $line] 0] : [continue]}}]]
} -result {{.subckt stack_three OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS} {Xstack_three_bleed Xstack_three_casc Xstack_three_quad Xstack_three_sc Xstack_three_sw}}

test stack-three-units-sizes {finger widths and counts of the three-unit stack} -body {
    set lines {}
    foreach row {sc sw quad casc} {
        foreach line [netlist_lines stack_three_$row] {
            if {[string match X* $line]} {
                lappend lines [lrange [split $line] 6 end]
            }
        }
    }
    lsort -unique $lines
} -result {{W=1.5 L=0.15 m=2} {W=1.875 L=0.5 m=2} {W=2.5 L=0.5 m=3}}
