v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 180 1 0 {name=p1 lab=BL}
C {iopin.sym} 400 180 1 0 {name=p2 lab=BLB}
C {ipin.sym} -100 100 0 0 {name=p3 lab=PREB}
C {iopin.sym} -100 -140 2 0 {name=p4 lab=VDD}
T {bitline precharge and equaliser} -100 -240 0 0 0.3 0.3 {}
C {sym/pfet.sym} 80 -60 2 1 {name=MPBL model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 380 -60 2 1 {name=MPBLB model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 250 40 3 0 {name=MPEQ model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {0.3 um restores a written bitline of about
10 fF within 10 mV in 0.6 ns at ss; on in
standby, so its gate tunnelling adds to both
leakage figures} -320 -110 0 0 0.2 0.2 {}
T {sized as the BL device} 460 -80 0 0 0.2 0.2 {}
T {minimum equaliser: it only removes
the residual split, and tunnels in standby} 150 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 400 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 250 20 1 0 {name=l3 lab=VDD}
N -100 -140 460 -140 {lab=VDD}
N 100 -90 100 -140 {lab=VDD}
N 400 -90 400 -140 {lab=VDD}
N 100 -30 100 20 {lab=BL}
N 100 20 100 180 {lab=BL}
N 220 20 100 20 {lab=BL}
N 400 -30 400 20 {lab=BLB}
N 400 20 400 180 {lab=BLB}
N 280 20 400 20 {lab=BLB}
N -100 100 60 100 {lab=PREB}
N 60 100 250 100 {lab=PREB}
N 250 100 360 100 {lab=PREB}
N 60 -60 60 100 {lab=PREB}
N 250 60 250 100 {lab=PREB}
N 360 -60 360 100 {lab=PREB}
