v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6t cell, the two halves drawn and laid out as mirror images} -200 -320 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -100 0 0 {name=MPU1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 0 60 0 0 {name=MPD1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 300 -100 0 1 {name=MPU2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 300 60 0 1 {name=MPD2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} -120 0 3 0 {name=MAC1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 420 20 1 1 {name=MAC2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum pull-up, so a write wins} -200 -180 0 0 0.2 0.2 {}
T {minimum pull-up, so a write wins} 360 -180 0 0 0.2 0.2 {}
T {twice the access width for read stability} -200 130 0 0 0.2 0.2 {}
T {twice the access width for read stability} 360 130 0 0 0.2 0.2 {}
T {minimum access, limits the read current of the row} -330 -80 0 0 0.2 0.2 {}
T {minimum access, limits the read current of the row} 420 -60 0 0 0.2 0.2 {}
C {iopin.sym} -220 -20 2 0 {name=p1 lab=BL}
C {iopin.sym} 520 0 0 0 {name=p2 lab=BLB}
C {ipin.sym} 150 240 3 0 {name=p3 lab=WL}
C {iopin.sym} 150 -200 3 0 {name=p4 lab=VPWR}
C {iopin.sym} 150 160 1 0 {name=p5 lab=VGND}
C {iopin.sym} 560 -240 0 0 {name=p6 lab=VDDA}
C {iopin.sym} 560 -200 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 280 60 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -120 -20 3 1 {name=l5 lab=VSS}
C {lab_pin.sym} 420 0 3 1 {name=l6 lab=VSS}
C {lab_pin.sym} 560 -240 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 560 -200 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 20 -20 0 0 {name=l9 lab=Q}
C {lab_wire.sym} 280 0 0 1 {name=l10 lab=QB}
N 20 -130 20 -160 {lab=VPWR}
N 280 -130 280 -160 {lab=VPWR}
N 20 -160 150 -160 {lab=VPWR}
N 150 -160 280 -160 {lab=VPWR}
N 150 -200 150 -160 {lab=VPWR}
N 20 90 20 120 {lab=VGND}
N 280 90 280 120 {lab=VGND}
N 20 120 150 120 {lab=VGND}
N 150 120 280 120 {lab=VGND}
N 150 160 150 120 {lab=VGND}
N 20 -70 20 -20 {lab=Q}
N 20 -20 20 30 {lab=Q}
N 280 -70 280 0 {lab=QB}
N 280 0 280 30 {lab=QB}
N -20 -100 -40 -100 {lab=QB}
N -40 -100 -40 0 {lab=QB}
N -40 0 -40 60 {lab=QB}
N -40 60 -20 60 {lab=QB}
N -40 0 280 0 {lab=QB}
N 320 -100 340 -100 {lab=Q}
N 340 -100 340 -20 {lab=Q}
N 340 -20 340 60 {lab=Q}
N 340 60 320 60 {lab=Q}
N 20 -20 340 -20 {lab=Q}
N -90 -20 20 -20 {lab=Q}
N 280 0 390 0 {lab=QB}
N -150 -20 -220 -20 {lab=BL}
N 450 0 520 0 {lab=BLB}
N -120 20 -120 200 {lab=WL}
N -120 200 150 200 {lab=WL}
N 150 200 420 200 {lab=WL}
N 420 200 420 40 {lab=WL}
N 150 240 150 200 {lab=WL}
