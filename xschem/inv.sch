v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS inverter, sized by wp and wn} -300 -260 0 0 0.4 0.4 {}
T {C, gated by VDD, takes the output's overshoot at the input edges off N, whose drain stays near or below 1.5 V.} -300 -230 0 0 0.3 0.3 {}
N -40 -100 -20 -100 {lab=A}
N 20 -130 60 -130 {lab=VDD}
N 20 -70 60 -70 {lab=Y}
N 20 -100 100 -100 {lab=VDD}
N -40 100 -20 100 {lab=A}
N 20 70 60 70 {lab=c}
N 20 130 60 130 {lab=VSS}
N 20 100 100 100 {lab=VSS}
C {ipin.sym} -280 -200 0 0 {name=p1
lab=A}
C {opin.sym} -280 -180 0 1 {name=p2
lab=Y}
C {iopin.sym} -280 -160 0 0 {name=p3
lab=VDD}
C {iopin.sym} -280 -140 0 0 {name=p4
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=P
L=0.15
W=\{wp\}
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -40 -100 0 0 {name=l5
sig_type=std_logic
lab=A}
C {lab_pin.sym} 60 -130 0 1 {name=l6
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 60 -70 0 1 {name=l7
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 100 -100 0 1 {name=l8
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=N
L=0.15
W=\{wn\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -40 100 0 0 {name=l9
sig_type=std_logic
lab=A}
C {lab_pin.sym} 60 70 0 1 {name=l10
sig_type=std_logic
lab=c}
C {lab_pin.sym} 60 130 0 1 {name=l11
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 100 100 0 1 {name=l12
sig_type=std_logic
lab=VSS}
N 200 100 220 100 {lab=VDD}
N 260 70 300 70 {lab=Y}
N 260 130 300 130 {lab=c}
N 260 100 340 100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=C
L=0.15
W=\{wn\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=l13
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 300 70 0 1 {name=l14
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 300 130 0 1 {name=l15
sig_type=std_logic
lab=c}
C {lab_pin.sym} 340 100 0 1 {name=l16
sig_type=std_logic
lab=VSS}
