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
L 4 -20 100 0 100 {}
L 4 -20 180 0 180 {}
P 4 5 0 0 5820 0 5820 200 0 200 0 0 {}
B 5 -22.5 97.5 -17.5 102.5 {name=G dir=inout}
T {G} 4 94 0 0 0.2 0.2 {}
B 5 1557.5 -2.5 1562.5 2.5 {name=DA dir=inout}
T {DA} 1564 4 0 0 0.2 0.2 {}
B 5 1857.5 -2.5 1862.5 2.5 {name=DB dir=inout}
T {DB} 1864 4 0 0 0.2 0.2 {}
B 5 2157.5 -2.5 2162.5 2.5 {name=DC dir=inout}
T {DC} 2164 4 0 0 0.2 0.2 {}
B 5 2457.5 -2.5 2462.5 2.5 {name=DD dir=inout}
T {DD} 2464 4 0 0 0.2 0.2 {}
B 5 2757.5 -2.5 2762.5 2.5 {name=DE dir=inout}
T {DE} 2764 4 0 0 0.2 0.2 {}
B 5 3057.5 -2.5 3062.5 2.5 {name=DF dir=inout}
T {DF} 3064 4 0 0 0.2 0.2 {}
B 5 3357.5 -2.5 3362.5 2.5 {name=DG dir=inout}
T {DG} 3364 4 0 0 0.2 0.2 {}
B 5 3657.5 -2.5 3662.5 2.5 {name=DH dir=inout}
T {DH} 3664 4 0 0 0.2 0.2 {}
B 5 3957.5 -2.5 3962.5 2.5 {name=DI dir=inout}
T {DI} 3964 4 0 0 0.2 0.2 {}
B 5 4257.5 -2.5 4262.5 2.5 {name=DJ dir=inout}
T {DJ} 4264 4 0 0 0.2 0.2 {}
B 5 4557.5 -2.5 4562.5 2.5 {name=DK dir=inout}
T {DK} 4564 4 0 0 0.2 0.2 {}
B 5 4857.5 -2.5 4862.5 2.5 {name=DL dir=inout}
T {DL} 4864 4 0 0 0.2 0.2 {}
B 5 5157.5 -2.5 5162.5 2.5 {name=DM dir=inout}
T {DM} 5164 4 0 0 0.2 0.2 {}
B 5 5457.5 -2.5 5462.5 2.5 {name=DN dir=inout}
T {DN} 5464 4 0 0 0.2 0.2 {}
B 5 5757.5 -2.5 5762.5 2.5 {name=DO dir=inout}
T {DO} 5764 4 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=DR dir=inout}
T {DR} 64 4 0 0 0.2 0.2 {}
B 5 1257.5 -2.5 1262.5 2.5 {name=DW dir=inout}
T {DW} 1264 4 0 0 0.2 0.2 {}
B 5 957.5 -2.5 962.5 2.5 {name=DX dir=inout}
T {DX} 964 4 0 0 0.2 0.2 {}
B 5 657.5 -2.5 662.5 2.5 {name=DY dir=inout}
T {DY} 664 4 0 0 0.2 0.2 {}
B 5 357.5 -2.5 362.5 2.5 {name=DZ dir=inout}
T {DZ} 364 4 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=VSS dir=inout}
T {VSS} 4 174 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {}
T {@name} 0 -16 0 0 0.2 0.2 {}
