v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {D latch, transparent while CLK is high} -480 -560 0 0 0.4 0.4 {}
T {DP follows D and DN is its complement. Both are driven from} -480 -530 0 0 0.3 0.3 {}
T {equal transmission gates into a weak cross-coupled pair.} -480 -505 0 0 0.3 0.3 {}
T {clock and data inverters} -200 -460 0 0 0.3 0.3 {}
T {transmission gates} 200 -460 0 0 0.3 0.3 {}
T {weak cross-coupled pair} 600 -460 0 0 0.3 0.3 {}
T {output drivers, cross-coupled NANDs} 1000 -460 0 0 0.3 0.3 {}
T {DP and DN each fall only after the other has risen.} 1000 -435 0 0 0.3 0.3 {}
N -160 -360 -140 -360 {lab=CLK}
N -60 -360 -40 -360 {lab=clkb}
N -100 -420 -100 -400 {lab=VDD}
N -100 -320 -100 -300 {lab=VSS}
N -160 -180 -140 -180 {lab=D}
N -60 -180 -40 -180 {lab=db}
N -100 -240 -100 -220 {lab=VDD}
N -100 -140 -100 -120 {lab=VSS}
N 260 -380 280 -380 {lab=CLK}
N 320 -410 360 -410 {lab=q}
N 320 -350 360 -350 {lab=D}
N 320 -380 400 -380 {lab=VSS}
N 260 -220 280 -220 {lab=clkb}
N 320 -250 360 -250 {lab=D}
N 320 -190 360 -190 {lab=q}
N 320 -220 400 -220 {lab=VDD}
N 260 -20 280 -20 {lab=CLK}
N 320 -50 360 -50 {lab=qb}
N 320 10 360 10 {lab=db}
N 320 -20 400 -20 {lab=VSS}
N 260 140 280 140 {lab=clkb}
N 320 110 360 110 {lab=db}
N 320 170 360 170 {lab=qb}
N 320 140 400 140 {lab=VDD}
N 660 -380 680 -380 {lab=q}
N 720 -410 760 -410 {lab=VDD}
N 720 -350 760 -350 {lab=qb}
N 720 -380 800 -380 {lab=VDD}
N 660 -220 680 -220 {lab=q}
N 720 -250 760 -250 {lab=k1}
N 720 -190 760 -190 {lab=VSS}
N 720 -220 800 -220 {lab=VSS}
N 660 -20 680 -20 {lab=qb}
N 720 -50 760 -50 {lab=VDD}
N 720 10 760 10 {lab=q}
N 720 -20 800 -20 {lab=VDD}
N 660 140 680 140 {lab=qb}
N 720 110 760 110 {lab=k2}
N 720 170 760 170 {lab=VSS}
N 720 140 800 140 {lab=VSS}
N 1040 -370 1060 -370 {lab=qb}
N 1040 -350 1060 -350 {lab=DN}
N 1140 -360 1160 -360 {lab=DP}
N 1100 -420 1100 -400 {lab=VDD}
N 1100 -320 1100 -300 {lab=VSS}
N 1040 -190 1060 -190 {lab=q}
N 1040 -170 1060 -170 {lab=DP}
N 1140 -180 1160 -180 {lab=DN}
N 1100 -240 1100 -220 {lab=VDD}
N 1100 -140 1100 -120 {lab=VSS}
C {ipin.sym} -460 -440 0 0 {name=p1
lab=D}
C {ipin.sym} -460 -420 0 0 {name=p2
lab=CLK}
C {opin.sym} -460 -400 0 1 {name=p3
lab=DP}
C {opin.sym} -460 -380 0 1 {name=p4
lab=DN}
C {iopin.sym} -460 -360 0 0 {name=p5
lab=VDD}
C {iopin.sym} -460 -340 0 0 {name=p6
lab=VSS}
C {inv.sym} -100 -360 0 0 {name=Xck
wp=0.84
wn=0.84}
C {lab_pin.sym} -160 -360 0 0 {name=l7
sig_type=std_logic
lab=CLK}
C {lab_pin.sym} -40 -360 0 1 {name=l8
sig_type=std_logic
lab=clkb}
C {lab_pin.sym} -100 -420 0 0 {name=l9
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -100 -300 0 0 {name=l10
sig_type=std_logic
lab=VSS}
C {inv.sym} -100 -180 0 0 {name=Xdb
wp=1.26
wn=1.26}
C {lab_pin.sym} -160 -180 0 0 {name=l11
sig_type=std_logic
lab=D}
C {lab_pin.sym} -40 -180 0 1 {name=l12
sig_type=std_logic
lab=db}
C {lab_pin.sym} -100 -240 0 0 {name=l13
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -100 -120 0 0 {name=l14
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=Nt1
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 -380 0 0 {name=l15
sig_type=std_logic
lab=CLK}
C {lab_pin.sym} 360 -410 0 1 {name=l16
sig_type=std_logic
lab=q}
C {lab_pin.sym} 360 -350 0 1 {name=l17
sig_type=std_logic
lab=D}
C {lab_pin.sym} 400 -380 0 1 {name=l18
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=Pt1
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 -220 0 0 {name=l19
sig_type=std_logic
lab=clkb}
C {lab_pin.sym} 360 -250 0 1 {name=l20
sig_type=std_logic
lab=D}
C {lab_pin.sym} 360 -190 0 1 {name=l21
sig_type=std_logic
lab=q}
C {lab_pin.sym} 400 -220 0 1 {name=l22
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=Nt2
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 -20 0 0 {name=l23
sig_type=std_logic
lab=CLK}
C {lab_pin.sym} 360 -50 0 1 {name=l24
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 360 10 0 1 {name=l25
sig_type=std_logic
lab=db}
C {lab_pin.sym} 400 -20 0 1 {name=l26
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=Pt2
L=0.15
W=1.68
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 260 140 0 0 {name=l27
sig_type=std_logic
lab=clkb}
C {lab_pin.sym} 360 110 0 1 {name=l28
sig_type=std_logic
lab=db}
C {lab_pin.sym} 360 170 0 1 {name=l29
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 400 140 0 1 {name=l30
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -380 0 0 {name=Pk1
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -380 0 0 {name=l31
sig_type=std_logic
lab=q}
C {lab_pin.sym} 760 -410 0 1 {name=l32
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 760 -350 0 1 {name=l33
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 800 -380 0 1 {name=l34
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=Nk1
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -220 0 0 {name=l35
sig_type=std_logic
lab=q}
C {lab_pin.sym} 760 -250 0 1 {name=l36
sig_type=std_logic
lab=k1}
C {lab_pin.sym} 760 -190 0 1 {name=l37
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 800 -220 0 1 {name=l38
sig_type=std_logic
lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=Pk2
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 -20 0 0 {name=l39
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 760 -50 0 1 {name=l40
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 760 10 0 1 {name=l41
sig_type=std_logic
lab=q}
C {lab_pin.sym} 800 -20 0 1 {name=l42
sig_type=std_logic
lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=Nk2
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 660 140 0 0 {name=l43
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 760 110 0 1 {name=l44
sig_type=std_logic
lab=k2}
C {lab_pin.sym} 760 170 0 1 {name=l45
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 800 140 0 1 {name=l46
sig_type=std_logic
lab=VSS}
C {nand.sym} 1100 -360 0 0 {name=Xdp
wp=\{wdp\}
wn=\{wdn\}}
C {lab_pin.sym} 1040 -370 0 0 {name=l47
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 1160 -360 0 1 {name=l48
sig_type=std_logic
lab=DP}
C {lab_pin.sym} 1100 -420 0 0 {name=l49
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 1100 -300 0 0 {name=l50
sig_type=std_logic
lab=VSS}
C {nand.sym} 1100 -180 0 0 {name=Xdn
wp=\{wdp\}
wn=\{wdn\}}
C {lab_pin.sym} 1040 -190 0 0 {name=l51
sig_type=std_logic
lab=q}
C {lab_pin.sym} 1160 -180 0 1 {name=l52
sig_type=std_logic
lab=DN}
C {lab_pin.sym} 1100 -240 0 0 {name=l53
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 1100 -120 0 0 {name=l54
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} 1040 -350 0 0 {name=l55
sig_type=std_logic
lab=DN}
C {lab_pin.sym} 1040 -170 0 0 {name=l56
sig_type=std_logic
lab=DP}
N 860 -220 880 -220 {lab=VDD}
N 920 -250 960 -250 {lab=qb}
N 920 -190 960 -190 {lab=k1}
N 920 -220 1000 -220 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=Nc1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -220 0 0 {name=l80
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 960 -250 0 1 {name=l81
sig_type=std_logic
lab=qb}
C {lab_pin.sym} 960 -190 0 1 {name=l82
sig_type=std_logic
lab=k1}
C {lab_pin.sym} 1000 -220 0 1 {name=l83
sig_type=std_logic
lab=VSS}
N 860 140 880 140 {lab=VDD}
N 920 110 960 110 {lab=q}
N 920 170 960 170 {lab=k2}
N 920 140 1000 140 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=Nc2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 140 0 0 {name=l84
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} 960 110 0 1 {name=l85
sig_type=std_logic
lab=q}
C {lab_pin.sym} 960 170 0 1 {name=l86
sig_type=std_logic
lab=k2}
C {lab_pin.sym} 1000 140 0 1 {name=l87
sig_type=std_logic
lab=VSS}
