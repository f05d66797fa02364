# Matched output cascode pair M8 and M9 on a common gate

proc gazlay::cascode {name args} {
    lassign [FixedOptions cascode $name $args nfet_g5v0d10v5 AB] info width length fingers ring pattern

    set devices {
        A {M8 OUTP VC SP}
        B {M9 OUTN VC SN}
    }
    return [Primitive cascode $name $info $width $length $fingers $pattern $devices $ring {OUTP OUTN SP SN VC VSS}]
}
