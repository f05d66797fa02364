v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell_timing: setup and hold of the data latch in the cells of 1, 2, 4, 8 and 16 units} -400 -720 0 0 0.5 0.5 {}
T {Each cell has its own data source. The .control block moves every data edge by bisection and reruns tran.} -400 -680 0 0 0.3 0.3 {}
N -360 -470 -360 -450 {lab=vdda}
C {vsource.sym} -360 -420 0 0 {name=Vdda
value=\{vdda\}}
C {lab_pin.sym} -360 -470 0 0 {name=l1
sig_type=std_logic
lab=vdda}
C {gnd.sym} -360 -390 0 0 {name=l2
lab=0}
N -220 -470 -220 -450 {lab=vdd}
C {vsource.sym} -220 -420 0 0 {name=Vdd
value=\{vdd\}}
C {lab_pin.sym} -220 -470 0 0 {name=l3
sig_type=std_logic
lab=vdd}
C {gnd.sym} -220 -390 0 0 {name=l4
lab=0}
N -80 -470 -80 -450 {lab=vdda}
N -80 -390 -80 -370 {lab=vbs}
C {isource.sym} -80 -420 0 0 {name=Iref
value=125u}
C {lab_pin.sym} -80 -470 0 0 {name=l5
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -80 -370 0 0 {name=l6
sig_type=std_logic
lab=vbs}
N -300 -80 -280 -80 {lab=vbs}
N -120 -90 -100 -90 {lab=vbc}
N -120 -70 -100 -70 {lab=vc}
N -200 -150 -200 -130 {lab=vdda}
N -200 -30 -200 -10 {lab=0}
N -240 -30 -240 10 {lab=nr}
C {bias.sym} -200 -80 0 0 {name=Xb}
C {lab_pin.sym} -300 -80 0 0 {name=l7
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} -100 -90 0 1 {name=l8
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} -100 -70 0 1 {name=l9
sig_type=std_logic
lab=vc}
C {lab_pin.sym} -200 -150 0 0 {name=l10
sig_type=std_logic
lab=vdda}
C {gnd.sym} -200 -10 0 0 {name=l11
lab=0}
C {lab_pin.sym} -240 10 0 0 {name=l12
sig_type=std_logic
lab=nr}
T {reference units, in the source array} -320 80 0 0 0.3 0.3 {}
N -240 160 -220 160 {lab=vbs}
N -180 130 -140 130 {lab=nr}
N -180 190 -140 190 {lab=0}
N -180 160 -100 160 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 160 0 0 {name=MR
L=4
W=8
nf=1
mult=16
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -240 160 0 0 {name=l13
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} -140 130 0 1 {name=l14
sig_type=std_logic
lab=nr}
C {lab_pin.sym} -140 190 0 1 {name=l15
sig_type=std_logic
lab=0}
C {lab_pin.sym} -100 160 0 1 {name=l16
sig_type=std_logic
lab=0}
N -220 270 -220 290 {lab=clk}
C {vsource.sym} -220 320 0 0 {name=Vclk
value="PULSE(\{vdd\} \{vdd\} 0 100p 100p 1u 2u)"}
C {lab_pin.sym} -220 270 0 0 {name=l17
sig_type=std_logic
lab=clk}
C {gnd.sym} -220 350 0 0 {name=l18
lab=0}
N -80 270 -80 290 {lab=lop}
C {vsource.sym} -80 320 0 0 {name=Vlop
value=\{vdd\}}
C {lab_pin.sym} -80 270 0 0 {name=l19
sig_type=std_logic
lab=lop}
C {gnd.sym} -80 350 0 0 {name=l20
lab=0}
N 60 270 60 290 {lab=lon}
C {vsource.sym} 60 320 0 0 {name=Vlon
value=0}
C {lab_pin.sym} 60 270 0 0 {name=l21
sig_type=std_logic
lab=lon}
C {gnd.sym} 60 350 0 0 {name=l22
lab=0}
T {data, one source per cell} -400 440 0 0 0.3 0.3 {}
N -360 490 -360 510 {lab=d1}
C {vsource.sym} -360 540 0 0 {name=Vd1
value="PULSE(0 0 0 100p 100p 1u 2u)"}
C {lab_pin.sym} -360 490 0 0 {name=l23
sig_type=std_logic
lab=d1}
C {gnd.sym} -360 570 0 0 {name=l24
lab=0}
N -220 490 -220 510 {lab=d2}
C {vsource.sym} -220 540 0 0 {name=Vd2
value="PULSE(0 0 0 100p 100p 1u 2u)"}
C {lab_pin.sym} -220 490 0 0 {name=l25
sig_type=std_logic
lab=d2}
C {gnd.sym} -220 570 0 0 {name=l26
lab=0}
N -80 490 -80 510 {lab=d4}
C {vsource.sym} -80 540 0 0 {name=Vd4
value="PULSE(0 0 0 100p 100p 1u 2u)"}
C {lab_pin.sym} -80 490 0 0 {name=l27
sig_type=std_logic
lab=d4}
C {gnd.sym} -80 570 0 0 {name=l28
lab=0}
N 60 490 60 510 {lab=d8}
C {vsource.sym} 60 540 0 0 {name=Vd8
value="PULSE(0 0 0 100p 100p 1u 2u)"}
C {lab_pin.sym} 60 490 0 0 {name=l29
sig_type=std_logic
lab=d8}
C {gnd.sym} 60 570 0 0 {name=l30
lab=0}
N 200 490 200 510 {lab=d16}
C {vsource.sym} 200 540 0 0 {name=Vd16
value="PULSE(0 0 0 100p 100p 1u 2u)"}
C {lab_pin.sym} 200 490 0 0 {name=l31
sig_type=std_logic
lab=d16}
C {gnd.sym} 200 570 0 0 {name=l32
lab=0}
T {output loads} 540 -520 0 0 0.3 0.3 {}
N 560 -470 560 -450 {lab=vdda}
N 560 -390 560 -370 {lab=outp1}
C {res.sym} 560 -420 0 0 {name=Rp1
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 560 -470 0 0 {name=l33
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 560 -370 0 0 {name=l34
sig_type=std_logic
lab=outp1}
N 700 -470 700 -450 {lab=vdda}
N 700 -390 700 -370 {lab=outn1}
C {res.sym} 700 -420 0 0 {name=Rn1
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 700 -470 0 0 {name=l35
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 700 -370 0 0 {name=l36
sig_type=std_logic
lab=outn1}
N 840 -470 840 -450 {lab=vdda}
N 840 -390 840 -370 {lab=outp2}
C {res.sym} 840 -420 0 0 {name=Rp2
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 840 -470 0 0 {name=l37
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 840 -370 0 0 {name=l38
sig_type=std_logic
lab=outp2}
N 980 -470 980 -450 {lab=vdda}
N 980 -390 980 -370 {lab=outn2}
C {res.sym} 980 -420 0 0 {name=Rn2
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 980 -470 0 0 {name=l39
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 980 -370 0 0 {name=l40
sig_type=std_logic
lab=outn2}
N 1120 -470 1120 -450 {lab=vdda}
N 1120 -390 1120 -370 {lab=outp4}
C {res.sym} 1120 -420 0 0 {name=Rp4
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1120 -470 0 0 {name=l41
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1120 -370 0 0 {name=l42
sig_type=std_logic
lab=outp4}
N 1260 -470 1260 -450 {lab=vdda}
N 1260 -390 1260 -370 {lab=outn4}
C {res.sym} 1260 -420 0 0 {name=Rn4
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1260 -470 0 0 {name=l43
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1260 -370 0 0 {name=l44
sig_type=std_logic
lab=outn4}
N 1400 -470 1400 -450 {lab=vdda}
N 1400 -390 1400 -370 {lab=outp8}
C {res.sym} 1400 -420 0 0 {name=Rp8
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1400 -470 0 0 {name=l45
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1400 -370 0 0 {name=l46
sig_type=std_logic
lab=outp8}
N 1540 -470 1540 -450 {lab=vdda}
N 1540 -390 1540 -370 {lab=outn8}
C {res.sym} 1540 -420 0 0 {name=Rn8
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1540 -470 0 0 {name=l47
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1540 -370 0 0 {name=l48
sig_type=std_logic
lab=outn8}
N 1680 -470 1680 -450 {lab=vdda}
N 1680 -390 1680 -370 {lab=outp16}
C {res.sym} 1680 -420 0 0 {name=Rp16
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1680 -470 0 0 {name=l49
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1680 -370 0 0 {name=l50
sig_type=std_logic
lab=outp16}
N 1820 -470 1820 -450 {lab=vdda}
N 1820 -390 1820 -370 {lab=outn16}
C {res.sym} 1820 -420 0 0 {name=Rn16
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1820 -470 0 0 {name=l51
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 1820 -370 0 0 {name=l52
sig_type=std_logic
lab=outn16}
N 400 -90 420 -90 {lab=outp1}
N 400 -70 420 -70 {lab=outn1}
N 180 -140 200 -140 {lab=d1}
N 180 -120 200 -120 {lab=clk}
N 180 -100 200 -100 {lab=lop}
N 180 -80 200 -80 {lab=lon}
N 180 -60 200 -60 {lab=vbs}
N 180 -40 200 -40 {lab=vbc}
N 180 -20 200 -20 {lab=vc}
N 300 -200 300 -180 {lab=vdd}
N 300 20 300 40 {lab=0}
N 260 20 260 60 {lab=cs1}
C {cell.sym} 300 -80 0 0 {name=Xu1
units=1
wsw=1
wlo=1
wcas=1.25}
C {lab_pin.sym} 420 -90 0 1 {name=l53
sig_type=std_logic
lab=outp1}
C {lab_pin.sym} 420 -70 0 1 {name=l54
sig_type=std_logic
lab=outn1}
C {lab_pin.sym} 180 -140 0 0 {name=l55
sig_type=std_logic
lab=d1}
C {lab_pin.sym} 180 -120 0 0 {name=l56
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 -100 0 0 {name=l57
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 -80 0 0 {name=l58
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 -60 0 0 {name=l59
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 -40 0 0 {name=l60
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 -20 0 0 {name=l61
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 -200 0 0 {name=l62
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 40 0 0 {name=l63
lab=0}
C {lab_pin.sym} 260 60 0 0 {name=l64
sig_type=std_logic
lab=cs1}
T {Xu1 units, in the source array} 520 -20 0 0 0.3 0.3 {}
N 540 60 560 60 {lab=vbs}
N 600 30 640 30 {lab=cs1}
N 600 90 640 90 {lab=0}
N 600 60 680 60 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 60 0 0 {name=MS1
L=4
W=8
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l65
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 30 0 1 {name=l66
sig_type=std_logic
lab=cs1}
C {lab_pin.sym} 640 90 0 1 {name=l67
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 60 0 1 {name=l68
sig_type=std_logic
lab=0}
N 400 250 420 250 {lab=outp2}
N 400 270 420 270 {lab=outn2}
N 180 200 200 200 {lab=d2}
N 180 220 200 220 {lab=clk}
N 180 240 200 240 {lab=lop}
N 180 260 200 260 {lab=lon}
N 180 280 200 280 {lab=vbs}
N 180 300 200 300 {lab=vbc}
N 180 320 200 320 {lab=vc}
N 300 140 300 160 {lab=vdd}
N 300 360 300 380 {lab=0}
N 260 360 260 400 {lab=cs2}
C {cell.sym} 300 260 0 0 {name=Xu2
units=2
wsw=2
wlo=2
wcas=2.5}
C {lab_pin.sym} 420 250 0 1 {name=l69
sig_type=std_logic
lab=outp2}
C {lab_pin.sym} 420 270 0 1 {name=l70
sig_type=std_logic
lab=outn2}
C {lab_pin.sym} 180 200 0 0 {name=l71
sig_type=std_logic
lab=d2}
C {lab_pin.sym} 180 220 0 0 {name=l72
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 240 0 0 {name=l73
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 260 0 0 {name=l74
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 280 0 0 {name=l75
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 300 0 0 {name=l76
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 320 0 0 {name=l77
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 140 0 0 {name=l78
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 380 0 0 {name=l79
lab=0}
C {lab_pin.sym} 260 400 0 0 {name=l80
sig_type=std_logic
lab=cs2}
T {Xu2 units, in the source array} 520 320 0 0 0.3 0.3 {}
N 540 400 560 400 {lab=vbs}
N 600 370 640 370 {lab=cs2}
N 600 430 640 430 {lab=0}
N 600 400 680 400 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 400 0 0 {name=MS2
L=4
W=8
nf=1
mult=4
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l81
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 370 0 1 {name=l82
sig_type=std_logic
lab=cs2}
C {lab_pin.sym} 640 430 0 1 {name=l83
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 400 0 1 {name=l84
sig_type=std_logic
lab=0}
N 400 590 420 590 {lab=outp4}
N 400 610 420 610 {lab=outn4}
N 180 540 200 540 {lab=d4}
N 180 560 200 560 {lab=clk}
N 180 580 200 580 {lab=lop}
N 180 600 200 600 {lab=lon}
N 180 620 200 620 {lab=vbs}
N 180 640 200 640 {lab=vbc}
N 180 660 200 660 {lab=vc}
N 300 480 300 500 {lab=vdd}
N 300 700 300 720 {lab=0}
N 260 700 260 740 {lab=cs4}
C {cell.sym} 300 600 0 0 {name=Xu4
units=4
wsw=4
wlo=4
wcas=5}
C {lab_pin.sym} 420 590 0 1 {name=l85
sig_type=std_logic
lab=outp4}
C {lab_pin.sym} 420 610 0 1 {name=l86
sig_type=std_logic
lab=outn4}
C {lab_pin.sym} 180 540 0 0 {name=l87
sig_type=std_logic
lab=d4}
C {lab_pin.sym} 180 560 0 0 {name=l88
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 580 0 0 {name=l89
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 600 0 0 {name=l90
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 620 0 0 {name=l91
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 640 0 0 {name=l92
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 660 0 0 {name=l93
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 480 0 0 {name=l94
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 720 0 0 {name=l95
lab=0}
C {lab_pin.sym} 260 740 0 0 {name=l96
sig_type=std_logic
lab=cs4}
T {Xu4 units, in the source array} 520 660 0 0 0.3 0.3 {}
N 540 740 560 740 {lab=vbs}
N 600 710 640 710 {lab=cs4}
N 600 770 640 770 {lab=0}
N 600 740 680 740 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 740 0 0 {name=MS4
L=4
W=8
nf=1
mult=8
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 740 0 0 {name=l97
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 710 0 1 {name=l98
sig_type=std_logic
lab=cs4}
C {lab_pin.sym} 640 770 0 1 {name=l99
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 740 0 1 {name=l100
sig_type=std_logic
lab=0}
N 400 930 420 930 {lab=outp8}
N 400 950 420 950 {lab=outn8}
N 180 880 200 880 {lab=d8}
N 180 900 200 900 {lab=clk}
N 180 920 200 920 {lab=lop}
N 180 940 200 940 {lab=lon}
N 180 960 200 960 {lab=vbs}
N 180 980 200 980 {lab=vbc}
N 180 1000 200 1000 {lab=vc}
N 300 820 300 840 {lab=vdd}
N 300 1040 300 1060 {lab=0}
N 260 1040 260 1080 {lab=cs8}
C {cell.sym} 300 940 0 0 {name=Xu8
units=8
wsw=8
wlo=8
wcas=10}
C {lab_pin.sym} 420 930 0 1 {name=l101
sig_type=std_logic
lab=outp8}
C {lab_pin.sym} 420 950 0 1 {name=l102
sig_type=std_logic
lab=outn8}
C {lab_pin.sym} 180 880 0 0 {name=l103
sig_type=std_logic
lab=d8}
C {lab_pin.sym} 180 900 0 0 {name=l104
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 920 0 0 {name=l105
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 940 0 0 {name=l106
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 960 0 0 {name=l107
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 980 0 0 {name=l108
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 1000 0 0 {name=l109
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 820 0 0 {name=l110
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 1060 0 0 {name=l111
lab=0}
C {lab_pin.sym} 260 1080 0 0 {name=l112
sig_type=std_logic
lab=cs8}
T {Xu8 units, in the source array} 520 1000 0 0 0.3 0.3 {}
N 540 1080 560 1080 {lab=vbs}
N 600 1050 640 1050 {lab=cs8}
N 600 1110 640 1110 {lab=0}
N 600 1080 680 1080 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 1080 0 0 {name=MS8
L=4
W=8
nf=1
mult=16
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 1080 0 0 {name=l113
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 1050 0 1 {name=l114
sig_type=std_logic
lab=cs8}
C {lab_pin.sym} 640 1110 0 1 {name=l115
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 1080 0 1 {name=l116
sig_type=std_logic
lab=0}
N 400 1270 420 1270 {lab=outp16}
N 400 1290 420 1290 {lab=outn16}
N 180 1220 200 1220 {lab=d16}
N 180 1240 200 1240 {lab=clk}
N 180 1260 200 1260 {lab=lop}
N 180 1280 200 1280 {lab=lon}
N 180 1300 200 1300 {lab=vbs}
N 180 1320 200 1320 {lab=vbc}
N 180 1340 200 1340 {lab=vc}
N 300 1160 300 1180 {lab=vdd}
N 300 1380 300 1400 {lab=0}
N 260 1380 260 1420 {lab=cs16}
C {cell.sym} 300 1280 0 0 {name=Xu16
units=16
wsw=16
wlo=16
wcas=20}
C {lab_pin.sym} 420 1270 0 1 {name=l117
sig_type=std_logic
lab=outp16}
C {lab_pin.sym} 420 1290 0 1 {name=l118
sig_type=std_logic
lab=outn16}
C {lab_pin.sym} 180 1220 0 0 {name=l119
sig_type=std_logic
lab=d16}
C {lab_pin.sym} 180 1240 0 0 {name=l120
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 1260 0 0 {name=l121
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 1280 0 0 {name=l122
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 1300 0 0 {name=l123
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 1320 0 0 {name=l124
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 1340 0 0 {name=l125
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 1160 0 0 {name=l126
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 1400 0 0 {name=l127
lab=0}
C {lab_pin.sym} 260 1420 0 0 {name=l128
sig_type=std_logic
lab=cs16}
T {Xu16 units, in the source array} 520 1340 0 0 0.3 0.3 {}
N 540 1420 560 1420 {lab=vbs}
N 600 1390 640 1390 {lab=cs16}
N 600 1450 640 1450 {lab=0}
N 600 1420 680 1420 {lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 1420 0 0 {name=MS16
L=4
W=8
nf=1
mult=32
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 1420 0 0 {name=l129
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 1390 0 1 {name=l130
sig_type=std_logic
lab=cs16}
C {lab_pin.sym} 640 1450 0 1 {name=l131
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 1420 0 1 {name=l132
sig_type=std_logic
lab=0}
C {code_shown.sym} 1000 -300 0 0 {name=CONTROL
only_toplevel=true
value=".control
save v(clk) v(xu1.dp) v(xu1.dn) v(xu2.dp) v(xu2.dn) v(xu4.dp) v(xu4.dn) v(xu8.dp) v(xu8.dn) v(xu16.dp) v(xu16.dn)

* edges at their 50 % points, limits
let half = 2.551n
let edge = 100p
let fall = 0.4n
let rise = fall + half
let glitch_v = 0.18
let shift = 2p
let window = rise - edge / 2
let last = rise + 0.6n
let settled = rise + 1n
let window2 = rise + 2 * half - edge / 2
let last2 = rise + 2 * half + 0.6n
let start = fall - edge / 2
set window = $&window
set last = $&last
set settled = $&settled
set window2 = $&window2
set last2 = $&last2
set start = $&start
alter @vclk[pulse] = [ 1.8 0 $start 100p 100p 2.451n 5.102n ]

* Search state lives in the const plot, because every tran opens a new current plot
* and let writes into that one. Braces end a variable name before a dot or a bracket.
* Every meas goes to /dev/null, or the runner would take its printout for a figure.
foreach u 1 2 4 8 16
  let hold$u = -1
  let setup$u = -1
  let delay$u = -1
  let ref$u = vector(2)
  let hold_bad$u = 0
  let setup_bad$u = 0
  let code_ok$u = 0
end

* hold: data leaves the latched bit th after CLK falls
foreach old 0 1
  let vold = 1.8 * $old
  let vnew = 1.8 - vold
  set vold = $&vold
  set vnew = $&vnew
  foreach u 1 2 4 8 16
    let fail$u = -300p
    let pass$u = 212p
  end
  repeat 9
    foreach u 1 2 4 8 16
      let start = fall + (fail$u + pass$u) / 2 - edge / 2
      set start = $&start
      alter @vd\{$u\}[pulse] = [ $vold $vnew $start 100p 100p 10n 20n ]
    end
    tran 5p 3.6n
    foreach u 1 2 4 8 16
      meas tran dp_max$u MAX v(xu\{$u\}.dp) TO=$window > /dev/null
      meas tran dp_min$u MIN v(xu\{$u\}.dp) TO=$window > /dev/null
      meas tran dn_max$u MAX v(xu\{$u\}.dn) TO=$window > /dev/null
      meas tran dn_min$u MIN v(xu\{$u\}.dn) TO=$window > /dev/null
      meas tran dp_end$u FIND v(xu\{$u\}.dp) AT=$last > /dev/null
      let ok$u = (dp_max$u le vold + glitch_v) * (dp_min$u ge vold - glitch_v) * (dn_max$u le vnew + glitch_v) * (dn_min$u ge vnew - glitch_v) * (abs(dp_end$u - vnew) le glitch_v)
    end
    set run = $curplot
    setplot const
    foreach u 1 2 4 8 16
      let middle = (fail$u + pass$u) / 2
      let pass$u = \{$run\}.ok$u * middle + (1 - \{$run\}.ok$u) * pass$u
      let fail$u = (1 - \{$run\}.ok$u) * middle + \{$run\}.ok$u * fail$u
    end
    destroy all
  end
  foreach u 1 2 4 8 16
    let hold_bad$u = hold_bad$u + (pass$u ge 212p) + (fail$u le -300p)
    let hold$u = hold$u + (pass$u - hold$u) * (pass$u gt hold$u)
  end
end

* setup: data reaches the new bit ts before CLK rises, against data a half period early
foreach old 0 1
  let vold = 1.8 * $old
  let vnew = 1.8 - vold
  set vold = $&vold
  set vnew = $&vnew
  foreach u 1 2 4 8 16
    let start = rise - half - edge / 2
    set start = $&start
    alter @vd\{$u\}[pulse] = [ $vold $vnew $start 100p 100p 10n 20n ]
  end
  tran 5p 3.8n
  foreach u 1 2 4 8 16
    meas tran cross$u WHEN v(xu\{$u\}.dp)=v(xu\{$u\}.dn) CROSS=1 > /dev/null
  end
  set run = $curplot
  setplot const
  foreach u 1 2 4 8 16
    let ref\{$u\}[$old] = \{$run\}.cross$u
    let delay$u = delay$u + (ref\{$u\}[$old] - rise - delay$u) * (ref\{$u\}[$old] - rise gt delay$u)
    let fail$u = -100p
    let pass$u = 412p
  end
  destroy all
  repeat 9
    foreach u 1 2 4 8 16
      let start = rise - (fail$u + pass$u) / 2 - edge / 2
      set start = $&start
      alter @vd\{$u\}[pulse] = [ $vold $vnew $start 100p 100p 10n 20n ]
    end
    tran 5p 3.8n
    foreach u 1 2 4 8 16
      meas tran cross$u WHEN v(xu\{$u\}.dp)=v(xu\{$u\}.dn) CROSS=1 > /dev/null
      let ok$u = abs(cross$u - ref\{$u\}[$old]) le shift
    end
    set run = $curplot
    setplot const
    foreach u 1 2 4 8 16
      let middle = (fail$u + pass$u) / 2
      let pass$u = \{$run\}.ok$u * middle + (1 - \{$run\}.ok$u) * pass$u
      let fail$u = (1 - \{$run\}.ok$u) * middle + \{$run\}.ok$u * fail$u
    end
    destroy all
  end
  foreach u 1 2 4 8 16
    let setup_bad$u = setup_bad$u + (pass$u ge 412p) + (fail$u le -100p)
    let setup$u = setup$u + (pass$u - setup$u) * (pass$u gt setup$u)
  end
end

* both limits at once: the new bit from setup before CLK rises until hold after it falls
foreach old 0 1
  let vold = 1.8 * $old
  let vnew = 1.8 - vold
  set vold = $&vold
  set vnew = $&vnew
  foreach u 1 2 4 8 16
    let start = rise - setup$u - edge / 2
    let width = half + setup$u + hold$u - edge
    set start = $&start
    set width = $&width
    alter @vd\{$u\}[pulse] = [ $vold $vnew $start 100p 100p $width 20n ]
  end
  tran 5p 8.7n
  foreach u 1 2 4 8 16
    meas tran cross$u WHEN v(xu\{$u\}.dp)=v(xu\{$u\}.dn) CROSS=1 > /dev/null
    meas tran dp_max$u MAX v(xu\{$u\}.dp) FROM=$settled TO=$window2 > /dev/null
    meas tran dp_min$u MIN v(xu\{$u\}.dp) FROM=$settled TO=$window2 > /dev/null
    meas tran dn_max$u MAX v(xu\{$u\}.dn) FROM=$settled TO=$window2 > /dev/null
    meas tran dn_min$u MIN v(xu\{$u\}.dn) FROM=$settled TO=$window2 > /dev/null
    meas tran dp_end$u FIND v(xu\{$u\}.dp) AT=$last2 > /dev/null
    let ok$u = (abs(cross$u - ref\{$u\}[$old]) le shift) * (dp_max$u le vnew + glitch_v) * (dp_min$u ge vnew - glitch_v) * (dn_max$u le vold + glitch_v) * (dn_min$u ge vold - glitch_v) * (abs(dp_end$u - vold) le glitch_v)
  end
  set run = $curplot
  setplot const
  foreach u 1 2 4 8 16
    let code_ok$u = code_ok$u + \{$run\}.ok$u
  end
  destroy all
end

* figures, in ps
foreach u 1 2 4 8 16
  let value = floor(setup$u * 1e12 + 0.5)
  if setup_bad$u
    echo \\"setup_ps_u$u = unbracketed\\"
  else
    echo \\"setup_ps_u$u = $&value\\"
  end
  let value = floor(hold$u * 1e12 + 0.5)
  if hold_bad$u
    echo \\"hold_ps_u$u = unbracketed\\"
  else
    echo \\"hold_ps_u$u = $&value\\"
  end
  let value = delay$u * 1e12
  echo \\"clk_out_ps_u$u = $&value\\"
  let value = code_ok$u eq 2
  echo \\"code_ok_u$u = $&value\\"
end
.endc"}
