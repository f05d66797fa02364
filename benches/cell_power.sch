v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell_power: an MSB cell and a one-unit cell running with LO at 392 MHz and data toggling every sample} -400 -720 0 0 0.5 0.5 {}
T {Xc is the MSB cell and Xl a one-unit cell on the same LO, clock and data, each with its own VDD and load supply.} -400 -680 0 0 0.3 0.3 {}
N -360 -470 -360 -450 {lab=vdda}
N -220 -470 -220 -450 {lab=vdd}
N -80 -470 -80 -450 {lab=vdda}
N -80 -390 -80 -370 {lab=irefin}
N 60 -470 60 -450 {lab=irefin}
N 60 -390 60 -370 {lab=vbs}
N -300 -80 -280 -80 {lab=vbs}
N -120 -90 -100 -90 {lab=vbc}
N -120 -70 -100 -70 {lab=vc}
N -200 -150 -200 -130 {lab=vdda}
N -200 -30 -200 -10 {lab=0}
N 420 -470 420 -450 {lab=vdda}
N 420 -390 420 -370 {lab=load}
N 560 -470 560 -450 {lab=load}
N 560 -390 560 -370 {lab=outp}
N 700 -470 700 -450 {lab=load}
N 700 -390 700 -370 {lab=outn}
N -360 270 -360 290 {lab=lop}
N -220 270 -220 290 {lab=lon}
N -80 270 -80 290 {lab=clk}
N 60 270 60 290 {lab=d}
N 400 -90 420 -90 {lab=outp}
N 400 -70 420 -70 {lab=outn}
N 180 -140 200 -140 {lab=d}
N 180 -120 200 -120 {lab=clk}
N 180 -100 200 -100 {lab=lop}
N 180 -80 200 -80 {lab=lon}
N 180 -60 200 -60 {lab=vbs}
N 180 -40 200 -40 {lab=vbc}
N 180 -20 200 -20 {lab=vc}
N 300 -200 300 -180 {lab=vdd}
N 300 20 300 40 {lab=0}
N 400 250 420 250 {lab=outpl}
N 400 270 420 270 {lab=outnl}
N 180 200 200 200 {lab=d}
N 180 220 200 220 {lab=clk}
N 180 240 200 240 {lab=lop}
N 180 260 200 260 {lab=lon}
N 180 280 200 280 {lab=vbs}
N 180 300 200 300 {lab=vbc}
N 180 320 200 320 {lab=vc}
N 300 140 300 160 {lab=vddl}
N 300 360 300 380 {lab=0}
N 840 -470 840 -450 {lab=loadl}
N 840 -390 840 -370 {lab=outpl}
N 980 -470 980 -450 {lab=loadl}
N 980 -390 980 -370 {lab=outnl}
C {vsource.sym} -360 -420 0 0 {name=Vdda
value=\{vdda\}}
C {lab_pin.sym} -360 -470 0 0 {name=l1
sig_type=std_logic
lab=vdda}
C {gnd.sym} -360 -390 0 0 {name=l2
lab=0}
C {vsource.sym} -220 -420 0 0 {name=Vdd
value=\{vdd\}}
C {lab_pin.sym} -220 -470 0 0 {name=l3
sig_type=std_logic
lab=vdd}
C {gnd.sym} -220 -390 0 0 {name=l4
lab=0}
C {vsource.sym} -80 -420 0 0 {name=Vref
value=0}
C {lab_pin.sym} -80 -470 0 0 {name=l5
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -80 -370 0 0 {name=l6
sig_type=std_logic
lab=irefin}
C {isource.sym} 60 -420 0 0 {name=Iref
value=125u}
C {lab_pin.sym} 60 -470 0 0 {name=l7
sig_type=std_logic
lab=irefin}
C {lab_pin.sym} 60 -370 0 0 {name=l8
sig_type=std_logic
lab=vbs}
C {bias.sym} -200 -80 0 0 {name=Xb}
C {lab_pin.sym} -300 -80 0 0 {name=l9
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} -100 -90 0 1 {name=l10
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} -100 -70 0 1 {name=l11
sig_type=std_logic
lab=vc}
C {lab_pin.sym} -200 -150 0 0 {name=l12
sig_type=std_logic
lab=vdda}
C {gnd.sym} -200 -10 0 0 {name=l13
lab=0}
C {vsource.sym} 420 -420 0 0 {name=Vload
value=0}
C {lab_pin.sym} 420 -470 0 0 {name=l14
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 420 -370 0 0 {name=l15
sig_type=std_logic
lab=load}
C {res.sym} 560 -420 0 0 {name=Rp
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 560 -470 0 0 {name=l16
sig_type=std_logic
lab=load}
C {lab_pin.sym} 560 -370 0 0 {name=l17
sig_type=std_logic
lab=outp}
C {res.sym} 700 -420 0 0 {name=Rn
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 700 -470 0 0 {name=l18
sig_type=std_logic
lab=load}
C {lab_pin.sym} 700 -370 0 0 {name=l19
sig_type=std_logic
lab=outn}
C {vsource.sym} -360 320 0 0 {name=Vlop
value="PULSE(0 \{vdd\} 0 \{tr\} \{tr\} \{tlo/2-tr\} \{tlo\})"}
C {lab_pin.sym} -360 270 0 0 {name=l20
sig_type=std_logic
lab=lop}
C {gnd.sym} -360 350 0 0 {name=l21
lab=0}
C {vsource.sym} -220 320 0 0 {name=Vlon
value="PULSE(\{vdd\} 0 0 \{tr\} \{tr\} \{tlo/2-tr\} \{tlo\})"}
C {lab_pin.sym} -220 270 0 0 {name=l22
sig_type=std_logic
lab=lon}
C {gnd.sym} -220 350 0 0 {name=l23
lab=0}
C {vsource.sym} -80 320 0 0 {name=Vclk
value="PULSE(0 \{vdd\} 0 \{tr\} \{tr\} \{tclk/2-tr\} \{tclk\})"}
C {lab_pin.sym} -80 270 0 0 {name=l24
sig_type=std_logic
lab=clk}
C {gnd.sym} -80 350 0 0 {name=l25
lab=0}
C {vsource.sym} 60 320 0 0 {name=Vd
value="PULSE(0 \{vdd\} \{tclk/2+0.5n\} \{tr\} \{tr\} \{tclk-tr\} \{2*tclk\})"}
C {lab_pin.sym} 60 270 0 0 {name=l26
sig_type=std_logic
lab=d}
C {gnd.sym} 60 350 0 0 {name=l27
lab=0}
C {cell.sym} 300 -80 0 0 {name=Xc
units=16
wsw=16
wlo=16
wcas=20}
C {lab_pin.sym} 420 -90 0 1 {name=l28
sig_type=std_logic
lab=outp}
C {lab_pin.sym} 420 -70 0 1 {name=l29
sig_type=std_logic
lab=outn}
C {lab_pin.sym} 180 -140 0 0 {name=l30
sig_type=std_logic
lab=d}
C {lab_pin.sym} 180 -120 0 0 {name=l31
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 -100 0 0 {name=l32
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 -80 0 0 {name=l33
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 -60 0 0 {name=l34
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 -40 0 0 {name=l35
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 -20 0 0 {name=l36
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 -200 0 0 {name=l37
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 40 0 0 {name=l38
lab=0}
C {cell.sym} 300 260 0 0 {name=Xl
units=1
wsw=1
wlo=1
wcas=1.25}
C {lab_pin.sym} 420 250 0 1 {name=l39
sig_type=std_logic
lab=outpl}
C {lab_pin.sym} 420 270 0 1 {name=l40
sig_type=std_logic
lab=outnl}
C {lab_pin.sym} 180 200 0 0 {name=l41
sig_type=std_logic
lab=d}
C {lab_pin.sym} 180 220 0 0 {name=l42
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 240 0 0 {name=l43
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 260 0 0 {name=l44
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 280 0 0 {name=l45
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 300 0 0 {name=l46
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 320 0 0 {name=l47
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 140 0 0 {name=l48
sig_type=std_logic
lab=vddl}
C {gnd.sym} 300 380 0 0 {name=l49
lab=0}
C {res.sym} 840 -420 0 0 {name=Rpl
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 840 -470 0 0 {name=l50
sig_type=std_logic
lab=loadl}
C {lab_pin.sym} 840 -370 0 0 {name=l51
sig_type=std_logic
lab=outpl}
C {res.sym} 980 -420 0 0 {name=Rnl
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 980 -470 0 0 {name=l52
sig_type=std_logic
lab=loadl}
C {lab_pin.sym} 980 -370 0 0 {name=l53
sig_type=std_logic
lab=outnl}
N -220 -600 -220 -580 {lab=vddl}
N 420 -600 420 -580 {lab=vdda}
N 420 -520 420 -500 {lab=loadl}
C {vsource.sym} -220 -550 0 0 {name=Vddl
value=\{vdd\}}
C {lab_pin.sym} -220 -600 0 0 {name=l54
sig_type=std_logic
lab=vddl}
C {gnd.sym} -220 -520 0 0 {name=l55
lab=0}
C {vsource.sym} 420 -550 0 0 {name=Vloadl
value=0}
C {lab_pin.sym} 420 -600 0 0 {name=l56
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 420 -500 0 0 {name=l57
sig_type=std_logic
lab=loadl}
C {code_shown.sym} -400 620 0 0 {name=PARAMETERS
only_toplevel=true
place=header
value=".param tlo=2.551n tclk=5.102n tr=100p units=16"}
C {code_shown.sym} 500 620 0 0 {name=CONTROL
only_toplevel=true
value=".control
tran 5p 30n 10n
meas tran idda_a AVG i(vdda) from=10n to=30n
meas tran msb_out_a AVG i(vload) from=10n to=30n
meas tran lsb_out_a AVG i(vloadl) from=10n to=30n
meas tran iref_a AVG i(vref) from=10n to=30n
meas tran msb_vdd_a AVG i(vdd) from=10n to=30n
meas tran lsb_vdd_a AVG i(vddl) from=10n to=30n
meas tran vdda_v AVG v(vdda) from=10n to=30n
meas tran vdd_v AVG v(vdd) from=10n to=30n
meas tran lop_q INTEG i(vlop) from=12.75n to=13.25n
let bias_a = -idda_a - msb_out_a - lsb_out_a
let p_vdda_mw = -1e3 * idda_a * vdda_v
let p_bias_mw = 1e3 * bias_a * vdda_v
let p_msb_vdda_mw = 1e3 * msb_out_a * vdda_v
let p_lsb_vdda_mw = 1e3 * lsb_out_a * vdda_v
let p_msb_vdd_mw = -1e3 * msb_vdd_a * vdd_v
let p_lsb_vdd_mw = -1e3 * lsb_vdd_a * vdd_v
echo \\"p_vdda_mw = $&p_vdda_mw\\"
echo \\"p_bias_mw = $&p_bias_mw\\"
echo \\"p_msb_vdda_mw = $&p_msb_vdda_mw\\"
echo \\"p_lsb_vdda_mw = $&p_lsb_vdda_mw\\"
echo \\"p_msb_vdd_mw = $&p_msb_vdd_mw\\"
echo \\"p_lsb_vdd_mw = $&p_lsb_vdd_mw\\"
let lop_cin_ff = -1e15 * lop_q / vdd_v
echo \\"lop_cin_ff = $&lop_cin_ff\\"
.endc"}
N -240 -30 -240 10 {lab=nr}
N -240 160 -220 160 {lab=vbs}
N -180 130 -140 130 {lab=nr}
N -180 190 -140 190 {lab=0}
N -180 160 -100 160 {lab=0}
N 260 20 260 60 {lab=cs}
N 540 60 560 60 {lab=vbs}
N 600 30 640 30 {lab=cs}
N 600 90 640 90 {lab=0}
N 600 60 680 60 {lab=0}
N 260 360 260 400 {lab=csl}
N 540 400 560 400 {lab=vbs}
N 600 370 640 370 {lab=csl}
N 600 430 640 430 {lab=0}
N 600 400 680 400 {lab=0}
T {reference units, in the source array} -320 80 0 0 0.3 0.3 {}
C {lab_pin.sym} -240 10 0 0 {name=l101
sig_type=std_logic
lab=nr}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 160 0 0 {name=MR
L=4
W=8
nf=1
mult=16
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -240 160 0 0 {name=l102
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} -140 130 0 1 {name=l103
sig_type=std_logic
lab=nr}
C {lab_pin.sym} -140 190 0 1 {name=l104
sig_type=std_logic
lab=0}
C {lab_pin.sym} -100 160 0 1 {name=l105
sig_type=std_logic
lab=0}
C {lab_pin.sym} 260 60 0 0 {name=l106
sig_type=std_logic
lab=cs}
T {Xc units, in the source array} 520 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 60 0 0 {name=MS
L=4
W=8
nf=1
mult=32
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l107
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 30 0 1 {name=l108
sig_type=std_logic
lab=cs}
C {lab_pin.sym} 640 90 0 1 {name=l109
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 60 0 1 {name=l110
sig_type=std_logic
lab=0}
C {lab_pin.sym} 260 400 0 0 {name=l111
sig_type=std_logic
lab=csl}
T {Xl units, in the source array} 520 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 400 0 0 {name=MSL
L=4
W=8
nf=1
mult=2
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l112
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 370 0 1 {name=l113
sig_type=std_logic
lab=csl}
C {lab_pin.sym} 640 430 0 1 {name=l114
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 400 0 1 {name=l115
sig_type=std_logic
lab=0}
