# Cross-coupled switch quad M4 to M7

# M4 and M7 share P, M5 and M6 share N, so ABCD folds onto one diffusion
gazlay::Fixed quad -device nfet_01v8 -ports {P N A B LOP LON VSS} -devices {
    A {M4 P LOP A}
    B {M5 N LON A}
    C {M6 N LOP B}
    D {M7 P LON B}
}
