* stand-in cell for cell_timing: a latch that never closes, so no setup or hold can be found
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
Bdp dp VSS V = v(D)
Bdn dn VSS V = v(VDD) - v(dp)
Rcs CS VSS 1meg
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
