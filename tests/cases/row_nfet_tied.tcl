gazlay::mos row_nfet_tied -device nfet_01v8 -w 2 -l 0.15 -fingers 2 -nets {A {D G VSS}}
