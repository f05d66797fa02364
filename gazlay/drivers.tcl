# Data latch, data NANDs and LO NANDs of one current cell, as a column of nine rows

namespace eval gazlay {
    # NAND pair patterns by fingers per device, the MSB split first
    variable nandpatterns {4 ABBABAAB 2 ABBA 1 AB}
}

# A number in microns with the trailing zeros of its last digits dropped
proc gazlay::Trim {value {digits 3}} {
    return [string trimright [string trimright [format %.${digits}f $value] 0] .]
}

# Finger width and count of one NAND device: the MSB's four fingers where the
# width allows, else two or one
proc gazlay::NandFingers {what kind width} {
    variable device
    variable nandpatterns
    variable rule
    set wmin [dict get $device($kind) wmin]
    set wmax [dict get $device($kind) wmax]
    foreach fingers [dict keys $nandpatterns] {
        set finger [expr {$width / $fingers}]
        if {$finger > $wmin - 1e-9 && $finger < $wmax + 1e-9 && [OnGrid $finger]} {
            return [list [Trim $finger] $fingers]
        }
    }
    Fail drivers "the $what are [Trim $width 6] um wide, which splits into no\
        [join [dict keys $nandpatterns] {, }] fingers of $wmin to $wmax um on the $rule(grid) um grid"
}

# Pull-down pattern of a NAND pair: each unit of the pair pattern is one
# three-finger stack, turned every other time so that neighbours share a strip
proc gazlay::NandStacks {units} {
    set pattern ""
    set index 0
    foreach unit [split $units ""] {
        set stack [expr {$unit eq "A" ? "ABC" : "DEF"}]
        append pattern [expr {$index % 2 ? [string reverse $stack] : $stack}]
        incr index
    }
    return $pattern
}

# Pull-down and PA rows of a cross-coupled NAND pair. The NAND of each output
# is gated by its own input and the other output, and names its inner stack
# nets from its prefix; pulldown and pa are {finger width, fingers}.
proc gazlay::NandRows {outputs inputs prefixes pulldown pa} {
    variable nandpatterns
    lassign $outputs p n
    lassign $inputs pin nin
    lassign $prefixes pp np
    lassign $pulldown width fingers
    set stacks [list nfet_01v8 $width 0.15 $fingers [NandStacks [dict get $nandpatterns $fingers]] \
        [list VDD $pin ${pp}_c $p $n $nin ${np}_c ${pp}_m ${np}_m VSS] [list \
        A [list $p VDD ${pp}_c] B [list ${pp}_c $n ${pp}_m] C [list ${pp}_m $pin VSS] \
        D [list $n VDD ${np}_c] E [list ${np}_c $p ${np}_m] F [list ${np}_m $nin VSS]]]
    lassign $pa width fingers
    set pullups [list pfet_01v8 $width 0.15 $fingers [dict get $nandpatterns $fingers] [list VDD $p $n $pin $nin] \
        [list A [list $p $pin VDD] B [list $n $nin VDD]]]
    return [list $stacks $pullups]
}

proc gazlay::drivers {name args} {
    variable device
    set options [Options drivers {wsw \0required wlo \0required} $args]
    CellName drivers $name
    set rows {nlo plo plob ndata pdata pkeep plat nlat nkeep}
    foreach row $rows {
        CellName drivers ${name}_$row
    }
    set wmin [dict get $device(nfet_01v8) wmin]
    set wsw [Size drivers wsw [dict get $options wsw] $wmin 1000]
    set wlo [Size drivers wlo [dict get $options wlo] $wmin 1000]

    # NAND device widths of the drivers schematic
    lassign [NandFingers "data NAND PA devices of -wsw $wsw" pfet_01v8 [expr {max($wsw / 2.0, 1.0)}]] wdp fdp
    lassign [NandFingers "data NAND pull-downs of -wsw $wsw" nfet_01v8 [expr {max(3.0 * $wsw / 16.0, 0.63)}]] wdn fdn
    lassign [NandFingers "LO NAND PA devices of -wlo $wlo" pfet_01v8 [expr {max(3.0 * $wlo / 4.0, 0.42)}]] wp fp
    lassign [NandFingers "LO NAND pull-downs of -wlo $wlo" nfet_01v8 [expr {max(3.0 * $wlo / 8.0, 0.63)}]] wn fn

    # rows bottom first: device, finger width, length, fingers, pattern, bus order, devices
    set spec [dict create]
    lassign [NandRows {LOPI LONI} {LON LOP} {lop lon} [list $wn $fn] [list $wp $fp]] nlo plo
    lassign [NandRows {DP DN} {qb q} {dp dn} [list $wdn $fdn] [list $wdp $fdp]] ndata pdata
    dict set spec nlo $nlo
    dict set spec plo $plo
    dict set spec plob [list pfet_01v8 0.42 0.15 1 AB {VDD LOPI LONI} {
        A {LOPI LONI VDD} B {LONI LOPI VDD}
    }]
    dict set spec ndata $ndata
    dict set spec pdata $pdata
    dict set spec pkeep [list pfet_01v8 0.42 0.5 1 AB {VDD qb q} {
        A {qb q VDD} B {q qb VDD}
    }]
    dict set spec plat [list pfet_01v8 0.42 0.15 1 ABCDEJKFGHILMNO {} {
        A {clkb CLK VDD} B {clkb CLK VDD}
        C {db D VDD} D {db D VDD} E {db D VDD}
        F {q clkb D} G {q clkb D} H {q clkb D} I {q clkb D}
        J {qb clkb db} K {qb clkb db} L {qb clkb db} M {qb clkb db}
        N {DP DN VDD} O {DN DP VDD}
    }]
    dict set spec nlat [list nfet_01v8 0.42 0.15 1 ACDBEHIFGJMOKLPN {} {
        A {ck_c CLK VSS} B {ck_c CLK VSS}
        C {clkb VDD ck_c} D {clkb VDD ck_c}
        E {db_c D VSS} F {db_c D VSS} G {db_c D VSS}
        H {db VDD db_c} I {db VDD db_c} J {db VDD db_c}
        K {q CLK D} L {q CLK D}
        M {qb CLK db} N {qb CLK db}
        O {qb VDD k1} P {q VDD k2}
    }]
    dict set spec nkeep [list nfet_01v8 0.42 0.5 1 AB {} {
        A {k1 q VSS} B {k2 qb VSS}
    }]

    # The straps of each pair get mirrored neighbours. Every row's buses are
    # drawn out to the straps that land on it, worked out before any row is drawn.
    set straps {LON LOPI VDD VSS LONI LOP qb DP DN q}
    set renamed {}
    foreach row $rows {
        set nets [lindex [dict get $spec $row] 6]
        set pairs {}
        foreach port [RowPorts $nets [dict get $device([lindex [dict get $spec $row] 0]) bulk]] {
            dict set pairs $port $port
        }
        lappend renamed $pairs
    }
    set reaches [dict get [Straps $renamed $straps] reach]

    set made {}
    set code [catch {
        foreach row $rows reach $reaches {
            lassign [dict get $spec $row] kind width length fingers pattern order nets
            mos ${name}_$row -device $kind -w $width -l $length -fingers $fingers -pattern $pattern \
                -order $order -nets $nets -reach [Trim $reach]
            lappend made ${name}_$row
        }
        column $name -rows [concat {*}[lmap row $rows {list ${name}_$row {}}]] \
            -ports {D CLK LOP LON DP DN LOPI LONI VDD VSS} -straps $straps
    } message options]
    if {$code == 1} {
        foreach child $made {
            Discard $child
            file delete [file join [output] $child.spice]
        }
        return -options $options $message
    }
    return $name
}
