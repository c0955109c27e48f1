v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 -20 0 0 {name=p1 lab=A}
C {opin.sym} 160 -20 0 0 {name=p2 lab=Y}
C {iopin.sym} -140 -240 2 0 {name=p3 lab=VDD}
C {iopin.sym} -140 220 2 0 {name=p4 lab=VSS}
T {stacked inverter} -140 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -160 2 1 {name=MPA model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 0 -80 2 1 {name=MPB model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 0 40 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 0 120 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum devices, two in series on
each side: a slow edge for little
area and leakage} 80 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 20 -120 0 0 {name=l5 lab=P}
C {lab_wire.sym} 20 80 0 0 {name=l6 lab=N}
N -140 -240 100 -240 {lab=VDD}
N 20 -190 20 -240 {lab=VDD}
N -140 220 100 220 {lab=VSS}
N 20 150 20 220 {lab=VSS}
N -20 -160 -20 -80 {lab=A}
N -20 -80 -20 -20 {lab=A}
N -20 -20 -20 40 {lab=A}
N -20 40 -20 120 {lab=A}
N -140 -20 -20 -20 {lab=A}
N 20 -130 20 -110 {lab=P}
N 20 -50 20 -20 {lab=Y}
N 20 -20 20 10 {lab=Y}
N 20 -20 160 -20 {lab=Y}
N 20 70 20 90 {lab=N}
