gazlay::column col_nwell -rows [list \
    [gazlay::mos col_nwell_hv -device nfet_g5v0d10v5 -w 1.5 -l 0.5 -fingers 2 -nets {A {x VB VSS}} -reach 3] {} \
    [gazlay::mos col_nwell_p -device pfet_01v8 -w 2 -l 0.15 -fingers 2 -nets {A {OUT IN VDD}} -reach 3] {} \
    [gazlay::mos col_nwell_n -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -nets {A {OUT IN x}} -reach 3] {}] \
    -ports {IN OUT VB VDD VSS}
