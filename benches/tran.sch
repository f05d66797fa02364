v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tran: power-up sequence, then a full-scale tone over a 32-sample record} -400 -760 0 0 0.5 0.5 {}
T {The sources are placeholders; the control block writes every waveform from the timing and the code table.} -400 -720 0 0 0.3 0.3 {}
N -360 -450 -360 -430 {lab=vdda}
N -360 -370 -360 -350 {lab=0}
C {vsource.sym} -360 -400 0 0 {name=Vdda
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -360 -450 0 0 {name=l1
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -360 -350 0 0 {name=l2
sig_type=std_logic
lab=0}
N -220 -450 -220 -430 {lab=vdd}
N -220 -370 -220 -350 {lab=0}
C {vsource.sym} -220 -400 0 0 {name=Vdd
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -220 -450 0 0 {name=l3
sig_type=std_logic
lab=vdd}
C {lab_pin.sym} -220 -350 0 0 {name=l4
sig_type=std_logic
lab=0}
N -80 -450 -80 -430 {lab=level}
N -80 -370 -80 -350 {lab=0}
C {vsource.sym} -80 -400 0 0 {name=Vlevel
value="\{vdd\}"}
C {lab_pin.sym} -80 -450 0 0 {name=l5
sig_type=std_logic
lab=level}
C {lab_pin.sym} -80 -350 0 0 {name=l6
sig_type=std_logic
lab=0}
N 60 -450 60 -430 {lab=vdda}
N 60 -370 60 -350 {lab=iref}
C {isource.sym} 60 -400 0 0 {name=Iref
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 60 -450 0 0 {name=l7
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 60 -350 0 0 {name=l8
sig_type=std_logic
lab=iref}
N 560 -450 560 -430 {lab=vdda}
N 560 -370 560 -350 {lab=outp}
C {res.sym} 560 -400 0 0 {name=Rp
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 560 -450 0 0 {name=l9
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 560 -350 0 0 {name=l10
sig_type=std_logic
lab=outp}
N 700 -450 700 -430 {lab=vdda}
N 700 -370 700 -350 {lab=outn}
C {res.sym} 700 -400 0 0 {name=Rn
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 700 -450 0 0 {name=l11
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 700 -350 0 0 {name=l12
sig_type=std_logic
lab=outn}
N -360 250 -360 270 {lab=clk_in}
N -360 330 -360 350 {lab=0}
C {vsource.sym} -360 300 0 0 {name=Vclk
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -360 250 0 0 {name=l13
sig_type=std_logic
lab=clk_in}
C {lab_pin.sym} -360 350 0 0 {name=l14
sig_type=std_logic
lab=0}
N -220 250 -220 270 {lab=lop_in}
N -220 330 -220 350 {lab=0}
C {vsource.sym} -220 300 0 0 {name=Vlop
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -220 250 0 0 {name=l15
sig_type=std_logic
lab=lop_in}
C {lab_pin.sym} -220 350 0 0 {name=l16
sig_type=std_logic
lab=0}
N -80 250 -80 270 {lab=lon_in}
N -80 330 -80 350 {lab=0}
C {vsource.sym} -80 300 0 0 {name=Vlon
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -80 250 0 0 {name=l17
sig_type=std_logic
lab=lon_in}
C {lab_pin.sym} -80 350 0 0 {name=l18
sig_type=std_logic
lab=0}
N 60 470 60 490 {lab=b0}
N 60 550 60 570 {lab=0}
C {vsource.sym} 60 520 0 0 {name=Vb0
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 60 470 0 0 {name=l19
sig_type=std_logic
lab=b0}
C {lab_pin.sym} 60 570 0 0 {name=l20
sig_type=std_logic
lab=0}
N 180 470 180 490 {lab=b1}
N 180 550 180 570 {lab=0}
C {vsource.sym} 180 520 0 0 {name=Vb1
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 180 470 0 0 {name=l21
sig_type=std_logic
lab=b1}
C {lab_pin.sym} 180 570 0 0 {name=l22
sig_type=std_logic
lab=0}
N 300 470 300 490 {lab=b2}
N 300 550 300 570 {lab=0}
C {vsource.sym} 300 520 0 0 {name=Vb2
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 300 470 0 0 {name=l23
sig_type=std_logic
lab=b2}
C {lab_pin.sym} 300 570 0 0 {name=l24
sig_type=std_logic
lab=0}
N 420 470 420 490 {lab=b3}
N 420 550 420 570 {lab=0}
C {vsource.sym} 420 520 0 0 {name=Vb3
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 420 470 0 0 {name=l25
sig_type=std_logic
lab=b3}
C {lab_pin.sym} 420 570 0 0 {name=l26
sig_type=std_logic
lab=0}
N 540 470 540 490 {lab=t0}
N 540 550 540 570 {lab=0}
C {vsource.sym} 540 520 0 0 {name=Vt0
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 540 470 0 0 {name=l27
sig_type=std_logic
lab=t0}
C {lab_pin.sym} 540 570 0 0 {name=l28
sig_type=std_logic
lab=0}
N 660 470 660 490 {lab=t1}
N 660 550 660 570 {lab=0}
C {vsource.sym} 660 520 0 0 {name=Vt1
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 660 470 0 0 {name=l29
sig_type=std_logic
lab=t1}
C {lab_pin.sym} 660 570 0 0 {name=l30
sig_type=std_logic
lab=0}
N 780 470 780 490 {lab=t2}
N 780 550 780 570 {lab=0}
C {vsource.sym} 780 520 0 0 {name=Vt2
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 780 470 0 0 {name=l31
sig_type=std_logic
lab=t2}
C {lab_pin.sym} 780 570 0 0 {name=l32
sig_type=std_logic
lab=0}
N 900 470 900 490 {lab=t3}
N 900 550 900 570 {lab=0}
C {vsource.sym} 900 520 0 0 {name=Vt3
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 900 470 0 0 {name=l33
sig_type=std_logic
lab=t3}
C {lab_pin.sym} 900 570 0 0 {name=l34
sig_type=std_logic
lab=0}
N 1020 470 1020 490 {lab=t4}
N 1020 550 1020 570 {lab=0}
C {vsource.sym} 1020 520 0 0 {name=Vt4
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1020 470 0 0 {name=l35
sig_type=std_logic
lab=t4}
C {lab_pin.sym} 1020 570 0 0 {name=l36
sig_type=std_logic
lab=0}
N 1140 470 1140 490 {lab=t5}
N 1140 550 1140 570 {lab=0}
C {vsource.sym} 1140 520 0 0 {name=Vt5
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1140 470 0 0 {name=l37
sig_type=std_logic
lab=t5}
C {lab_pin.sym} 1140 570 0 0 {name=l38
sig_type=std_logic
lab=0}
N 60 630 60 650 {lab=t6}
N 60 710 60 730 {lab=0}
C {vsource.sym} 60 680 0 0 {name=Vt6
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 60 630 0 0 {name=l39
sig_type=std_logic
lab=t6}
C {lab_pin.sym} 60 730 0 0 {name=l40
sig_type=std_logic
lab=0}
N 180 630 180 650 {lab=t7}
N 180 710 180 730 {lab=0}
C {vsource.sym} 180 680 0 0 {name=Vt7
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 180 630 0 0 {name=l41
sig_type=std_logic
lab=t7}
C {lab_pin.sym} 180 730 0 0 {name=l42
sig_type=std_logic
lab=0}
N 300 630 300 650 {lab=t8}
N 300 710 300 730 {lab=0}
C {vsource.sym} 300 680 0 0 {name=Vt8
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 300 630 0 0 {name=l43
sig_type=std_logic
lab=t8}
C {lab_pin.sym} 300 730 0 0 {name=l44
sig_type=std_logic
lab=0}
N 420 630 420 650 {lab=t9}
N 420 710 420 730 {lab=0}
C {vsource.sym} 420 680 0 0 {name=Vt9
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 420 630 0 0 {name=l45
sig_type=std_logic
lab=t9}
C {lab_pin.sym} 420 730 0 0 {name=l46
sig_type=std_logic
lab=0}
N 540 630 540 650 {lab=t10}
N 540 710 540 730 {lab=0}
C {vsource.sym} 540 680 0 0 {name=Vt10
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 540 630 0 0 {name=l47
sig_type=std_logic
lab=t10}
C {lab_pin.sym} 540 730 0 0 {name=l48
sig_type=std_logic
lab=0}
N 660 630 660 650 {lab=t11}
N 660 710 660 730 {lab=0}
C {vsource.sym} 660 680 0 0 {name=Vt11
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 660 630 0 0 {name=l49
sig_type=std_logic
lab=t11}
C {lab_pin.sym} 660 730 0 0 {name=l50
sig_type=std_logic
lab=0}
N 780 630 780 650 {lab=t12}
N 780 710 780 730 {lab=0}
C {vsource.sym} 780 680 0 0 {name=Vt12
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 780 630 0 0 {name=l51
sig_type=std_logic
lab=t12}
C {lab_pin.sym} 780 730 0 0 {name=l52
sig_type=std_logic
lab=0}
N 900 630 900 650 {lab=t13}
N 900 710 900 730 {lab=0}
C {vsource.sym} 900 680 0 0 {name=Vt13
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 900 630 0 0 {name=l53
sig_type=std_logic
lab=t13}
C {lab_pin.sym} 900 730 0 0 {name=l54
sig_type=std_logic
lab=0}
N 1020 630 1020 650 {lab=t14}
N 1020 710 1020 730 {lab=0}
C {vsource.sym} 1020 680 0 0 {name=Vt14
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1020 630 0 0 {name=l55
sig_type=std_logic
lab=t14}
C {lab_pin.sym} 1020 730 0 0 {name=l56
sig_type=std_logic
lab=0}
N 240 -80 280 -80 {lab=b3,b2,b1,b0}
N 240 -60 280 -60 {lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
N 240 -40 280 -40 {lab=clk}
N 240 -20 280 -20 {lab=lop}
N 240 0 280 0 {lab=lon}
N 240 20 280 20 {lab=iref}
N 480 -60 520 -60 {lab=outp}
N 480 -40 520 -40 {lab=outn}
N 360 -150 360 -120 {lab=vdda}
N 400 -150 400 -120 {lab=vdd}
N 380 60 380 90 {lab=0}
C {mixdac.sym} 300 -100 0 0 {name=Xdut}
C {lab_pin.sym} 240 -80 0 0 {name=l57
sig_type=std_logic
lab=b3,b2,b1,b0}
C {lab_pin.sym} 240 -60 0 0 {name=l58
sig_type=std_logic
lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 240 -40 0 0 {name=l59
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 240 -20 0 0 {name=l60
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 240 0 0 0 {name=l61
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 240 20 0 0 {name=l62
sig_type=std_logic
lab=iref}
C {lab_pin.sym} 520 -60 0 1 {name=l63
sig_type=std_logic
lab=outp}
C {lab_pin.sym} 520 -40 0 1 {name=l64
sig_type=std_logic
lab=outn}
C {lab_pin.sym} 360 -150 0 0 {name=l65
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 400 -150 0 0 {name=l66
sig_type=std_logic
lab=vdd}
C {gnd.sym} 380 90 0 0 {name=l67
lab=0}
T {LO and CLK buffers: the last two inverters of the tile's LO and clock trees, fed by the ideal sources.} 1400 150 0 0 0.3 0.3 {}
T {Their supply current runs through Vbuf, so it stays out of the block's power. Vlevela carries VDDA to the control block.} 1400 180 0 0 0.3 0.3 {}
N 1440 240 1440 260 {lab=vdd}
N 1440 320 1440 340 {lab=vbuf}
C {vsource.sym} 1440 290 0 0 {name=Vbuf
value="0"}
C {lab_pin.sym} 1440 240 0 0 {name=lb1
sig_type=std_logic
lab=vdd}
C {lab_pin.sym} 1440 340 0 0 {name=lb2
sig_type=std_logic
lab=vbuf}
N 1580 240 1580 260 {lab=levela}
N 1580 320 1580 340 {lab=0}
C {vsource.sym} 1580 290 0 0 {name=Vlevela
value="\{vdda\}"}
C {lab_pin.sym} 1580 240 0 0 {name=lb3
sig_type=std_logic
lab=levela}
C {lab_pin.sym} 1580 340 0 0 {name=lb4
sig_type=std_logic
lab=0}
N 1400 450 1420 450 {lab=lop_in}
N 1460 420 1500 420 {lab=vbuf}
N 1460 480 1500 480 {lab=lop_m}
N 1460 450 1540 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 1440 450 0 0 {name=BLP1
L=0.15
W=12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=lb5
sig_type=std_logic
lab=lop_in}
C {lab_pin.sym} 1500 420 0 1 {name=lb6
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 1500 480 0 1 {name=lb7
sig_type=std_logic
lab=lop_m}
C {lab_pin.sym} 1540 450 0 1 {name=lb8
sig_type=std_logic
lab=vbuf}
N 1400 600 1420 600 {lab=lop_in}
N 1460 570 1500 570 {lab=lop_m}
N 1460 630 1500 630 {lab=0}
N 1460 600 1540 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=BLN1
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1400 600 0 0 {name=lb9
sig_type=std_logic
lab=lop_in}
C {lab_pin.sym} 1500 570 0 1 {name=lb10
sig_type=std_logic
lab=lop_m}
C {lab_pin.sym} 1500 630 0 1 {name=lb11
sig_type=std_logic
lab=0}
C {lab_pin.sym} 1540 600 0 1 {name=lb12
sig_type=std_logic
lab=0}
N 1600 450 1620 450 {lab=lop_m}
N 1660 420 1700 420 {lab=vbuf}
N 1660 480 1700 480 {lab=lop}
N 1660 450 1740 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 1640 450 0 0 {name=BLP2
L=0.15
W=48
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1600 450 0 0 {name=lb13
sig_type=std_logic
lab=lop_m}
C {lab_pin.sym} 1700 420 0 1 {name=lb14
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 1700 480 0 1 {name=lb15
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 1740 450 0 1 {name=lb16
sig_type=std_logic
lab=vbuf}
N 1600 600 1620 600 {lab=lop_m}
N 1660 570 1700 570 {lab=lop}
N 1660 630 1700 630 {lab=0}
N 1660 600 1740 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=BLN2
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1600 600 0 0 {name=lb17
sig_type=std_logic
lab=lop_m}
C {lab_pin.sym} 1700 570 0 1 {name=lb18
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 1700 630 0 1 {name=lb19
sig_type=std_logic
lab=0}
C {lab_pin.sym} 1740 600 0 1 {name=lb20
sig_type=std_logic
lab=0}
N 1850 450 1870 450 {lab=lon_in}
N 1910 420 1950 420 {lab=vbuf}
N 1910 480 1950 480 {lab=lon_m}
N 1910 450 1990 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 1890 450 0 0 {name=BMP1
L=0.15
W=12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1850 450 0 0 {name=lb21
sig_type=std_logic
lab=lon_in}
C {lab_pin.sym} 1950 420 0 1 {name=lb22
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 1950 480 0 1 {name=lb23
sig_type=std_logic
lab=lon_m}
C {lab_pin.sym} 1990 450 0 1 {name=lb24
sig_type=std_logic
lab=vbuf}
N 1850 600 1870 600 {lab=lon_in}
N 1910 570 1950 570 {lab=lon_m}
N 1910 630 1950 630 {lab=0}
N 1910 600 1990 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1890 600 0 0 {name=BMN1
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1850 600 0 0 {name=lb25
sig_type=std_logic
lab=lon_in}
C {lab_pin.sym} 1950 570 0 1 {name=lb26
sig_type=std_logic
lab=lon_m}
C {lab_pin.sym} 1950 630 0 1 {name=lb27
sig_type=std_logic
lab=0}
C {lab_pin.sym} 1990 600 0 1 {name=lb28
sig_type=std_logic
lab=0}
N 2050 450 2070 450 {lab=lon_m}
N 2110 420 2150 420 {lab=vbuf}
N 2110 480 2150 480 {lab=lon}
N 2110 450 2190 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 2090 450 0 0 {name=BMP2
L=0.15
W=48
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2050 450 0 0 {name=lb29
sig_type=std_logic
lab=lon_m}
C {lab_pin.sym} 2150 420 0 1 {name=lb30
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 2150 480 0 1 {name=lb31
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 2190 450 0 1 {name=lb32
sig_type=std_logic
lab=vbuf}
N 2050 600 2070 600 {lab=lon_m}
N 2110 570 2150 570 {lab=lon}
N 2110 630 2150 630 {lab=0}
N 2110 600 2190 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 2090 600 0 0 {name=BMN2
L=0.15
W=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2050 600 0 0 {name=lb33
sig_type=std_logic
lab=lon_m}
C {lab_pin.sym} 2150 570 0 1 {name=lb34
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 2150 630 0 1 {name=lb35
sig_type=std_logic
lab=0}
C {lab_pin.sym} 2190 600 0 1 {name=lb36
sig_type=std_logic
lab=0}
N 2300 450 2320 450 {lab=clk_in}
N 2360 420 2400 420 {lab=vbuf}
N 2360 480 2400 480 {lab=clk_m}
N 2360 450 2440 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 2340 450 0 0 {name=BCP1
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2300 450 0 0 {name=lb37
sig_type=std_logic
lab=clk_in}
C {lab_pin.sym} 2400 420 0 1 {name=lb38
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 2400 480 0 1 {name=lb39
sig_type=std_logic
lab=clk_m}
C {lab_pin.sym} 2440 450 0 1 {name=lb40
sig_type=std_logic
lab=vbuf}
N 2300 600 2320 600 {lab=clk_in}
N 2360 570 2400 570 {lab=clk_m}
N 2360 630 2400 630 {lab=0}
N 2360 600 2440 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 2340 600 0 0 {name=BCN1
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2300 600 0 0 {name=lb41
sig_type=std_logic
lab=clk_in}
C {lab_pin.sym} 2400 570 0 1 {name=lb42
sig_type=std_logic
lab=clk_m}
C {lab_pin.sym} 2400 630 0 1 {name=lb43
sig_type=std_logic
lab=0}
C {lab_pin.sym} 2440 600 0 1 {name=lb44
sig_type=std_logic
lab=0}
N 2500 450 2520 450 {lab=clk_m}
N 2560 420 2600 420 {lab=vbuf}
N 2560 480 2600 480 {lab=clk}
N 2560 450 2640 450 {lab=vbuf}
C {sky130_fd_pr/pfet_01v8.sym} 2540 450 0 0 {name=BCP2
L=0.15
W=12
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2500 450 0 0 {name=lb45
sig_type=std_logic
lab=clk_m}
C {lab_pin.sym} 2600 420 0 1 {name=lb46
sig_type=std_logic
lab=vbuf}
C {lab_pin.sym} 2600 480 0 1 {name=lb47
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 2640 450 0 1 {name=lb48
sig_type=std_logic
lab=vbuf}
N 2500 600 2520 600 {lab=clk_m}
N 2560 570 2600 570 {lab=clk}
N 2560 630 2600 630 {lab=0}
N 2560 600 2640 600 {lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 2540 600 0 0 {name=BCN2
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2500 600 0 0 {name=lb49
sig_type=std_logic
lab=clk_m}
C {lab_pin.sym} 2600 570 0 1 {name=lb50
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 2600 630 0 1 {name=lb51
sig_type=std_logic
lab=0}
C {lab_pin.sym} 2640 600 0 1 {name=lb52
sig_type=std_logic
lab=0}
N 1720 240 1720 260 {lab=pace}
N 1720 320 1720 340 {lab=0}
C {vsource.sym} 1720 290 0 0 {name=Vpace
value="pwl(0 0 1 0)"}
C {lab_pin.sym} 1720 240 0 0 {name=lb53
sig_type=std_logic
lab=pace}
C {lab_pin.sym} 1720 340 0 0 {name=lb54
sig_type=std_logic
lab=0}
N 1860 240 1860 260 {lab=pace}
N 1860 320 1860 340 {lab=0}
C {res.sym} 1860 290 0 0 {name=Rpace
value=1k
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1860 240 0 0 {name=lb55
sig_type=std_logic
lab=pace}
C {lab_pin.sym} 1860 340 0 0 {name=lb56
sig_type=std_logic
lab=0}
T {Vpace only sets time points, so that the power-up runs its first edges at a fine step.} 1400 210 0 0 0.3 0.3 {}
C {code_shown.sym} 1400 -800 0 0 {name=START
only_toplevel=true
value=".nodeset v(iref)=1.07 v(xdut.vbc)=1.44 v(xdut.vc)=2.64 v(outp)=3.3 v(outn)=3.2"}
C {code_shown.sym} 1400 -700 0 0 {name=CONTROL
only_toplevel=true
value=".control
set cells = ( xb0 xb1 xb2 xb3 xt0 xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xt12 xt13 xt14 )
set inputs = ( vb0 vb1 vb2 vb3 vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 )
set datanets = ( b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 )

* Every 1.8 V device of a cell, by its drain and source nets: between two
* cell nets, from a cell net to VDD, to ground, and to the cell's data input.
* A net missing from the saved vectors makes the run invalid.
set cellnets = ( xstack.x xstack.a xstack.b xstack.sp xstack.sn dp dn lopi loni xdrivers.xlatch.clkb xdrivers.xlatch.db xdrivers.xlatch.q xdrivers.xlatch.qb xdrivers.xlatch.k1 xdrivers.xlatch.k2 xdrivers.xlatch.xck.c xdrivers.xlatch.xdb.c xdrivers.xlatch.xdp.c xdrivers.xlatch.xdp.m xdrivers.xlatch.xdn.c xdrivers.xlatch.xdn.m xdrivers.xlop.c xdrivers.xlop.m xdrivers.xlon.c xdrivers.xlon.m )
set pairdevices = ( xstack.xm2 xstack.xm3 xstack.xm4 xstack.xm5 xstack.xm6 xstack.xm7 xdrivers.xlatch.xnt2 xdrivers.xlatch.xpt2 xdrivers.xlatch.xnc1 xdrivers.xlatch.xnc2 xdrivers.xlatch.xck.xc xdrivers.xlatch.xdb.xc xdrivers.xlatch.xdp.xnc xdrivers.xlatch.xdp.xnb xdrivers.xlatch.xdn.xnc xdrivers.xlatch.xdn.xnb xdrivers.xlop.xnc xdrivers.xlop.xnb xdrivers.xlon.xnc xdrivers.xlon.xnb )
set pairdrains = ( xstack.a xstack.b xstack.sp xstack.sn xstack.sn xstack.sp xdrivers.xlatch.qb xdrivers.xlatch.qb xdrivers.xlatch.qb xdrivers.xlatch.q xdrivers.xlatch.clkb xdrivers.xlatch.db dp xdrivers.xlatch.xdp.c dn xdrivers.xlatch.xdn.c lopi xdrivers.xlop.c loni xdrivers.xlon.c )
set pairsources = ( xstack.x xstack.x xstack.a xstack.a xstack.b xstack.b xdrivers.xlatch.db xdrivers.xlatch.db xdrivers.xlatch.k1 xdrivers.xlatch.k2 xdrivers.xlatch.xck.c xdrivers.xlatch.xdb.c xdrivers.xlatch.xdp.c xdrivers.xlatch.xdp.m xdrivers.xlatch.xdn.c xdrivers.xlatch.xdn.m xdrivers.xlop.c xdrivers.xlop.m xdrivers.xlon.c xdrivers.xlon.m )
set updevices = ( xdrivers.xlatch.xck.xp xdrivers.xlatch.xdb.xp xdrivers.xlatch.xpk1 xdrivers.xlatch.xpk2 xdrivers.xlatch.xdp.xpa xdrivers.xlatch.xdp.xpb xdrivers.xlatch.xdn.xpa xdrivers.xlatch.xdn.xpb xdrivers.xlop.xpa xdrivers.xlop.xpb xdrivers.xlon.xpa xdrivers.xlon.xpb )
set upnodes = ( xdrivers.xlatch.clkb xdrivers.xlatch.db xdrivers.xlatch.qb xdrivers.xlatch.q dp dp dn dn lopi lopi loni loni )
set downdevices = ( xdrivers.xlatch.xck.xn xdrivers.xlatch.xdb.xn xdrivers.xlatch.xnk1 xdrivers.xlatch.xnk2 xdrivers.xlatch.xdp.xna xdrivers.xlatch.xdn.xna xdrivers.xlop.xna xdrivers.xlon.xna )
set downnodes = ( xdrivers.xlatch.xck.c xdrivers.xlatch.xdb.c xdrivers.xlatch.k1 xdrivers.xlatch.k2 xdrivers.xlatch.xdp.m xdrivers.xlatch.xdn.m xdrivers.xlop.m xdrivers.xlon.m )
set datadevices = ( xdrivers.xlatch.xnt1 xdrivers.xlatch.xpt1 )
set datanodes = ( xdrivers.xlatch.q xdrivers.xlatch.q )

* timing: sample n starts at (k0 + n) ts, the CLK buffer input rises ts/16 later
let ts = 1 / 196e6
let nsettle = 2
let nrecord = 32
let nsamples = nsettle + nrecord
let nfirst = 5
let firstpart = 0
let tvdda = 10n
let tiref = 20n
let tvdd = 1u
let tramp = 50n
let thold = 430n
let tclk = 50p
let tlo = 50p
let tdata = 100p
let tq = 150p
let clkphase = 1 / 16
let grid = ts / 128
let vlev = @vlevel[dc]
let vsupply = @vlevela[dc]

* code table: bin 3 of 32, sampled 28/64 of a sample late, 127.5 codes
compose codes values 160 223 254 242 192 120 50 7 4 43 110 183 238 255 229 169
+ 95 32 1 13 63 135 205 248 251 212 145 72 17 0 26 86
echo $&codes > codes.txt
echo clk_rise $&clkphase > timing.txt

* two settling samples repeat the end of the record
let sequence = 0 * vector(nsamples)
let n = 0
while n < nsamples
  if n < nsettle
    let sequence[n] = codes[nrecord - nsettle + n]
  else
    let sequence[n] = codes[n - nsettle]
  end
  let n = n + 1
end

* the nets of every 1.8 V device, supplies, bias and the pins
save v(outp) v(outn) v(iref) v(xdut.vbc) v(xdut.vc) i(vdda) i(vdd) i(vbuf) v(vdd) v(lop) v(lon) v(clk)
foreach net $datanets
  save v(\{$net\})
end
foreach cell $cells
  foreach net $cellnets
    save v(xdut.\{$cell\}.\{$net\})
  end
end
option method=gear reltol=2e-3

* The power-up starts from the operating point with every source at 0 and
* runs with a coarse step through the hold and the first nfirst samples of
* LO, CLK and data. The record then starts again from the operating point
* at the held levels and runs with the fine step, which the power-up could
* not afford.
let tpower = tvdd + tramp + thold
let tmax_power = 1n
let tmax = 20p
let tpace = 40p
let part = firstpart
while part < 2
  if part = 0
    let settled = 0
    let k0 = ceil(tpower / ts)
    let ton = tvdd
    let tup = tvdd + tramp
    let tstop = (k0 + nfirst) * ts
  else
    let settled = 1
    let k0 = 1
    let ton = 1p
    let tup = 2p
    let tstop = (k0 + nsamples) * ts
  end

* supplies and reference, VDDA first
  let wave = 0 * vector(4)
  let wave[1] = settled * vsupply
  let wave[2] = tvdda
  let wave[3] = vsupply
  alter @vdda[pwl] = wave
  let wave = 0 * vector(6)
  let wave[1] = settled * vlev
  let wave[2] = ton
  let wave[3] = settled * vlev
  let wave[4] = tup
  let wave[5] = vlev
  alter @vdd[pwl] = wave
  let wave[1] = settled * 125u
  let wave[2] = tiref
  let wave[3] = settled * 125u
  let wave[4] = tiref + tramp
  let wave[5] = 125u
  alter @iref[pwl] = wave

* data, launched tq after each falling CLK edge
  let input = 0
  foreach source $inputs
    let wave = 0 * vector(6 + 4 * (nsamples - 1))
    let wave[2] = ton
    let wave[4] = tup
    let n = 0
    while n < nsamples
      let code = sequence[n]
      if input < 4
        let bit = floor(code / 2^input) - 2 * floor(code / 2^(input + 1))
      else
        let bit = floor(code / 16) gt input - 4
      end
      if n = 0
        let wave[5] = vlev * bit
        let wave[1] = settled * wave[5]
        let wave[3] = wave[1]
      else
        let launch = (k0 + n + clkphase - 1/2) * ts + tq
        let wave[2 + 4 * n] = launch
        let wave[3 + 4 * n] = wave[1 + 4 * n]
        let wave[4 + 4 * n] = launch + tdata
        let wave[5 + 4 * n] = vlev * bit
      end
      let n = n + 1
    end
    alter @\{$source\}[pwl] = wave
    let input = input + 1
  end

* CLK buffer input high through the hold, then toggling
  let wave = 0 * vector(6 + 8 * (nsamples - 1))
  let wave[1] = settled * vlev
  let wave[2] = ton
  let wave[3] = settled * vlev
  let wave[4] = tup
  let wave[5] = vlev
  let n = 1
  while n < nsamples
    let rise = (k0 + n + clkphase) * ts
    let fall = rise - ts / 2
    let wave[8 * n - 2] = fall - tclk / 2
    let wave[8 * n - 1] = vlev
    let wave[8 * n] = fall + tclk / 2
    let wave[8 * n + 1] = 0
    let wave[8 * n + 2] = rise - tclk / 2
    let wave[8 * n + 3] = 0
    let wave[8 * n + 4] = rise + tclk / 2
    let wave[8 * n + 5] = vlev
    let n = n + 1
  end
  alter @vclk[pwl] = wave

* LO buffer inputs at 2 Fs: LOP high through the hold, edges every ts/4 from k0 ts
  let nedges = 4 * nsamples - 1
  let lop = 0 * vector(6 + 4 * nedges)
  let lon = 0 * vector(6 + 4 * nedges)
  let lop[1] = settled * vlev
  let lop[2] = ton
  let lop[3] = settled * vlev
  let lop[4] = tup
  let lop[5] = vlev
  let lon[2] = ton
  let lon[4] = tup
  let m = 1
  while m <= nedges
    let edge = (k0 + m / 4) * ts
    let high = vlev * (m - 2 * floor(m / 2) eq 0)
    let lop[4 * m + 2] = edge - tlo / 2
    let lop[4 * m + 3] = lop[4 * m + 1]
    let lop[4 * m + 4] = edge + tlo / 2
    let lop[4 * m + 5] = high
    let lon[4 * m + 2] = edge - tlo / 2
    let lon[4 * m + 3] = lon[4 * m + 1]
    let lon[4 * m + 4] = edge + tlo / 2
    let lon[4 * m + 5] = vlev - high
    let m = m + 1
  end
  alter @vlop[pwl] = lop
  alter @vlon[pwl] = lon

* In the power-up a breakpoint every tpace from the end of the hold keeps
* the first edges near the record's step; a 1 ns step read them up to 60 mV
* high, and 20 ps costs a fifth more run time than 40 ps for 5 mV.
  if part = 0
    let npace = floor((tstop - tpower) / tpace) + 1
    let wave = 0 * vector(2 * npace)
    let n = 0
    while n < npace
      let wave[2 * n] = tpower + n * tpace
      let n = n + 1
    end
  else
    let wave = 0 * vector(4)
    let wave[2] = 1
  end
  alter @vpace[pwl] = wave

  if part = 0
    tran 1n $&tstop 0 $&tmax_power
  else
    tran $&grid $&tstop 0 $&tmax
  end

* largest drain-source voltage of every 1.8 V device in this part
* A device whose vector is missing keeps w at -1. The test is written lt, because
* the control shell takes < in a let for a redirection.
  let vds_part = 0
  let missing = 0
  let devices = 0
  set vds_device = none
  let worstwave = 0 * time
  let c = 1
  foreach cell $cells
    set prefix = xdut.\{$cell\}
    set datanet = $datanets[$&c]
    let k = 1
    while k <= $#pairdevices
      set drain = $pairdrains[$&k]
      set source = $pairsources[$&k]
      let w = -1
      let w = vecmax(abs(v(\{$prefix\}.\{$drain\}) - v(\{$prefix\}.\{$source\})))
      if w > vds_part
        let vds_part = w
        set vds_device = \{$prefix\}.$pairdevices[$&k]
        let worstwave = abs(v(\{$prefix\}.\{$drain\}) - v(\{$prefix\}.\{$source\}))
      end
      let missing = missing + (w lt 0)
      let k = k + 1
    end
    let k = 1
    while k <= $#updevices
      set drain = $upnodes[$&k]
      let w = -1
      let w = vecmax(abs(v(vdd) - v(\{$prefix\}.\{$drain\})))
      if w > vds_part
        let vds_part = w
        set vds_device = \{$prefix\}.$updevices[$&k]
        let worstwave = abs(v(vdd) - v(\{$prefix\}.\{$drain\}))
      end
      let missing = missing + (w lt 0)
      let k = k + 1
    end
    let k = 1
    while k <= $#downdevices
      set drain = $downnodes[$&k]
      let w = -1
      let w = vecmax(abs(v(\{$prefix\}.\{$drain\})))
      if w > vds_part
        let vds_part = w
        set vds_device = \{$prefix\}.$downdevices[$&k]
        let worstwave = abs(v(\{$prefix\}.\{$drain\}))
      end
      let missing = missing + (w lt 0)
      let k = k + 1
    end
    let k = 1
    while k <= $#datadevices
      set drain = $datanodes[$&k]
      let w = -1
      let w = vecmax(abs(v(\{$prefix\}.\{$drain\}) - v(\{$datanet\})))
      if w > vds_part
        let vds_part = w
        set vds_device = \{$prefix\}.$datadevices[$&k]
        let worstwave = abs(v(\{$prefix\}.\{$drain\}) - v(\{$datanet\}))
      end
      let missing = missing + (w lt 0)
      let k = k + 1
    end
    let devices = devices + $#pairdevices + $#updevices + $#downdevices + $#datadevices
    let c = c + 1
  end
  meas tran vds_at max_at worstwave

  if part = 0
    let vds_power_v = vds_part
    let vds_power_ns = 1e9 * vds_at
    set vds_power_device = $vds_device

* the power-up must start from zero
    let start_mv = 1000 * max(max(abs(v(outp)[0]), abs(v(outn)[0])), max(abs(v(iref)[0]), abs(v(xdut.vc)[0])))
    foreach cell $cells
      foreach net $cellnets
        let start_mv = max(start_mv, 1000 * abs(v(xdut.\{$cell\}.\{$net\})[0]))
      end
    end
    set powerplot = $curplot
    setplot const
    let vds_power_v = \{$powerplot\}.vds_power_v
    let vds_power_ns = \{$powerplot\}.vds_power_ns
    let start_mv = \{$powerplot\}.start_mv
    let missing_power = \{$powerplot\}.missing
  end
  let part = part + 1
end

* over the whole run; the device and its time go to the log
let vds_record_v = vds_part
let vds_record_ns = 1e9 * vds_at
let vds_devices = devices

* one print each, since a print of vectors from two plots names each with its
* plot and the runner reads no such name
print vds_record_v
print vds_record_ns
print vds_devices
echo vds in the record: $&vds_record_v V on $vds_device at $&vds_record_ns ns

* The record benches written from this one start at the record, and their
* vds_max_v covers the record alone.
if firstpart = 0
  let vds_missing = missing + missing_power
  echo vds in the power-up: $&vds_power_v V on $vds_power_device at $&vds_power_ns ns
  print vds_power_v
  print vds_power_ns
  print start_mv
  let vds_max_v = max(vds_power_v, vds_record_v)
else
  let vds_missing = missing
  let vds_max_v = vds_record_v
end
if vds_missing > 0
  echo vds: $&vds_missing devices have a net that was not saved
  echo vds_max_v = invalid
else
  print vds_max_v
end

* supply power over the record, the LO and CLK buffers apart
let tstart = (k0 + nsettle) * ts
meas tran idda avg i(vdda) from=$&tstart to=$&tstop
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tstop
let power_mw = -1000 * (idda * vsupply + (idd + ibuf) * vlev)
let buffer_mw = 1000 * ibuf * vlev

* edges at the pins, 20 to 80 %
meas tran lo_rise trig v(lop) val=0.36 rise=3 targ v(lop) val=1.44 rise=3
meas tran lo_fall trig v(lop) val=1.44 fall=3 targ v(lop) val=0.36 fall=3
meas tran clk_rise trig v(clk) val=0.36 rise=3 targ v(clk) val=1.44 rise=3
meas tran clk_fall trig v(clk) val=1.44 fall=3 targ v(clk) val=0.36 fall=3
let lo_rise_ps = 1e12 * lo_rise
let lo_fall_ps = 1e12 * lo_fall
let clk_rise_ps = 1e12 * clk_rise
let clk_fall_ps = 1e12 * clk_fall

* bias ripple and array current drift over the record
meas tran vbs_high max v(iref) from=$&tstart to=$&tstop
meas tran vbs_low min v(iref) from=$&tstart to=$&tstop
let vbs_ripple_mv = 1000 * (vbs_high - vbs_low)
let tfirst = tstart + 4 * ts
let tlast = tstop - 4 * ts
let common = v(outp) + v(outn)
meas tran early avg common from=$&tstart to=$&tfirst
meas tran late avg common from=$&tlast to=$&tstop
let drift_ua = 1e6 * (early - late) / 50

print power_mw buffer_mw vbs_ripple_mv drift_ua lo_rise_ps lo_fall_ps clk_rise_ps clk_fall_ps

* the differential output on a uniform grid over one record
let first = floor(tstart / grid + 0.5)
let last = floor(tstop / grid + 0.5)
let vdiff = v(outn) - v(outp)
set tranplot = $curplot
linearize vdiff
set gridplot = $curplot
setplot $tranplot
let span = \{$gridplot\}.time[first, last]
let values = \{$gridplot\}.vdiff[first, last]
setplot new
let record = \{$tranplot\}.values
let rtime = \{$tranplot\}.span
setscale rtime
set numdgt = 12
wrdata record.txt record
.endc"}
