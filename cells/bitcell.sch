v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VGND}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {storage Q on the BL side} -400 -360 0 0 0.3 0.3 {}
C {sym/pfet.sym} -100 -200 0 0 {name=MPU1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -120 -200 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -80 -230 0 1 {name=l2 lab=VPWR}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VDDA}
T {minimum pull-up, so a write wins} -60 -240 0 0 0.2 0.2 {}
C {sym/nfet.sym} -100 0 0 0 {name=MPD1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -120 0 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -80 -30 0 1 {name=l6 lab=Q}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VSS}
T {twice the access width for read stability} -60 10 0 0 0.2 0.2 {}
C {sym/pfet.sym} 300 -200 0 0 {name=MPU2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 320 -230 0 1 {name=l10 lab=VPWR}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDDA}
T {minimum pull-up, so a write wins} 340 -240 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 0 0 0 {name=MPD2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VGND}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {twice the access width for read stability} 340 10 0 0 0.2 0.2 {}
C {sym/nfet.sym} -100 200 0 0 {name=MAC1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -120 200 0 0 {name=l17 lab=WL}
C {lab_pin.sym} -80 170 0 1 {name=l18 lab=BL}
C {lab_pin.sym} -80 230 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -80 200 0 1 {name=l20 lab=VSS}
T {minimum access, limits the read current of the row} -60 210 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 200 0 0 {name=MAC2 model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 320 170 0 1 {name=l22 lab=BLB}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
T {minimum access, limits the read current of the row} 340 210 0 0 0.2 0.2 {}
