* a made-up flat row netlist with wire capacitors in three notations
.subckt row SEL BL0 BL1 BLB0 BLB1 WL VPWR VGND VDDA VDD VSS
C1 BL1 WL 1.5e-17
C2 VSS BL1 0.25f
C3 BL1 BLB1 500a
C4 BL0 VSS 4f
C5 BLB1 VSS 9f
.ends
.subckt other BL1 VSS
C1 BL1 VSS 1p
.ends
