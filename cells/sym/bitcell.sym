v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
schematic=bitcell.sch
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 -50 60 50 60 {}
L 4 -50 -60 -50 60 {}
L 4 50 -60 50 60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -40 60 -40 80 {}
L 4 -20 60 -20 80 {}
L 4 0 60 0 80 {}
L 4 20 60 20 80 {}
L 4 40 60 40 80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=BL dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=BLB dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=WL dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VPWR dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VDDA dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -45 -55 0 0 0.15 0.15 {}
T {BL} -25 -55 0 0 0.1 0.1 {}
T {BLB} 8 -55 0 0 0.1 0.1 {}
T {WL} -44 42 0 0 0.08 0.08 {}
T {VPWR} -26 42 0 0 0.08 0.08 {}
T {VGND} -6 42 0 0 0.08 0.08 {}
T {VDDA} 13 42 0 0 0.08 0.08 {}
T {VSS} 34 42 0 0 0.08 0.08 {}
