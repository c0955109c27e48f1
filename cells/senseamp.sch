v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -150 2 0 {name=p1 lab=DL}
C {iopin.sym} -100 -40 2 0 {name=p2 lab=DLB}
C {ipin.sym} -100 40 0 0 {name=p3 lab=SAE}
C {opin.sym} 1880 -130 0 0 {name=p4 lab=Q}
C {iopin.sym} -100 -300 2 0 {name=p5 lab=VDD}
C {iopin.sym} -100 200 2 0 {name=p6 lab=VSS}
T {isolation} 40 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 100 -130 3 0 {name=MPIS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 100 -20 3 0 {name=MPISB model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 um pmos pass
the split near VDD} -60 80 0 0 0.2 0.2 {}
T {latch} 240 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 200 -200 2 1 {name=MPS model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 400 -200 2 0 {name=MPSB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 200 -60 0 0 {name=MNS model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 400 -60 0 1 {name=MNSB model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 280 60 0 0 {name=MNT model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {0.6 um pmos restore
the winning node} 160 -360 0 0 0.2 0.2 {}
T {2 um nmos for a small offset,
and a tail as wide as one of them} 160 240 0 0 0.2 0.2 {}
T {set inverters} 520 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 560 -200 2 1 {name=MPSI model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 560 -60 0 0 {name=MNSI model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 1360 -200 2 0 {name=MPSBI model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1360 -60 0 1 {name=MNSBI model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {low threshold ignores
the common-mode dip} 500 240 0 0 0.2 0.2 {}
T {low threshold ignores
the common-mode dip} 1280 240 0 0 0.2 0.2 {}
T {sr latch} 880 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 760 -240 2 1 {name=MPXE model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 760 -160 2 1 {name=MPXS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 760 0 0 0 {name=MNXS model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 760 100 0 0 {name=MNXE model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 880 -200 2 1 {name=MPKX model=sg13_lv_pmos spiceprefix=X w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {sym/nfet.sym} 880 0 0 0 {name=MNKX model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 1040 -200 2 0 {name=MPKY model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1040 0 0 1 {name=MNKY model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 1160 -240 2 0 {name=MPYE model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1160 -160 2 0 {name=MPYS model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1160 0 0 1 {name=MNYS model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1160 100 0 1 {name=MNYE model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {1 um set stacks: the pull-up is as fast as
the pull-down, and both overpower the keepers;
SAE gates them, so Q holds through writes} 700 -360 0 0 0.2 0.2 {}
T {keepers: the X pull-up is weak so that the set
stack wins; the Y pull-up is wider than the X one
to steer the operating point off mid-rail, and is
still weaker than the set stack} 700 240 0 0 0.2 0.2 {}
T {sae complement} 1500 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1560 -200 2 1 {name=MPSAEB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1560 -60 0 0 {name=MNSAEB model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {drives two pmos gates} 1500 240 0 0 0.2 0.2 {}
T {output} 1720 -380 0 0 0.3 0.3 {}
C {sym/pfet.sym} 1760 -200 2 1 {name=MPQ model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 1760 -60 0 0 {name=MNQ model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {a flip-flop input
and 20 um of wire} 1720 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -150 1 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 -40 1 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 380 -60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 300 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 -200 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 580 -60 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1340 -200 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1340 -60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 780 -240 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 780 -160 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 780 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 900 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1140 -240 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1140 -160 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1140 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1580 -200 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1580 -60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1780 -200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1780 -60 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 -240 0 0 {name=l28 lab=SAEB}
C {lab_pin.sym} 740 -160 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 740 100 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 1180 -240 0 1 {name=l31 lab=SAEB}
C {lab_pin.sym} 1180 -160 0 1 {name=l32 lab=S}
C {lab_pin.sym} 1180 100 0 1 {name=l33 lab=SAE}
C {lab_pin.sym} 1420 -130 0 1 {name=l34 lab=SB}
C {lab_pin.sym} 1500 -130 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 1640 -130 0 1 {name=l36 lab=SAEB}
C {lab_pin.sym} 1700 -130 0 0 {name=l37 lab=Y}
C {lab_wire.sym} 220 -130 0 1 {name=l38 lab=S}
C {lab_wire.sym} 380 -130 0 0 {name=l39 lab=SB}
C {lab_wire.sym} 260 0 0 0 {name=l40 lab=T}
C {lab_wire.sym} 610 -130 0 0 {name=l41 lab=SI}
C {lab_wire.sym} 1300 -130 0 0 {name=l42 lab=SBI}
C {lab_wire.sym} 840 -80 0 0 {name=l43 lab=X}
C {lab_wire.sym} 1080 -80 0 0 {name=l44 lab=Y}
C {lab_wire.sym} 780 50 0 1 {name=l45 lab=XS}
C {lab_wire.sym} 1140 50 0 0 {name=l46 lab=YS}
C {lab_wire.sym} 780 -200 0 1 {name=l47 lab=XP}
C {lab_wire.sym} 1140 -200 0 0 {name=l48 lab=YP}
N -100 -300 1880 -300 {lab=VDD}
N 220 -230 220 -300 {lab=VDD}
N 380 -230 380 -300 {lab=VDD}
N 580 -230 580 -300 {lab=VDD}
N 780 -270 780 -300 {lab=VDD}
N 900 -230 900 -300 {lab=VDD}
N 1020 -230 1020 -300 {lab=VDD}
N 1140 -270 1140 -300 {lab=VDD}
N 1340 -230 1340 -300 {lab=VDD}
N 1580 -230 1580 -300 {lab=VDD}
N 1780 -230 1780 -300 {lab=VDD}
N -100 200 1880 200 {lab=VSS}
N 300 90 300 200 {lab=VSS}
N 580 -30 580 200 {lab=VSS}
N 780 130 780 200 {lab=VSS}
N 900 30 900 200 {lab=VSS}
N 1020 30 1020 200 {lab=VSS}
N 1140 130 1140 200 {lab=VSS}
N 1340 -30 1340 200 {lab=VSS}
N 1580 -30 1580 200 {lab=VSS}
N 1780 -30 1780 200 {lab=VSS}
N -100 -150 70 -150 {lab=DL}
N -100 -40 70 -40 {lab=DLB}
N -100 40 40 40 {lab=SAE}
N 40 40 100 40 {lab=SAE}
N 100 40 100 0 {lab=SAE}
N 40 40 40 -80 {lab=SAE}
N 40 -80 100 -80 {lab=SAE}
N 100 -80 100 -110 {lab=SAE}
N 100 40 260 40 {lab=SAE}
N 260 40 260 60 {lab=SAE}
N 220 -170 220 -150 {lab=S}
N 220 -150 220 -90 {lab=S}
N 130 -150 220 -150 {lab=S}
N 220 -150 420 -150 {lab=S}
N 420 -150 540 -150 {lab=S}
N 420 -200 420 -150 {lab=S}
N 420 -150 420 -60 {lab=S}
N 380 -170 380 -110 {lab=SB}
N 380 -110 380 -90 {lab=SB}
N 380 -110 180 -110 {lab=SB}
N 180 -200 180 -110 {lab=SB}
N 180 -110 180 -60 {lab=SB}
N 130 -40 340 -40 {lab=SB}
N 340 -40 340 -110 {lab=SB}
N 220 -30 220 0 {lab=T}
N 220 0 300 0 {lab=T}
N 300 0 380 0 {lab=T}
N 380 0 380 -30 {lab=T}
N 300 0 300 30 {lab=T}
N 540 -200 540 -150 {lab=S}
N 540 -150 540 -60 {lab=S}
N 580 -170 580 -130 {lab=SI}
N 580 -130 580 -90 {lab=SI}
N 580 -130 640 -130 {lab=SI}
N 640 -130 640 0 {lab=SI}
N 640 0 740 0 {lab=SI}
N 780 -210 780 -190 {lab=XP}
N 780 -130 780 -80 {lab=X}
N 780 -80 780 -30 {lab=X}
N 780 30 780 70 {lab=XS}
N 900 -170 900 -110 {lab=X}
N 900 -110 900 -80 {lab=X}
N 900 -80 900 -30 {lab=X}
N 780 -80 900 -80 {lab=X}
N 860 -200 860 -50 {lab=Y}
N 860 -50 860 0 {lab=Y}
N 1020 -50 860 -50 {lab=Y}
N 900 -110 1060 -110 {lab=X}
N 1060 -200 1060 -110 {lab=X}
N 1060 -110 1060 0 {lab=X}
N 1020 -170 1020 -80 {lab=Y}
N 1020 -80 1020 -50 {lab=Y}
N 1020 -50 1020 -30 {lab=Y}
N 1020 -80 1140 -80 {lab=Y}
N 1140 -130 1140 -80 {lab=Y}
N 1140 -80 1140 -30 {lab=Y}
N 1140 -210 1140 -190 {lab=YP}
N 1140 30 1140 70 {lab=YS}
N 1380 -200 1380 -130 {lab=SB}
N 1380 -130 1380 -60 {lab=SB}
N 1380 -130 1420 -130 {lab=SB}
N 1340 -170 1340 -130 {lab=SBI}
N 1340 -130 1340 -90 {lab=SBI}
N 1340 -130 1260 -130 {lab=SBI}
N 1260 -130 1260 0 {lab=SBI}
N 1260 0 1180 0 {lab=SBI}
N 1540 -200 1540 -130 {lab=SAE}
N 1540 -130 1540 -60 {lab=SAE}
N 1500 -130 1540 -130 {lab=SAE}
N 1580 -170 1580 -130 {lab=SAEB}
N 1580 -130 1580 -90 {lab=SAEB}
N 1580 -130 1640 -130 {lab=SAEB}
N 1740 -200 1740 -130 {lab=Y}
N 1740 -130 1740 -60 {lab=Y}
N 1700 -130 1740 -130 {lab=Y}
N 1780 -170 1780 -130 {lab=Q}
N 1780 -130 1780 -90 {lab=Q}
N 1780 -130 1880 -130 {lab=Q}
