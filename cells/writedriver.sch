v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -50 0 0 {name=p1 lab=D}
C {ipin.sym} 220 60 0 0 {name=p2 lab=WEN}
C {iopin.sym} 680 -80 0 0 {name=p3 lab=DL}
C {iopin.sym} 680 -40 0 0 {name=p4 lab=DLB}
C {iopin.sym} -200 -180 2 0 {name=p5 lab=VDD}
C {iopin.sym} -200 240 2 0 {name=p6 lab=VSS}
T {data inverter} -60 -260 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -100 2 1 {name=MPD model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sym/nfet.sym} 0 0 0 0 {name=MND model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {drives one stack gate} -200 60 0 0 0.2 0.2 {}
T {pull-down of DL or DLB} 260 -260 0 0 0.3 0.3 {}
C {sym/nfet.sym} 300 60 0 0 {name=MNWL model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 300 160 0 0 {name=MNDL model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 500 60 0 0 {name=MNWLB model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 500 160 0 0 {name=MNDLB model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {enable next to the data line
keeps its junction small} 260 -230 0 0 0.2 0.2 {}
T {2 um stacks hold the bitline low against
the cell's pull-up through the mux at ss} 260 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l7 lab=WEN}
C {lab_pin.sym} 480 160 0 0 {name=l8 lab=D}
C {lab_wire.sym} 120 -50 0 0 {name=l9 lab=DB}
C {lab_wire.sym} 320 110 0 1 {name=l10 lab=XL}
C {lab_wire.sym} 520 110 0 1 {name=l11 lab=XLB}
N -200 -180 620 -180 {lab=VDD}
N 20 -130 20 -180 {lab=VDD}
N -200 240 620 240 {lab=VSS}
N 20 30 20 240 {lab=VSS}
N 320 190 320 240 {lab=VSS}
N 520 190 520 240 {lab=VSS}
N -200 -50 -20 -50 {lab=D}
N -20 -100 -20 -50 {lab=D}
N -20 -50 -20 0 {lab=D}
N 20 -70 20 -50 {lab=DB}
N 20 -50 20 -30 {lab=DB}
N 20 -50 200 -50 {lab=DB}
N 200 -50 200 160 {lab=DB}
N 200 160 280 160 {lab=DB}
N 220 60 280 60 {lab=WEN}
N 320 30 320 -80 {lab=DL}
N 320 -80 680 -80 {lab=DL}
N 320 90 320 130 {lab=XL}
N 520 30 520 -40 {lab=DLB}
N 520 -40 680 -40 {lab=DLB}
N 520 90 520 130 {lab=XLB}
