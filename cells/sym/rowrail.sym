v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=rowrail.sch
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SELB dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VPWR dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VGND dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VDDA dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} 40 65 0 0 0.15 0.15 {}
T {SEL} -75 -46 0 0 0.12 0.12 {}
T {SELB} -75 -26 0 0 0.12 0.12 {}
T {VPWR} 45 -26 0 0 0.12 0.12 {}
T {VGND} 45 -6 0 0 0.12 0.12 {}
T {VDDA} -75 14 0 0 0.12 0.12 {}
T {VSS} -75 34 0 0 0.12 0.12 {}
