* stand-in cell for cell_lo: LO gates crossing at 1.35 V as lopi rises and 0.45 V as it falls, node A at 0.9 V there
* and dipping to 0.6 V for 1 ns later; 250 uA out of OUTP, with dips to 100 uA at 17 ns and 150 uA at 22 ns
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
Vlopi lopi VSS PWL(0 0 15.3n 0 15.5n 1.8 16.6n 1.8 16.8n 0)
Vloni loni VSS PWL(0 1.8 15.4n 1.8 15.6n 0 16.7n 0 16.9n 1.8)
Va xstack.a VSS PWL(0 0.9 19.5n 0.9 20n 0.6 20.5n 0.9)
Vx xstack.x VSS 0.8
Ip OUTP VSS PWL(0 250u 16.9n 250u 17n 100u 17.1n 250u 21.9n 250u 22n 150u 22.1n 250u)
In OUTN VSS 0
.ends cell
