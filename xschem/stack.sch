v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixing DAC current cell, stack from the source cascode to the output cascodes} -700 -1000 0 0 0.4 0.4 {}
T {units sets the source cascode size, wsw the data switch width, wlo the LO quad width} -700 -970 0 0 0.3 0.3 {}
T {and wcas the output cascode width (um).} -700 -945 0 0 0.3 0.3 {}
T {MSB 16 16 16 20, binary cells 8 8 8 10, 4 4 4 5, 2 2 2 2.5 and 1 1 1 1.25} -700 -920 0 0 0.3 0.3 {}
T {output cascodes} 100 -880 0 0 0.3 0.3 {}
T {LO switch quad} 100 -680 0 0 0.3 0.3 {}
T {data switches} 100 -480 0 0 0.3 0.3 {}
T {source cascode, over the units of the source array} 100 -280 0 0 0.3 0.3 {}
T {unit sources on a, b, sp and sn} 760 -280 0 0 0.3 0.3 {}
N 160 -180 180 -180 {lab=VBC}
N 220 -210 260 -210 {lab=x}
N 220 -150 260 -150 {lab=CS}
N 220 -180 300 -180 {lab=VSS}
N 160 -380 180 -380 {lab=DP}
N 220 -410 260 -410 {lab=a}
N 220 -350 260 -350 {lab=x}
N 220 -380 300 -380 {lab=VSS}
N 440 -380 460 -380 {lab=DN}
N 500 -410 540 -410 {lab=b}
N 500 -350 540 -350 {lab=x}
N 500 -380 580 -380 {lab=VSS}
N 160 -580 180 -580 {lab=LOPI}
N 220 -610 260 -610 {lab=sp}
N 220 -550 260 -550 {lab=a}
N 220 -580 300 -580 {lab=VSS}
N 440 -580 460 -580 {lab=LONI}
N 500 -610 540 -610 {lab=sn}
N 500 -550 540 -550 {lab=a}
N 500 -580 580 -580 {lab=VSS}
N 720 -580 740 -580 {lab=LOPI}
N 780 -610 820 -610 {lab=sn}
N 780 -550 820 -550 {lab=b}
N 780 -580 860 -580 {lab=VSS}
N 1000 -580 1020 -580 {lab=LONI}
N 1060 -610 1100 -610 {lab=sp}
N 1060 -550 1100 -550 {lab=b}
N 1060 -580 1140 -580 {lab=VSS}
N 160 -780 180 -780 {lab=VC}
N 220 -810 260 -810 {lab=OUTP}
N 220 -750 260 -750 {lab=sp}
N 220 -780 300 -780 {lab=VSS}
N 440 -780 460 -780 {lab=VC}
N 500 -810 540 -810 {lab=OUTN}
N 500 -750 540 -750 {lab=sn}
N 500 -780 580 -780 {lab=VSS}
N 820 -180 840 -180 {lab=VBS}
N 880 -210 920 -210 {lab=a}
N 880 -150 920 -150 {lab=VSS}
N 880 -180 960 -180 {lab=VSS}
N 1100 -180 1120 -180 {lab=VBS}
N 1160 -210 1200 -210 {lab=b}
N 1160 -150 1200 -150 {lab=VSS}
N 1160 -180 1240 -180 {lab=VSS}
N 820 0 840 0 {lab=VBS}
N 880 -30 920 -30 {lab=sp}
N 880 30 920 30 {lab=VSS}
N 880 0 960 0 {lab=VSS}
N 1100 0 1120 0 {lab=VBS}
N 1160 -30 1200 -30 {lab=sn}
N 1160 30 1200 30 {lab=VSS}
N 1160 0 1240 0 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=MSC
L=0.5
W=\{2.5*units\}
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 160 -180 0 0 {name=l20
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 260 -210 0 1 {name=l21
sig_type=std_logic
lab=x}
C {lab_pin.sym} 260 -150 0 1 {name=l22
sig_type=std_logic
lab=CS}
C {lab_pin.sym} 300 -180 0 1 {name=l23
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -380 0 0 {name=M2
L=0.15
W=\{wsw\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 160 -380 0 0 {name=l24
sig_type=std_logic
lab=DP}
C {lab_pin.sym} 260 -410 0 1 {name=l25
sig_type=std_logic
lab=a}
C {lab_pin.sym} 260 -350 0 1 {name=l26
sig_type=std_logic
lab=x}
C {lab_pin.sym} 300 -380 0 1 {name=l27
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -380 0 0 {name=M3
L=0.15
W=\{wsw\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 -380 0 0 {name=l28
sig_type=std_logic
lab=DN}
C {lab_pin.sym} 540 -410 0 1 {name=l29
sig_type=std_logic
lab=b}
C {lab_pin.sym} 540 -350 0 1 {name=l30
sig_type=std_logic
lab=x}
C {lab_pin.sym} 580 -380 0 1 {name=l31
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -580 0 0 {name=M4
L=0.15
W=\{wlo\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 160 -580 0 0 {name=l32
sig_type=std_logic
lab=LOPI}
C {lab_pin.sym} 260 -610 0 1 {name=l33
sig_type=std_logic
lab=sp}
C {lab_pin.sym} 260 -550 0 1 {name=l34
sig_type=std_logic
lab=a}
C {lab_pin.sym} 300 -580 0 1 {name=l35
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -580 0 0 {name=M5
L=0.15
W=\{wlo\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 -580 0 0 {name=l36
sig_type=std_logic
lab=LONI}
C {lab_pin.sym} 540 -610 0 1 {name=l37
sig_type=std_logic
lab=sn}
C {lab_pin.sym} 540 -550 0 1 {name=l38
sig_type=std_logic
lab=a}
C {lab_pin.sym} 580 -580 0 1 {name=l39
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 -580 0 0 {name=M6
L=0.15
W=\{wlo\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 720 -580 0 0 {name=l40
sig_type=std_logic
lab=LOPI}
C {lab_pin.sym} 820 -610 0 1 {name=l41
sig_type=std_logic
lab=sn}
C {lab_pin.sym} 820 -550 0 1 {name=l42
sig_type=std_logic
lab=b}
C {lab_pin.sym} 860 -580 0 1 {name=l43
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -580 0 0 {name=M7
L=0.15
W=\{wlo\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1000 -580 0 0 {name=l44
sig_type=std_logic
lab=LONI}
C {lab_pin.sym} 1100 -610 0 1 {name=l45
sig_type=std_logic
lab=sp}
C {lab_pin.sym} 1100 -550 0 1 {name=l46
sig_type=std_logic
lab=b}
C {lab_pin.sym} 1140 -580 0 1 {name=l47
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -780 0 0 {name=M8
L=0.5
W=\{wcas\}
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 160 -780 0 0 {name=l48
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 260 -810 0 1 {name=l49
sig_type=std_logic
lab=OUTP}
C {lab_pin.sym} 260 -750 0 1 {name=l50
sig_type=std_logic
lab=sp}
C {lab_pin.sym} 300 -780 0 1 {name=l51
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -780 0 0 {name=M9
L=0.5
W=\{wcas\}
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 440 -780 0 0 {name=l52
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 540 -810 0 1 {name=l53
sig_type=std_logic
lab=OUTN}
C {lab_pin.sym} 540 -750 0 1 {name=l54
sig_type=std_logic
lab=sn}
C {lab_pin.sym} 580 -780 0 1 {name=l55
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -180 0 0 {name=MBA
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l56
sig_type=std_logic
lab=VBS}
C {lab_pin.sym} 920 -210 0 1 {name=l57
sig_type=std_logic
lab=a}
C {lab_pin.sym} 920 -150 0 1 {name=l58
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 960 -180 0 1 {name=l59
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 -180 0 0 {name=MBB
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l60
sig_type=std_logic
lab=VBS}
C {lab_pin.sym} 1200 -210 0 1 {name=l61
sig_type=std_logic
lab=b}
C {lab_pin.sym} 1200 -150 0 1 {name=l62
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1240 -180 0 1 {name=l63
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 0 0 0 {name=MBP
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l64
sig_type=std_logic
lab=VBS}
C {lab_pin.sym} 920 -30 0 1 {name=l65
sig_type=std_logic
lab=sp}
C {lab_pin.sym} 920 30 0 1 {name=l66
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 960 0 0 1 {name=l67
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 0 0 0 {name=MBN
L=4
W=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l68
sig_type=std_logic
lab=VBS}
C {lab_pin.sym} 1200 -30 0 1 {name=l69
sig_type=std_logic
lab=sn}
C {lab_pin.sym} 1200 30 0 1 {name=l70
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1240 0 0 1 {name=l71
sig_type=std_logic
lab=VSS}
C {opin.sym} -680 -880 0 1 {name=p1
lab=OUTP}
C {opin.sym} -680 -860 0 1 {name=p2
lab=OUTN}
C {iopin.sym} -680 -840 0 0 {name=p3
lab=CS}
C {ipin.sym} -680 -820 0 0 {name=p4
lab=VBS}
C {ipin.sym} -680 -800 0 0 {name=p5
lab=VBC}
C {ipin.sym} -680 -780 0 0 {name=p6
lab=VC}
C {ipin.sym} -680 -760 0 0 {name=p7
lab=DP}
C {ipin.sym} -680 -740 0 0 {name=p8
lab=DN}
C {ipin.sym} -680 -720 0 0 {name=p9
lab=LOPI}
C {ipin.sym} -680 -700 0 0 {name=p10
lab=LONI}
C {iopin.sym} -680 -680 0 0 {name=p11
lab=VSS}
