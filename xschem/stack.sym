v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units wsw=@wsw wlo=@wlo wcas=@wcas"
template="name=x1 units=16 wsw=16 wlo=16 wcas=20"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -40 80 -40 100 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 0 80 0 100 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=CS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VBC dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VC dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=DP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=LOPI dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LONI dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {OUTP} 75 -16 0 1 0.2 0.2 {}
T {OUTN} 75 4 0 1 0.2 0.2 {}
T {CS} -36 64 0 0 0.2 0.2 {}
T {VBS} -75 14 0 0 0.2 0.2 {}
T {VBC} -75 34 0 0 0.2 0.2 {}
T {VC} -75 54 0 0 0.2 0.2 {}
T {DP} -75 -66 0 0 0.2 0.2 {}
T {DN} -75 -46 0 0 0.2 0.2 {}
T {LOPI} -75 -26 0 0 0.2 0.2 {}
T {LONI} -75 -6 0 0 0.2 0.2 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {@symname} -80 -96 0 0 0.25 0.25 {}
T {@name} 80 -96 0 1 0.25 0.25 {}
T {units=@units wsw=@wsw} 10 86 0 0 0.18 0.18 {layer=13}
T {wlo=@wlo wcas=@wcas} 10 100 0 0 0.18 0.18 {layer=13}
