v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 -120 3 0 {name=p1 lab=BL0}
C {iopin.sym} 540 -120 3 0 {name=p2 lab=BL1}
C {iopin.sym} 1020 -120 3 0 {name=p3 lab=BL2}
C {iopin.sym} 1500 -120 3 0 {name=p4 lab=BL3}
C {iopin.sym} 290 -120 3 0 {name=p5 lab=BLB0}
C {iopin.sym} 770 -120 3 0 {name=p6 lab=BLB1}
C {iopin.sym} 1250 -120 3 0 {name=p7 lab=BLB2}
C {iopin.sym} 1730 -120 3 0 {name=p8 lab=BLB3}
C {ipin.sym} -500 -120 0 0 {name=p9 lab=CS0}
C {ipin.sym} -500 -90 0 0 {name=p10 lab=CS1}
C {ipin.sym} -500 -60 0 0 {name=p11 lab=CS2}
C {ipin.sym} -500 -30 0 0 {name=p12 lab=CS3}
C {ipin.sym} -500 0 0 0 {name=p13 lab=CSB0}
C {ipin.sym} -500 30 0 0 {name=p14 lab=CSB1}
C {ipin.sym} -500 60 0 0 {name=p15 lab=CSB2}
C {ipin.sym} -500 90 0 0 {name=p16 lab=CSB3}
C {ipin.sym} -500 340 0 0 {name=p17 lab=PREB}
C {iopin.sym} 1880 180 0 0 {name=p18 lab=DL}
C {iopin.sym} 1880 280 0 0 {name=p19 lab=DLB}
C {iopin.sym} -500 -200 2 0 {name=p20 lab=VDD}
C {iopin.sym} -500 -160 2 0 {name=p21 lab=VSS}
T {data line precharge and equaliser} -500 -300 0 0 0.3 0.3 {}
C {sym/pfet.sym} -320 120 2 1 {name=MPDL model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} -200 120 2 1 {name=MPDLB model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} -60 230 0 0 {name=MPEQ model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {0.5 um: a data line is a few fF only} -500 -270 0 0 0.2 0.2 {}
T {0.3 um equaliser only
removes the residual split} -120 380 0 0 0.2 0.2 {}
T {column 0} 0 -300 0 0 0.3 0.3 {}
T {column 1} 480 -300 0 0 0.3 0.3 {}
T {column 2} 960 -300 0 0 0.3 0.3 {}
T {column 3} 1440 -300 0 0 0.3 0.3 {}
T {1 um nmos carry a write low through the access device,
1 um pmos carry the read split near VDD} 0 -270 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 0 0 0 {name=MNBL0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 120 0 0 1 {name=MPBL0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 240 0 0 0 {name=MNBLB0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 340 0 0 1 {name=MPBLB0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 480 0 0 0 {name=MNBL1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 600 0 0 1 {name=MPBL1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 720 0 0 0 {name=MNBLB1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 820 0 0 1 {name=MPBLB1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 960 0 0 0 {name=MNBL2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1080 0 0 1 {name=MPBL2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1200 0 0 0 {name=MNBLB2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1300 0 0 1 {name=MPBLB2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1440 0 0 0 {name=MNBL3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1560 0 0 1 {name=MPBL3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1680 0 0 0 {name=MNBLB3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1780 0 0 1 {name=MPBLB3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 120 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 120 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -40 230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=CS0}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l7 lab=CSB0}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=CS0}
C {lab_pin.sym} 260 0 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 360 0 0 1 {name=l11 lab=CSB0}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=CS1}
C {lab_pin.sym} 500 0 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=CSB1}
C {lab_pin.sym} 700 0 0 0 {name=l16 lab=CS1}
C {lab_pin.sym} 740 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l19 lab=CSB1}
C {lab_pin.sym} 940 0 0 0 {name=l20 lab=CS2}
C {lab_pin.sym} 980 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l23 lab=CSB2}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=CS2}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l27 lab=CSB2}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=CS3}
C {lab_pin.sym} 1460 0 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l31 lab=CSB3}
C {lab_pin.sym} 1660 0 0 0 {name=l32 lab=CS3}
C {lab_pin.sym} 1700 0 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1800 0 0 1 {name=l35 lab=CSB3}
N -500 -200 -100 -200 {lab=VDD}
N -300 90 -300 -200 {lab=VDD}
N -180 90 -180 -200 {lab=VDD}
N -300 150 -300 180 {lab=DL}
N -300 180 1880 180 {lab=DL}
N -180 150 -180 280 {lab=DLB}
N -180 280 1880 280 {lab=DLB}
N -40 200 -40 180 {lab=DL}
N -40 260 -40 280 {lab=DLB}
N -500 340 -340 340 {lab=PREB}
N -340 340 -220 340 {lab=PREB}
N -220 340 -80 340 {lab=PREB}
N -340 340 -340 120 {lab=PREB}
N -220 340 -220 120 {lab=PREB}
N -80 340 -80 230 {lab=PREB}
N 20 -30 20 -60 {lab=BL0}
N 20 -60 60 -60 {lab=BL0}
N 60 -60 100 -60 {lab=BL0}
N 100 -60 100 -30 {lab=BL0}
N 60 -60 60 -120 {lab=BL0}
N 20 30 20 60 {lab=DL}
N 20 60 60 60 {lab=DL}
N 60 60 100 60 {lab=DL}
N 100 30 100 60 {lab=DL}
N 60 60 60 180 {lab=DL}
N 260 -30 260 -60 {lab=BLB0}
N 260 -60 290 -60 {lab=BLB0}
N 290 -60 320 -60 {lab=BLB0}
N 320 -60 320 -30 {lab=BLB0}
N 290 -60 290 -120 {lab=BLB0}
N 260 30 260 60 {lab=DLB}
N 260 60 290 60 {lab=DLB}
N 290 60 320 60 {lab=DLB}
N 320 30 320 60 {lab=DLB}
N 290 60 290 280 {lab=DLB}
N 500 -30 500 -60 {lab=BL1}
N 500 -60 540 -60 {lab=BL1}
N 540 -60 580 -60 {lab=BL1}
N 580 -60 580 -30 {lab=BL1}
N 540 -60 540 -120 {lab=BL1}
N 500 30 500 60 {lab=DL}
N 500 60 540 60 {lab=DL}
N 540 60 580 60 {lab=DL}
N 580 30 580 60 {lab=DL}
N 540 60 540 180 {lab=DL}
N 740 -30 740 -60 {lab=BLB1}
N 740 -60 770 -60 {lab=BLB1}
N 770 -60 800 -60 {lab=BLB1}
N 800 -60 800 -30 {lab=BLB1}
N 770 -60 770 -120 {lab=BLB1}
N 740 30 740 60 {lab=DLB}
N 740 60 770 60 {lab=DLB}
N 770 60 800 60 {lab=DLB}
N 800 30 800 60 {lab=DLB}
N 770 60 770 280 {lab=DLB}
N 980 -30 980 -60 {lab=BL2}
N 980 -60 1020 -60 {lab=BL2}
N 1020 -60 1060 -60 {lab=BL2}
N 1060 -60 1060 -30 {lab=BL2}
N 1020 -60 1020 -120 {lab=BL2}
N 980 30 980 60 {lab=DL}
N 980 60 1020 60 {lab=DL}
N 1020 60 1060 60 {lab=DL}
N 1060 30 1060 60 {lab=DL}
N 1020 60 1020 180 {lab=DL}
N 1220 -30 1220 -60 {lab=BLB2}
N 1220 -60 1250 -60 {lab=BLB2}
N 1250 -60 1280 -60 {lab=BLB2}
N 1280 -60 1280 -30 {lab=BLB2}
N 1250 -60 1250 -120 {lab=BLB2}
N 1220 30 1220 60 {lab=DLB}
N 1220 60 1250 60 {lab=DLB}
N 1250 60 1280 60 {lab=DLB}
N 1280 30 1280 60 {lab=DLB}
N 1250 60 1250 280 {lab=DLB}
N 1460 -30 1460 -60 {lab=BL3}
N 1460 -60 1500 -60 {lab=BL3}
N 1500 -60 1540 -60 {lab=BL3}
N 1540 -60 1540 -30 {lab=BL3}
N 1500 -60 1500 -120 {lab=BL3}
N 1460 30 1460 60 {lab=DL}
N 1460 60 1500 60 {lab=DL}
N 1500 60 1540 60 {lab=DL}
N 1540 30 1540 60 {lab=DL}
N 1500 60 1500 180 {lab=DL}
N 1700 -30 1700 -60 {lab=BLB3}
N 1700 -60 1730 -60 {lab=BLB3}
N 1730 -60 1760 -60 {lab=BLB3}
N 1760 -60 1760 -30 {lab=BLB3}
N 1730 -60 1730 -120 {lab=BLB3}
N 1700 30 1700 60 {lab=DLB}
N 1700 60 1730 60 {lab=DLB}
N 1730 60 1760 60 {lab=DLB}
N 1760 30 1760 60 {lab=DLB}
N 1730 60 1730 280 {lab=DLB}
