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
value="dc \{vdda\} pwl(0 0 1 0)"}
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
N -360 250 -360 270 {lab=clk}
N -360 330 -360 350 {lab=0}
C {vsource.sym} -360 300 0 0 {name=Vclk
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -360 250 0 0 {name=l13
sig_type=std_logic
lab=clk}
C {lab_pin.sym} -360 350 0 0 {name=l14
sig_type=std_logic
lab=0}
N -220 250 -220 270 {lab=lop}
N -220 330 -220 350 {lab=0}
C {vsource.sym} -220 300 0 0 {name=Vlop
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -220 250 0 0 {name=l15
sig_type=std_logic
lab=lop}
C {lab_pin.sym} -220 350 0 0 {name=l16
sig_type=std_logic
lab=0}
N -80 250 -80 270 {lab=lon}
N -80 330 -80 350 {lab=0}
C {vsource.sym} -80 300 0 0 {name=Vlon
value="pwl(0 0 1 0)"}
C {lab_pin.sym} -80 250 0 0 {name=l17
sig_type=std_logic
lab=lon}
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
C {code_shown.sym} 1400 -800 0 0 {name=START
only_toplevel=true
value=".nodeset v(iref)=1.07 v(xdut.vbc)=1.44 v(xdut.vc)=2.64 v(outp)=3.3 v(outn)=3.2"}
C {code_shown.sym} 1400 -700 0 0 {name=CONTROL
only_toplevel=true
value=".control
set cells = ( xb0 xb1 xb2 xb3 xt0 xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8 xt9 xt10 xt11 xt12 xt13 xt14 )
set inputs = ( vb0 vb1 vb2 vb3 vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 )

* timing: sample n of the record starts at (k0 + n) ts, CLK rises ts/16 later
let ts = 1 / 196e6
let nsettle = 2
let nrecord = 32
let nsamples = nsettle + nrecord
let tvdda = 10n
let tiref = 20n
let tvdd = 1u
let tramp = 50n
let thold = 430n
let tclk = 100p
let tlo = 50p
let tdata = 100p
let tq = 150p
let grid = ts / 128
let vlev = @vlevel[dc]
let vsupply = @vdda[dc]

* code table: bin 3 of 32, sampled 28/64 of a sample late, 127.5 codes
compose codes values 160 223 254 242 192 120 50 7 4 43 110 183 238 255 229 169
+ 95 32 1 13 63 135 205 248 251 212 145 72 17 0 26 86
echo $&codes > codes.txt
echo clk_rise 0.0625 > timing.txt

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

* the 1.8 V switch nodes of every cell, supplies and bias
save v(outp) v(outn) v(iref) v(xdut.vbc) v(xdut.vc) i(vdda) i(vdd) v(vdd)
foreach cell $cells
  save v(xdut.\{$cell\}.x) v(xdut.\{$cell\}.a) v(xdut.\{$cell\}.b) v(xdut.\{$cell\}.sp) v(xdut.\{$cell\}.sn)
end
option method=gear reltol=2e-3

* The power-up runs first with a coarse step, to the end of the hold, when
* nothing moves any more. The record then starts again from the operating
* point at the held levels and runs with the fine step, which the power-up
* could not afford. The join is printed as join_mv.
let tpower = tvdd + tramp + thold
let tmax_power = 1n
let tmax = 20p
let part = 0
while part < 2
  if part = 0
    let settled = 0
    let k0 = 1000
    let ton = tvdd
    let tup = tvdd + tramp
  else
    let settled = 1
    let k0 = 1
    let ton = 1p
    let tup = 2p
  end
  let tstop = (k0 + nsamples) * ts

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
        let launch = (k0 + n + 1/16 - 1/2) * ts + tq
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

* CLK high through the hold, then toggling
  let wave = 0 * vector(6 + 8 * (nsamples - 1))
  let wave[1] = settled * vlev
  let wave[2] = ton
  let wave[3] = settled * vlev
  let wave[4] = tup
  let wave[5] = vlev
  let n = 1
  while n < nsamples
    let rise = (k0 + n + 1/16) * ts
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

* LO at 2 Fs: LOP high through the hold, edges every ts/4 from k0 ts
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

  if part = 0
    tran 1n $&tpower 0 $&tmax_power uic
  else
    tran $&grid $&tstop 0 $&tmax
  end

* largest drain-source voltage of M2 to M7 in this part
  let vds_part = 0
  foreach cell $cells
    let x = v(xdut.\{$cell\}.x)
    let a = v(xdut.\{$cell\}.a)
    let b = v(xdut.\{$cell\}.b)
    let p = v(xdut.\{$cell\}.sp)
    let q = v(xdut.\{$cell\}.sn)
    let worst = max(max(max(vecmax(abs(a - x)), vecmax(abs(b - x))), max(vecmax(abs(p - a)), vecmax(abs(q - a)))), max(vecmax(abs(q - b)), vecmax(abs(p - b))))
    if worst > vds_part
      let vds_part = worst
    end
  end

  if part = 0
    let last = length(time) - 1
    let held = 0 * vector(5)
    let held[0] = v(iref)[last]
    let held[1] = v(xdut.vbc)[last]
    let held[2] = v(xdut.vc)[last]
    let held[3] = v(outp)[last]
    let held[4] = v(outn)[last]
    set powerplot = $curplot
    setplot const
    let vds_power = \{$powerplot\}.vds_part
    let held = \{$powerplot\}.held
  end
  let part = part + 1
end

* over the whole run, and the step between the two parts
let vds_max_v = max(vds_power, vds_part)
let start = 0 * vector(5)
let start[0] = v(iref)[0]
let start[1] = v(xdut.vbc)[0]
let start[2] = v(xdut.vc)[0]
let start[3] = v(outp)[0]
let start[4] = v(outn)[0]
let join_mv = 1000 * vecmax(abs(start - held))
let vds_power_v = vds_power

* supply power over the record
let tstart = (k0 + nsettle) * ts
meas tran idda avg i(vdda) from=$&tstart to=$&tstop
meas tran idd avg i(vdd) from=$&tstart to=$&tstop
let power_mw = -1000 * (idda * vsupply + idd * vlev)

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

print vds_max_v vds_power_v join_mv power_mw vbs_ripple_mv drift_ua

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
.endc
"}
