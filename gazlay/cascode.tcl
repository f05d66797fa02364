# Matched output cascode pair M8 and M9 on a common gate

gazlay::Fixed cascode -device nfet_g5v0d10v5 -ports {OUTP OUTN SP SN VC VSS} -devices {
    A {M8 OUTP VC SP}
    B {M9 OUTN VC SN}
}
