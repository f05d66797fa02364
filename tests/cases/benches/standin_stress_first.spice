* stand-in cell for cell_stress: worst switch M2 (a to x), first in the list
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
Vx xstack.x VSS -1.5
Va xstack.a VSS 0.5
Vb xstack.b VSS 0.3
Vsp xstack.sp VSS PWL(0 0.6 0.55u 0.6 0.6u 1.9 0.65u 0.6)
Vsn xstack.sn VSS PWL(0 0.4 0.05u 0.4 0.1u 2.0 0.15u 0.4)
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
