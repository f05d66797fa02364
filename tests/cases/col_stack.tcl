gazlay::column col_stack -rows [list \
    [gazlay::mos col_stack_sc -device nfet_g5v0d10v5 -w 2 -l 0.5 -fingers 2 -nets {A {x VB CS}} -reach 3] {} \
    [gazlay::mos col_stack_sw -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -pattern ABBA -nets {A {a DP x} B {b DN x}} -reach 3] {} \
    [gazlay::quad col_stack_quad -w 1 -l 0.15 -fingers 2 -pattern ABCDDCBA] {P sp N sn A a B b LOP lopi LON loni}] \
    -ports {sp sn CS VB DP DN lopi loni VSS}
