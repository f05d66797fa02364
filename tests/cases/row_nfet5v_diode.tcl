gazlay::mos row_nfet5v_diode -device nfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABBA -nets {A {VC VC vm} B {vm vm VSS}}
