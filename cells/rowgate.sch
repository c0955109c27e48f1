v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=PA}
C {ipin.sym} -200 200 0 0 {name=p2 lab=PB}
C {opin.sym} 440 -20 0 0 {name=p3 lab=SEL}
C {iopin.sym} -200 -180 2 0 {name=p4 lab=VDD}
C {iopin.sym} -200 240 2 0 {name=p5 lab=VSS}
T {nand2 of the predecoded lines} -40 -260 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -100 2 1 {name=MPA model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 140 -100 2 0 {name=MPB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 0 40 0 0 {name=MNA model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 40 140 0 1 {name=MNB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {0.6 um pull-ups: the falling
edge of SELN raises SEL} -40 -240 0 0 0.2 0.2 {}
T {1 um stack only
drives the inverter} -200 60 0 0 0.2 0.2 {}
T {select inverter} 260 -260 0 0 0.3 0.3 {}
C {sym/pfet.sym} 300 -100 2 1 {name=MPS model=sg13_lv_pmos spiceprefix=X w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sym/nfet.sym} 300 60 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {about 60 fF of foot switch, wordline
driver and wire in 0.2 ns at ss} 380 -130 0 0 0.2 0.2 {}
T {deselect is not timing critical} 380 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 60 0 1 {name=l6 lab=VSS}
C {lab_wire.sym} 80 -40 0 0 {name=l7 lab=SELN}
C {lab_wire.sym} 20 90 0 1 {name=l8 lab=X}
N -200 -180 420 -180 {lab=VDD}
N 20 -130 20 -180 {lab=VDD}
N 120 -130 120 -180 {lab=VDD}
N 320 -130 320 -180 {lab=VDD}
N -200 240 420 240 {lab=VSS}
N 20 170 20 240 {lab=VSS}
N 320 90 320 240 {lab=VSS}
N -20 -100 -20 -20 {lab=PA}
N -20 -20 -20 40 {lab=PA}
N -200 -20 -20 -20 {lab=PA}
N -200 200 160 200 {lab=PB}
N 160 200 160 140 {lab=PB}
N 160 140 60 140 {lab=PB}
N 160 140 160 -100 {lab=PB}
N 20 -70 20 -40 {lab=SELN}
N 120 -70 120 -40 {lab=SELN}
N 20 -40 120 -40 {lab=SELN}
N 20 -40 20 10 {lab=SELN}
N 120 -40 280 -40 {lab=SELN}
N 20 70 20 110 {lab=X}
N 280 -100 280 -40 {lab=SELN}
N 280 -40 280 60 {lab=SELN}
N 320 -70 320 -20 {lab=SEL}
N 320 -20 320 30 {lab=SEL}
N 320 -20 440 -20 {lab=SEL}
