# Current cell stack: source cascode, data switches, bleeds, LO quad and output cascodes in one column

# Fingers of a matched pair: the fewest, in an even count per device, no wider than widest
proc gazlay::PairSplit {proc option total widest} {
    variable rule
    for {set count 2} {$count <= 200} {incr count 2} {
        set finger [expr {double($total) / $count}]
        if {$finger < 0.42 - 1e-9} {
            break
        }
        if {$finger <= $widest + 1e-9 && [OnGrid $finger]} {
            return [list $count [Snap $finger]]
        }
    }
    Fail $proc "-$option $total um cannot be split into an even number of fingers of 0.42 to $widest um on the $rule(grid) um grid"
}

proc gazlay::stack {name args} {
    set options [Options stack {units \0required wsw "" wlo "" wcas ""} $args]
    CellName stack $name
    set units [dict get $options units]
    if {![string is integer -strict $units] || $units < 1 || $units > 64} {
        Fail stack "-units must be a whole number from 1 to 64, got '$units'"
    }
    set defaults [dict create wsw $units wlo $units wcas [expr {1.25 * $units}]]
    foreach option {wsw wlo wcas} {
        set value [dict get $options $option]
        if {$value eq ""} {
            set value [dict get $defaults $option]
        }
        set width($option) [Size stack $option $value 0.84 100]
    }
    foreach row {sc sw bleed quad casc} {
        CellName stack ${name}_$row
    }
    lassign [PairSplit stack wsw $width(wsw) 2] swcount swfinger
    lassign [PairSplit stack wlo $width(wlo) 2] locount lofinger
    lassign [PairSplit stack wcas $width(wcas) 2.5] cascount casfinger

    # Every row is long enough for the five strap tracks, so that the narrow
    # rows of the small cells still take their straps.
    set reach 3.33
    set made {}
    set code [catch {
        # drain and source named the other way round so that the CS bus runs lowest, at the bottom edge
        mos ${name}_sc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers $units -reach $reach -nets {A {CS VBC x}}
        lappend made ${name}_sc
        mos ${name}_sw -device nfet_01v8 -w $swfinger -l 0.15 -fingers $swcount -reach $reach \
            -pattern [string repeat ABBA [expr {$swcount / 2}]] -nets {A {a DP x} B {b DN x}}
        lappend made ${name}_sw
        mos ${name}_bleed -device nfet_g5v0d10v5 -w 8 -l 4 -fingers 1 -pattern CABD -reach $reach \
            -nets {A {a VBS VSS} B {b VBS VSS} C {sp VBS VSS} D {sn VBS VSS}}
        lappend made ${name}_bleed
        quad ${name}_quad -w $lofinger -l 0.15 -fingers $locount -reach $reach \
            -pattern [string repeat ABCDDCBA [expr {$locount / 2}]]
        lappend made ${name}_quad
        cascode ${name}_casc -w $casfinger -l 0.5 -fingers $cascount -reach $reach \
            -pattern [string repeat ABBA [expr {$cascount / 2}]]
        lappend made ${name}_casc

        column $name -rows [list \
            ${name}_sc {} \
            ${name}_sw {} \
            ${name}_bleed {} \
            ${name}_quad {P sp N sn A a B b LOP LOPI LON LONI} \
            ${name}_casc {SP sp SN sn}] \
            -ports {OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS}
    } message options]
    if {$code == 1} {
        foreach child $made {
            Discard $child
        }
        return -options $options $message
    }
    return $name
}
