v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn"
template="name=x1 wp=1 wn=1"
}
V {}
S {}
E {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 30 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
A 4 0 0 20 270 180 {}
A 4 25 0 5 0 360 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@name} 10 -36 0 0 0.2 0.2 {}
T {A} -36 -24 0 0 0.15 0.15 {}
T {B} -36 12 0 0 0.15 0.15 {}
T {Y} 36 -14 0 1 0.15 0.15 {}
T {VDD} 4 -40 0 0 0.15 0.15 {}
T {VSS} 4 26 0 0 0.15 0.15 {}
T {p @wp / n @wn} 10 22 0 0 0.15 0.15 {layer=13}
