v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell_lo: LO running at 392 MHz with 50 ps edges and data held high; LO crossings and node A dip} -400 -720 0 0 0.5 0.5 {}
N -360 -470 -360 -450 {lab=vdda}
N -220 -470 -220 -450 {lab=vdd}
N -80 -470 -80 -450 {lab=vdda}
N -80 -390 -80 -370 {lab=vbs}
N -300 -80 -280 -80 {lab=vbs}
N -120 -90 -100 -90 {lab=vbc}
N -120 -70 -100 -70 {lab=vc}
N -200 -150 -200 -130 {lab=vdda}
N -200 -30 -200 -10 {lab=0}
N 560 -470 560 -450 {lab=vdda}
N 560 -390 560 -370 {lab=outp}
N 700 -470 700 -450 {lab=vdda}
N 700 -390 700 -370 {lab=outn}
N -360 270 -360 290 {lab=d}
N -220 270 -220 290 {lab=clk}
N -80 270 -80 290 {lab=lop}
N 60 270 60 290 {lab=lon}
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
C {isource.sym} -80 -420 0 0 {name=Iref
value=125u}
C {lab_pin.sym} -80 -470 0 0 {name=l5
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -80 -370 0 0 {name=l6
sig_type=std_logic
lab=vbs}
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
C {res.sym} 560 -420 0 0 {name=Rp
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 560 -470 0 0 {name=l12
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 560 -370 0 0 {name=l13
sig_type=std_logic
lab=outp}
C {res.sym} 700 -420 0 0 {name=Rn
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 700 -470 0 0 {name=l14
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 700 -370 0 0 {name=l15
sig_type=std_logic
lab=outn}
C {vsource.sym} -360 320 0 0 {name=Vd
value=\{vdd\}}
C {lab_pin.sym} -360 270 0 0 {name=l16
sig_type=std_logic
lab=d}
C {gnd.sym} -360 350 0 0 {name=l17
lab=0}
C {vsource.sym} -220 320 0 0 {name=Vclk
value=\{vdd\}}
C {lab_pin.sym} -220 270 0 0 {name=l18
sig_type=std_logic
lab=clk}
C {gnd.sym} -220 350 0 0 {name=l19
lab=0}
C {vsource.sym} -80 320 0 0 {name=Vlop
value="PULSE(0 \{vdd\} 0 \{tr\} \{tr\} \{tlo/2-tr\} \{tlo\})"}
C {lab_pin.sym} -80 270 0 0 {name=l20
sig_type=std_logic
lab=lop}
C {gnd.sym} -80 350 0 0 {name=l21
lab=0}
C {vsource.sym} 60 320 0 0 {name=Vlon
value="PULSE(\{vdd\} 0 0 \{tr\} \{tr\} \{tlo/2-tr\} \{tlo\})"}
C {lab_pin.sym} 60 270 0 0 {name=l22
sig_type=std_logic
lab=lon}
C {gnd.sym} 60 350 0 0 {name=l23
lab=0}
C {cell.sym} 300 -80 0 0 {name=Xc
units=16
wsw=16
wlo=16
wcas=20}
C {lab_pin.sym} 420 -90 0 1 {name=l24
sig_type=std_logic
lab=outp}
C {lab_pin.sym} 420 -70 0 1 {name=l25
sig_type=std_logic
lab=outn}
C {lab_pin.sym} 180 -140 0 0 {name=l26
sig_type=std_logic
lab=d}
C {lab_pin.sym} 180 -120 0 0 {name=l27
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 -100 0 0 {name=l28
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 -80 0 0 {name=l29
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 -60 0 0 {name=l30
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 -40 0 0 {name=l31
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 -20 0 0 {name=l32
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 -200 0 0 {name=l33
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 40 0 0 {name=l34
lab=0}
C {code_shown.sym} -400 520 0 0 {name=PARAMETERS
only_toplevel=true
place=header
value=".param tlo=2.551n tr=50p"}
C {code_shown.sym} 500 520 0 0 {name=CONTROL
only_toplevel=true
value=".control
tran 2p 25n 10n
let lo_diff = v(xc.lopi) - v(xc.loni)
meas tran t_rise WHEN lo_diff=0 RISE=1 TD=15n
meas tran lo_cross_rise_v FIND v(xc.lopi) AT=t_rise
meas tran a_rise_v FIND v(xc.xstack.a) AT=t_rise
let lo_over_rise_v = lo_cross_rise_v - a_rise_v
echo \\"lo_over_rise_v = $&lo_over_rise_v\\"
meas tran t_fall WHEN lo_diff=0 FALL=1 TD=15n
meas tran lo_cross_fall_v FIND v(xc.lopi) AT=t_fall
meas tran a_fall_v FIND v(xc.xstack.a) AT=t_fall
let lo_over_fall_v = lo_cross_fall_v - a_fall_v
echo \\"lo_over_fall_v = $&lo_over_fall_v\\"
meas tran a_avg_v AVG v(xc.xstack.a) from=15n to=25n
meas tran a_min_v MIN v(xc.xstack.a) from=15n to=25n
let a_dip_v = a_avg_v - a_min_v
echo \\"a_dip_v = $&a_dip_v\\"
meas tran x_min_v MIN v(xc.xstack.x) from=15n to=25n
* the quad's current reaches the outputs with the two output bleeds'
let iquad = (2 * v(vdda) - v(outp) - v(outn)) / 50
meas tran quad_avg_a AVG iquad from=15n to=25n
meas tran quad_min_a MIN iquad from=15n to=25n
let quad_share_min = quad_min_a / quad_avg_a
echo \\"quad_share_min = $&quad_share_min\\"
meas tran lopi_rise_s TRIG v(xc.lopi) VAL=0.18 RISE=1 TD=15n TARG v(xc.lopi) VAL=1.62 RISE=1 TD=15n
meas tran lopi_fall_s TRIG v(xc.lopi) VAL=1.62 FALL=1 TD=15n TARG v(xc.lopi) VAL=0.18 FALL=1 TD=15n
let lopi_rise_ps = 1e12 * lopi_rise_s
let lopi_fall_ps = 1e12 * lopi_fall_s
echo \\"lopi_rise_ps = $&lopi_rise_ps\\"
echo \\"lopi_fall_ps = $&lopi_fall_ps\\"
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
