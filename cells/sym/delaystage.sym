v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=delaystage.sch
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -35 -15 0 0 0.15 0.15 {}
T {@name} -35 45 0 0 0.15 0.15 {}
T {A} -35 -4 0 0 0.1 0.1 {}
T {Y} 28 -4 0 0 0.1 0.1 {}
T {VDD} -8 -36 0 0 0.1 0.1 {}
T {VSS} -8 28 0 0 0.1 0.1 {}
