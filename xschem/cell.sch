v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixing DAC current cell} -700 -1000 0 0 0.4 0.4 {}
T {units sets the source cascode size, wsw the data switch width, wlo the LO quad width} -700 -970 0 0 0.3 0.3 {}
T {and wcas the output cascode width (um).} -700 -945 0 0 0.3 0.3 {}
T {MSB 16 16 16 20, binary cells 8 8 8 10, 4 4 4 5, 2 2 2 2.5 and 1 1 1 1.25} -700 -920 0 0 0.3 0.3 {}
T {The stack and the drivers are drawn as separate layout cells, so each has its own schematic.} -700 -895 0 0 0.3 0.3 {}
C {opin.sym} -680 -880 0 1 {name=p1
lab=OUTP}
C {opin.sym} -680 -860 0 1 {name=p2
lab=OUTN}
C {ipin.sym} -680 -840 0 0 {name=p3
lab=D}
C {ipin.sym} -680 -820 0 0 {name=p4
lab=CLK}
C {ipin.sym} -680 -800 0 0 {name=p5
lab=LOP}
C {ipin.sym} -680 -780 0 0 {name=p6
lab=LON}
C {ipin.sym} -680 -760 0 0 {name=p7
lab=VBS}
C {ipin.sym} -680 -740 0 0 {name=p8
lab=VBC}
C {ipin.sym} -680 -720 0 0 {name=p9
lab=VC}
C {iopin.sym} -680 -700 0 0 {name=p10
lab=VDD}
C {iopin.sym} -680 -680 0 0 {name=p11
lab=VSS}
C {iopin.sym} -680 -660 0 0 {name=p12
lab=CS}
C {stack.sym} 300 -400 0 0 {name=Xstack
units=\{units\}
wsw=\{wsw\}
wlo=\{wlo\}
wcas=\{wcas\}}
C {lab_pin.sym} 400 -410 0 1 {name=l1
sig_type=std_logic
lab=OUTP}
C {lab_pin.sym} 400 -390 0 1 {name=l2
sig_type=std_logic
lab=OUTN}
C {lab_pin.sym} 260 -300 0 0 {name=l3
sig_type=std_logic
lab=CS}
C {lab_pin.sym} 200 -380 0 0 {name=l4
sig_type=std_logic
lab=VBS}
C {lab_pin.sym} 200 -360 0 0 {name=l5
sig_type=std_logic
lab=VBC}
C {lab_pin.sym} 200 -340 0 0 {name=l6
sig_type=std_logic
lab=VC}
C {lab_pin.sym} 200 -460 0 0 {name=l7
sig_type=std_logic
lab=dp}
C {lab_pin.sym} 200 -440 0 0 {name=l8
sig_type=std_logic
lab=dn}
C {lab_pin.sym} 200 -420 0 0 {name=l9
sig_type=std_logic
lab=lopi}
C {lab_pin.sym} 200 -400 0 0 {name=l10
sig_type=std_logic
lab=loni}
C {lab_pin.sym} 300 -300 0 1 {name=l11
sig_type=std_logic
lab=VSS}
C {drivers.sym} -200 -400 0 0 {name=Xdrivers
wsw=\{wsw\}
wlo=\{wlo\}}
C {lab_pin.sym} -300 -460 0 0 {name=l12
sig_type=std_logic
lab=D}
C {lab_pin.sym} -300 -440 0 0 {name=l13
sig_type=std_logic
lab=CLK}
C {lab_pin.sym} -300 -420 0 0 {name=l14
sig_type=std_logic
lab=LOP}
C {lab_pin.sym} -300 -400 0 0 {name=l15
sig_type=std_logic
lab=LON}
C {lab_pin.sym} -100 -460 0 1 {name=l16
sig_type=std_logic
lab=dp}
C {lab_pin.sym} -100 -440 0 1 {name=l17
sig_type=std_logic
lab=dn}
C {lab_pin.sym} -100 -420 0 1 {name=l18
sig_type=std_logic
lab=lopi}
C {lab_pin.sym} -100 -400 0 1 {name=l19
sig_type=std_logic
lab=loni}
C {lab_pin.sym} -200 -500 0 1 {name=l20
sig_type=std_logic
lab=VDD}
C {lab_pin.sym} -200 -300 0 1 {name=l21
sig_type=std_logic
lab=VSS}
