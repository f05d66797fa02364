v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit_mm: 40 units mirrored from one reference unit fed IREF/8} -400 -720 0 0 0.5 0.5 {}
T {XR is the reference unit, XU1 to XU40 the mirrored units, each with its own 0 V probe Vm.} -400 -680 0 0 0.3 0.3 {}
N -360 -470 -360 -450 {lab=vdda}
N -220 -470 -220 -450 {lab=vdda}
N -220 -390 -220 -370 {lab=g}
N -40 -480 -40 -460 {lab=g}
N -100 -420 -80 -420 {lab=g}
N -40 -380 -40 -360 {lab=0}
N 120 -470 120 -450 {lab=d}
N -360 -230 -360 -210 {lab=d}
N -360 -150 -360 -130 {lab=d1}
N -240 -240 -240 -220 {lab=d1}
N -300 -180 -280 -180 {lab=g}
N -240 -140 -240 -120 {lab=0}
N -100 -230 -100 -210 {lab=d}
N -100 -150 -100 -130 {lab=d2}
N 20 -240 20 -220 {lab=d2}
N -40 -180 -20 -180 {lab=g}
N 20 -140 20 -120 {lab=0}
N 160 -230 160 -210 {lab=d}
N 160 -150 160 -130 {lab=d3}
N 280 -240 280 -220 {lab=d3}
N 220 -180 240 -180 {lab=g}
N 280 -140 280 -120 {lab=0}
N 420 -230 420 -210 {lab=d}
N 420 -150 420 -130 {lab=d4}
N 540 -240 540 -220 {lab=d4}
N 480 -180 500 -180 {lab=g}
N 540 -140 540 -120 {lab=0}
N 680 -230 680 -210 {lab=d}
N 680 -150 680 -130 {lab=d5}
N 800 -240 800 -220 {lab=d5}
N 740 -180 760 -180 {lab=g}
N 800 -140 800 -120 {lab=0}
N 940 -230 940 -210 {lab=d}
N 940 -150 940 -130 {lab=d6}
N 1060 -240 1060 -220 {lab=d6}
N 1000 -180 1020 -180 {lab=g}
N 1060 -140 1060 -120 {lab=0}
N 1200 -230 1200 -210 {lab=d}
N 1200 -150 1200 -130 {lab=d7}
N 1320 -240 1320 -220 {lab=d7}
N 1260 -180 1280 -180 {lab=g}
N 1320 -140 1320 -120 {lab=0}
N 1460 -230 1460 -210 {lab=d}
N 1460 -150 1460 -130 {lab=d8}
N 1580 -240 1580 -220 {lab=d8}
N 1520 -180 1540 -180 {lab=g}
N 1580 -140 1580 -120 {lab=0}
N -360 -30 -360 -10 {lab=d}
N -360 50 -360 70 {lab=d9}
N -240 -40 -240 -20 {lab=d9}
N -300 20 -280 20 {lab=g}
N -240 60 -240 80 {lab=0}
N -100 -30 -100 -10 {lab=d}
N -100 50 -100 70 {lab=d10}
N 20 -40 20 -20 {lab=d10}
N -40 20 -20 20 {lab=g}
N 20 60 20 80 {lab=0}
N 160 -30 160 -10 {lab=d}
N 160 50 160 70 {lab=d11}
N 280 -40 280 -20 {lab=d11}
N 220 20 240 20 {lab=g}
N 280 60 280 80 {lab=0}
N 420 -30 420 -10 {lab=d}
N 420 50 420 70 {lab=d12}
N 540 -40 540 -20 {lab=d12}
N 480 20 500 20 {lab=g}
N 540 60 540 80 {lab=0}
N 680 -30 680 -10 {lab=d}
N 680 50 680 70 {lab=d13}
N 800 -40 800 -20 {lab=d13}
N 740 20 760 20 {lab=g}
N 800 60 800 80 {lab=0}
N 940 -30 940 -10 {lab=d}
N 940 50 940 70 {lab=d14}
N 1060 -40 1060 -20 {lab=d14}
N 1000 20 1020 20 {lab=g}
N 1060 60 1060 80 {lab=0}
N 1200 -30 1200 -10 {lab=d}
N 1200 50 1200 70 {lab=d15}
N 1320 -40 1320 -20 {lab=d15}
N 1260 20 1280 20 {lab=g}
N 1320 60 1320 80 {lab=0}
N 1460 -30 1460 -10 {lab=d}
N 1460 50 1460 70 {lab=d16}
N 1580 -40 1580 -20 {lab=d16}
N 1520 20 1540 20 {lab=g}
N 1580 60 1580 80 {lab=0}
N -360 170 -360 190 {lab=d}
N -360 250 -360 270 {lab=d17}
N -240 160 -240 180 {lab=d17}
N -300 220 -280 220 {lab=g}
N -240 260 -240 280 {lab=0}
N -100 170 -100 190 {lab=d}
N -100 250 -100 270 {lab=d18}
N 20 160 20 180 {lab=d18}
N -40 220 -20 220 {lab=g}
N 20 260 20 280 {lab=0}
N 160 170 160 190 {lab=d}
N 160 250 160 270 {lab=d19}
N 280 160 280 180 {lab=d19}
N 220 220 240 220 {lab=g}
N 280 260 280 280 {lab=0}
N 420 170 420 190 {lab=d}
N 420 250 420 270 {lab=d20}
N 540 160 540 180 {lab=d20}
N 480 220 500 220 {lab=g}
N 540 260 540 280 {lab=0}
N 680 170 680 190 {lab=d}
N 680 250 680 270 {lab=d21}
N 800 160 800 180 {lab=d21}
N 740 220 760 220 {lab=g}
N 800 260 800 280 {lab=0}
N 940 170 940 190 {lab=d}
N 940 250 940 270 {lab=d22}
N 1060 160 1060 180 {lab=d22}
N 1000 220 1020 220 {lab=g}
N 1060 260 1060 280 {lab=0}
N 1200 170 1200 190 {lab=d}
N 1200 250 1200 270 {lab=d23}
N 1320 160 1320 180 {lab=d23}
N 1260 220 1280 220 {lab=g}
N 1320 260 1320 280 {lab=0}
N 1460 170 1460 190 {lab=d}
N 1460 250 1460 270 {lab=d24}
N 1580 160 1580 180 {lab=d24}
N 1520 220 1540 220 {lab=g}
N 1580 260 1580 280 {lab=0}
N -360 370 -360 390 {lab=d}
N -360 450 -360 470 {lab=d25}
N -240 360 -240 380 {lab=d25}
N -300 420 -280 420 {lab=g}
N -240 460 -240 480 {lab=0}
N -100 370 -100 390 {lab=d}
N -100 450 -100 470 {lab=d26}
N 20 360 20 380 {lab=d26}
N -40 420 -20 420 {lab=g}
N 20 460 20 480 {lab=0}
N 160 370 160 390 {lab=d}
N 160 450 160 470 {lab=d27}
N 280 360 280 380 {lab=d27}
N 220 420 240 420 {lab=g}
N 280 460 280 480 {lab=0}
N 420 370 420 390 {lab=d}
N 420 450 420 470 {lab=d28}
N 540 360 540 380 {lab=d28}
N 480 420 500 420 {lab=g}
N 540 460 540 480 {lab=0}
N 680 370 680 390 {lab=d}
N 680 450 680 470 {lab=d29}
N 800 360 800 380 {lab=d29}
N 740 420 760 420 {lab=g}
N 800 460 800 480 {lab=0}
N 940 370 940 390 {lab=d}
N 940 450 940 470 {lab=d30}
N 1060 360 1060 380 {lab=d30}
N 1000 420 1020 420 {lab=g}
N 1060 460 1060 480 {lab=0}
N 1200 370 1200 390 {lab=d}
N 1200 450 1200 470 {lab=d31}
N 1320 360 1320 380 {lab=d31}
N 1260 420 1280 420 {lab=g}
N 1320 460 1320 480 {lab=0}
N 1460 370 1460 390 {lab=d}
N 1460 450 1460 470 {lab=d32}
N 1580 360 1580 380 {lab=d32}
N 1520 420 1540 420 {lab=g}
N 1580 460 1580 480 {lab=0}
N -360 570 -360 590 {lab=d}
N -360 650 -360 670 {lab=d33}
N -240 560 -240 580 {lab=d33}
N -300 620 -280 620 {lab=g}
N -240 660 -240 680 {lab=0}
N -100 570 -100 590 {lab=d}
N -100 650 -100 670 {lab=d34}
N 20 560 20 580 {lab=d34}
N -40 620 -20 620 {lab=g}
N 20 660 20 680 {lab=0}
N 160 570 160 590 {lab=d}
N 160 650 160 670 {lab=d35}
N 280 560 280 580 {lab=d35}
N 220 620 240 620 {lab=g}
N 280 660 280 680 {lab=0}
N 420 570 420 590 {lab=d}
N 420 650 420 670 {lab=d36}
N 540 560 540 580 {lab=d36}
N 480 620 500 620 {lab=g}
N 540 660 540 680 {lab=0}
N 680 570 680 590 {lab=d}
N 680 650 680 670 {lab=d37}
N 800 560 800 580 {lab=d37}
N 740 620 760 620 {lab=g}
N 800 660 800 680 {lab=0}
N 940 570 940 590 {lab=d}
N 940 650 940 670 {lab=d38}
N 1060 560 1060 580 {lab=d38}
N 1000 620 1020 620 {lab=g}
N 1060 660 1060 680 {lab=0}
N 1200 570 1200 590 {lab=d}
N 1200 650 1200 670 {lab=d39}
N 1320 560 1320 580 {lab=d39}
N 1260 620 1280 620 {lab=g}
N 1320 660 1320 680 {lab=0}
N 1460 570 1460 590 {lab=d}
N 1460 650 1460 670 {lab=d40}
N 1580 560 1580 580 {lab=d40}
N 1520 620 1540 620 {lab=g}
N 1580 660 1580 680 {lab=0}
C {vsource.sym} -360 -420 0 0 {name=Vdda
value=\{vdda\}}
C {lab_pin.sym} -360 -470 0 0 {name=l1
sig_type=std_logic
lab=vdda}
C {gnd.sym} -360 -390 0 0 {name=l2
lab=0}
C {isource.sym} -220 -420 0 0 {name=Iref
value=15.625u}
C {lab_pin.sym} -220 -470 0 0 {name=l3
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -220 -370 0 0 {name=l4
sig_type=std_logic
lab=g}
C {unit.sym} -40 -420 0 0 {name=XR}
C {lab_pin.sym} -40 -480 0 0 {name=l5
sig_type=std_logic
lab=g}
C {lab_pin.sym} -100 -420 0 0 {name=l6
sig_type=std_logic
lab=g}
C {gnd.sym} -40 -360 0 0 {name=l7
lab=0}
C {vsource.sym} 120 -420 0 0 {name=Vd
value=0.4}
C {lab_pin.sym} 120 -470 0 0 {name=l8
sig_type=std_logic
lab=d}
C {gnd.sym} 120 -390 0 0 {name=l9
lab=0}
C {vsource.sym} -360 -180 0 0 {name=Vm1
value=0}
C {lab_pin.sym} -360 -230 0 0 {name=l10
sig_type=std_logic
lab=d}
C {lab_pin.sym} -360 -130 0 0 {name=l11
sig_type=std_logic
lab=d1}
C {unit.sym} -240 -180 0 0 {name=XU1}
C {lab_pin.sym} -240 -240 0 0 {name=l12
sig_type=std_logic
lab=d1}
C {lab_pin.sym} -300 -180 0 0 {name=l13
sig_type=std_logic
lab=g}
C {gnd.sym} -240 -120 0 0 {name=l14
lab=0}
C {vsource.sym} -100 -180 0 0 {name=Vm2
value=0}
C {lab_pin.sym} -100 -230 0 0 {name=l15
sig_type=std_logic
lab=d}
C {lab_pin.sym} -100 -130 0 0 {name=l16
sig_type=std_logic
lab=d2}
C {unit.sym} 20 -180 0 0 {name=XU2}
C {lab_pin.sym} 20 -240 0 0 {name=l17
sig_type=std_logic
lab=d2}
C {lab_pin.sym} -40 -180 0 0 {name=l18
sig_type=std_logic
lab=g}
C {gnd.sym} 20 -120 0 0 {name=l19
lab=0}
C {vsource.sym} 160 -180 0 0 {name=Vm3
value=0}
C {lab_pin.sym} 160 -230 0 0 {name=l20
sig_type=std_logic
lab=d}
C {lab_pin.sym} 160 -130 0 0 {name=l21
sig_type=std_logic
lab=d3}
C {unit.sym} 280 -180 0 0 {name=XU3}
C {lab_pin.sym} 280 -240 0 0 {name=l22
sig_type=std_logic
lab=d3}
C {lab_pin.sym} 220 -180 0 0 {name=l23
sig_type=std_logic
lab=g}
C {gnd.sym} 280 -120 0 0 {name=l24
lab=0}
C {vsource.sym} 420 -180 0 0 {name=Vm4
value=0}
C {lab_pin.sym} 420 -230 0 0 {name=l25
sig_type=std_logic
lab=d}
C {lab_pin.sym} 420 -130 0 0 {name=l26
sig_type=std_logic
lab=d4}
C {unit.sym} 540 -180 0 0 {name=XU4}
C {lab_pin.sym} 540 -240 0 0 {name=l27
sig_type=std_logic
lab=d4}
C {lab_pin.sym} 480 -180 0 0 {name=l28
sig_type=std_logic
lab=g}
C {gnd.sym} 540 -120 0 0 {name=l29
lab=0}
C {vsource.sym} 680 -180 0 0 {name=Vm5
value=0}
C {lab_pin.sym} 680 -230 0 0 {name=l30
sig_type=std_logic
lab=d}
C {lab_pin.sym} 680 -130 0 0 {name=l31
sig_type=std_logic
lab=d5}
C {unit.sym} 800 -180 0 0 {name=XU5}
C {lab_pin.sym} 800 -240 0 0 {name=l32
sig_type=std_logic
lab=d5}
C {lab_pin.sym} 740 -180 0 0 {name=l33
sig_type=std_logic
lab=g}
C {gnd.sym} 800 -120 0 0 {name=l34
lab=0}
C {vsource.sym} 940 -180 0 0 {name=Vm6
value=0}
C {lab_pin.sym} 940 -230 0 0 {name=l35
sig_type=std_logic
lab=d}
C {lab_pin.sym} 940 -130 0 0 {name=l36
sig_type=std_logic
lab=d6}
C {unit.sym} 1060 -180 0 0 {name=XU6}
C {lab_pin.sym} 1060 -240 0 0 {name=l37
sig_type=std_logic
lab=d6}
C {lab_pin.sym} 1000 -180 0 0 {name=l38
sig_type=std_logic
lab=g}
C {gnd.sym} 1060 -120 0 0 {name=l39
lab=0}
C {vsource.sym} 1200 -180 0 0 {name=Vm7
value=0}
C {lab_pin.sym} 1200 -230 0 0 {name=l40
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1200 -130 0 0 {name=l41
sig_type=std_logic
lab=d7}
C {unit.sym} 1320 -180 0 0 {name=XU7}
C {lab_pin.sym} 1320 -240 0 0 {name=l42
sig_type=std_logic
lab=d7}
C {lab_pin.sym} 1260 -180 0 0 {name=l43
sig_type=std_logic
lab=g}
C {gnd.sym} 1320 -120 0 0 {name=l44
lab=0}
C {vsource.sym} 1460 -180 0 0 {name=Vm8
value=0}
C {lab_pin.sym} 1460 -230 0 0 {name=l45
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1460 -130 0 0 {name=l46
sig_type=std_logic
lab=d8}
C {unit.sym} 1580 -180 0 0 {name=XU8}
C {lab_pin.sym} 1580 -240 0 0 {name=l47
sig_type=std_logic
lab=d8}
C {lab_pin.sym} 1520 -180 0 0 {name=l48
sig_type=std_logic
lab=g}
C {gnd.sym} 1580 -120 0 0 {name=l49
lab=0}
C {vsource.sym} -360 20 0 0 {name=Vm9
value=0}
C {lab_pin.sym} -360 -30 0 0 {name=l50
sig_type=std_logic
lab=d}
C {lab_pin.sym} -360 70 0 0 {name=l51
sig_type=std_logic
lab=d9}
C {unit.sym} -240 20 0 0 {name=XU9}
C {lab_pin.sym} -240 -40 0 0 {name=l52
sig_type=std_logic
lab=d9}
C {lab_pin.sym} -300 20 0 0 {name=l53
sig_type=std_logic
lab=g}
C {gnd.sym} -240 80 0 0 {name=l54
lab=0}
C {vsource.sym} -100 20 0 0 {name=Vm10
value=0}
C {lab_pin.sym} -100 -30 0 0 {name=l55
sig_type=std_logic
lab=d}
C {lab_pin.sym} -100 70 0 0 {name=l56
sig_type=std_logic
lab=d10}
C {unit.sym} 20 20 0 0 {name=XU10}
C {lab_pin.sym} 20 -40 0 0 {name=l57
sig_type=std_logic
lab=d10}
C {lab_pin.sym} -40 20 0 0 {name=l58
sig_type=std_logic
lab=g}
C {gnd.sym} 20 80 0 0 {name=l59
lab=0}
C {vsource.sym} 160 20 0 0 {name=Vm11
value=0}
C {lab_pin.sym} 160 -30 0 0 {name=l60
sig_type=std_logic
lab=d}
C {lab_pin.sym} 160 70 0 0 {name=l61
sig_type=std_logic
lab=d11}
C {unit.sym} 280 20 0 0 {name=XU11}
C {lab_pin.sym} 280 -40 0 0 {name=l62
sig_type=std_logic
lab=d11}
C {lab_pin.sym} 220 20 0 0 {name=l63
sig_type=std_logic
lab=g}
C {gnd.sym} 280 80 0 0 {name=l64
lab=0}
C {vsource.sym} 420 20 0 0 {name=Vm12
value=0}
C {lab_pin.sym} 420 -30 0 0 {name=l65
sig_type=std_logic
lab=d}
C {lab_pin.sym} 420 70 0 0 {name=l66
sig_type=std_logic
lab=d12}
C {unit.sym} 540 20 0 0 {name=XU12}
C {lab_pin.sym} 540 -40 0 0 {name=l67
sig_type=std_logic
lab=d12}
C {lab_pin.sym} 480 20 0 0 {name=l68
sig_type=std_logic
lab=g}
C {gnd.sym} 540 80 0 0 {name=l69
lab=0}
C {vsource.sym} 680 20 0 0 {name=Vm13
value=0}
C {lab_pin.sym} 680 -30 0 0 {name=l70
sig_type=std_logic
lab=d}
C {lab_pin.sym} 680 70 0 0 {name=l71
sig_type=std_logic
lab=d13}
C {unit.sym} 800 20 0 0 {name=XU13}
C {lab_pin.sym} 800 -40 0 0 {name=l72
sig_type=std_logic
lab=d13}
C {lab_pin.sym} 740 20 0 0 {name=l73
sig_type=std_logic
lab=g}
C {gnd.sym} 800 80 0 0 {name=l74
lab=0}
C {vsource.sym} 940 20 0 0 {name=Vm14
value=0}
C {lab_pin.sym} 940 -30 0 0 {name=l75
sig_type=std_logic
lab=d}
C {lab_pin.sym} 940 70 0 0 {name=l76
sig_type=std_logic
lab=d14}
C {unit.sym} 1060 20 0 0 {name=XU14}
C {lab_pin.sym} 1060 -40 0 0 {name=l77
sig_type=std_logic
lab=d14}
C {lab_pin.sym} 1000 20 0 0 {name=l78
sig_type=std_logic
lab=g}
C {gnd.sym} 1060 80 0 0 {name=l79
lab=0}
C {vsource.sym} 1200 20 0 0 {name=Vm15
value=0}
C {lab_pin.sym} 1200 -30 0 0 {name=l80
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1200 70 0 0 {name=l81
sig_type=std_logic
lab=d15}
C {unit.sym} 1320 20 0 0 {name=XU15}
C {lab_pin.sym} 1320 -40 0 0 {name=l82
sig_type=std_logic
lab=d15}
C {lab_pin.sym} 1260 20 0 0 {name=l83
sig_type=std_logic
lab=g}
C {gnd.sym} 1320 80 0 0 {name=l84
lab=0}
C {vsource.sym} 1460 20 0 0 {name=Vm16
value=0}
C {lab_pin.sym} 1460 -30 0 0 {name=l85
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1460 70 0 0 {name=l86
sig_type=std_logic
lab=d16}
C {unit.sym} 1580 20 0 0 {name=XU16}
C {lab_pin.sym} 1580 -40 0 0 {name=l87
sig_type=std_logic
lab=d16}
C {lab_pin.sym} 1520 20 0 0 {name=l88
sig_type=std_logic
lab=g}
C {gnd.sym} 1580 80 0 0 {name=l89
lab=0}
C {vsource.sym} -360 220 0 0 {name=Vm17
value=0}
C {lab_pin.sym} -360 170 0 0 {name=l90
sig_type=std_logic
lab=d}
C {lab_pin.sym} -360 270 0 0 {name=l91
sig_type=std_logic
lab=d17}
C {unit.sym} -240 220 0 0 {name=XU17}
C {lab_pin.sym} -240 160 0 0 {name=l92
sig_type=std_logic
lab=d17}
C {lab_pin.sym} -300 220 0 0 {name=l93
sig_type=std_logic
lab=g}
C {gnd.sym} -240 280 0 0 {name=l94
lab=0}
C {vsource.sym} -100 220 0 0 {name=Vm18
value=0}
C {lab_pin.sym} -100 170 0 0 {name=l95
sig_type=std_logic
lab=d}
C {lab_pin.sym} -100 270 0 0 {name=l96
sig_type=std_logic
lab=d18}
C {unit.sym} 20 220 0 0 {name=XU18}
C {lab_pin.sym} 20 160 0 0 {name=l97
sig_type=std_logic
lab=d18}
C {lab_pin.sym} -40 220 0 0 {name=l98
sig_type=std_logic
lab=g}
C {gnd.sym} 20 280 0 0 {name=l99
lab=0}
C {vsource.sym} 160 220 0 0 {name=Vm19
value=0}
C {lab_pin.sym} 160 170 0 0 {name=l100
sig_type=std_logic
lab=d}
C {lab_pin.sym} 160 270 0 0 {name=l101
sig_type=std_logic
lab=d19}
C {unit.sym} 280 220 0 0 {name=XU19}
C {lab_pin.sym} 280 160 0 0 {name=l102
sig_type=std_logic
lab=d19}
C {lab_pin.sym} 220 220 0 0 {name=l103
sig_type=std_logic
lab=g}
C {gnd.sym} 280 280 0 0 {name=l104
lab=0}
C {vsource.sym} 420 220 0 0 {name=Vm20
value=0}
C {lab_pin.sym} 420 170 0 0 {name=l105
sig_type=std_logic
lab=d}
C {lab_pin.sym} 420 270 0 0 {name=l106
sig_type=std_logic
lab=d20}
C {unit.sym} 540 220 0 0 {name=XU20}
C {lab_pin.sym} 540 160 0 0 {name=l107
sig_type=std_logic
lab=d20}
C {lab_pin.sym} 480 220 0 0 {name=l108
sig_type=std_logic
lab=g}
C {gnd.sym} 540 280 0 0 {name=l109
lab=0}
C {vsource.sym} 680 220 0 0 {name=Vm21
value=0}
C {lab_pin.sym} 680 170 0 0 {name=l110
sig_type=std_logic
lab=d}
C {lab_pin.sym} 680 270 0 0 {name=l111
sig_type=std_logic
lab=d21}
C {unit.sym} 800 220 0 0 {name=XU21}
C {lab_pin.sym} 800 160 0 0 {name=l112
sig_type=std_logic
lab=d21}
C {lab_pin.sym} 740 220 0 0 {name=l113
sig_type=std_logic
lab=g}
C {gnd.sym} 800 280 0 0 {name=l114
lab=0}
C {vsource.sym} 940 220 0 0 {name=Vm22
value=0}
C {lab_pin.sym} 940 170 0 0 {name=l115
sig_type=std_logic
lab=d}
C {lab_pin.sym} 940 270 0 0 {name=l116
sig_type=std_logic
lab=d22}
C {unit.sym} 1060 220 0 0 {name=XU22}
C {lab_pin.sym} 1060 160 0 0 {name=l117
sig_type=std_logic
lab=d22}
C {lab_pin.sym} 1000 220 0 0 {name=l118
sig_type=std_logic
lab=g}
C {gnd.sym} 1060 280 0 0 {name=l119
lab=0}
C {vsource.sym} 1200 220 0 0 {name=Vm23
value=0}
C {lab_pin.sym} 1200 170 0 0 {name=l120
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1200 270 0 0 {name=l121
sig_type=std_logic
lab=d23}
C {unit.sym} 1320 220 0 0 {name=XU23}
C {lab_pin.sym} 1320 160 0 0 {name=l122
sig_type=std_logic
lab=d23}
C {lab_pin.sym} 1260 220 0 0 {name=l123
sig_type=std_logic
lab=g}
C {gnd.sym} 1320 280 0 0 {name=l124
lab=0}
C {vsource.sym} 1460 220 0 0 {name=Vm24
value=0}
C {lab_pin.sym} 1460 170 0 0 {name=l125
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1460 270 0 0 {name=l126
sig_type=std_logic
lab=d24}
C {unit.sym} 1580 220 0 0 {name=XU24}
C {lab_pin.sym} 1580 160 0 0 {name=l127
sig_type=std_logic
lab=d24}
C {lab_pin.sym} 1520 220 0 0 {name=l128
sig_type=std_logic
lab=g}
C {gnd.sym} 1580 280 0 0 {name=l129
lab=0}
C {vsource.sym} -360 420 0 0 {name=Vm25
value=0}
C {lab_pin.sym} -360 370 0 0 {name=l130
sig_type=std_logic
lab=d}
C {lab_pin.sym} -360 470 0 0 {name=l131
sig_type=std_logic
lab=d25}
C {unit.sym} -240 420 0 0 {name=XU25}
C {lab_pin.sym} -240 360 0 0 {name=l132
sig_type=std_logic
lab=d25}
C {lab_pin.sym} -300 420 0 0 {name=l133
sig_type=std_logic
lab=g}
C {gnd.sym} -240 480 0 0 {name=l134
lab=0}
C {vsource.sym} -100 420 0 0 {name=Vm26
value=0}
C {lab_pin.sym} -100 370 0 0 {name=l135
sig_type=std_logic
lab=d}
C {lab_pin.sym} -100 470 0 0 {name=l136
sig_type=std_logic
lab=d26}
C {unit.sym} 20 420 0 0 {name=XU26}
C {lab_pin.sym} 20 360 0 0 {name=l137
sig_type=std_logic
lab=d26}
C {lab_pin.sym} -40 420 0 0 {name=l138
sig_type=std_logic
lab=g}
C {gnd.sym} 20 480 0 0 {name=l139
lab=0}
C {vsource.sym} 160 420 0 0 {name=Vm27
value=0}
C {lab_pin.sym} 160 370 0 0 {name=l140
sig_type=std_logic
lab=d}
C {lab_pin.sym} 160 470 0 0 {name=l141
sig_type=std_logic
lab=d27}
C {unit.sym} 280 420 0 0 {name=XU27}
C {lab_pin.sym} 280 360 0 0 {name=l142
sig_type=std_logic
lab=d27}
C {lab_pin.sym} 220 420 0 0 {name=l143
sig_type=std_logic
lab=g}
C {gnd.sym} 280 480 0 0 {name=l144
lab=0}
C {vsource.sym} 420 420 0 0 {name=Vm28
value=0}
C {lab_pin.sym} 420 370 0 0 {name=l145
sig_type=std_logic
lab=d}
C {lab_pin.sym} 420 470 0 0 {name=l146
sig_type=std_logic
lab=d28}
C {unit.sym} 540 420 0 0 {name=XU28}
C {lab_pin.sym} 540 360 0 0 {name=l147
sig_type=std_logic
lab=d28}
C {lab_pin.sym} 480 420 0 0 {name=l148
sig_type=std_logic
lab=g}
C {gnd.sym} 540 480 0 0 {name=l149
lab=0}
C {vsource.sym} 680 420 0 0 {name=Vm29
value=0}
C {lab_pin.sym} 680 370 0 0 {name=l150
sig_type=std_logic
lab=d}
C {lab_pin.sym} 680 470 0 0 {name=l151
sig_type=std_logic
lab=d29}
C {unit.sym} 800 420 0 0 {name=XU29}
C {lab_pin.sym} 800 360 0 0 {name=l152
sig_type=std_logic
lab=d29}
C {lab_pin.sym} 740 420 0 0 {name=l153
sig_type=std_logic
lab=g}
C {gnd.sym} 800 480 0 0 {name=l154
lab=0}
C {vsource.sym} 940 420 0 0 {name=Vm30
value=0}
C {lab_pin.sym} 940 370 0 0 {name=l155
sig_type=std_logic
lab=d}
C {lab_pin.sym} 940 470 0 0 {name=l156
sig_type=std_logic
lab=d30}
C {unit.sym} 1060 420 0 0 {name=XU30}
C {lab_pin.sym} 1060 360 0 0 {name=l157
sig_type=std_logic
lab=d30}
C {lab_pin.sym} 1000 420 0 0 {name=l158
sig_type=std_logic
lab=g}
C {gnd.sym} 1060 480 0 0 {name=l159
lab=0}
C {vsource.sym} 1200 420 0 0 {name=Vm31
value=0}
C {lab_pin.sym} 1200 370 0 0 {name=l160
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1200 470 0 0 {name=l161
sig_type=std_logic
lab=d31}
C {unit.sym} 1320 420 0 0 {name=XU31}
C {lab_pin.sym} 1320 360 0 0 {name=l162
sig_type=std_logic
lab=d31}
C {lab_pin.sym} 1260 420 0 0 {name=l163
sig_type=std_logic
lab=g}
C {gnd.sym} 1320 480 0 0 {name=l164
lab=0}
C {vsource.sym} 1460 420 0 0 {name=Vm32
value=0}
C {lab_pin.sym} 1460 370 0 0 {name=l165
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1460 470 0 0 {name=l166
sig_type=std_logic
lab=d32}
C {unit.sym} 1580 420 0 0 {name=XU32}
C {lab_pin.sym} 1580 360 0 0 {name=l167
sig_type=std_logic
lab=d32}
C {lab_pin.sym} 1520 420 0 0 {name=l168
sig_type=std_logic
lab=g}
C {gnd.sym} 1580 480 0 0 {name=l169
lab=0}
C {vsource.sym} -360 620 0 0 {name=Vm33
value=0}
C {lab_pin.sym} -360 570 0 0 {name=l170
sig_type=std_logic
lab=d}
C {lab_pin.sym} -360 670 0 0 {name=l171
sig_type=std_logic
lab=d33}
C {unit.sym} -240 620 0 0 {name=XU33}
C {lab_pin.sym} -240 560 0 0 {name=l172
sig_type=std_logic
lab=d33}
C {lab_pin.sym} -300 620 0 0 {name=l173
sig_type=std_logic
lab=g}
C {gnd.sym} -240 680 0 0 {name=l174
lab=0}
C {vsource.sym} -100 620 0 0 {name=Vm34
value=0}
C {lab_pin.sym} -100 570 0 0 {name=l175
sig_type=std_logic
lab=d}
C {lab_pin.sym} -100 670 0 0 {name=l176
sig_type=std_logic
lab=d34}
C {unit.sym} 20 620 0 0 {name=XU34}
C {lab_pin.sym} 20 560 0 0 {name=l177
sig_type=std_logic
lab=d34}
C {lab_pin.sym} -40 620 0 0 {name=l178
sig_type=std_logic
lab=g}
C {gnd.sym} 20 680 0 0 {name=l179
lab=0}
C {vsource.sym} 160 620 0 0 {name=Vm35
value=0}
C {lab_pin.sym} 160 570 0 0 {name=l180
sig_type=std_logic
lab=d}
C {lab_pin.sym} 160 670 0 0 {name=l181
sig_type=std_logic
lab=d35}
C {unit.sym} 280 620 0 0 {name=XU35}
C {lab_pin.sym} 280 560 0 0 {name=l182
sig_type=std_logic
lab=d35}
C {lab_pin.sym} 220 620 0 0 {name=l183
sig_type=std_logic
lab=g}
C {gnd.sym} 280 680 0 0 {name=l184
lab=0}
C {vsource.sym} 420 620 0 0 {name=Vm36
value=0}
C {lab_pin.sym} 420 570 0 0 {name=l185
sig_type=std_logic
lab=d}
C {lab_pin.sym} 420 670 0 0 {name=l186
sig_type=std_logic
lab=d36}
C {unit.sym} 540 620 0 0 {name=XU36}
C {lab_pin.sym} 540 560 0 0 {name=l187
sig_type=std_logic
lab=d36}
C {lab_pin.sym} 480 620 0 0 {name=l188
sig_type=std_logic
lab=g}
C {gnd.sym} 540 680 0 0 {name=l189
lab=0}
C {vsource.sym} 680 620 0 0 {name=Vm37
value=0}
C {lab_pin.sym} 680 570 0 0 {name=l190
sig_type=std_logic
lab=d}
C {lab_pin.sym} 680 670 0 0 {name=l191
sig_type=std_logic
lab=d37}
C {unit.sym} 800 620 0 0 {name=XU37}
C {lab_pin.sym} 800 560 0 0 {name=l192
sig_type=std_logic
lab=d37}
C {lab_pin.sym} 740 620 0 0 {name=l193
sig_type=std_logic
lab=g}
C {gnd.sym} 800 680 0 0 {name=l194
lab=0}
C {vsource.sym} 940 620 0 0 {name=Vm38
value=0}
C {lab_pin.sym} 940 570 0 0 {name=l195
sig_type=std_logic
lab=d}
C {lab_pin.sym} 940 670 0 0 {name=l196
sig_type=std_logic
lab=d38}
C {unit.sym} 1060 620 0 0 {name=XU38}
C {lab_pin.sym} 1060 560 0 0 {name=l197
sig_type=std_logic
lab=d38}
C {lab_pin.sym} 1000 620 0 0 {name=l198
sig_type=std_logic
lab=g}
C {gnd.sym} 1060 680 0 0 {name=l199
lab=0}
C {vsource.sym} 1200 620 0 0 {name=Vm39
value=0}
C {lab_pin.sym} 1200 570 0 0 {name=l200
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1200 670 0 0 {name=l201
sig_type=std_logic
lab=d39}
C {unit.sym} 1320 620 0 0 {name=XU39}
C {lab_pin.sym} 1320 560 0 0 {name=l202
sig_type=std_logic
lab=d39}
C {lab_pin.sym} 1260 620 0 0 {name=l203
sig_type=std_logic
lab=g}
C {gnd.sym} 1320 680 0 0 {name=l204
lab=0}
C {vsource.sym} 1460 620 0 0 {name=Vm40
value=0}
C {lab_pin.sym} 1460 570 0 0 {name=l205
sig_type=std_logic
lab=d}
C {lab_pin.sym} 1460 670 0 0 {name=l206
sig_type=std_logic
lab=d40}
C {unit.sym} 1580 620 0 0 {name=XU40}
C {lab_pin.sym} 1580 560 0 0 {name=l207
sig_type=std_logic
lab=d40}
C {lab_pin.sym} 1520 620 0 0 {name=l208
sig_type=std_logic
lab=g}
C {gnd.sym} 1580 680 0 0 {name=l209
lab=0}
C {code_shown.sym} -400 880 0 0 {name=CONTROL
only_toplevel=true
value=".control
op
let cur = vector(40)
let k = 1
while k le 40
  set n = $&k
  let cur[k-1] = i(vm$n)
  let k = k + 1
end
let unit_ua = 1e6 * mean(cur)
let spread_pct = 100 * sqrt(mean((cur - mean(cur))^2)) / mean(cur)
echo \\"unit_ua = $&unit_ua\\"
echo \\"spread_pct = $&spread_pct\\"
.endc"}
