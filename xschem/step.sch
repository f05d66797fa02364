v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {High while on < SEL < off, else low. Every level is held by a closed switch, so the latch behind it cannot hold the input.} -400 -300 0 0 0.3 0.3 {}
C {opin.sym} -380 -240 0 1 {name=p1 lab=OUT}
C {ipin.sym} -380 -220 0 0 {name=p2 lab=SEL}
C {iopin.sym} -380 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -380 -180 0 0 {name=p4 lab=VSS}
C {switch_ngspice.sym} 0 -100 0 0 {name=S1 model=up_on}
C {lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {lab_pin.sym} -40 -80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {switch_ngspice.sym} 0 0 0 0 {name=S2 model=up_off}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 30 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 20 0 0 {name=l8 sig_type=std_logic lab=SEL}
C {switch_ngspice.sym} 200 100 0 0 {name=S3 model=down_on}
C {lab_pin.sym} 200 70 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 100 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 120 0 0 {name=l12 sig_type=std_logic lab=SEL}
C {switch_ngspice.sym} 350 100 0 0 {name=S4 model=down_off}
C {lab_pin.sym} 350 70 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 350 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 310 100 0 0 {name=l15 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 310 120 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {code_shown.sym} -400 200 0 0 {name=MODELS
value=".model up_on sw(vt=\{on\} vh=0 ron=0.1 roff=1e12)
.model up_off sw(vt=\{-off\} vh=0 ron=0.1 roff=1e12)
.model down_on sw(vt=\{-on\} vh=0 ron=0.1 roff=1e12)
.model down_off sw(vt=\{off\} vh=0 ron=0.1 roff=1e12)"}
