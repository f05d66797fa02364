gazlay::cmos cmos_l775 -wp 3.85 -wn 17.75 -l 0.775 -fingers 4 -nets {p {OUTP INP VDD} n {OUTN INN VSS}}
