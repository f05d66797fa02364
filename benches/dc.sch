v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc: thermometer walk of the block with LO and CLK held high, INL, DNL, full scale and carry} -400 -720 0 0 0.5 0.5 {}
T {The walk block drives the data inputs from one swept selector; it belongs to testbenches only.} -400 -680 0 0 0.3 0.3 {}
N -360 -450 -360 -430 {lab=vdda}
N -360 -370 -360 -350 {lab=0}
N -220 -450 -220 -430 {lab=vdd}
N -220 -370 -220 -350 {lab=0}
N -80 -450 -80 -430 {lab=vdda}
N -80 -370 -80 -350 {lab=iref}
N 560 -450 560 -430 {lab=vdda}
N 560 -370 560 -350 {lab=outp}
N 700 -450 700 -430 {lab=vdda}
N 700 -370 700 -350 {lab=outn}
N -360 250 -360 270 {lab=clk}
N -360 330 -360 350 {lab=0}
N -220 250 -220 270 {lab=lop}
N -220 330 -220 350 {lab=0}
N -80 250 -80 270 {lab=lon}
N -80 330 -80 350 {lab=0}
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
C {vsource.sym} -360 -400 0 0 {name=Vdda
value=\{vdda\}}
C {lab_pin.sym} -360 -450 0 0 {name=l1
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -360 -350 0 0 {name=l2
sig_type=std_logic
lab=0}
C {vsource.sym} -220 -400 0 0 {name=Vdd
value=\{vdd\}}
C {lab_pin.sym} -220 -450 0 0 {name=l3
sig_type=std_logic
lab=vdd}
C {lab_pin.sym} -220 -350 0 0 {name=l4
sig_type=std_logic
lab=0}
C {isource.sym} -80 -400 0 0 {name=Iref
value=125u}
C {lab_pin.sym} -80 -450 0 0 {name=l5
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} -80 -350 0 0 {name=l6
sig_type=std_logic
lab=iref}
C {res.sym} 560 -400 0 0 {name=Rp
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 560 -450 0 0 {name=l7
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 560 -350 0 0 {name=l8
sig_type=std_logic
lab=outp}
C {res.sym} 700 -400 0 0 {name=Rn
value=50
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 700 -450 0 0 {name=l9
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 700 -350 0 0 {name=l10
sig_type=std_logic
lab=outn}
C {vsource.sym} -360 300 0 0 {name=Vclk
value=\{vdd\}}
C {lab_pin.sym} -360 250 0 0 {name=l11
sig_type=std_logic
lab=clk}
C {lab_pin.sym} -360 350 0 0 {name=l12
sig_type=std_logic
lab=0}
C {vsource.sym} -220 300 0 0 {name=Vlop
value=\{vdd\}}
C {lab_pin.sym} -220 250 0 0 {name=l13
sig_type=std_logic
lab=lop}
C {lab_pin.sym} -220 350 0 0 {name=l14
sig_type=std_logic
lab=0}
C {vsource.sym} -80 300 0 0 {name=Vlon
value=0}
C {lab_pin.sym} -80 250 0 0 {name=l15
sig_type=std_logic
lab=lon}
C {lab_pin.sym} -80 350 0 0 {name=l16
sig_type=std_logic
lab=0}
C {mixdac.sym} 300 -100 0 0 {name=Xdut}
C {lab_pin.sym} 240 -80 0 0 {name=l17
sig_type=std_logic
lab=b3,b2,b1,b0}
C {lab_pin.sym} 240 -60 0 0 {name=l18
sig_type=std_logic
lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 240 -40 0 0 {name=l19
sig_type=std_logic
lab=clk}
C {lab_pin.sym} 240 -20 0 0 {name=l20
sig_type=std_logic
lab=lop}
C {lab_pin.sym} 240 0 0 0 {name=l21
sig_type=std_logic
lab=lon}
C {lab_pin.sym} 240 20 0 0 {name=l22
sig_type=std_logic
lab=iref}
C {lab_pin.sym} 520 -60 0 1 {name=l23
sig_type=std_logic
lab=outp}
C {lab_pin.sym} 520 -40 0 1 {name=l24
sig_type=std_logic
lab=outn}
C {lab_pin.sym} 360 -150 0 0 {name=l25
sig_type=std_logic
lab=vdda}
C {lab_pin.sym} 400 -150 0 0 {name=l26
sig_type=std_logic
lab=vdd}
C {gnd.sym} 380 90 0 0 {name=l27
lab=0}
C {code_shown.sym} 700 520 0 0 {name=CONTROL
only_toplevel=true
value=".control
save v(outp) v(outn) v(xdut.xt7.dp) v(xdut.xt7.dn) v(monitor)

* At ff and -40 C Newton does not converge on the kit's nfet_01v8 near
* minimum length from scratch, nor for a few points after a cell flips.
* The walk flips one at every point, so every point would fall back to
* slow gmin stepping. There each state is reached at 27 C and carried down
* to the corner's temperature in eight steps instead. The fast monitor
* device sits under 0.8 V only at that corner. Reading it takes an
* operating point, so the warm corners skip it.
set cold = 0
if $temp < 0
  op
  if v(monitor) < 0.8
    set cold = 1
    let op_first = (v(outn) - v(outp)) / 50
  end
end
let tstep = ($temp - 27) / 8

* The kit is read with hs behaviour, which starts every dc point cold. A
* throwaway circuit read under plain behaviour clears it before the sweep.
set ngbehavior=a
circbyline * compatibility reset
circbyline R0 n0 0 1
circbyline .end
setcirc 2

* Bypass skips devices whose terminals did not move, which saves about a
* third of the sweep away from ff_cold; the carried sweep runs without it.
* At 27 C, the tt corner, a gmin of 1e-11 S instead of 1e-12 S takes the
* walk through its states in less than half the Newton iterations; at the
* other corners it saved nothing or cost more (doc/mixdac.md, Run times).
if $temp = 27
  option gmin=1e-11
end
if $cold
  dc temp 27 $temp $&tstep vsel 0 20 1
else
  option bypass=1
  dc vsel 0 20 1
  option bypass=0
end
let stride = 1
let offset = 0
let cold_sweep = $cold
if $cold
  let stride = 9
  let offset = 8
end
let swept = (v(outn) - v(outp)) / 50
let alldp = v(xdut.xt7.dp)
let alldn = v(xdut.xt7.dn)
let idiff = vector(21)
let dp = vector(21)
let dn = vector(21)
let k = 0
while k < 21
  let idiff[k] = swept[stride * k + offset]
  let dp[k] = alldp[stride * k + offset]
  let dn[k] = alldn[stride * k + offset]
  let k = k + 1
end
print cold_sweep
set valid = 1
let lsb = (idiff[19] - idiff[0]) / 255
if lsb <= 0
  echo \\"dc: full scale is not positive, the walk is broken\\"
  set valid = 0
end

* The carried sweep can end on a state that is not a solution, so there
* codes 0 and 255 are solved again as plain operating points. A run whose
* sweep misses them by more than 0.01 LSB gives no figures.
if $cold
  if $valid
    alter vsel dc = 19
    op
    let op_last = (v(outn) - v(outp)) / 50
    let op_check_lsb = max(abs(op1.op_first - dc1.idiff[0]), abs(op_last - dc1.idiff[19])) / dc1.lsb
    print op_check_lsb
    if op_check_lsb > 0.01
      echo \\"dc: the carried sweep ended on a state that is not a solution\\"
      set valid = 0
    end
    setplot dc1
  end
end

if $valid

* each step of the walk adds one cell: twice its current
let step = vector(19)
let i = 0
while i < 19
  let step[i] = idiff[i + 1] - idiff[i]
  let i = i + 1
end

* binary and thermometer parts of every code
let binsum = vector(16)
let b = 0
while b < 16
  let rest = b
  let total = 0
  let j = 0
  while j < 4
    let total = total + (rest - 2 * floor(rest / 2)) * step[j]
    let rest = floor(rest / 2)
    let j = j + 1
  end
  let binsum[b] = total
  let b = b + 1
end
let msbsum = vector(16)
let m = 1
while m < 16
  let msbsum[m] = msbsum[m - 1] + step[m + 3]
  let m = m + 1
end

* INL against the line through codes 0 and 255, DNL between neighbours
let inl_worst = 0
let inl_code = 0
let dnl_worst = 0
let dnl_code = 0
let previous = 0
let code = 0
while code < 256
  let m = floor(code / 16)
  let level = binsum[code - 16 * m] + msbsum[m]
  let inl = level / lsb - code
  if abs(inl) > abs(inl_worst)
    let inl_worst = inl
    let inl_code = code
  end
  if code > 0
    let dnl = (level - previous) / lsb - 1
    if abs(dnl) > abs(dnl_worst)
      let dnl_worst = dnl
      let dnl_code = code
    end
  end
  let previous = level
  let code = code + 1
end

* codes 127 and 128 simulated whole against the loop
let loop_step = msbsum[8] - binsum[15] - msbsum[7]
let carry_error_lsb = abs((idiff[20] - idiff[11]) - loop_step) / lsb

let ifs_ma = 1000 * idiff[19]
let inl_lsb = abs(inl_worst)
let inl_pass = inl_lsb le 0.5
let dnl_lsb = abs(dnl_worst)
print ifs_ma inl_lsb inl_worst inl_code inl_pass dnl_lsb dnl_worst dnl_code carry_error_lsb
let dp_code0 = dp[0]
let dn_code0 = dn[0]
let dp_code255 = dp[19]
let dn_code255 = dn[19]
print dp_code0 dn_code0 dp_code255 dn_code255
else
  echo \\"ifs_ma = invalid\\"
  echo \\"inl_lsb = invalid\\"
  echo \\"inl_pass = invalid\\"
  echo \\"dnl_lsb = invalid\\"
  echo \\"carry_error_lsb = invalid\\"
end
.endc"}
C {code_shown.sym} -400 520 0 0 {name=START
only_toplevel=true
value=".nodeset v(iref)=1.07 v(xdut.vbc)=1.44 v(xdut.vc)=2.64 v(outp)=3.3 v(outn)=3.1"}
C {walk.sym} 0 -80 0 0 {name=Xwalk}
N 140 -60 180 -60 {lab=b3,b2,b1,b0}
N 140 -40 180 -40 {lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
N -60 -40 -20 -40 {lab=sel}
N 60 -130 60 -100 {lab=vdd}
N 60 40 60 70 {lab=0}
C {lab_pin.sym} 180 -60 0 1 {name=lw1
sig_type=std_logic
lab=b3,b2,b1,b0}
C {lab_pin.sym} 180 -40 0 1 {name=lw2
sig_type=std_logic
lab=t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} -60 -40 0 0 {name=lw3
sig_type=std_logic
lab=sel}
C {lab_pin.sym} 60 -130 0 0 {name=lw4
sig_type=std_logic
lab=vdd}
C {gnd.sym} 60 70 0 0 {name=lw5
lab=0}
N -200 150 -200 170 {lab=sel}
N -200 230 -200 250 {lab=0}
C {vsource.sym} -200 200 0 0 {name=Vsel
value=0}
C {lab_pin.sym} -200 150 0 0 {name=lw6
sig_type=std_logic
lab=sel}
C {gnd.sym} -200 250 0 0 {name=lw7
lab=0}
T {process monitor, read by the control block to choose the sweep} 620 120 0 0 0.25 0.25 {}
N 700 150 700 170 {lab=vdd}
N 700 230 700 290 {lab=monitor}
N 660 320 640 320 {lab=monitor}
N 700 350 700 370 {lab=0}
N 700 320 740 320 {lab=0}
C {isource.sym} 700 200 0 0 {name=Imon
value=100u}
C {lab_pin.sym} 700 150 0 0 {name=lm1
sig_type=std_logic
lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=Mmon
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 700 260 0 1 {name=lm2
sig_type=std_logic
lab=monitor}
C {lab_pin.sym} 640 320 0 0 {name=lm3
sig_type=std_logic
lab=monitor}
C {gnd.sym} 700 370 0 0 {name=lm4
lab=0}
C {gnd.sym} 740 320 0 0 {name=lm5
lab=0}
