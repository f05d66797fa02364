** vdsat_reference: a source unit and a source cascode biased as in standin_edges, for their Vdsat and current
.param vbs=1 mult=1 width=1
Vgate gate 0 {vbs}
Vcs cs 0 0.35
Vcg cg 0 1.4
Vx x 0 0.8
XMS cs gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult={mult} m={mult}
XMSC x cg cs 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={width} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.control
op
let unit_vdsat = @m.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let casc_vdsat = @m.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let unit_ua = 1e6 * @m.xms.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "unit_vdsat = $&unit_vdsat"
echo "casc_vdsat = $&casc_vdsat"
echo "unit_ua = $&unit_ua"
.endc
.end
