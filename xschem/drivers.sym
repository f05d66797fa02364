v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wsw=@wsw wlo=@wlo"
template="name=x1 wsw=16 wlo=16"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LON dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=DP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=DN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=LOPI dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=LONI dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {D} -75 -66 0 0 0.2 0.2 {}
T {CLK} -75 -46 0 0 0.2 0.2 {}
T {LOP} -75 -26 0 0 0.2 0.2 {}
T {LON} -75 -6 0 0 0.2 0.2 {}
T {DP} 75 -66 0 1 0.2 0.2 {}
T {DN} 75 -46 0 1 0.2 0.2 {}
T {LOPI} 75 -26 0 1 0.2 0.2 {}
T {LONI} 75 -6 0 1 0.2 0.2 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 -96 0 0 0.25 0.25 {}
T {@name} 80 -96 0 1 0.25 0.25 {}
T {wsw=@wsw wlo=@wlo} 10 86 0 0 0.18 0.18 {layer=13}
