v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cell_edges: node X and the source cascode's Vds over LO and data edges, LO skewed by 15 ps each way} -400 -720 0 0 0.5 0.5 {}
T {Xc is the MSB cell and Xl a one-unit cell on the same LO, clock and data.} -400 -680 0 0 0.3 0.3 {}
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
value="PULSE(\{vdd\} \{vdd\} 0 \{tr\} \{tr\} 1u 2u)"}
C {lab_pin.sym} -360 270 0 0 {name=l16
sig_type=std_logic
lab=d}
C {gnd.sym} -360 350 0 0 {name=l17
lab=0}
C {vsource.sym} -220 320 0 0 {name=Vclk
value="PULSE(\{vdd\} \{vdd\} 0 \{tr\} \{tr\} 1u 2u)"}
C {lab_pin.sym} -220 270 0 0 {name=l18
sig_type=std_logic
lab=clk}
C {gnd.sym} -220 350 0 0 {name=l19
lab=0}
C {vsource.sym} -80 320 0 0 {name=Vlop
value="PULSE(\{vdd\} \{vdd\} 0 \{tr\} \{tr\} 1u 2u)"}
C {lab_pin.sym} -80 270 0 0 {name=l20
sig_type=std_logic
lab=lop}
C {gnd.sym} -80 350 0 0 {name=l21
lab=0}
C {vsource.sym} 60 320 0 0 {name=Vlon
value="PULSE(0 0 0 \{tr\} \{tr\} 1u 2u)"}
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
N 400 250 420 250 {lab=outpl}
N 400 270 420 270 {lab=outnl}
N 180 200 200 200 {lab=d}
N 180 220 200 220 {lab=clk}
N 180 240 200 240 {lab=lop}
N 180 260 200 260 {lab=lon}
N 180 280 200 280 {lab=vbs}
N 180 300 200 300 {lab=vbc}
N 180 320 200 320 {lab=vc}
N 300 140 300 160 {lab=vdd}
N 300 360 300 380 {lab=0}
N 840 -470 840 -450 {lab=vdda}
N 840 -390 840 -370 {lab=outpl}
N 980 -470 980 -450 {lab=vdda}
N 980 -390 980 -370 {lab=outnl}
N 260 360 260 400 {lab=csl}
N 540 400 560 400 {lab=vbs}
N 600 370 640 370 {lab=csl}
N 600 430 640 430 {lab=0}
N 600 400 680 400 {lab=0}
C {cell.sym} 300 260 0 0 {name=Xl
units=1
wsw=1
wlo=1
wcas=1.25}
C {lab_pin.sym} 420 250 0 1 {name=l239
sig_type=std_logic
lab=outpl}
C {lab_pin.sym} 420 270 0 1 {name=l240
sig_type=std_logic
lab=outnl}
C {lab_pin.sym} 180 200 0 0 {name=l241
sig_type=std_logic
lab=d}
C {lab_pin.sym} 180 220 0 0 {name=l242
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 180 240 0 0 {name=l243
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 180 260 0 0 {name=l244
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 180 280 0 0 {name=l245
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 180 300 0 0 {name=l246
sig_type=std_logic
lab=vbc}
C {lab_pin.sym} 180 320 0 0 {name=l247
sig_type=std_logic
lab=vc}
C {lab_pin.sym} 300 140 0 0 {name=l248
sig_type=std_logic
lab=vdd}
C {gnd.sym} 300 380 0 0 {name=l249
lab=0}
C {res.sym} 840 -420 0 0 {name=Rpl
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 840 -470 0 0 {name=l250
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 840 -370 0 0 {name=l251
sig_type=std_logic
lab=outpl}
C {res.sym} 980 -420 0 0 {name=Rnl
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 980 -470 0 0 {name=l252
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 980 -370 0 0 {name=l253
sig_type=std_logic
lab=outnl}
C {lab_pin.sym} 260 400 0 0 {name=l311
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
C {lab_pin.sym} 540 400 0 0 {name=l312
sig_type=std_logic
lab=vbs}
C {lab_pin.sym} 640 370 0 1 {name=l313
sig_type=std_logic
lab=csl}
C {lab_pin.sym} 640 430 0 1 {name=l314
sig_type=std_logic
lab=0}
C {lab_pin.sym} 680 400 0 1 {name=l315
sig_type=std_logic
lab=0}
C {code_shown.sym} -400 620 0 0 {name=PARAMETERS
only_toplevel=true
place=header
value=".param tr=50p"}
C {code_shown.sym} 500 620 0 0 {name=CONTROL
only_toplevel=true
value=".control
op
let unit_vdsat_v = @m.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casc_vdsat_v = @m.xc.xstack.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let x_need_v = unit_vdsat_v + casc_vdsat_v
let lsb_unit_vdsat_v = @m.xmsl.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let lsb_casc_vdsat_v = @m.xl.xstack.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let lsb_x_need_v = lsb_unit_vdsat_v + lsb_casc_vdsat_v
echo \\"vbs_v = $&v(vbs)\\"
echo \\"x_op_v = $&v(xc.xstack.x)\\"
echo \\"cs_op_v = $&v(cs)\\"
echo \\"unit_vdsat_v = $&unit_vdsat_v\\"
echo \\"casc_vdsat_v = $&casc_vdsat_v\\"
echo \\"x_need_v = $&x_need_v\\"
echo \\"lsb_x_op_v = $&v(xl.xstack.x)\\"
echo \\"lsb_cs_op_v = $&v(csl)\\"
echo \\"lsb_unit_vdsat_v = $&lsb_unit_vdsat_v\\"
echo \\"lsb_casc_vdsat_v = $&lsb_casc_vdsat_v\\"
echo \\"lsb_x_need_v = $&lsb_x_need_v\\"

* LO at 392 MHz with 50 ps edges and data held high, first with LOP 15 ps late
alter @vlop[pulse] = [ 0 1.8 15p 50p 50p 1225.5p 2.551n ]
alter @vlon[pulse] = [ 1.8 0 0 50p 50p 1225.5p 2.551n ]
tran 2p 22n
let vds = v(xc.xstack.x) - v(cs)
meas tran x_min_loplate_v MIN v(xc.xstack.x) from=12n to=22n
meas tran vds_min_loplate_v MIN vds from=12n to=22n
let worst = (time ge 12n) * (time le 22n) * (vds le vds_min_loplate_v + 1e-6)
let x_at_loplate_v = mean(v(xc.xstack.x) * worst) / mean(worst)
let cs_at_loplate_v = mean(v(cs) * worst) / mean(worst)
let casc_loplate_v = vds_min_loplate_v - op1.casc_vdsat_v
echo \\"x_at_loplate_v = $&x_at_loplate_v\\"
echo \\"cs_at_loplate_v = $&cs_at_loplate_v\\"
echo \\"casc_loplate_v = $&casc_loplate_v\\"
let vds = v(xl.xstack.x) - v(csl)
meas tran lsb_x_min_loplate_v MIN v(xl.xstack.x) from=12n to=22n
meas tran lsb_vds_min_loplate_v MIN vds from=12n to=22n
let lsb_casc_loplate_v = lsb_vds_min_loplate_v - op1.lsb_casc_vdsat_v
echo \\"lsb_casc_loplate_v = $&lsb_casc_loplate_v\\"

* then with LON 15 ps late
alter @vlop[pulse] = [ 0 1.8 0 50p 50p 1225.5p 2.551n ]
alter @vlon[pulse] = [ 1.8 0 15p 50p 50p 1225.5p 2.551n ]
tran 2p 22n
let vds = v(xc.xstack.x) - v(cs)
meas tran x_min_lonlate_v MIN v(xc.xstack.x) from=12n to=22n
meas tran vds_min_lonlate_v MIN vds from=12n to=22n
let worst = (time ge 12n) * (time le 22n) * (vds le vds_min_lonlate_v + 1e-6)
let x_at_lonlate_v = mean(v(xc.xstack.x) * worst) / mean(worst)
let cs_at_lonlate_v = mean(v(cs) * worst) / mean(worst)
let casc_lonlate_v = vds_min_lonlate_v - op1.casc_vdsat_v
echo \\"x_at_lonlate_v = $&x_at_lonlate_v\\"
echo \\"cs_at_lonlate_v = $&cs_at_lonlate_v\\"
echo \\"casc_lonlate_v = $&casc_lonlate_v\\"
let vds = v(xl.xstack.x) - v(csl)
meas tran lsb_x_min_lonlate_v MIN v(xl.xstack.x) from=12n to=22n
meas tran lsb_vds_min_lonlate_v MIN vds from=12n to=22n
let lsb_casc_lonlate_v = lsb_vds_min_lonlate_v - op1.lsb_casc_vdsat_v
echo \\"lsb_casc_lonlate_v = $&lsb_casc_lonlate_v\\"

* data toggling every sample at 196 MHz with 100 ps edges, LO held
* A 2 ps step stops ngspice with a too small timestep at a clock edge, so this run steps 5 ps.
alter @vlop[pulse] = [ 1.8 1.8 0 50p 50p 1u 2u ]
alter @vlon[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @vclk[pulse] = [ 0 1.8 20p 100p 100p 2451p 5.102n ]
alter @vd[pulse] = [ 0 1.8 3.071n 100p 100p 5002p 10.204n ]
tran 5p 32n
let vds = v(xc.xstack.x) - v(cs)
meas tran x_min_data_v MIN v(xc.xstack.x) from=10n to=32n
meas tran vds_min_data_v MIN vds from=10n to=32n
let worst = (time ge 10n) * (time le 32n) * (vds le vds_min_data_v + 1e-6)
let x_at_data_v = mean(v(xc.xstack.x) * worst) / mean(worst)
let cs_at_data_v = mean(v(cs) * worst) / mean(worst)
let casc_data_v = vds_min_data_v - op1.casc_vdsat_v
echo \\"x_at_data_v = $&x_at_data_v\\"
echo \\"cs_at_data_v = $&cs_at_data_v\\"
echo \\"casc_data_v = $&casc_data_v\\"
let vds = v(xl.xstack.x) - v(csl)
meas tran lsb_x_min_data_v MIN v(xl.xstack.x) from=10n to=32n
meas tran lsb_vds_min_data_v MIN vds from=10n to=32n
let lsb_casc_data_v = lsb_vds_min_data_v - op1.lsb_casc_vdsat_v
echo \\"lsb_casc_data_v = $&lsb_casc_data_v\\"

* margins over all edges
let x_lowest = tran1.x_min_loplate_v
let x_lowest = (tran2.x_min_lonlate_v lt x_lowest) * tran2.x_min_lonlate_v + (tran2.x_min_lonlate_v ge x_lowest) * x_lowest
let x_lowest = (x_min_data_v lt x_lowest) * x_min_data_v + (x_min_data_v ge x_lowest) * x_lowest
let x_margin_v = x_lowest - op1.x_need_v
let casc_margin_v = tran1.casc_loplate_v
let casc_margin_v = (tran2.casc_lonlate_v lt casc_margin_v) * tran2.casc_lonlate_v + (tran2.casc_lonlate_v ge casc_margin_v) * casc_margin_v
let casc_margin_v = (casc_data_v lt casc_margin_v) * casc_data_v + (casc_data_v ge casc_margin_v) * casc_margin_v
let x_lowest = tran1.lsb_x_min_loplate_v
let x_lowest = (tran2.lsb_x_min_lonlate_v lt x_lowest) * tran2.lsb_x_min_lonlate_v + (tran2.lsb_x_min_lonlate_v ge x_lowest) * x_lowest
let x_lowest = (lsb_x_min_data_v lt x_lowest) * lsb_x_min_data_v + (lsb_x_min_data_v ge x_lowest) * x_lowest
let lsb_x_margin_v = x_lowest - op1.lsb_x_need_v
let lsb_casc_margin_v = tran1.lsb_casc_loplate_v
let lsb_casc_margin_v = (tran2.lsb_casc_lonlate_v lt lsb_casc_margin_v) * tran2.lsb_casc_lonlate_v + (tran2.lsb_casc_lonlate_v ge lsb_casc_margin_v) * lsb_casc_margin_v
let lsb_casc_margin_v = (lsb_casc_data_v lt lsb_casc_margin_v) * lsb_casc_data_v + (lsb_casc_data_v ge lsb_casc_margin_v) * lsb_casc_margin_v
echo \\"x_margin_v = $&x_margin_v\\"
echo \\"casc_margin_v = $&casc_margin_v\\"
echo \\"lsb_x_margin_v = $&lsb_x_margin_v\\"
echo \\"lsb_casc_margin_v = $&lsb_casc_margin_v\\"
.endc"}
