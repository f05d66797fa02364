# Matched output cascode pair M8 and M9 on a common gate

proc gazlay::cascode {name args} {
    set options [Options cascode {device nfet_g5v0d10v5 w \0required l \0required fingers 1 pattern "" ring auto} $args]
    CellName cascode $name
    set info [Device cascode [dict get $options device] {nfet_g5v0d10v5}]
    set width [Size cascode w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    set length [Size cascode l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    set fingers [Fingers cascode [dict get $options fingers]]
    set ring [RingType cascode [dict get $options ring] $info]
    set pattern [dict get $options pattern]
    if {$pattern eq ""} {
        set pattern [string repeat AB $fingers]
    }
    Pattern cascode $pattern 2 $fingers

    set devices {
        A {M8 OUTP VC SP}
        B {M9 OUTN VC SN}
    }
    return [Primitive cascode $name $info $width $length $fingers $pattern $devices $ring {OUTP OUTN SP SN VC VSS}]
}
