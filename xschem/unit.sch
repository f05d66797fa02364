v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mismatch unit: two W=8 L=4 fingers in parallel} -300 -220 0 0 0.4 0.4 {}
N -40 0 -20 0 {lab=G}
N 20 -30 60 -30 {lab=D}
N 20 30 60 30 {lab=S}
N 20 0 100 0 {lab=S}
N 240 0 260 0 {lab=G}
N 300 -30 340 -30 {lab=D}
N 300 30 340 30 {lab=S}
N 300 0 380 0 {lab=S}
C {iopin.sym} -280 -160 0 0 {name=p1
lab=D}
C {ipin.sym} -280 -140 0 0 {name=p2
lab=G}
C {iopin.sym} -280 -120 0 0 {name=p3
lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=FA
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l4
sig_type=std_logic
lab=G}
C {lab_pin.sym} 60 -30 0 1 {name=l5
sig_type=std_logic
lab=D}
C {lab_pin.sym} 60 30 0 1 {name=l6
sig_type=std_logic
lab=S}
C {lab_pin.sym} 100 0 0 1 {name=l7
sig_type=std_logic
lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 0 0 0 {name=FB
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l8
sig_type=std_logic
lab=G}
C {lab_pin.sym} 340 -30 0 1 {name=l9
sig_type=std_logic
lab=D}
C {lab_pin.sym} 340 30 0 1 {name=l10
sig_type=std_logic
lab=S}
C {lab_pin.sym} 380 0 0 1 {name=l11
sig_type=std_logic
lab=S}
