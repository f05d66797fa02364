# Cross-coupled switch quad M4 to M7
#
# LOP high joins A to P and B to N; LON high joins A to N and B to P.
# M4 and M7 share P, M5 and M6 share N, so ABCD folds onto one diffusion.

proc gazlay::quad {name args} {
    set options [Options quad {device nfet_01v8 w \0required l \0required fingers 1 pattern "" ring auto} $args]
    CellName quad $name
    set info [Device quad [dict get $options device] {nfet_01v8}]
    set width [Size quad w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    set length [Size quad l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    set fingers [Fingers quad [dict get $options fingers]]
    set ring [RingType quad [dict get $options ring] $info]
    set pattern [dict get $options pattern]
    if {$pattern eq ""} {
        set pattern [string repeat ABCD $fingers]
    }
    Pattern quad $pattern 4 $fingers

    set devices {
        A {M4 P LOP A}
        B {M5 N LON A}
        C {M6 N LOP B}
        D {M7 P LON B}
    }
    return [Primitive quad $name $info $width $length $fingers $pattern $devices $ring {P N A B LOP LON VSS}]
}
