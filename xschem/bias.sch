v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias branch: IREF sets the source gate voltage VBS} -560 -520 0 0 0.4 0.4 {}
T {VBC biases the source cascodes, VC the output cascodes.} -560 -490 0 0 0.3 0.3 {}
T {reference cascode, over the reference units of the source array} -300 -300 0 0 0.3 0.3 {}
T {mirror into the pmos diode MP0} 100 -300 0 0 0.3 0.3 {}
T {VBC branch} 500 -300 0 0 0.3 0.3 {}
T {VC branch} 900 -300 0 0 0.3 0.3 {}
N -240 -200 -220 -200 {lab=VBC}
N -180 -230 -140 -230 {lab=IREF}
N -180 -170 -140 -170 {lab=NR}
N -180 -200 -100 -200 {lab=VSS}
N 160 0 180 0 {lab=IREF}
N 220 -30 260 -30 {lab=pd}
N 220 30 260 30 {lab=VSS}
N 220 0 300 0 {lab=VSS}
N 160 -200 180 -200 {lab=pd}
N 220 -230 260 -230 {lab=VDDA}
N 220 -170 260 -170 {lab=pd}
N 220 -200 300 -200 {lab=VDDA}
N 560 -200 580 -200 {lab=pd}
N 620 -230 660 -230 {lab=VDDA}
N 620 -170 660 -170 {lab=VBC}
N 620 -200 700 -200 {lab=VDDA}
N 560 0 580 0 {lab=VBC}
N 620 -30 660 -30 {lab=VBC}
N 620 30 660 30 {lab=VSS}
N 620 0 700 0 {lab=VSS}
N 960 -200 980 -200 {lab=pd}
N 1020 -230 1060 -230 {lab=VDDA}
N 1020 -170 1060 -170 {lab=VC}
N 1020 -200 1100 -200 {lab=VDDA}
N 960 0 980 0 {lab=VC}
N 1020 -30 1060 -30 {lab=VC}
N 1020 30 1060 30 {lab=vm}
N 1020 0 1100 0 {lab=VSS}
N 960 180 980 180 {lab=vm}
N 1020 150 1060 150 {lab=vm}
N 1020 210 1060 210 {lab=VSS}
N 1020 180 1100 180 {lab=VSS}
C {iopin.sym} -540 -420 0 0 {name=p1
lab=IREF}
C {opin.sym} -540 -400 0 1 {name=p2
lab=VBC}
C {opin.sym} -540 -380 0 1 {name=p3
lab=VC}
C {iopin.sym} -540 -360 0 0 {name=p4
lab=VDDA}
C {iopin.sym} -540 -340 0 0 {name=p5
lab=VSS}
C {iopin.sym} -540 -320 0 0 {name=p6
lab=NR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=MRC
L=0.5
W=10
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -240 -200 0 0 {name=l10
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} -140 -230 0 1 {name=l11
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} -140 -170 0 1 {name=l12
sig_type=std_logic
lab=NR}
C {lab_pin.sym} -100 -200 0 1 {name=l13
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN1
L=4
W=8
nf=1
mult=4
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l14
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} 260 -30 0 1 {name=l15
sig_type=std_logic
lab=pd}
C {lab_pin.sym} 260 30 0 1 {name=l16
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l17
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP0
L=1
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 160 -200 0 0 {name=l18
sig_type=std_logic
lab=pd}
C {lab_pin.sym} 260 -230 0 1 {name=l19
sig_type=std_logic
lab=VDDA}
C {lab_pin.sym} 260 -170 0 1 {name=l20
sig_type=std_logic
lab=pd}
C {lab_pin.sym} 300 -200 0 1 {name=l21
sig_type=std_logic
lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MP1
L=1
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 560 -200 0 0 {name=l22
sig_type=std_logic
lab=pd}
C {lab_pin.sym} 660 -230 0 1 {name=l23
sig_type=std_logic
lab=VDDA}
C {lab_pin.sym} 660 -170 0 1 {name=l24
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 700 -200 0 1 {name=l25
sig_type=std_logic
lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MQ
L=1.5
W=2.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l26
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 660 -30 0 1 {name=l27
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 660 30 0 1 {name=l28
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l29
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MP2
L=1
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 960 -200 0 0 {name=l30
sig_type=std_logic
lab=pd}
C {lab_pin.sym} 1060 -230 0 1 {name=l31
sig_type=std_logic
lab=VDDA}
C {lab_pin.sym} 1060 -170 0 1 {name=l32
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 1100 -200 0 1 {name=l33
sig_type=std_logic
lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MV1
L=1
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 960 0 0 0 {name=l34
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 1060 -30 0 1 {name=l35
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 1060 30 0 1 {name=l36
sig_type=std_logic
lab=vm}
C {lab_pin.sym} 1100 0 0 1 {name=l37
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 180 0 0 {name=MV2
L=1
W=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 960 180 0 0 {name=l38
sig_type=std_logic
lab=vm}
C {lab_pin.sym} 1060 150 0 1 {name=l39
sig_type=std_logic
lab=vm}
C {lab_pin.sym} 1060 210 0 1 {name=l40
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1100 180 0 1 {name=l41
sig_type=std_logic
lab=VSS}
T {Decoupling on VBS (IREF), VBC and VC against code-dependent kicks} -240 330 0 0 0.3 0.3 {}
N -240 420 -220 420 {lab=IREF}
N -180 390 -140 390 {lab=VSS}
N -180 450 -140 450 {lab=VSS}
N -180 420 -100 420 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 420 0 0 {name=MCS
L=4
W=20
nf=1
mult=40
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -240 420 0 0 {name=l42
sig_type=std_logic
lab=IREF}
C {lab_pin.sym} -140 390 0 1 {name=l43
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} -140 450 0 1 {name=l44
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} -100 420 0 1 {name=l45
sig_type=std_logic
lab=VSS}
N 560 420 580 420 {lab=VBC}
N 620 390 660 390 {lab=VSS}
N 620 450 660 450 {lab=VSS}
N 620 420 700 420 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 420 0 0 {name=MCB
L=4
W=20
nf=1
mult=20
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 560 420 0 0 {name=l46
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 660 390 0 1 {name=l47
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 660 450 0 1 {name=l48
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 700 420 0 1 {name=l49
sig_type=std_logic
lab=VSS}
N 960 420 980 420 {lab=VC}
N 1020 390 1060 390 {lab=VSS}
N 1020 450 1060 450 {lab=VSS}
N 1020 420 1100 420 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 420 0 0 {name=MCC
L=4
W=20
nf=1
mult=20
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 960 420 0 0 {name=l50
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 1060 390 0 1 {name=l51
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1060 450 0 1 {name=l52
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1100 420 0 1 {name=l53
sig_type=std_logic
lab=VSS}
