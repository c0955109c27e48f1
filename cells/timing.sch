v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 440 800 0 0 {name=p2 lab=CEQ}
C {ipin.sym} 2760 1600 0 0 {name=p3 lab=WEQ}
C {opin.sym} 960 800 0 0 {name=p4 lab=ACC}
C {opin.sym} 2340 800 0 0 {name=p5 lab=PREB}
C {opin.sym} 3160 1600 0 0 {name=p6 lab=WEN}
C {opin.sym} 3640 2400 0 0 {name=p7 lab=SAE}
C {iopin.sym} -200 -160 2 0 {name=p8 lab=VDD}
C {iopin.sym} -200 280 2 0 {name=p9 lab=VSS}
T {pulse flop} 0 -360 0 0 0.3 0.3 {}
T {a transmission-gate master-slave flop with D tied high; every stage from CLK to RUN is
sized as a replica of the register clock-to-q, so that RUN rises with AQ and CEQ} 0 -320 0 0 0.2 0.2 {}
T {the reset closes a loop through RUND: with smaller clock inverters (0.5 and 0.8 um) or
keepers (0.15 um), neither gmin nor source stepping found the operating point at ss, so
check it again before any of these sizes change} 1200 -320 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -60 2 1 {name=MFC1P model=sg13_lv_pmos spiceprefix=X w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u}
C {sym/nfet.sym} 0 60 0 0 {name=MFC1N model=sg13_lv_nmos spiceprefix=X w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
C {sym/pfet.sym} 160 -60 2 1 {name=MFC2P model=sg13_lv_pmos spiceprefix=X w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u}
C {sym/nfet.sym} 160 60 0 0 {name=MFC2N model=sg13_lv_nmos spiceprefix=X w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
T {clock inverters,
replica sizes} 0 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 360 -60 2 1 {name=MFDP0 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 460 -60 2 1 {name=MFDP1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 360 60 0 0 {name=MFDN0 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 360 140 0 0 {name=MFDN1 model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {D input, forced
high by the reset} 300 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 580 -60 0 0 {name=MFT1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 680 -60 0 1 {name=MFT1P model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {master input, open
while CLK is low} 540 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 840 -60 2 1 {name=MFXP model=sg13_lv_pmos spiceprefix=X w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {sym/nfet.sym} 840 60 0 0 {name=MFXN model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
T {master output into
the slave gate} 760 370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1000 -120 2 1 {name=MFMPA model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 1000 -40 2 1 {name=MFMPB model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 1000 40 0 0 {name=MFMNA model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 1000 120 0 0 {name=MFMNB model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 1000 200 0 0 {name=MFMNC model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 1120 -60 2 1 {name=MFMPC model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
T {master keeper; the reset
pmos pulls the master high
in either clock phase} 960 310 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1260 -60 0 0 {name=MFT2N model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 1360 -60 0 1 {name=MFT2P model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 1460 -60 2 1 {name=MFSP model=sg13_lv_pmos spiceprefix=X w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {sym/nfet.sym} 1460 60 0 0 {name=MFSN model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 1620 -60 2 1 {name=MFQP model=sg13_lv_pmos spiceprefix=X w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u}
C {sym/nfet.sym} 1620 60 0 0 {name=MFQN model=sg13_lv_nmos spiceprefix=X w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
T {slave input and the two
inverters to RUN, replica sizes} 1260 370 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1820 -60 2 1 {name=MFRP0 model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 1920 -60 2 1 {name=MFRP1 model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 1820 60 0 0 {name=MFRN0 model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 1820 140 0 0 {name=MFRN1 model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
T {slave reset gate} 1760 310 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2060 -120 2 1 {name=MFLPA model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/pfet.sym} 2060 -40 2 1 {name=MFLPB model=sg13_lv_pmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 2060 40 0 0 {name=MFLNA model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
C {sym/nfet.sym} 2060 120 0 0 {name=MFLNB model=sg13_lv_nmos spiceprefix=X w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u}
T {slave keeper, clears the
slave while CLK is low} 1960 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 1 {name=la1 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=la2 lab=VSS}
C {lab_pin.sym} 180 -60 0 1 {name=la3 lab=VDD}
C {lab_pin.sym} 180 60 0 1 {name=la4 lab=VSS}
C {lab_pin.sym} 380 -60 0 1 {name=la5 lab=VDD}
C {lab_pin.sym} 480 -60 0 1 {name=la6 lab=VDD}
C {lab_pin.sym} 380 60 0 1 {name=la7 lab=VSS}
C {lab_pin.sym} 380 140 0 1 {name=la8 lab=VSS}
C {lab_pin.sym} 600 -60 0 1 {name=la9 lab=VSS}
C {lab_pin.sym} 660 -60 0 0 {name=la10 lab=VDD}
C {lab_pin.sym} 860 -60 0 1 {name=la11 lab=VDD}
C {lab_pin.sym} 860 60 0 1 {name=la12 lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=la13 lab=VDD}
C {lab_pin.sym} 1020 -40 0 1 {name=la14 lab=VDD}
C {lab_pin.sym} 1020 40 0 1 {name=la15 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=la16 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=la17 lab=VSS}
C {lab_pin.sym} 1140 -60 0 1 {name=la18 lab=VDD}
C {lab_pin.sym} 1280 -60 0 1 {name=la19 lab=VSS}
C {lab_pin.sym} 1340 -60 0 0 {name=la20 lab=VDD}
C {lab_pin.sym} 1480 -60 0 1 {name=la21 lab=VDD}
C {lab_pin.sym} 1480 60 0 1 {name=la22 lab=VSS}
C {lab_pin.sym} 1640 -60 0 1 {name=la23 lab=VDD}
C {lab_pin.sym} 1640 60 0 1 {name=la24 lab=VSS}
C {lab_pin.sym} 1840 -60 0 1 {name=la25 lab=VDD}
C {lab_pin.sym} 1940 -60 0 1 {name=la26 lab=VDD}
C {lab_pin.sym} 1840 60 0 1 {name=la27 lab=VSS}
C {lab_pin.sym} 1840 140 0 1 {name=la28 lab=VSS}
C {lab_pin.sym} 2080 -120 0 1 {name=la29 lab=VDD}
C {lab_pin.sym} 2080 -40 0 1 {name=la30 lab=VDD}
C {lab_pin.sym} 2080 40 0 1 {name=la31 lab=VSS}
C {lab_pin.sym} 2080 120 0 1 {name=la32 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=la33 lab=FCLKI}
C {lab_pin.sym} 300 0 0 0 {name=la34 lab=VDD}
C {lab_pin.sym} 440 -60 0 0 {name=la35 lab=RSTB}
C {lab_pin.sym} 340 140 0 0 {name=la36 lab=RSTB}
C {lab_pin.sym} 560 -60 0 0 {name=la37 lab=FCLKB}
C {lab_pin.sym} 700 -60 0 1 {name=la38 lab=FCLKI}
C {lab_pin.sym} 980 -120 0 0 {name=la39 lab=FCLKB}
C {lab_pin.sym} 980 40 0 0 {name=la40 lab=FCLKI}
C {lab_pin.sym} 980 200 0 0 {name=la41 lab=RSTB}
C {lab_pin.sym} 1100 -60 0 0 {name=la42 lab=RSTB}
C {lab_pin.sym} 1220 -120 0 0 {name=la43 lab=FX}
C {lab_pin.sym} 1240 -60 0 0 {name=la44 lab=FCLKI}
C {lab_pin.sym} 1380 -60 0 1 {name=la45 lab=FCLKB}
C {lab_pin.sym} 1700 0 0 1 {name=la46 lab=RUN}
C {lab_pin.sym} 1760 0 0 0 {name=la47 lab=FS}
C {lab_pin.sym} 1900 -60 0 0 {name=la48 lab=RSTB}
C {lab_pin.sym} 1800 140 0 0 {name=la49 lab=RSTB}
C {lab_pin.sym} 2040 -40 0 0 {name=la50 lab=FCLKI}
C {lab_pin.sym} 2040 40 0 0 {name=la51 lab=FCLKB}
C {lab_pin.sym} 2140 0 0 1 {name=la52 lab=FS}
C {lab_wire.sym} 80 0 0 0 {name=la53 lab=FCLKB}
C {lab_wire.sym} 430 0 0 0 {name=la54 lab=FDB}
C {lab_wire.sym} 380 100 0 1 {name=la55 lab=MFD_0}
C {lab_wire.sym} 740 0 0 0 {name=la56 lab=FM}
C {lab_wire.sym} 900 0 0 0 {name=la57 lab=FX}
C {lab_wire.sym} 1020 -80 0 1 {name=la58 lab=FMK_P}
C {lab_wire.sym} 1020 80 0 1 {name=la59 lab=FMK_N}
C {lab_wire.sym} 1020 160 0 1 {name=la60 lab=FMK_M}
C {lab_wire.sym} 1080 0 0 0 {name=la61 lab=FM}
C {lab_wire.sym} 1400 0 0 0 {name=la62 lab=FS}
C {lab_wire.sym} 1540 0 0 0 {name=la63 lab=FSB}
C {lab_wire.sym} 1980 0 0 0 {name=la64 lab=FSR}
C {lab_wire.sym} 1840 100 0 1 {name=la65 lab=MFR_0}
C {lab_wire.sym} 2080 -80 0 1 {name=la66 lab=MFL_P}
C {lab_wire.sym} 2080 80 0 1 {name=la67 lab=MFL_N}
N -200 -160 2200 -160 {lab=VDD}
N -200 280 2200 280 {lab=VSS}
N 20 -90 20 -160 {lab=VDD}
N 20 90 20 280 {lab=VSS}
N -120 0 -20 0 {lab=CLK}
N -20 -60 -20 0 {lab=CLK}
N -20 0 -20 60 {lab=CLK}
N 20 -30 20 0 {lab=FCLKB}
N 20 0 20 30 {lab=FCLKB}
N 20 0 140 0 {lab=FCLKB}
N 180 -90 180 -160 {lab=VDD}
N 180 90 180 280 {lab=VSS}
N 140 -60 140 0 {lab=FCLKB}
N 140 0 140 60 {lab=FCLKB}
N 180 -30 180 0 {lab=FCLKI}
N 180 0 180 30 {lab=FCLKI}
N 180 0 200 0 {lab=FCLKI}
N 380 -90 380 -160 {lab=VDD}
N 480 -90 480 -160 {lab=VDD}
N 380 170 380 280 {lab=VSS}
N 300 0 340 0 {lab=VDD}
N 340 -60 340 0 {lab=VDD}
N 340 0 340 60 {lab=VDD}
N 380 -30 380 0 {lab=FDB}
N 380 0 380 30 {lab=FDB}
N 480 -30 480 0 {lab=FDB}
N 380 0 480 0 {lab=FDB}
N 380 90 380 110 {lab=MFD_0}
N 480 0 520 0 {lab=FDB}
N 520 0 520 -120 {lab=FDB}
N 520 -120 600 -120 {lab=FDB}
N 600 -90 600 -120 {lab=FDB}
N 600 -120 660 -120 {lab=FDB}
N 660 -120 660 -90 {lab=FDB}
N 600 -30 600 0 {lab=FM}
N 600 0 660 0 {lab=FM}
N 660 -30 660 0 {lab=FM}
N 660 0 820 0 {lab=FM}
N 860 -90 860 -160 {lab=VDD}
N 860 90 860 280 {lab=VSS}
N 820 -60 820 0 {lab=FM}
N 820 0 820 60 {lab=FM}
N 860 -30 860 0 {lab=FX}
N 860 0 860 30 {lab=FX}
N 860 0 940 0 {lab=FX}
N 1020 -150 1020 -160 {lab=VDD}
N 1020 -90 1020 -70 {lab=FMK_P}
N 940 -40 940 0 {lab=FX}
N 940 0 940 120 {lab=FX}
N 940 -40 980 -40 {lab=FX}
N 940 120 980 120 {lab=FX}
N 1020 -10 1020 0 {lab=FM}
N 1020 0 1020 10 {lab=FM}
N 1020 70 1020 90 {lab=FMK_N}
N 1020 150 1020 170 {lab=FMK_M}
N 1020 230 1020 280 {lab=VSS}
N 1020 0 1140 0 {lab=FM}
N 1140 -30 1140 0 {lab=FM}
N 1140 -90 1140 -160 {lab=VDD}
N 1220 -120 1280 -120 {lab=FX}
N 1280 -90 1280 -120 {lab=FX}
N 1280 -120 1340 -120 {lab=FX}
N 1340 -120 1340 -90 {lab=FX}
N 1280 -30 1280 0 {lab=FS}
N 1280 0 1340 0 {lab=FS}
N 1340 -30 1340 0 {lab=FS}
N 1340 0 1440 0 {lab=FS}
N 1480 -90 1480 -160 {lab=VDD}
N 1480 90 1480 280 {lab=VSS}
N 1440 -60 1440 0 {lab=FS}
N 1440 0 1440 60 {lab=FS}
N 1480 -30 1480 0 {lab=FSB}
N 1480 0 1480 30 {lab=FSB}
N 1480 0 1600 0 {lab=FSB}
N 1640 -90 1640 -160 {lab=VDD}
N 1640 90 1640 280 {lab=VSS}
N 1600 -60 1600 0 {lab=FSB}
N 1600 0 1600 60 {lab=FSB}
N 1640 -30 1640 0 {lab=RUN}
N 1640 0 1640 30 {lab=RUN}
N 1640 0 1700 0 {lab=RUN}
N 1840 -90 1840 -160 {lab=VDD}
N 1940 -90 1940 -160 {lab=VDD}
N 1840 170 1840 280 {lab=VSS}
N 1760 0 1800 0 {lab=FS}
N 1800 -60 1800 0 {lab=FS}
N 1800 0 1800 60 {lab=FS}
N 1840 -30 1840 0 {lab=FSR}
N 1840 0 1840 30 {lab=FSR}
N 1940 -30 1940 0 {lab=FSR}
N 1840 0 1940 0 {lab=FSR}
N 1840 90 1840 110 {lab=MFR_0}
N 1940 0 2020 0 {lab=FSR}
N 2080 -150 2080 -160 {lab=VDD}
N 2080 -90 2080 -70 {lab=MFL_P}
N 2020 -120 2020 0 {lab=FSR}
N 2020 0 2020 120 {lab=FSR}
N 2020 -120 2040 -120 {lab=FSR}
N 2020 120 2040 120 {lab=FSR}
N 2080 -10 2080 0 {lab=FS}
N 2080 0 2080 10 {lab=FS}
N 2080 70 2080 90 {lab=MFL_N}
N 2080 150 2080 280 {lab=VSS}
N 2080 0 2140 0 {lab=FS}
T {address margin and access enable} 0 440 0 0 0.3 0.3 {}
T {pulse reset} 1060 440 0 0 0.3 0.3 {}
T {precharge release} 1560 440 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 640 0 0 {name=lb1 lab=VDD}
C {lab_pin.sym} -200 1080 0 0 {name=lb2 lab=VSS}
C {sym/delaystage.sym} 100 800 0 0 {name=XM0}
C {sym/delaystage.sym} 260 800 0 0 {name=XM1}
T {stacked minimum stages:
AQ settles in the predecoders} 0 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 740 2 1 {name=MACP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 620 740 2 1 {name=MACP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 720 740 2 1 {name=MACP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 520 860 0 0 {name=MACN0 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sym/nfet.sym} 520 940 0 0 {name=MACN1 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sym/nfet.sym} 520 1020 0 0 {name=MACN2 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {sized to drive
ACC's inverter} 560 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 860 740 2 1 {name=MACCP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sym/nfet.sym} 860 860 0 0 {name=MACCN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {three predecoder
enables, about 40 fF} 820 1160 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 740 2 1 {name=MCEQP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1100 860 0 0 {name=MCEQN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 1240 700 2 1 {name=MRSPA model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 1240 780 2 1 {name=MRSPB model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 1380 780 2 1 {name=MRSPC model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1240 900 0 0 {name=MRSNB model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sym/nfet.sym} 1240 980 0 0 {name=MRSNC model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sym/nfet.sym} 1420 900 0 0 {name=MRSNA model=sg13_lv_nmos spiceprefix=X w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {minimum CEQ inverter;
aoi21 with 0.6 um pull-ups
and 0.4 um pull-downs} 1060 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1640 740 2 1 {name=MR1P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1640 860 0 0 {name=MR1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 1800 740 2 1 {name=MR2P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1800 860 0 0 {name=MR2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum inverters} 1580 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1960 700 2 1 {name=MPRPB model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1960 780 2 1 {name=MPRPC model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 2080 740 2 1 {name=MPRPA model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1960 900 0 0 {name=MPRNA model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1960 1000 0 0 {name=MPRNB model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2080 1000 0 0 {name=MPRNC model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {oai21} 1920 1100 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2240 740 2 1 {name=MPREP model=sg13_lv_pmos spiceprefix=X w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {sym/nfet.sym} 2240 860 0 0 {name=MPREN model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {16 precharge cells and
4 data-line precharges,
about 120 fF} 2200 1100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 800 0 0 {name=lb3 lab=RUN}
C {lab_pin.sym} 360 800 0 1 {name=lb4 lab=RUND}
C {lab_pin.sym} 600 740 0 0 {name=lb5 lab=RUN}
C {lab_pin.sym} 700 740 0 0 {name=lb6 lab=RUND}
C {lab_pin.sym} 500 940 0 0 {name=lb7 lab=RUN}
C {lab_pin.sym} 500 1020 0 0 {name=lb8 lab=RUND}
C {lab_pin.sym} 540 740 0 1 {name=lb9 lab=VDD}
C {lab_pin.sym} 640 740 0 1 {name=lb10 lab=VDD}
C {lab_pin.sym} 740 740 0 1 {name=lb11 lab=VDD}
C {lab_pin.sym} 540 860 0 1 {name=lb12 lab=VSS}
C {lab_pin.sym} 540 940 0 1 {name=lb13 lab=VSS}
C {lab_pin.sym} 540 1020 0 1 {name=lb14 lab=VSS}
C {lab_pin.sym} 880 740 0 1 {name=lb15 lab=VDD}
C {lab_pin.sym} 880 860 0 1 {name=lb16 lab=VSS}
C {lab_pin.sym} 1040 800 0 0 {name=lb17 lab=CEQ}
C {lab_pin.sym} 1120 740 0 1 {name=lb18 lab=VDD}
C {lab_pin.sym} 1120 860 0 1 {name=lb19 lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=lb20 lab=STOP}
C {lab_pin.sym} 1220 780 0 0 {name=lb21 lab=RUND}
C {lab_pin.sym} 1360 780 0 0 {name=lb22 lab=CEQB}
C {lab_pin.sym} 1220 900 0 0 {name=lb23 lab=RUND}
C {lab_pin.sym} 1400 900 0 0 {name=lb24 lab=STOP}
C {lab_pin.sym} 1500 840 0 1 {name=lb25 lab=RSTB}
C {lab_pin.sym} 1260 700 0 1 {name=lb26 lab=VDD}
C {lab_pin.sym} 1260 780 0 1 {name=lb27 lab=VDD}
C {lab_pin.sym} 1400 780 0 1 {name=lb28 lab=VDD}
C {lab_pin.sym} 1260 900 0 1 {name=lb29 lab=VSS}
C {lab_pin.sym} 1260 980 0 1 {name=lb30 lab=VSS}
C {lab_pin.sym} 1440 900 0 1 {name=lb31 lab=VSS}
C {lab_pin.sym} 1580 800 0 0 {name=lb32 lab=RUN}
C {lab_pin.sym} 1660 740 0 1 {name=lb33 lab=VDD}
C {lab_pin.sym} 1660 860 0 1 {name=lb34 lab=VSS}
C {lab_pin.sym} 1820 740 0 1 {name=lb35 lab=VDD}
C {lab_pin.sym} 1820 860 0 1 {name=lb36 lab=VSS}
C {lab_pin.sym} 1940 780 0 0 {name=lb37 lab=HOLD}
C {lab_pin.sym} 2060 740 0 0 {name=lb38 lab=CEQ}
C {lab_pin.sym} 1940 900 0 0 {name=lb39 lab=CEQ}
C {lab_pin.sym} 2060 1000 0 0 {name=lb40 lab=HOLD}
C {lab_pin.sym} 1980 700 0 1 {name=lb41 lab=VDD}
C {lab_pin.sym} 1980 780 0 1 {name=lb42 lab=VDD}
C {lab_pin.sym} 2100 740 0 1 {name=lb43 lab=VDD}
C {lab_pin.sym} 1980 900 0 1 {name=lb44 lab=VSS}
C {lab_pin.sym} 1980 1000 0 1 {name=lb45 lab=VSS}
C {lab_pin.sym} 2100 1000 0 1 {name=lb46 lab=VSS}
C {lab_pin.sym} 2260 740 0 1 {name=lb47 lab=VDD}
C {lab_pin.sym} 2260 860 0 1 {name=lb48 lab=VSS}
C {lab_wire.sym} 180 800 0 0 {name=lb49 lab=RM0}
C {lab_wire.sym} 690 800 0 0 {name=lb50 lab=ACCB}
C {lab_wire.sym} 540 900 0 1 {name=lb51 lab=MAC_0}
C {lab_wire.sym} 540 980 0 1 {name=lb52 lab=MAC_1}
C {lab_wire.sym} 1150 800 0 0 {name=lb53 lab=CEQB}
C {lab_wire.sym} 1310 740 0 0 {name=lb54 lab=RS_P}
C {lab_wire.sym} 1260 940 0 1 {name=lb55 lab=RS_N}
C {lab_wire.sym} 1720 800 0 0 {name=lb56 lab=RUNB}
C {lab_wire.sym} 1860 800 0 0 {name=lb57 lab=RUN1}
C {lab_wire.sym} 1980 740 0 1 {name=lb58 lab=PR_P}
C {lab_wire.sym} 2040 950 0 0 {name=lb59 lab=PR_N}
C {lab_wire.sym} 2040 840 0 0 {name=lb60 lab=PREBB}
N -200 640 2360 640 {lab=VDD}
N -200 1080 2360 1080 {lab=VSS}
N 100 740 100 640 {lab=VDD}
N 100 860 100 1080 {lab=VSS}
N 260 740 260 640 {lab=VDD}
N 260 860 260 1080 {lab=VSS}
N 0 800 40 800 {lab=RUN}
N 160 800 200 800 {lab=RM0}
N 320 800 360 800 {lab=RUND}
N 540 710 540 640 {lab=VDD}
N 640 710 640 640 {lab=VDD}
N 740 710 740 640 {lab=VDD}
N 540 1050 540 1080 {lab=VSS}
N 440 800 500 800 {lab=CEQ}
N 500 740 500 800 {lab=CEQ}
N 500 800 500 860 {lab=CEQ}
N 540 770 540 800 {lab=ACCB}
N 540 800 540 830 {lab=ACCB}
N 640 770 640 800 {lab=ACCB}
N 740 770 740 800 {lab=ACCB}
N 540 800 640 800 {lab=ACCB}
N 640 800 740 800 {lab=ACCB}
N 740 800 840 800 {lab=ACCB}
N 540 890 540 910 {lab=MAC_0}
N 540 970 540 990 {lab=MAC_1}
N 880 710 880 640 {lab=VDD}
N 880 890 880 1080 {lab=VSS}
N 840 740 840 800 {lab=ACCB}
N 840 800 840 860 {lab=ACCB}
N 880 770 880 800 {lab=ACC}
N 880 800 880 830 {lab=ACC}
N 880 800 960 800 {lab=ACC}
N 1120 710 1120 640 {lab=VDD}
N 1120 890 1120 1080 {lab=VSS}
N 1040 800 1080 800 {lab=CEQ}
N 1080 740 1080 800 {lab=CEQ}
N 1080 800 1080 860 {lab=CEQ}
N 1120 770 1120 800 {lab=CEQB}
N 1120 800 1120 830 {lab=CEQB}
N 1120 800 1180 800 {lab=CEQB}
N 1180 800 1180 980 {lab=CEQB}
N 1180 980 1220 980 {lab=CEQB}
N 1260 670 1260 640 {lab=VDD}
N 1260 730 1260 740 {lab=RS_P}
N 1260 740 1260 750 {lab=RS_P}
N 1260 740 1400 740 {lab=RS_P}
N 1400 740 1400 750 {lab=RS_P}
N 1260 810 1260 840 {lab=RSTB}
N 1400 810 1400 840 {lab=RSTB}
N 1260 840 1400 840 {lab=RSTB}
N 1400 840 1440 840 {lab=RSTB}
N 1440 840 1500 840 {lab=RSTB}
N 1260 840 1260 870 {lab=RSTB}
N 1440 840 1440 870 {lab=RSTB}
N 1260 930 1260 950 {lab=RS_N}
N 1260 1010 1260 1080 {lab=VSS}
N 1440 930 1440 1080 {lab=VSS}
N 1660 710 1660 640 {lab=VDD}
N 1660 890 1660 1080 {lab=VSS}
N 1580 800 1620 800 {lab=RUN}
N 1620 740 1620 800 {lab=RUN}
N 1620 800 1620 860 {lab=RUN}
N 1660 770 1660 800 {lab=RUNB}
N 1660 800 1660 830 {lab=RUNB}
N 1660 800 1780 800 {lab=RUNB}
N 1820 710 1820 640 {lab=VDD}
N 1820 890 1820 1080 {lab=VSS}
N 1780 740 1780 800 {lab=RUNB}
N 1780 800 1780 860 {lab=RUNB}
N 1820 770 1820 800 {lab=RUN1}
N 1820 800 1820 830 {lab=RUN1}
N 1820 800 1900 800 {lab=RUN1}
N 1980 670 1980 640 {lab=VDD}
N 2100 710 2100 640 {lab=VDD}
N 1980 730 1980 750 {lab=PR_P}
N 1980 810 1980 840 {lab=PREBB}
N 2100 770 2100 840 {lab=PREBB}
N 1980 840 2100 840 {lab=PREBB}
N 1980 840 1980 870 {lab=PREBB}
N 1980 930 1980 950 {lab=PR_N}
N 1980 950 1980 970 {lab=PR_N}
N 1980 950 2100 950 {lab=PR_N}
N 2100 950 2100 970 {lab=PR_N}
N 1980 1030 1980 1080 {lab=VSS}
N 2100 1030 2100 1080 {lab=VSS}
N 1900 700 1900 800 {lab=RUN1}
N 1900 800 1900 1000 {lab=RUN1}
N 1900 700 1940 700 {lab=RUN1}
N 1900 1000 1940 1000 {lab=RUN1}
N 2100 840 2180 840 {lab=PREBB}
N 2180 840 2180 800 {lab=PREBB}
N 2180 800 2220 800 {lab=PREBB}
N 2260 710 2260 640 {lab=VDD}
N 2260 890 2260 1080 {lab=VSS}
N 2220 740 2220 800 {lab=PREBB}
N 2220 800 2220 860 {lab=PREBB}
N 2260 770 2260 800 {lab=PREB}
N 2260 800 2260 830 {lab=PREB}
N 2260 800 2340 800 {lab=PREB}
T {wordline replica} 0 1240 0 0 0.3 0.3 {}
T {copies of the predecoder and the row gate with their loads, then the row's own wordline driver
and its loads, so that the data phase starts when a real wordline would be up} 0 1280 0 0 0.2 0.2 {}
T {data phase and write enable} 2360 1240 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 1440 0 0 {name=lc1 lab=VDD}
C {lab_pin.sym} -200 1880 0 0 {name=lc2 lab=VSS}
C {sym/pfet.sym} 120 1540 2 1 {name=MRPP0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 220 1540 2 1 {name=MRPP1 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 320 1540 2 1 {name=MRPP2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 120 1660 0 0 {name=MRPN0 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 120 1740 0 0 {name=MRPN1 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sym/nfet.sym} 120 1820 0 0 {name=MRPN2 model=sg13_lv_nmos spiceprefix=X w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {copy of the
predecoder nand3} 160 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 440 1540 2 1 {name=MRPOP model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 440 1660 0 0 {name=MRPON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {copy of the
predecoder output} 400 1960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 580 1540 2 1 {name=MRLP0 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 580 1660 0 0 {name=MRLN0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 680 1540 2 1 {name=MRLP1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 680 1660 0 0 {name=MRLN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 780 1540 2 1 {name=MRLP2 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 780 1660 0 0 {name=MRLN2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 880 1540 2 1 {name=MRLP3 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 880 1660 0 0 {name=MRLN3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 980 1660 0 0 {name=MRLW model=sg13_lv_nmos spiceprefix=X w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {row gate inputs of four rows,
1 um nmos and 0.6 um pmos each,
and 30 um of predecoded line} 600 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1100 1540 2 1 {name=MRGP0 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 1200 1540 2 1 {name=MRGP1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 1100 1660 0 0 {name=MRGN0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1100 1740 0 0 {name=MRGN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 1320 1540 2 1 {name=MRGOP model=sg13_lv_pmos spiceprefix=X w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sym/nfet.sym} 1320 1660 0 0 {name=MRGON model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {copy of the row gate} 1100 1900 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1460 1660 0 0 {name=MRFS1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 1560 1660 0 0 {name=MRFS2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {foot switch
gate load} 1420 1960 0 0 0.2 0.2 {}
C {sym/wldriver.sym} 1800 1640 0 0 {name=XRW}
T {the row's wordline driver, so
that the replica tracks the hold-back} 1700 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2020 1720 2 1 {name=MRHS1 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sym/pfet.sym} 2120 1720 2 1 {name=MRHS2 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {head switch
gate load} 1980 1960 0 0 0.2 0.2 {}
C {sym/nfet.sym} 2260 1660 0 0 {name=MRWL model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {32 access gates and
40 um of wordline} 2200 2020 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2400 1540 2 1 {name=MWD1P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 2400 1660 0 0 {name=MWD1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 2560 1540 2 1 {name=MWD2P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2560 1660 0 0 {name=MWD2N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {keep WEN and SAE up until
the wordline has fallen} 2400 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2840 1540 2 1 {name=MWEP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 2940 1540 2 1 {name=MWEP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2840 1660 0 0 {name=MWEN0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2840 1740 0 0 {name=MWEN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {sized to drive
WEN's inverter} 2800 1900 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3060 1540 2 1 {name=MWENP model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/nfet.sym} 3060 1660 0 0 {name=MWENN model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
T {eight write-driver
gates of 2 um} 3020 1960 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3380 1540 2 1 {name=MP1P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 3380 1660 0 0 {name=MP1N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 3540 1540 2 1 {name=MP2P model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 3540 1660 0 0 {name=MP2N model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {PREB falls after
SAE and WEN} 3340 1900 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 1600 0 0 {name=lc3 lab=ACC}
C {lab_pin.sym} 200 1540 0 0 {name=lc4 lab=VDD}
C {lab_pin.sym} 300 1540 0 0 {name=lc5 lab=VDD}
C {lab_pin.sym} 100 1740 0 0 {name=lc6 lab=VDD}
C {lab_pin.sym} 100 1820 0 0 {name=lc7 lab=VDD}
C {lab_pin.sym} 140 1540 0 1 {name=lc8 lab=VDD}
C {lab_pin.sym} 240 1540 0 1 {name=lc9 lab=VDD}
C {lab_pin.sym} 340 1540 0 1 {name=lc10 lab=VDD}
C {lab_pin.sym} 140 1660 0 1 {name=lc11 lab=VSS}
C {lab_pin.sym} 140 1740 0 1 {name=lc12 lab=VSS}
C {lab_pin.sym} 140 1820 0 1 {name=lc13 lab=VSS}
C {lab_pin.sym} 460 1540 0 1 {name=lc14 lab=VDD}
C {lab_pin.sym} 460 1660 0 1 {name=lc15 lab=VSS}
C {lab_pin.sym} 600 1540 0 1 {name=lc16 lab=VDD}
C {lab_pin.sym} 600 1660 0 1 {name=lc17 lab=VSS}
C {lab_pin.sym} 700 1540 0 1 {name=lc18 lab=VDD}
C {lab_pin.sym} 700 1660 0 1 {name=lc19 lab=VSS}
C {lab_pin.sym} 800 1540 0 1 {name=lc20 lab=VDD}
C {lab_pin.sym} 800 1660 0 1 {name=lc21 lab=VSS}
C {lab_pin.sym} 900 1540 0 1 {name=lc22 lab=VDD}
C {lab_pin.sym} 900 1660 0 1 {name=lc23 lab=VSS}
C {lab_pin.sym} 1000 1660 0 1 {name=lc24 lab=VSS}
C {lab_pin.sym} 1180 1540 0 0 {name=lc25 lab=VDD}
C {lab_pin.sym} 1080 1740 0 0 {name=lc26 lab=VDD}
C {lab_pin.sym} 1120 1540 0 1 {name=lc27 lab=VDD}
C {lab_pin.sym} 1220 1540 0 1 {name=lc28 lab=VDD}
C {lab_pin.sym} 1120 1660 0 1 {name=lc29 lab=VSS}
C {lab_pin.sym} 1120 1740 0 1 {name=lc30 lab=VSS}
C {lab_pin.sym} 1340 1540 0 1 {name=lc31 lab=VDD}
C {lab_pin.sym} 1340 1660 0 1 {name=lc32 lab=VSS}
C {lab_pin.sym} 1480 1660 0 1 {name=lc33 lab=VSS}
C {lab_pin.sym} 1580 1660 0 1 {name=lc34 lab=VSS}
C {lab_pin.sym} 1700 1660 0 0 {name=lc35 lab=VDD}
C {lab_pin.sym} 1700 1680 0 0 {name=lc36 lab=VSS}
C {lab_pin.sym} 2040 1670 0 1 {name=lc37 lab=VDD}
C {lab_pin.sym} 2040 1720 0 1 {name=lc38 lab=VDD}
C {lab_pin.sym} 2140 1670 0 1 {name=lc39 lab=VDD}
C {lab_pin.sym} 2140 1720 0 1 {name=lc40 lab=VDD}
C {lab_pin.sym} 2280 1660 0 1 {name=lc41 lab=VSS}
C {lab_pin.sym} 2420 1540 0 1 {name=lc42 lab=VDD}
C {lab_pin.sym} 2420 1660 0 1 {name=lc43 lab=VSS}
C {lab_pin.sym} 2580 1540 0 1 {name=lc44 lab=VDD}
C {lab_pin.sym} 2580 1660 0 1 {name=lc45 lab=VSS}
C {lab_pin.sym} 2640 1600 0 1 {name=lc46 lab=DATA}
C {lab_pin.sym} 2920 1540 0 0 {name=lc47 lab=DATA}
C {lab_pin.sym} 2820 1740 0 0 {name=lc48 lab=DATA}
C {lab_pin.sym} 2860 1540 0 1 {name=lc49 lab=VDD}
C {lab_pin.sym} 2960 1540 0 1 {name=lc50 lab=VDD}
C {lab_pin.sym} 2860 1660 0 1 {name=lc51 lab=VSS}
C {lab_pin.sym} 2860 1740 0 1 {name=lc52 lab=VSS}
C {lab_pin.sym} 3080 1540 0 1 {name=lc53 lab=VDD}
C {lab_pin.sym} 3080 1660 0 1 {name=lc54 lab=VSS}
C {lab_pin.sym} 3320 1600 0 0 {name=lc55 lab=DATA}
C {lab_pin.sym} 3400 1540 0 1 {name=lc56 lab=VDD}
C {lab_pin.sym} 3400 1660 0 1 {name=lc57 lab=VSS}
C {lab_pin.sym} 3560 1540 0 1 {name=lc58 lab=VDD}
C {lab_pin.sym} 3560 1660 0 1 {name=lc59 lab=VSS}
C {lab_pin.sym} 3620 1600 0 1 {name=lc60 lab=HOLD}
C {lab_wire.sym} 390 1600 0 0 {name=lc61 lab=RPB}
C {lab_wire.sym} 140 1700 0 1 {name=lc62 lab=MRP_0}
C {lab_wire.sym} 140 1780 0 1 {name=lc63 lab=MRP_1}
C {lab_wire.sym} 510 1600 0 0 {name=lc64 lab=RPL}
C {lab_wire.sym} 1260 1600 0 0 {name=lc65 lab=RSELN}
C {lab_wire.sym} 1120 1700 0 1 {name=lc66 lab=MRG_0}
C {lab_wire.sym} 1390 1600 0 0 {name=lc67 lab=RSEL}
C {lab_wire.sym} 1950 1640 0 0 {name=lc68 lab=RSELB}
C {lab_wire.sym} 2200 1600 0 0 {name=lc69 lab=RWL}
C {lab_wire.sym} 2480 1600 0 0 {name=lc70 lab=RWLB}
C {lab_wire.sym} 3000 1600 0 0 {name=lc71 lab=WENB}
C {lab_wire.sym} 2860 1700 0 1 {name=lc72 lab=MWE_0}
C {lab_wire.sym} 3460 1600 0 0 {name=lc73 lab=DATAB}
N -200 1440 3640 1440 {lab=VDD}
N -200 1880 3640 1880 {lab=VSS}
N 140 1510 140 1440 {lab=VDD}
N 240 1510 240 1440 {lab=VDD}
N 340 1510 340 1440 {lab=VDD}
N 140 1850 140 1880 {lab=VSS}
N 60 1600 100 1600 {lab=ACC}
N 100 1540 100 1600 {lab=ACC}
N 100 1600 100 1660 {lab=ACC}
N 140 1570 140 1600 {lab=RPB}
N 140 1600 140 1630 {lab=RPB}
N 240 1570 240 1600 {lab=RPB}
N 340 1570 340 1600 {lab=RPB}
N 140 1600 240 1600 {lab=RPB}
N 240 1600 340 1600 {lab=RPB}
N 340 1600 420 1600 {lab=RPB}
N 140 1690 140 1710 {lab=MRP_0}
N 140 1770 140 1790 {lab=MRP_1}
N 460 1510 460 1440 {lab=VDD}
N 460 1690 460 1880 {lab=VSS}
N 420 1540 420 1600 {lab=RPB}
N 420 1600 420 1660 {lab=RPB}
N 460 1570 460 1600 {lab=RPL}
N 460 1600 460 1630 {lab=RPL}
N 460 1600 560 1600 {lab=RPL}
N 600 1510 600 1440 {lab=VDD}
N 600 1690 600 1880 {lab=VSS}
N 560 1540 560 1600 {lab=RPL}
N 560 1600 560 1660 {lab=RPL}
N 600 1570 630 1570 {lab=VDD}
N 630 1570 630 1480 {lab=VDD}
N 630 1480 600 1480 {lab=VDD}
N 600 1630 630 1630 {lab=VSS}
N 630 1630 630 1720 {lab=VSS}
N 630 1720 600 1720 {lab=VSS}
N 560 1600 660 1600 {lab=RPL}
N 700 1510 700 1440 {lab=VDD}
N 700 1690 700 1880 {lab=VSS}
N 660 1540 660 1600 {lab=RPL}
N 660 1600 660 1660 {lab=RPL}
N 700 1570 730 1570 {lab=VDD}
N 730 1570 730 1480 {lab=VDD}
N 730 1480 700 1480 {lab=VDD}
N 700 1630 730 1630 {lab=VSS}
N 730 1630 730 1720 {lab=VSS}
N 730 1720 700 1720 {lab=VSS}
N 660 1600 760 1600 {lab=RPL}
N 800 1510 800 1440 {lab=VDD}
N 800 1690 800 1880 {lab=VSS}
N 760 1540 760 1600 {lab=RPL}
N 760 1600 760 1660 {lab=RPL}
N 800 1570 830 1570 {lab=VDD}
N 830 1570 830 1480 {lab=VDD}
N 830 1480 800 1480 {lab=VDD}
N 800 1630 830 1630 {lab=VSS}
N 830 1630 830 1720 {lab=VSS}
N 830 1720 800 1720 {lab=VSS}
N 760 1600 860 1600 {lab=RPL}
N 900 1510 900 1440 {lab=VDD}
N 900 1690 900 1880 {lab=VSS}
N 860 1540 860 1600 {lab=RPL}
N 860 1600 860 1660 {lab=RPL}
N 900 1570 930 1570 {lab=VDD}
N 930 1570 930 1480 {lab=VDD}
N 930 1480 900 1480 {lab=VDD}
N 900 1630 930 1630 {lab=VSS}
N 930 1630 930 1720 {lab=VSS}
N 930 1720 900 1720 {lab=VSS}
N 860 1600 960 1600 {lab=RPL}
N 960 1600 960 1660 {lab=RPL}
N 1000 1690 1000 1880 {lab=VSS}
N 1000 1630 1030 1630 {lab=VSS}
N 1030 1630 1030 1720 {lab=VSS}
N 1030 1720 1000 1720 {lab=VSS}
N 960 1600 1080 1600 {lab=RPL}
N 1120 1510 1120 1440 {lab=VDD}
N 1220 1510 1220 1440 {lab=VDD}
N 1120 1770 1120 1880 {lab=VSS}
N 1080 1540 1080 1600 {lab=RPL}
N 1080 1600 1080 1660 {lab=RPL}
N 1120 1570 1120 1600 {lab=RSELN}
N 1120 1600 1120 1630 {lab=RSELN}
N 1220 1570 1220 1600 {lab=RSELN}
N 1120 1600 1220 1600 {lab=RSELN}
N 1220 1600 1300 1600 {lab=RSELN}
N 1120 1690 1120 1710 {lab=MRG_0}
N 1340 1510 1340 1440 {lab=VDD}
N 1340 1690 1340 1880 {lab=VSS}
N 1300 1540 1300 1600 {lab=RSELN}
N 1300 1600 1300 1660 {lab=RSELN}
N 1340 1570 1340 1600 {lab=RSEL}
N 1340 1600 1340 1630 {lab=RSEL}
N 1340 1600 1440 1600 {lab=RSEL}
N 1440 1600 1540 1600 {lab=RSEL}
N 1540 1600 1700 1600 {lab=RSEL}
N 1440 1600 1440 1660 {lab=RSEL}
N 1540 1600 1540 1660 {lab=RSEL}
N 1480 1690 1480 1880 {lab=VSS}
N 1580 1690 1580 1880 {lab=VSS}
N 1480 1630 1510 1630 {lab=VSS}
N 1510 1630 1510 1720 {lab=VSS}
N 1510 1720 1480 1720 {lab=VSS}
N 1580 1630 1610 1630 {lab=VSS}
N 1610 1630 1610 1720 {lab=VSS}
N 1610 1720 1580 1720 {lab=VSS}
N 1900 1640 2000 1640 {lab=RSELB}
N 2000 1640 2100 1640 {lab=RSELB}
N 2000 1640 2000 1720 {lab=RSELB}
N 2100 1640 2100 1720 {lab=RSELB}
N 2040 1690 2040 1670 {lab=VDD}
N 2040 1750 2070 1750 {lab=VDD}
N 2070 1750 2070 1680 {lab=VDD}
N 2070 1680 2040 1680 {lab=VDD}
N 2140 1690 2140 1670 {lab=VDD}
N 2140 1750 2170 1750 {lab=VDD}
N 2170 1750 2170 1680 {lab=VDD}
N 2170 1680 2140 1680 {lab=VDD}
N 1900 1600 2240 1600 {lab=RWL}
N 2240 1600 2240 1660 {lab=RWL}
N 2280 1690 2280 1880 {lab=VSS}
N 2280 1630 2310 1630 {lab=VSS}
N 2310 1630 2310 1720 {lab=VSS}
N 2310 1720 2280 1720 {lab=VSS}
N 2240 1600 2380 1600 {lab=RWL}
N 2420 1510 2420 1440 {lab=VDD}
N 2420 1690 2420 1880 {lab=VSS}
N 2380 1540 2380 1600 {lab=RWL}
N 2380 1600 2380 1660 {lab=RWL}
N 2420 1570 2420 1600 {lab=RWLB}
N 2420 1600 2420 1630 {lab=RWLB}
N 2420 1600 2540 1600 {lab=RWLB}
N 2580 1510 2580 1440 {lab=VDD}
N 2580 1690 2580 1880 {lab=VSS}
N 2540 1540 2540 1600 {lab=RWLB}
N 2540 1600 2540 1660 {lab=RWLB}
N 2580 1570 2580 1600 {lab=DATA}
N 2580 1600 2580 1630 {lab=DATA}
N 2580 1600 2640 1600 {lab=DATA}
N 2860 1510 2860 1440 {lab=VDD}
N 2960 1510 2960 1440 {lab=VDD}
N 2860 1770 2860 1880 {lab=VSS}
N 2760 1600 2820 1600 {lab=WEQ}
N 2820 1540 2820 1600 {lab=WEQ}
N 2820 1600 2820 1660 {lab=WEQ}
N 2860 1570 2860 1600 {lab=WENB}
N 2860 1600 2860 1630 {lab=WENB}
N 2960 1570 2960 1600 {lab=WENB}
N 2860 1600 2960 1600 {lab=WENB}
N 2960 1600 3040 1600 {lab=WENB}
N 2860 1690 2860 1710 {lab=MWE_0}
N 3080 1510 3080 1440 {lab=VDD}
N 3080 1690 3080 1880 {lab=VSS}
N 3040 1540 3040 1600 {lab=WENB}
N 3040 1600 3040 1660 {lab=WENB}
N 3080 1570 3080 1600 {lab=WEN}
N 3080 1600 3080 1630 {lab=WEN}
N 3080 1600 3160 1600 {lab=WEN}
N 3400 1510 3400 1440 {lab=VDD}
N 3400 1690 3400 1880 {lab=VSS}
N 3320 1600 3360 1600 {lab=DATA}
N 3360 1540 3360 1600 {lab=DATA}
N 3360 1600 3360 1660 {lab=DATA}
N 3400 1570 3400 1600 {lab=DATAB}
N 3400 1600 3400 1630 {lab=DATAB}
N 3400 1600 3520 1600 {lab=DATAB}
N 3560 1510 3560 1440 {lab=VDD}
N 3560 1690 3560 1880 {lab=VSS}
N 3520 1540 3520 1600 {lab=DATAB}
N 3520 1600 3520 1660 {lab=DATAB}
N 3560 1570 3560 1600 {lab=HOLD}
N 3560 1600 3560 1630 {lab=HOLD}
N 3560 1600 3620 1600 {lab=HOLD}
T {bitline margin} 0 2040 0 0 0.3 0.3 {}
T {sense enable and sense time} 2040 2040 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 2240 0 0 {name=ld1 lab=VDD}
C {lab_pin.sym} -200 2680 0 0 {name=ld2 lab=VSS}
C {sym/delaystage.sym} 100 2400 0 0 {name=XB0}
C {sym/delaystage.sym} 260 2400 0 0 {name=XB1}
C {sym/delaystage.sym} 420 2400 0 0 {name=XB2}
C {sym/delaystage.sym} 580 2400 0 0 {name=XB3}
C {sym/delaystage.sym} 740 2400 0 0 {name=XB4}
C {sym/delaystage.sym} 900 2400 0 0 {name=XB5}
C {sym/delaystage.sym} 1060 2400 0 0 {name=XB6}
C {sym/delaystage.sym} 1220 2400 0 0 {name=XB7}
C {sym/delaystage.sym} 1380 2400 0 0 {name=XB8}
C {sym/delaystage.sym} 1540 2400 0 0 {name=XB9}
C {sym/delaystage.sym} 1700 2400 0 0 {name=XB10}
C {sym/delaystage.sym} 1860 2400 0 0 {name=XB11}
T {12 stacked minimum stages: the bitline split before SAE} 0 2080 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2100 2340 2 1 {name=MSPP0 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/pfet.sym} 2200 2340 2 1 {name=MSPP1 model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 2100 2460 0 0 {name=MSPN0 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 2100 2540 0 0 {name=MSPN1 model=sg13_lv_nmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {sense phase, falls with
the replica wordline} 2040 2700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2320 2340 2 1 {name=MSPHP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2320 2460 0 0 {name=MSPHN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {drives the sense enable
gate and the sense time} 2280 2760 0 0 0.2 0.2 {}
C {sym/delaystage.sym} 2460 2400 0 0 {name=XS0}
C {sym/delaystage.sym} 2620 2400 0 0 {name=XS1}
C {sym/delaystage.sym} 2780 2400 0 0 {name=XS2}
C {sym/delaystage.sym} 2940 2400 0 0 {name=XS3}
T {stacked minimum stages:
Q latched before the pulse ends} 2480 2080 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 2340 2 1 {name=MWEQP model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 3200 2460 0 0 {name=MWEQN model=sg13_lv_nmos spiceprefix=X w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum inverter} 3140 2700 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3320 2340 2 1 {name=MSEP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 3420 2340 2 1 {name=MSEP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 3320 2460 0 0 {name=MSEN0 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 3320 2540 0 0 {name=MSEN1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {sized to drive
SAE's inverter} 3300 2760 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3540 2340 2 1 {name=MSAEP model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sym/nfet.sym} 3540 2460 0 0 {name=MSAEN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {four sense amplifiers,
about 30 fF} 3500 2700 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2400 0 0 {name=ld3 lab=DATA}
C {lab_pin.sym} 1960 2400 0 1 {name=ld4 lab=BLD}
C {lab_pin.sym} 2040 2400 0 0 {name=ld5 lab=DATA}
C {lab_pin.sym} 2180 2340 0 0 {name=ld6 lab=BLD}
C {lab_pin.sym} 2080 2540 0 0 {name=ld7 lab=BLD}
C {lab_pin.sym} 2120 2340 0 1 {name=ld8 lab=VDD}
C {lab_pin.sym} 2220 2340 0 1 {name=ld9 lab=VDD}
C {lab_pin.sym} 2120 2460 0 1 {name=ld10 lab=VSS}
C {lab_pin.sym} 2120 2540 0 1 {name=ld11 lab=VSS}
C {lab_pin.sym} 2340 2340 0 1 {name=ld12 lab=VDD}
C {lab_pin.sym} 2340 2460 0 1 {name=ld13 lab=VSS}
C {lab_pin.sym} 3040 2400 0 1 {name=ld14 lab=STOP}
C {lab_pin.sym} 3140 2400 0 0 {name=ld15 lab=WEQ}
C {lab_pin.sym} 3220 2340 0 1 {name=ld16 lab=VDD}
C {lab_pin.sym} 3220 2460 0 1 {name=ld17 lab=VSS}
C {lab_pin.sym} 3400 2340 0 0 {name=ld18 lab=SENSE}
C {lab_pin.sym} 3300 2540 0 0 {name=ld19 lab=SENSE}
C {lab_pin.sym} 3340 2340 0 1 {name=ld20 lab=VDD}
C {lab_pin.sym} 3440 2340 0 1 {name=ld21 lab=VDD}
C {lab_pin.sym} 3340 2460 0 1 {name=ld22 lab=VSS}
C {lab_pin.sym} 3340 2540 0 1 {name=ld23 lab=VSS}
C {lab_pin.sym} 3560 2340 0 1 {name=ld24 lab=VDD}
C {lab_pin.sym} 3560 2460 0 1 {name=ld25 lab=VSS}
C {lab_wire.sym} 180 2400 0 0 {name=ld26 lab=BM0}
C {lab_wire.sym} 340 2400 0 0 {name=ld27 lab=BM1}
C {lab_wire.sym} 500 2400 0 0 {name=ld28 lab=BM2}
C {lab_wire.sym} 660 2400 0 0 {name=ld29 lab=BM3}
C {lab_wire.sym} 820 2400 0 0 {name=ld30 lab=BM4}
C {lab_wire.sym} 980 2400 0 0 {name=ld31 lab=BM5}
C {lab_wire.sym} 1140 2400 0 0 {name=ld32 lab=BM6}
C {lab_wire.sym} 1300 2400 0 0 {name=ld33 lab=BM7}
C {lab_wire.sym} 1460 2400 0 0 {name=ld34 lab=BM8}
C {lab_wire.sym} 1620 2400 0 0 {name=ld35 lab=BM9}
C {lab_wire.sym} 1780 2400 0 0 {name=ld36 lab=BM10}
C {lab_wire.sym} 2260 2400 0 0 {name=ld37 lab=SPB}
C {lab_wire.sym} 2120 2500 0 1 {name=ld38 lab=MSP_0}
C {lab_wire.sym} 2370 2400 0 0 {name=ld39 lab=SENSE}
C {lab_wire.sym} 2540 2400 0 0 {name=ld40 lab=SM0}
C {lab_wire.sym} 2700 2400 0 0 {name=ld41 lab=SM1}
C {lab_wire.sym} 2860 2400 0 0 {name=ld42 lab=SM2}
C {lab_wire.sym} 3260 2400 0 0 {name=ld43 lab=WEQB}
C {lab_wire.sym} 3480 2400 0 0 {name=ld44 lab=SAEB}
C {lab_wire.sym} 3340 2500 0 1 {name=ld45 lab=MSE_0}
N -200 2240 3660 2240 {lab=VDD}
N -200 2680 3660 2680 {lab=VSS}
N 0 2400 40 2400 {lab=DATA}
N 100 2340 100 2240 {lab=VDD}
N 100 2460 100 2680 {lab=VSS}
N 160 2400 200 2400 {lab=BM0}
N 260 2340 260 2240 {lab=VDD}
N 260 2460 260 2680 {lab=VSS}
N 320 2400 360 2400 {lab=BM1}
N 420 2340 420 2240 {lab=VDD}
N 420 2460 420 2680 {lab=VSS}
N 480 2400 520 2400 {lab=BM2}
N 580 2340 580 2240 {lab=VDD}
N 580 2460 580 2680 {lab=VSS}
N 640 2400 680 2400 {lab=BM3}
N 740 2340 740 2240 {lab=VDD}
N 740 2460 740 2680 {lab=VSS}
N 800 2400 840 2400 {lab=BM4}
N 900 2340 900 2240 {lab=VDD}
N 900 2460 900 2680 {lab=VSS}
N 960 2400 1000 2400 {lab=BM5}
N 1060 2340 1060 2240 {lab=VDD}
N 1060 2460 1060 2680 {lab=VSS}
N 1120 2400 1160 2400 {lab=BM6}
N 1220 2340 1220 2240 {lab=VDD}
N 1220 2460 1220 2680 {lab=VSS}
N 1280 2400 1320 2400 {lab=BM7}
N 1380 2340 1380 2240 {lab=VDD}
N 1380 2460 1380 2680 {lab=VSS}
N 1440 2400 1480 2400 {lab=BM8}
N 1540 2340 1540 2240 {lab=VDD}
N 1540 2460 1540 2680 {lab=VSS}
N 1600 2400 1640 2400 {lab=BM9}
N 1700 2340 1700 2240 {lab=VDD}
N 1700 2460 1700 2680 {lab=VSS}
N 1760 2400 1800 2400 {lab=BM10}
N 1860 2340 1860 2240 {lab=VDD}
N 1860 2460 1860 2680 {lab=VSS}
N 1920 2400 1960 2400 {lab=BLD}
N 2120 2310 2120 2240 {lab=VDD}
N 2220 2310 2220 2240 {lab=VDD}
N 2120 2570 2120 2680 {lab=VSS}
N 2040 2400 2080 2400 {lab=DATA}
N 2080 2340 2080 2400 {lab=DATA}
N 2080 2400 2080 2460 {lab=DATA}
N 2120 2370 2120 2400 {lab=SPB}
N 2120 2400 2120 2430 {lab=SPB}
N 2220 2370 2220 2400 {lab=SPB}
N 2120 2400 2220 2400 {lab=SPB}
N 2220 2400 2300 2400 {lab=SPB}
N 2120 2490 2120 2510 {lab=MSP_0}
N 2340 2310 2340 2240 {lab=VDD}
N 2340 2490 2340 2680 {lab=VSS}
N 2300 2340 2300 2400 {lab=SPB}
N 2300 2400 2300 2460 {lab=SPB}
N 2340 2370 2340 2400 {lab=SENSE}
N 2340 2400 2340 2430 {lab=SENSE}
N 2340 2400 2400 2400 {lab=SENSE}
N 2460 2340 2460 2240 {lab=VDD}
N 2460 2460 2460 2680 {lab=VSS}
N 2520 2400 2560 2400 {lab=SM0}
N 2620 2340 2620 2240 {lab=VDD}
N 2620 2460 2620 2680 {lab=VSS}
N 2680 2400 2720 2400 {lab=SM1}
N 2780 2340 2780 2240 {lab=VDD}
N 2780 2460 2780 2680 {lab=VSS}
N 2840 2400 2880 2400 {lab=SM2}
N 2940 2340 2940 2240 {lab=VDD}
N 2940 2460 2940 2680 {lab=VSS}
N 3000 2400 3040 2400 {lab=STOP}
N 3220 2310 3220 2240 {lab=VDD}
N 3220 2490 3220 2680 {lab=VSS}
N 3140 2400 3180 2400 {lab=WEQ}
N 3180 2340 3180 2400 {lab=WEQ}
N 3180 2400 3180 2460 {lab=WEQ}
N 3220 2370 3220 2400 {lab=WEQB}
N 3220 2400 3220 2430 {lab=WEQB}
N 3220 2400 3300 2400 {lab=WEQB}
N 3340 2310 3340 2240 {lab=VDD}
N 3440 2310 3440 2240 {lab=VDD}
N 3340 2570 3340 2680 {lab=VSS}
N 3300 2340 3300 2400 {lab=WEQB}
N 3300 2400 3300 2460 {lab=WEQB}
N 3340 2370 3340 2400 {lab=SAEB}
N 3340 2400 3340 2430 {lab=SAEB}
N 3440 2370 3440 2400 {lab=SAEB}
N 3340 2400 3440 2400 {lab=SAEB}
N 3440 2400 3520 2400 {lab=SAEB}
N 3340 2490 3340 2510 {lab=MSE_0}
N 3560 2310 3560 2240 {lab=VDD}
N 3560 2490 3560 2680 {lab=VSS}
N 3520 2340 3520 2400 {lab=SAEB}
N 3520 2400 3520 2460 {lab=SAEB}
N 3560 2370 3560 2400 {lab=SAE}
N 3560 2400 3560 2430 {lab=SAE}
N 3560 2400 3640 2400 {lab=SAE}
