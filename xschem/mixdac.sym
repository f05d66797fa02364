v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="scripts/block_schematics.tcl, do not edit"
}
V {}
S {}
E {}
P 4 5 0 0 160 0 160 140 0 140 0 0 {}
B 5 177.5 37.5 182.5 42.5 {name=OUTP dir=out}
T {OUTP} 120 34 0 0 0.2 0.2 {}
B 5 177.5 57.5 182.5 62.5 {name=OUTN dir=out}
T {OUTN} 120 54 0 0 0.2 0.2 {}
B 5 -22.5 17.5 -17.5 22.5 {name=B[3:0] dir=in}
T {B[3:0]} 4 14 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=T[14:0] dir=in}
T {T[14:0]} 4 34 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=CLK dir=in}
T {CLK} 4 54 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=LOP dir=in}
T {LOP} 4 74 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=LON dir=in}
T {LON} 4 94 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=IREF dir=inout}
T {IREF} 4 114 0 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDDA dir=inout}
T {VDDA} 64 4 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDD dir=inout}
T {VDD} 104 4 0 0 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=VSS dir=inout}
T {VSS} 84 124 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {}
T {@name} 0 -16 0 0 0.2 0.2 {}
L 4 -20 20 0 20 {}
L 4 -20 40 0 40 {}
L 4 -20 60 0 60 {}
L 4 -20 80 0 80 {}
L 4 -20 100 0 100 {}
L 4 -20 120 0 120 {}
L 4 160 40 180 40 {}
L 4 160 60 180 60 {}
L 4 60 -20 60 0 {}
L 4 100 -20 100 0 {}
L 4 80 140 80 160 {}
