v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -130 0 0 {name=p1 lab=A1}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A0}
C {ipin.sym} -200 200 0 0 {name=p3 lab=EN}
C {opin.sym} 860 -120 0 0 {name=p4 lab=P0}
C {opin.sym} 1420 -120 0 0 {name=p5 lab=P1}
C {opin.sym} 1980 -120 0 0 {name=p6 lab=P2}
C {opin.sym} 2540 -120 0 0 {name=p7 lab=P3}
C {iopin.sym} -200 -300 2 0 {name=p8 lab=VDD}
C {iopin.sym} -200 240 2 0 {name=p9 lab=VSS}
T {address complements} -60 -400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -200 2 1 {name=MPA1 model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sym/nfet.sym} 0 -60 0 0 {name=MNA1 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sym/pfet.sym} 200 -200 2 1 {name=MPA0 model=sg13_lv_pmos spiceprefix=X w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sym/nfet.sym} 200 -60 0 0 {name=MNA0 model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {0.4 um nmos drive two nand3 inputs;
the pmos are twice the nmos for a
balanced edge} -60 -370 0 0 0.2 0.2 {}
T {P0: EN, A1B, A0B} 360 -400 0 0 0.3 0.3 {}
T {P1: EN, A1B, A0} 920 -400 0 0 0.3 0.3 {}
T {P2: EN, A1, A0B} 1480 -400 0 0 0.3 0.3 {}
T {P3: EN, A1, A0} 2040 -400 0 0 0.3 0.3 {}
T {0.5 um pull-ups only drive the inverter} 360 -370 0 0 0.2 0.2 {}
T {three nmos in series, so 1.2 um each;
the enable sits next to the output
because it arrives last} 200 280 0 0 0.2 0.2 {}
T {about 25 fF of gates and wire;
the rising edge selects, so the
pmos is twice the nmos} 600 280 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 -200 2 1 {name=MPE0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 520 -200 2 1 {name=MPH0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 640 -200 2 1 {name=MPL0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 400 -60 0 0 {name=MNE0 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 400 40 0 0 {name=MNH0 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 400 140 0 0 {name=MNL0 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/pfet.sym} 780 -200 2 1 {name=MPO0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 780 -60 0 0 {name=MNO0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 960 -200 2 1 {name=MPE1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 1080 -200 2 1 {name=MPH1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 1200 -200 2 1 {name=MPL1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 960 -60 0 0 {name=MNE1 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 960 40 0 0 {name=MNH1 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 960 140 0 0 {name=MNL1 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/pfet.sym} 1340 -200 2 1 {name=MPO1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 1340 -60 0 0 {name=MNO1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1520 -200 2 1 {name=MPE2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 1640 -200 2 1 {name=MPH2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 1760 -200 2 1 {name=MPL2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1520 -60 0 0 {name=MNE2 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 1520 40 0 0 {name=MNH2 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 1520 140 0 0 {name=MNL2 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/pfet.sym} 1900 -200 2 1 {name=MPO2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 1900 -60 0 0 {name=MNO2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 2080 -200 2 1 {name=MPE3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 2200 -200 2 1 {name=MPH3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 2320 -200 2 1 {name=MPL3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 2080 -60 0 0 {name=MNE3 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 2080 40 0 0 {name=MNH3 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 2080 140 0 0 {name=MNL3 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/pfet.sym} 2460 -200 2 1 {name=MPO3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 2460 -60 0 0 {name=MNO3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 60 -130 0 1 {name=l5 lab=A1B}
C {lab_pin.sym} 260 -130 0 1 {name=l6 lab=A0B}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 500 -200 0 0 {name=l8 lab=A1B}
C {lab_pin.sym} 620 -200 0 0 {name=l9 lab=A0B}
C {lab_pin.sym} 380 40 0 0 {name=l10 lab=A1B}
C {lab_pin.sym} 380 140 0 0 {name=l11 lab=A0B}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 540 -200 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 660 -200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 800 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 420 40 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 140 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 800 -60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 940 -200 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1060 -200 0 0 {name=l21 lab=A1B}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=A0}
C {lab_pin.sym} 940 40 0 0 {name=l23 lab=A1B}
C {lab_pin.sym} 940 140 0 0 {name=l24 lab=A0}
C {lab_pin.sym} 980 -200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1100 -200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1360 -200 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 980 -60 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 980 40 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 980 140 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1360 -60 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1500 -200 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 1620 -200 0 0 {name=l34 lab=A1}
C {lab_pin.sym} 1740 -200 0 0 {name=l35 lab=A0B}
C {lab_pin.sym} 1500 40 0 0 {name=l36 lab=A1}
C {lab_pin.sym} 1500 140 0 0 {name=l37 lab=A0B}
C {lab_pin.sym} 1540 -200 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1660 -200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1780 -200 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1920 -200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1540 -60 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1540 40 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1540 140 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1920 -60 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2060 -200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 2180 -200 0 0 {name=l47 lab=A1}
C {lab_pin.sym} 2300 -200 0 0 {name=l48 lab=A0}
C {lab_pin.sym} 2060 40 0 0 {name=l49 lab=A1}
C {lab_pin.sym} 2060 140 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 2100 -200 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2220 -200 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 2340 -200 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2480 -200 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2100 -60 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2100 40 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2100 140 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2480 -60 0 1 {name=l58 lab=VSS}
C {lab_wire.sym} 600 -140 0 0 {name=l59 lab=PB0}
C {lab_wire.sym} 420 -10 0 1 {name=l60 lab=E0}
C {lab_wire.sym} 420 90 0 1 {name=l61 lab=F0}
C {lab_wire.sym} 1160 -140 0 0 {name=l62 lab=PB1}
C {lab_wire.sym} 980 -10 0 1 {name=l63 lab=E1}
C {lab_wire.sym} 980 90 0 1 {name=l64 lab=F1}
C {lab_wire.sym} 1720 -140 0 0 {name=l65 lab=PB2}
C {lab_wire.sym} 1540 -10 0 1 {name=l66 lab=E2}
C {lab_wire.sym} 1540 90 0 1 {name=l67 lab=F2}
C {lab_wire.sym} 2280 -140 0 0 {name=l68 lab=PB3}
C {lab_wire.sym} 2100 -10 0 1 {name=l69 lab=E3}
C {lab_wire.sym} 2100 90 0 1 {name=l70 lab=F3}
N -200 -300 2560 -300 {lab=VDD}
N -200 240 2560 240 {lab=VSS}
N 20 -230 20 -300 {lab=VDD}
N 220 -230 220 -300 {lab=VDD}
N 20 -30 20 240 {lab=VSS}
N 220 -30 220 240 {lab=VSS}
N -200 -130 -20 -130 {lab=A1}
N -20 -200 -20 -130 {lab=A1}
N -20 -130 -20 -60 {lab=A1}
N 20 -170 20 -130 {lab=A1B}
N 20 -130 20 -90 {lab=A1B}
N 20 -130 60 -130 {lab=A1B}
N -200 40 180 40 {lab=A0}
N 180 -200 180 -60 {lab=A0}
N 180 -60 180 40 {lab=A0}
N 220 -170 220 -130 {lab=A0B}
N 220 -130 220 -90 {lab=A0B}
N 220 -130 260 -130 {lab=A0B}
N 420 -230 420 -300 {lab=VDD}
N 540 -230 540 -300 {lab=VDD}
N 660 -230 660 -300 {lab=VDD}
N 800 -230 800 -300 {lab=VDD}
N 420 170 420 240 {lab=VSS}
N 800 -30 800 240 {lab=VSS}
N 380 -200 380 -60 {lab=EN}
N 420 -170 420 -140 {lab=PB0}
N 540 -170 540 -140 {lab=PB0}
N 660 -170 660 -140 {lab=PB0}
N 420 -140 760 -140 {lab=PB0}
N 420 -140 420 -90 {lab=PB0}
N 760 -200 760 -60 {lab=PB0}
N 420 -30 420 10 {lab=E0}
N 420 70 420 110 {lab=F0}
N 800 -170 800 -120 {lab=P0}
N 800 -120 800 -90 {lab=P0}
N 800 -120 860 -120 {lab=P0}
N 980 -230 980 -300 {lab=VDD}
N 1100 -230 1100 -300 {lab=VDD}
N 1220 -230 1220 -300 {lab=VDD}
N 1360 -230 1360 -300 {lab=VDD}
N 980 170 980 240 {lab=VSS}
N 1360 -30 1360 240 {lab=VSS}
N 940 -200 940 -60 {lab=EN}
N 980 -170 980 -140 {lab=PB1}
N 1100 -170 1100 -140 {lab=PB1}
N 1220 -170 1220 -140 {lab=PB1}
N 980 -140 1320 -140 {lab=PB1}
N 980 -140 980 -90 {lab=PB1}
N 1320 -200 1320 -60 {lab=PB1}
N 980 -30 980 10 {lab=E1}
N 980 70 980 110 {lab=F1}
N 1360 -170 1360 -120 {lab=P1}
N 1360 -120 1360 -90 {lab=P1}
N 1360 -120 1420 -120 {lab=P1}
N 1540 -230 1540 -300 {lab=VDD}
N 1660 -230 1660 -300 {lab=VDD}
N 1780 -230 1780 -300 {lab=VDD}
N 1920 -230 1920 -300 {lab=VDD}
N 1540 170 1540 240 {lab=VSS}
N 1920 -30 1920 240 {lab=VSS}
N 1500 -200 1500 -60 {lab=EN}
N 1540 -170 1540 -140 {lab=PB2}
N 1660 -170 1660 -140 {lab=PB2}
N 1780 -170 1780 -140 {lab=PB2}
N 1540 -140 1880 -140 {lab=PB2}
N 1540 -140 1540 -90 {lab=PB2}
N 1880 -200 1880 -60 {lab=PB2}
N 1540 -30 1540 10 {lab=E2}
N 1540 70 1540 110 {lab=F2}
N 1920 -170 1920 -120 {lab=P2}
N 1920 -120 1920 -90 {lab=P2}
N 1920 -120 1980 -120 {lab=P2}
N 2100 -230 2100 -300 {lab=VDD}
N 2220 -230 2220 -300 {lab=VDD}
N 2340 -230 2340 -300 {lab=VDD}
N 2480 -230 2480 -300 {lab=VDD}
N 2100 170 2100 240 {lab=VSS}
N 2480 -30 2480 240 {lab=VSS}
N 2060 -200 2060 -60 {lab=EN}
N 2100 -170 2100 -140 {lab=PB3}
N 2220 -170 2220 -140 {lab=PB3}
N 2340 -170 2340 -140 {lab=PB3}
N 2100 -140 2440 -140 {lab=PB3}
N 2100 -140 2100 -90 {lab=PB3}
N 2440 -200 2440 -60 {lab=PB3}
N 2100 -30 2100 10 {lab=E3}
N 2100 70 2100 110 {lab=F3}
N 2480 -170 2480 -120 {lab=P3}
N 2480 -120 2480 -90 {lab=P3}
N 2480 -120 2540 -120 {lab=P3}
