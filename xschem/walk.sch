v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thermometer walk for the dc testbench: state s of SEL turns on the first s cells, state 20 holds code 128 (T[0] to T[7]).} -400 -300 0 0 0.3 0.3 {}
T {It belongs to testbenches only, never to the block.} -400 -275 0 0 0.3 0.3 {}
C {opin.sym} -380 -220 0 1 {name=p1 lab=B[3:0]}
C {opin.sym} -380 -200 0 1 {name=p2 lab=T[14:0]}
C {ipin.sym} -380 -180 0 0 {name=p3 lab=SEL}
C {iopin.sym} -380 -160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=VSS}
C {step.sym} 0 0 0 0 {name=XB0 on=0.5 off=19.5}
C {lab_pin.sym} 80 30 0 1 {name=l1 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} -20 30 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 30 -20 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 30 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {step.sym} 160 0 0 0 {name=XB1 on=1.5 off=19.5}
C {lab_pin.sym} 240 30 0 1 {name=l5 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 140 30 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 190 -20 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 190 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {step.sym} 320 0 0 0 {name=XB2 on=2.5 off=19.5}
C {lab_pin.sym} 400 30 0 1 {name=l9 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 300 30 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 350 -20 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 80 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {step.sym} 480 0 0 0 {name=XB3 on=3.5 off=19.5}
C {lab_pin.sym} 560 30 0 1 {name=l13 sig_type=std_logic lab=B[3]}
C {lab_pin.sym} 460 30 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 510 -20 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 510 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {step.sym} 640 0 0 0 {name=XT0 on=4.5 off=20.5}
C {lab_pin.sym} 720 30 0 1 {name=l17 sig_type=std_logic lab=T[0]}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 670 -20 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 80 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {step.sym} 800 0 0 0 {name=XT1 on=5.5 off=20.5}
C {lab_pin.sym} 880 30 0 1 {name=l21 sig_type=std_logic lab=T[1]}
C {lab_pin.sym} 780 30 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 830 -20 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {step.sym} 960 0 0 0 {name=XT2 on=6.5 off=20.5}
C {lab_pin.sym} 1040 30 0 1 {name=l25 sig_type=std_logic lab=T[2]}
C {lab_pin.sym} 940 30 0 0 {name=l26 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 990 -20 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {step.sym} 1120 0 0 0 {name=XT3 on=7.5 off=20.5}
C {lab_pin.sym} 1200 30 0 1 {name=l29 sig_type=std_logic lab=T[3]}
C {lab_pin.sym} 1100 30 0 0 {name=l30 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1150 -20 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {step.sym} 1280 0 0 0 {name=XT4 on=8.5 off=20.5}
C {lab_pin.sym} 1360 30 0 1 {name=l33 sig_type=std_logic lab=T[4]}
C {lab_pin.sym} 1260 30 0 0 {name=l34 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1310 -20 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 80 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {step.sym} 1440 0 0 0 {name=XT5 on=9.5 off=20.5}
C {lab_pin.sym} 1520 30 0 1 {name=l37 sig_type=std_logic lab=T[5]}
C {lab_pin.sym} 1420 30 0 0 {name=l38 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1470 -20 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {step.sym} 0 200 0 0 {name=XT6 on=10.5 off=20.5}
C {lab_pin.sym} 80 230 0 1 {name=l41 sig_type=std_logic lab=T[6]}
C {lab_pin.sym} -20 230 0 0 {name=l42 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 30 180 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 30 280 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {step.sym} 160 200 0 0 {name=XT7 on=11.5 off=20.5}
C {lab_pin.sym} 240 230 0 1 {name=l45 sig_type=std_logic lab=T[7]}
C {lab_pin.sym} 140 230 0 0 {name=l46 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 190 180 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 190 280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {step.sym} 320 200 0 0 {name=XT8 on=12.5 off=19.5}
C {lab_pin.sym} 400 230 0 1 {name=l49 sig_type=std_logic lab=T[8]}
C {lab_pin.sym} 300 230 0 0 {name=l50 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 350 180 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 280 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {step.sym} 480 200 0 0 {name=XT9 on=13.5 off=19.5}
C {lab_pin.sym} 560 230 0 1 {name=l53 sig_type=std_logic lab=T[9]}
C {lab_pin.sym} 460 230 0 0 {name=l54 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 510 180 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 510 280 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {step.sym} 640 200 0 0 {name=XT10 on=14.5 off=19.5}
C {lab_pin.sym} 720 230 0 1 {name=l57 sig_type=std_logic lab=T[10]}
C {lab_pin.sym} 620 230 0 0 {name=l58 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 670 180 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 280 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {step.sym} 800 200 0 0 {name=XT11 on=15.5 off=19.5}
C {lab_pin.sym} 880 230 0 1 {name=l61 sig_type=std_logic lab=T[11]}
C {lab_pin.sym} 780 230 0 0 {name=l62 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 830 180 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 280 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {step.sym} 960 200 0 0 {name=XT12 on=16.5 off=19.5}
C {lab_pin.sym} 1040 230 0 1 {name=l65 sig_type=std_logic lab=T[12]}
C {lab_pin.sym} 940 230 0 0 {name=l66 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 990 180 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 280 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {step.sym} 1120 200 0 0 {name=XT13 on=17.5 off=19.5}
C {lab_pin.sym} 1200 230 0 1 {name=l69 sig_type=std_logic lab=T[13]}
C {lab_pin.sym} 1100 230 0 0 {name=l70 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1150 180 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 280 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {step.sym} 1280 200 0 0 {name=XT14 on=18.5 off=19.5}
C {lab_pin.sym} 1360 230 0 1 {name=l73 sig_type=std_logic lab=T[14]}
C {lab_pin.sym} 1260 230 0 0 {name=l74 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1310 180 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1310 280 0 0 {name=l76 sig_type=std_logic lab=VSS}
