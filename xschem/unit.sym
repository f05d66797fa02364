v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 -40 0 -20 0 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=D dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=S dir=inout}
P 4 5 -20 -20 20 -20 20 20 -20 20 -20 -20 {}
T {D} 4 -36 0 0 0.15 0.15 {}
T {G} -36 -14 0 0 0.15 0.15 {}
T {S} 4 24 0 0 0.15 0.15 {}
T {unit} -16 -6 0 0 0.15 0.15 {}
T {@name} 24 -16 0 0 0.2 0.2 {}
