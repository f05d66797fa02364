* stand-in cell for cell_timing: the same latch with the clock delays swapped, 70 ps on CLK rising, 30 ps on CLK falling
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
* The delays are lossless LTRA lines, because a T line reads past its delay table on a second
* tran in ngspice 45, and the bench runs forty.
Odata D VSS dline VSS data
.model data ltra r=0 g=0 l=6.025n c=2.41p len=1
Rdata dline VSS 50
Bdata dd VSS V = v(dline)
* The lines take a copy of CLK, so that their 50 ohm inputs do not load a buffered CLK pin.
Bclk clkcopy VSS V = v(CLK)
Oearly clkcopy VSS early VSS early
.model early ltra r=0 g=0 l=1.5n c=0.6p len=1
Rearly early VSS 50
Olate clkcopy VSS late VSS late
.model late ltra r=0 g=0 l=3.5n c=1.4p len=1
Rlate late VSS 50
* The min of the two delayed clocks rises with the late one and falls with the early one.
Bgate gate VSS V = min(v(early), v(late)) / v(VDD)
* q holds the bit and tracks the data only while the gate is near the top. DP blends from q
* to the data in proportion to the gate, so every waveform is linear or quadratic in time and
* ngspice interpolates its crossings exactly, which a switch would not give at 5 ps steps.
Btrack VSS q I = 1m * max(0, min(1, (v(gate) - 0.95) / 0.05)) * (v(dd) - v(q))
Cq q VSS 10f
Rq q VSS 1g
Bdp dp VSS V = v(q) + v(gate) * (v(dd) - v(q))
Bdn dn VSS V = v(VDD) - v(dp)
Rcs CS VSS 1meg
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
