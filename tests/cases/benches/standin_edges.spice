* stand-in cell for cell_op and cell_edges: X dips by known amounts at LO and data edges, CS at 0.35 V
* The cascode sits in its own subcircuit, where the cell study probes it.
.subckt standin_stack x gate CS VSS units=16
XMSC x gate CS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={2.5*units} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends standin_stack
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS units=16 wsw=16 wlo=16 wcas=20
* An LO gap (LOP + LON below 1.8 V) lowers X fully within 0.3 ns of a LOP rising edge and by half elsewhere.
Vwindow window VSS PULSE(0 1 2.251n 1p 1p 0.6n 2.551n)
Bx xstack.x VSS V = 0.8 - 0.25 * (1 + v(window)) * max(0, 1.8 - v(LOP) - v(LON)) - 0.2 * max(0, min(1, 2 - abs(v(D) - 0.9) / 0.225))
Vcs CS VSS 0.35
Vgate gate VSS 1.4
Xstack xstack.x gate CS VSS standin_stack units={units}
Va xstack.a VSS 0.9
Vsp xstack.sp VSS 1.35
Rp OUTP VSS 1meg
Rn OUTN VSS 1meg
.ends cell
