# Cross-coupled switch quad M4 to M7
#
# LOP high joins A to P and B to N; LON high joins A to N and B to P.
# M4 and M7 share P, M5 and M6 share N, so ABCD folds onto one diffusion.

proc gazlay::quad {name args} {
    lassign [FixedOptions quad $name $args nfet_01v8 ABCD] info width length fingers ring pattern

    set devices {
        A {M4 P LOP A}
        B {M5 N LON A}
        C {M6 N LOP B}
        D {M7 P LON B}
    }
    return [Primitive quad $name $info $width $length $fingers $pattern $devices $ring {P N A B LOP LON VSS}]
}
