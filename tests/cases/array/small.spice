* src_dac stand-in: one finger per drain port and known resistors on the
* sources of DA to DD; every other source sits on the VSS port itself
.subckt src_dac G DA DB DC DD DE DF DG DH DI DJ DK DL DM DN DO DR DW DX DY
+ DZ VSS

* DA and DB: one resistor each to VSS, 40 and 90 ohm
X11 DA G__label4xt11 VSS__a VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=4
X12 VSS__b G__label4xt12 DB VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=1.16 ps=8.29
+ w=8 l=4
Ra VSS__a VSS 40
Rb VSS VSS__b 90
Rg1 G G__label4xt11 5
Rg2 G__label4xt12 G 5

* DC and DD share 20 ohm to VSS, DC through 30 ohm more
X13 DC G VSS__c VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X14 DD G VSS__m VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
Rc VSS__c VSS__m 30
Rm VSS__m VSS 20

X15 DE G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X16 DF G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X17 DG G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X18 DH G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X19 DI G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X20 DJ G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X21 DK G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X22 DL G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X23 DM G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X24 DN G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X25 DO G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X26 DR G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X27 DW G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X28 DX G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
X29 DY G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
* DZ with two fingers in parallel, so twice the current of one
X30 DZ G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 m=2

* dummy, and wiring capacitance that the operating point ignores
X31 VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
Cw1 DA VSS__a 1.5e-15
Cw2 G VSS 2f
.ends src_dac
