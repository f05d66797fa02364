v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname on=@on off=@off"
template="name=x1 on=0.5 off=19.5"
}
V {}
S {}
E {}
P 4 5 0 0 60 0 60 60 0 60 0 0 {}
L 4 -20 30 0 30 {}
L 4 60 30 80 30 {}
L 4 30 -20 30 0 {}
L 4 30 60 30 80 {}
B 5 77.5 27.5 82.5 32.5 {name=OUT dir=out}
B 5 -22.5 27.5 -17.5 32.5 {name=SEL dir=in}
B 5 27.5 -22.5 32.5 -17.5 {name=VDD dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=VSS dir=inout}
T {step} 4 4 0 0 0.2 0.2 {}
T {@on..@off} 4 40 0 0 0.15 0.15 {}
T {@name} 0 -16 0 0 0.2 0.2 {}
