v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 -80 0 -60 0 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -40 30 -40 50 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=NR dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VBC dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VC dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDDA dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {IREF} -55 -6 0 0 0.2 0.2 {}
T {VBC} 55 -16 0 1 0.2 0.2 {}
T {VC} 55 4 0 1 0.2 0.2 {}
T {VDDA} 4 -26 0 0 0.2 0.2 {}
T {VSS} 4 14 0 0 0.2 0.2 {}
T {NR} -36 14 0 0 0.2 0.2 {}
T {@symname} -60 -46 0 0 0.25 0.25 {}
T {@name} 60 -46 0 1 0.25 0.25 {}
