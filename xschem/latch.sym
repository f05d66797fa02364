v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wdp=@wdp wdn=@wdn"
template="name=x1 wdp=2 wdn=1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CLK dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=DP dir=out}
B 5 77.5 7.5 82.5 12.5 {name=DN dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {D} -55 -16 0 0 0.2 0.2 {}
T {CLK} -55 4 0 0 0.2 0.2 {}
T {DP} 55 -16 0 1 0.2 0.2 {}
T {DN} 55 4 0 1 0.2 0.2 {}
T {VDD} 4 -26 0 0 0.2 0.2 {}
T {VSS} 4 14 0 0 0.2 0.2 {}
T {@symname} -60 -46 0 0 0.25 0.25 {}
T {@name} 60 -46 0 1 0.25 0.25 {}
T {dp/dn p @wdp n @wdn} -60 36 0 0 0.18 0.18 {layer=13}
