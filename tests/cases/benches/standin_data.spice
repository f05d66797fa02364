* stand-in cell for cell_data: data gates crossing at 1.35 V and 0.9 V, SP settling in 0.495 ns
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
Vdp dp VSS PWL(0 0 25n 0 25.2n 1.8 35n 1.8 35.2n 0)
Vdn dn VSS PWL(0 1.8 25.1n 1.8 25.3n 0 35n 0 35.2n 1.8)
Vsp xstack.sp VSS PWL(0 1.5 25.1n 1.5 25.6n 1.3)
Vx xstack.x VSS PWL(0 0.8 25.05n 0.8 25.15n 0.5 25.25n 0.8)
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
