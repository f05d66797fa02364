v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=1 wn=0.5"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
A 4 25 0 5 0 360 {}
T {@name} 10 -36 0 0 0.2 0.2 {}
T {A} -36 -14 0 0 0.15 0.15 {}
T {Y} 36 -14 0 1 0.15 0.15 {}
T {VDD} 4 -40 0 0 0.15 0.15 {}
T {VSS} 4 26 0 0 0.15 0.15 {}
T {p @wp / n @wn} 10 16 0 0 0.15 0.15 {layer=13}
