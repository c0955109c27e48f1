v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 -130 0 0 {name=p1 lab=SEL}
C {opin.sym} 940 -30 0 0 {name=p2 lab=WL}
C {opin.sym} 100 -300 3 1 {name=p3 lab=SELB}
C {iopin.sym} -120 -340 2 0 {name=p4 lab=VDD}
C {iopin.sym} -120 -300 2 0 {name=p5 lab=VSS}
T {selb inverter} -60 -400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 0 -200 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 0 -60 0 0 {name=MSN1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 0 40 0 0 {name=MSN2 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum pull-up, on and leaking
through its gate in standby} -280 -260 0 0 0.2 0.2 {}
T {stacked pull-down turns
the head switch on} -280 80 0 0 0.2 0.2 {}
T {hold-back delay} 160 -400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 -200 0 0 {name=MDPA model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 200 -120 0 0 {name=MDPB model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 200 -40 0 0 {name=MDPC model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 200 60 0 0 {name=MDN model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 340 60 0 0 {name=MDC model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {three minimum pmos in series charge
the load slowly, and one stage leaks
less than a chain} 160 -370 0 0 0.2 0.2 {}
T {on in standby, so a stack
would only add gate leakage} 120 200 0 0 0.2 0.2 {}
T {4 um gate load, its channel off in
standby: delay and no standby current,
1.3 ns from SEL to WL at ss, -40 C on
the first-cut schematic} 360 -20 0 0 0.2 0.2 {}
T {nand2 of SEL and delayed SEL} 480 -400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 500 -200 0 0 {name=MNPA model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/pfet.sym} 640 -200 0 1 {name=MNPB model=sg13_lv_pmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sym/nfet.sym} 560 -60 0 0 {name=MNNA model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 560 40 0 0 {name=MNNB model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum pull-ups, both on and leaking
through their gates in standby} 480 -370 0 0 0.2 0.2 {}
T {wordline driver} 780 -400 0 0 0.3 0.3 {}
C {sym/pfet.sym} 800 -200 0 0 {name=MWPA model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 800 -100 0 0 {name=MWPB model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 800 40 0 0 {name=MWN model=sg13_lv_nmos spiceprefix=X w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {0.3 um stack drives 32 access gates
and the wire; its off current at sf, 125 C
counts in the array current, and 0.5 um
cost 0.2 of the leakage ratio there} 880 -230 0 0 0.2 0.2 {}
T {minimum pull-down, on and leaking
through its gate in standby} 880 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -120 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 360 60 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 360 90 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 580 -60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 580 40 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 580 70 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 820 -230 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 820 40 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 70 0 1 {name=l26 lab=VSS}
C {lab_wire.sym} 20 -10 0 0 {name=l27 lab=SN}
C {lab_wire.sym} 220 -160 0 1 {name=l28 lab=DP1}
C {lab_wire.sym} 220 -80 0 1 {name=l29 lab=DP2}
C {lab_wire.sym} 300 10 0 1 {name=l30 lab=SELD}
C {lab_wire.sym} 580 -130 0 1 {name=l31 lab=WLB}
C {lab_wire.sym} 580 -10 0 1 {name=l32 lab=NN}
C {lab_wire.sym} 820 -150 0 1 {name=l33 lab=WP}
N -120 -130 -40 -130 {lab=SEL}
N -20 -200 -40 -200 {lab=SEL}
N -40 -200 -40 -130 {lab=SEL}
N -40 -130 -40 -60 {lab=SEL}
N -40 -60 -20 -60 {lab=SEL}
N -40 -60 -40 40 {lab=SEL}
N -40 40 -20 40 {lab=SEL}
N -40 40 -40 260 {lab=SEL}
N -40 260 460 260 {lab=SEL}
N 460 260 460 -60 {lab=SEL}
N 460 -60 540 -60 {lab=SEL}
N 460 -60 460 -200 {lab=SEL}
N 460 -200 480 -200 {lab=SEL}
N 20 -170 20 -130 {lab=SELB}
N 20 -130 20 -90 {lab=SELB}
N 20 -130 100 -130 {lab=SELB}
N 100 -130 160 -130 {lab=SELB}
N 100 -300 100 -130 {lab=SELB}
N 20 -30 20 -10 {lab=SN}
N 20 -10 20 10 {lab=SN}
N 180 -200 160 -200 {lab=SELB}
N 160 -200 160 -130 {lab=SELB}
N 160 -130 160 -120 {lab=SELB}
N 160 -120 180 -120 {lab=SELB}
N 160 -120 160 -40 {lab=SELB}
N 160 -40 180 -40 {lab=SELB}
N 160 -40 160 60 {lab=SELB}
N 160 60 180 60 {lab=SELB}
N 220 -170 220 -160 {lab=DP1}
N 220 -160 220 -150 {lab=DP1}
N 220 -90 220 -80 {lab=DP2}
N 220 -80 220 -70 {lab=DP2}
N 220 -10 220 10 {lab=SELD}
N 220 10 220 30 {lab=SELD}
N 220 10 300 10 {lab=SELD}
N 300 10 300 60 {lab=SELD}
N 300 60 320 60 {lab=SELD}
N 300 60 300 150 {lab=SELD}
N 300 150 520 150 {lab=SELD}
N 520 150 520 40 {lab=SELD}
N 520 40 540 40 {lab=SELD}
N 520 150 700 150 {lab=SELD}
N 700 150 700 -200 {lab=SELD}
N 700 -200 660 -200 {lab=SELD}
N 520 -170 520 -130 {lab=WLB}
N 620 -170 620 -130 {lab=WLB}
N 520 -130 580 -130 {lab=WLB}
N 580 -130 620 -130 {lab=WLB}
N 580 -130 580 -90 {lab=WLB}
N 620 -130 760 -130 {lab=WLB}
N 580 -30 580 -10 {lab=NN}
N 580 -10 580 10 {lab=NN}
N 780 -200 760 -200 {lab=WLB}
N 760 -200 760 -130 {lab=WLB}
N 760 -130 760 -100 {lab=WLB}
N 760 -100 780 -100 {lab=WLB}
N 760 -100 760 40 {lab=WLB}
N 760 40 780 40 {lab=WLB}
N 820 -170 820 -150 {lab=WP}
N 820 -150 820 -130 {lab=WP}
N 820 -70 820 -30 {lab=WL}
N 820 -30 820 10 {lab=WL}
N 820 -30 940 -30 {lab=WL}
