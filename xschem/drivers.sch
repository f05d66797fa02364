v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixing DAC current cell, data latch and LO buffers} -700 -1000 0 0 0.4 0.4 {}
T {wsw and wlo are the cell's data switch and LO quad widths (um), which size the drivers.} -700 -970 0 0 0.3 0.3 {}
T {data latch and LO buffers} -420 -880 0 0 0.3 0.3 {}
T {The LO buffers are cross-coupled NANDs: LOPI and LONI each fall only} -420 -220 0 0 0.3 0.3 {}
T {after the other has risen, so the quad makes before it breaks.} -420 -195 0 0 0.3 0.3 {}
N -400 -730 -380 -730 {lab=D}
N -400 -710 -380 -710 {lab=CLK}
N -220 -730 -200 -730 {lab=DP}
N -220 -710 -200 -710 {lab=DN}
N -300 -790 -300 -770 {lab=VDD}
N -300 -670 -300 -650 {lab=VSS}
N -360 -490 -340 -490 {lab=LON}
N -360 -470 -340 -470 {lab=LONI}
N -260 -480 -240 -480 {lab=LOPI}
N -300 -540 -300 -520 {lab=VDD}
N -300 -440 -300 -420 {lab=VSS}
N -360 -310 -340 -310 {lab=LOP}
N -360 -290 -340 -290 {lab=LOPI}
N -260 -300 -240 -300 {lab=LONI}
N -300 -360 -300 -340 {lab=VDD}
N -300 -260 -300 -240 {lab=VSS}
C {latch.sym} -300 -720 0 0 {name=Xlatch
wdp=\{max(wsw/2,1)\}
wdn=\{max(3*wsw/16,0.63)\}}
C {lab_pin.sym} -400 -730 0 0 {name=l72
sig_type=std_logic
lab=D}
C {lab_pin.sym} -400 -710 0 0 {name=l73
sig_type=std_logic
lab=CLK}
C {lab_pin.sym} -200 -730 0 1 {name=l74
sig_type=std_logic
lab=DP}
C {lab_pin.sym} -200 -710 0 1 {name=l75
sig_type=std_logic
lab=DN}
C {lab_pin.sym} -300 -790 0 0 {name=l76
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -300 -650 0 0 {name=l77
sig_type=std_logic
lab=VSS}
C {nand.sym} -300 -480 0 0 {name=Xlop
wp=\{max(3*wlo/4,0.42)\}
wn=\{max(3*wlo/8,0.63)\}}
C {lab_pin.sym} -360 -490 0 0 {name=l78
sig_type=std_logic
lab=LON}
C {lab_pin.sym} -240 -480 0 1 {name=l79
sig_type=std_logic
lab=LOPI}
C {lab_pin.sym} -300 -540 0 0 {name=l80
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -300 -420 0 0 {name=l81
sig_type=std_logic
lab=VSS}
C {nand.sym} -300 -300 0 0 {name=Xlon
wp=\{max(3*wlo/4,0.42)\}
wn=\{max(3*wlo/8,0.63)\}}
C {lab_pin.sym} -360 -310 0 0 {name=l82
sig_type=std_logic
lab=LOP}
C {lab_pin.sym} -240 -300 0 1 {name=l83
sig_type=std_logic
lab=LONI}
C {lab_pin.sym} -300 -360 0 0 {name=l84
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -300 -240 0 0 {name=l85
sig_type=std_logic
lab=VSS}
C {lab_pin.sym} -360 -470 0 0 {name=l86
sig_type=std_logic
lab=LONI}
C {lab_pin.sym} -360 -290 0 0 {name=l87
sig_type=std_logic
lab=LOPI}
C {ipin.sym} -680 -880 0 0 {name=p1
lab=D}
C {ipin.sym} -680 -860 0 0 {name=p2
lab=CLK}
C {ipin.sym} -680 -840 0 0 {name=p3
lab=LOP}
C {ipin.sym} -680 -820 0 0 {name=p4
lab=LON}
C {opin.sym} -680 -800 0 1 {name=p5
lab=DP}
C {opin.sym} -680 -780 0 1 {name=p6
lab=DN}
C {opin.sym} -680 -760 0 1 {name=p7
lab=LOPI}
C {opin.sym} -680 -740 0 1 {name=p8
lab=LONI}
C {iopin.sym} -680 -720 0 0 {name=p9
lab=VDD}
C {iopin.sym} -680 -700 0 0 {name=p10
lab=VSS}
