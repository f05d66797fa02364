v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND gate, sized by wp and wn} -300 -300 0 0 0.4 0.4 {}
T {In the cell the output rises through A, so B's pull-up PB is minimum width.} -300 -270 0 0 0.3 0.3 {}
T {PB only holds the output while both inputs are high.} -300 -245 0 0 0.3 0.3 {}
T {NC, gated by VDD, takes the output's overshoot at the input edges off NB and NA. Its source drifts up by leakage while the stack is off, to 1.3 to 1.5 V, so NB still sees up to about 1.6 V.} -300 -220 0 0 0.3 0.3 {}
N -40 -100 -20 -100 {lab=A}
N 20 -130 60 -130 {lab=VDD}
N 20 -70 60 -70 {lab=Y}
N 20 -100 100 -100 {lab=VDD}
N 200 -100 220 -100 {lab=B}
N 260 -130 300 -130 {lab=VDD}
N 260 -70 300 -70 {lab=Y}
N 260 -100 340 -100 {lab=VDD}
N -40 60 -20 60 {lab=B}
N 20 30 60 30 {lab=c}
N 20 90 60 90 {lab=m}
N 20 60 100 60 {lab=VSS}
N -40 200 -20 200 {lab=A}
N 20 170 60 170 {lab=m}
N 20 230 60 230 {lab=VSS}
N 20 200 100 200 {lab=VSS}
C {ipin.sym} -280 -200 0 0 {name=p1
lab=A}
C {ipin.sym} -280 -180 0 0 {name=p2
lab=B}
C {opin.sym} -280 -160 0 1 {name=p3
lab=Y}
C {iopin.sym} -280 -140 0 0 {name=p4
lab=VDD}
C {iopin.sym} -280 -120 0 0 {name=p5
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=PA
L=0.15
W=\{wp\}
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -40 -100 0 0 {name=l1
sig_type=std_logic
lab=A}
C {lab_pin.sym} 60 -130 0 1 {name=l2
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 60 -70 0 1 {name=l3
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 100 -100 0 1 {name=l4
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=PB
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l5
sig_type=std_logic
lab=B}
C {lab_pin.sym} 300 -130 0 1 {name=l6
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 300 -70 0 1 {name=l7
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 340 -100 0 1 {name=l8
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=NB
L=0.15
W=\{wn\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -40 60 0 0 {name=l9
sig_type=std_logic
lab=B}
C {lab_pin.sym} 60 30 0 1 {name=l10
sig_type=std_logic
lab=c}
C {lab_pin.sym} 60 90 0 1 {name=l11
sig_type=std_logic
lab=m}
C {lab_pin.sym} 100 60 0 1 {name=l12
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=NA
L=0.15
W=\{wn\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -40 200 0 0 {name=l13
sig_type=std_logic
lab=A}
C {lab_pin.sym} 60 170 0 1 {name=l14
sig_type=std_logic
lab=m}
C {lab_pin.sym} 60 230 0 1 {name=l15
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l16
sig_type=std_logic
lab=VSS}
N 200 60 220 60 {lab=VDD}
N 260 30 300 30 {lab=Y}
N 260 90 300 90 {lab=c}
N 260 60 340 60 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=NC
L=0.15
W=\{wn\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 200 60 0 0 {name=l17
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 300 30 0 1 {name=l18
sig_type=std_logic
lab=Y}
C {lab_pin.sym} 300 90 0 1 {name=l19
sig_type=std_logic
lab=c}
C {lab_pin.sym} 340 60 0 1 {name=l20
sig_type=std_logic
lab=VSS}
