v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 180 150 0 0 {name=p1 lab=SEL}
C {ipin.sym} 180 -250 0 0 {name=p2 lab=SELB}
C {iopin.sym} 440 -120 0 0 {name=p3 lab=VPWR}
C {iopin.sym} 440 20 0 0 {name=p4 lab=VGND}
C {iopin.sym} -100 -360 2 0 {name=p5 lab=VDDA}
C {iopin.sym} -100 260 2 0 {name=p6 lab=VSS}
T {head clamp} -60 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -300 2 1 {name=MHC1 model=sg13_lv_pmos spiceprefix=X w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {sym/pfet.sym} 0 -200 2 1 {name=MHC2 model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {0.2 um and 0.15 um diodes in series: the narrow
one lifts the ratio at sf, 125 C to 3.3; both at
0.15 um left 37 mV of hold margin at ss, -40 C,
and a third diode left 0.22 V of cell supply} -420 -300 0 0 0.2 0.2 {}
T {head switch} 280 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} 300 -300 0 0 {name=MHS1 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sym/pfet.sym} 300 -200 0 0 {name=MHS2 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {1.5 um stack: VPWR within 10 mV in the hold-back
at fs, 125 C, 1.32 V; wider lowers the ratio at sf} 400 -310 0 0 0.2 0.2 {}
T {foot clamp} -60 -20 0 0 0.3 0.3 {}
C {sym/nfet.sym} 0 100 0 0 {name=MFC1 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sym/nfet.sym} 0 200 0 0 {name=MFC2 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {two 0.4 um diodes in series: wider holds VGND
lower at ss, -40 C, where each carries about
0.2 pA, but lowers the ratio at sf} -420 120 0 0 0.2 0.2 {}
T {foot switch} 280 -20 0 0 0.3 0.3 {}
C {sym/nfet.sym} 300 100 0 0 {name=MFS1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 300 200 0 0 {name=MFS2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2 um stack: off current about a third of the row's
VGND current at fs, 125 C; VGND rises 0.34 to 0.38 V
in a read at ff, 1.32 V} 400 120 0 0 0.2 0.2 {}
T {leakage bench on the schematic row, ratio and cell supply:
tt 4.50 and 0.74 V, ss -40 C 4.67 and 0.35 V, ff 1.32 V 125 C 5.61 and 0.76 V,
sf 1.08 V 125 C 3.34 and 0.52 V, fs 1.08 V 125 C 6.29 and 0.43 V} -420 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 320 -300 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 20 -250 0 0 {name=l9 lab=HEAD}
C {lab_wire.sym} 320 -250 0 1 {name=l10 lab=HSW}
C {lab_wire.sym} 20 150 0 0 {name=l11 lab=FOOT}
C {lab_wire.sym} 320 150 0 1 {name=l12 lab=STACK}
N -100 -360 20 -360 {lab=VDDA}
N 20 -360 320 -360 {lab=VDDA}
N 20 -330 20 -360 {lab=VDDA}
N 320 -330 320 -360 {lab=VDDA}
N 20 -270 20 -250 {lab=HEAD}
N 20 -250 20 -230 {lab=HEAD}
N -20 -300 -40 -300 {lab=HEAD}
N -40 -300 -40 -250 {lab=HEAD}
N -40 -250 20 -250 {lab=HEAD}
N 20 -170 20 -150 {lab=VPWR}
N 20 -150 20 -120 {lab=VPWR}
N -20 -200 -40 -200 {lab=VPWR}
N -40 -200 -40 -150 {lab=VPWR}
N -40 -150 20 -150 {lab=VPWR}
N 20 -120 320 -120 {lab=VPWR}
N 320 -120 440 -120 {lab=VPWR}
N 320 -170 320 -120 {lab=VPWR}
N 320 -270 320 -250 {lab=HSW}
N 320 -250 320 -230 {lab=HSW}
N 280 -300 260 -300 {lab=SELB}
N 260 -300 260 -250 {lab=SELB}
N 260 -250 260 -200 {lab=SELB}
N 260 -200 280 -200 {lab=SELB}
N 180 -250 260 -250 {lab=SELB}
N 20 20 20 50 {lab=VGND}
N 20 50 20 70 {lab=VGND}
N -20 100 -40 100 {lab=VGND}
N -40 100 -40 50 {lab=VGND}
N -40 50 20 50 {lab=VGND}
N 20 20 320 20 {lab=VGND}
N 320 20 440 20 {lab=VGND}
N 320 70 320 20 {lab=VGND}
N 20 130 20 150 {lab=FOOT}
N 20 150 20 170 {lab=FOOT}
N -20 200 -40 200 {lab=FOOT}
N -40 200 -40 150 {lab=FOOT}
N -40 150 20 150 {lab=FOOT}
N 320 130 320 150 {lab=STACK}
N 320 150 320 170 {lab=STACK}
N 280 100 260 100 {lab=SEL}
N 260 100 260 150 {lab=SEL}
N 260 150 260 200 {lab=SEL}
N 260 200 280 200 {lab=SEL}
N 180 150 260 150 {lab=SEL}
N 20 230 20 260 {lab=VSS}
N 320 230 320 260 {lab=VSS}
N -100 260 20 260 {lab=VSS}
N 20 260 320 260 {lab=VSS}
