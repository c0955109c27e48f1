v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 10 0 0 {name=p1 lab=CS}
C {opin.sym} 160 10 0 0 {name=p2 lab=CSB}
C {iopin.sym} -140 -100 2 0 {name=p3 lab=VDD}
C {iopin.sym} -140 120 2 0 {name=p4 lab=VSS}
T {column select complement} -140 -180 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -40 2 1 {name=MP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 0 60 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {twice the nmos: falling CSB
opens the mux pmos} 200 -80 0 0 0.2 0.2 {}
T {about 20 fF of mux pmos
gates and wire} 200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -40 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=VSS}
N -140 -100 80 -100 {lab=VDD}
N 20 -70 20 -100 {lab=VDD}
N -140 120 80 120 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N -20 -40 -20 10 {lab=CS}
N -20 10 -20 60 {lab=CS}
N -140 10 -20 10 {lab=CS}
N 20 -10 20 10 {lab=CSB}
N 20 10 20 30 {lab=CSB}
N 20 10 160 10 {lab=CSB}
