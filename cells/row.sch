v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -40 0 0 {name=p1 lab=SEL}
C {iopin.sym} -20 -80 3 0 {name=p2 lab=BL0}
C {iopin.sym} 140 -80 3 0 {name=p3 lab=BL1}
C {iopin.sym} 300 -80 3 0 {name=p4 lab=BL2}
C {iopin.sym} 460 -80 3 0 {name=p5 lab=BL3}
C {iopin.sym} 620 -80 3 0 {name=p6 lab=BL4}
C {iopin.sym} 780 -80 3 0 {name=p7 lab=BL5}
C {iopin.sym} 940 -80 3 0 {name=p8 lab=BL6}
C {iopin.sym} 1100 -80 3 0 {name=p9 lab=BL7}
C {iopin.sym} 1260 -80 3 0 {name=p10 lab=BL8}
C {iopin.sym} 1420 -80 3 0 {name=p11 lab=BL9}
C {iopin.sym} 1580 -80 3 0 {name=p12 lab=BL10}
C {iopin.sym} 1740 -80 3 0 {name=p13 lab=BL11}
C {iopin.sym} 1900 -80 3 0 {name=p14 lab=BL12}
C {iopin.sym} 2060 -80 3 0 {name=p15 lab=BL13}
C {iopin.sym} 2220 -80 3 0 {name=p16 lab=BL14}
C {iopin.sym} 2380 -80 3 0 {name=p17 lab=BL15}
C {iopin.sym} 20 -80 3 0 {name=p18 lab=BLB0}
C {iopin.sym} 180 -80 3 0 {name=p19 lab=BLB1}
C {iopin.sym} 340 -80 3 0 {name=p20 lab=BLB2}
C {iopin.sym} 500 -80 3 0 {name=p21 lab=BLB3}
C {iopin.sym} 660 -80 3 0 {name=p22 lab=BLB4}
C {iopin.sym} 820 -80 3 0 {name=p23 lab=BLB5}
C {iopin.sym} 980 -80 3 0 {name=p24 lab=BLB6}
C {iopin.sym} 1140 -80 3 0 {name=p25 lab=BLB7}
C {iopin.sym} 1300 -80 3 0 {name=p26 lab=BLB8}
C {iopin.sym} 1460 -80 3 0 {name=p27 lab=BLB9}
C {iopin.sym} 1620 -80 3 0 {name=p28 lab=BLB10}
C {iopin.sym} 1780 -80 3 0 {name=p29 lab=BLB11}
C {iopin.sym} 1940 -80 3 0 {name=p30 lab=BLB12}
C {iopin.sym} 2100 -80 3 0 {name=p31 lab=BLB13}
C {iopin.sym} 2260 -80 3 0 {name=p32 lab=BLB14}
C {iopin.sym} 2420 -80 3 0 {name=p33 lab=BLB15}
C {opin.sym} 2600 120 0 0 {name=p34 lab=WL}
C {iopin.sym} 2600 140 0 0 {name=p35 lab=VPWR}
C {iopin.sym} 2600 160 0 0 {name=p36 lab=VGND}
C {iopin.sym} -800 180 2 0 {name=p37 lab=VDDA}
C {iopin.sym} -800 20 2 0 {name=p38 lab=VDD}
C {iopin.sym} -800 200 2 0 {name=p39 lab=VSS}
C {sym/wldriver.sym} -600 0 0 0 {name=XDRIVER}
C {sym/rowrail.sym} -300 0 0 0 {name=XRAIL}
C {sym/bitcell.sym} 0 0 0 0 {name=XCELL0}
C {sym/bitcell.sym} 160 0 0 0 {name=XCELL1}
C {sym/bitcell.sym} 320 0 0 0 {name=XCELL2}
C {sym/bitcell.sym} 480 0 0 0 {name=XCELL3}
C {sym/bitcell.sym} 640 0 0 0 {name=XCELL4}
C {sym/bitcell.sym} 800 0 0 0 {name=XCELL5}
C {sym/bitcell.sym} 960 0 0 0 {name=XCELL6}
C {sym/bitcell.sym} 1120 0 0 0 {name=XCELL7}
C {sym/bitcell.sym} 1280 0 0 0 {name=XCELL8}
C {sym/bitcell.sym} 1440 0 0 0 {name=XCELL9}
C {sym/bitcell.sym} 1600 0 0 0 {name=XCELL10}
C {sym/bitcell.sym} 1760 0 0 0 {name=XCELL11}
C {sym/bitcell.sym} 1920 0 0 0 {name=XCELL12}
C {sym/bitcell.sym} 2080 0 0 0 {name=XCELL13}
C {sym/bitcell.sym} 2240 0 0 0 {name=XCELL14}
C {sym/bitcell.sym} 2400 0 0 0 {name=XCELL15}
C {lab_wire.sym} -450 -10 0 0 {name=l1 lab=SELB}
T {wordline driver and rail switches at the decoder end} -760 -200 0 0 0.3 0.3 {}
T {16 cells on one WL, VPWR and VGND, drawn in that order from the decoder end} 0 -200 0 0 0.3 0.3 {}
N -800 -40 -750 -40 {lab=SEL}
N -750 -40 -700 -40 {lab=SEL}
N -750 -40 -750 -120 {lab=SEL}
N -750 -120 -420 -120 {lab=SEL}
N -420 -120 -420 -40 {lab=SEL}
N -420 -40 -400 -40 {lab=SEL}
N -500 0 -450 0 {lab=SELB}
N -450 0 -450 -10 {lab=SELB}
N -450 -10 -450 -20 {lab=SELB}
N -450 -20 -400 -20 {lab=SELB}
N -700 20 -800 20 {lab=VDD}
N -500 -40 -480 -40 {lab=WL}
N -480 -40 -480 120 {lab=WL}
N -480 120 -40 120 {lab=WL}
N -200 -20 -160 -20 {lab=VPWR}
N -160 -20 -160 140 {lab=VPWR}
N -160 140 -20 140 {lab=VPWR}
N -200 0 -180 0 {lab=VGND}
N -180 0 -180 160 {lab=VGND}
N -180 160 0 160 {lab=VGND}
N -800 180 -420 180 {lab=VDDA}
N -420 180 20 180 {lab=VDDA}
N -420 180 -420 20 {lab=VDDA}
N -420 20 -400 20 {lab=VDDA}
N -800 200 -720 200 {lab=VSS}
N -720 200 -440 200 {lab=VSS}
N -440 200 40 200 {lab=VSS}
N -700 40 -720 40 {lab=VSS}
N -720 40 -720 200 {lab=VSS}
N -400 40 -440 40 {lab=VSS}
N -440 40 -440 200 {lab=VSS}
N -40 80 -40 120 {lab=WL}
N -40 120 120 120 {lab=WL}
N -20 80 -20 140 {lab=VPWR}
N -20 140 140 140 {lab=VPWR}
N 0 80 0 160 {lab=VGND}
N 0 160 160 160 {lab=VGND}
N 20 80 20 180 {lab=VDDA}
N 20 180 180 180 {lab=VDDA}
N 40 80 40 200 {lab=VSS}
N 40 200 200 200 {lab=VSS}
N 120 80 120 120 {lab=WL}
N 120 120 280 120 {lab=WL}
N 140 80 140 140 {lab=VPWR}
N 140 140 300 140 {lab=VPWR}
N 160 80 160 160 {lab=VGND}
N 160 160 320 160 {lab=VGND}
N 180 80 180 180 {lab=VDDA}
N 180 180 340 180 {lab=VDDA}
N 200 80 200 200 {lab=VSS}
N 200 200 360 200 {lab=VSS}
N 280 80 280 120 {lab=WL}
N 280 120 440 120 {lab=WL}
N 300 80 300 140 {lab=VPWR}
N 300 140 460 140 {lab=VPWR}
N 320 80 320 160 {lab=VGND}
N 320 160 480 160 {lab=VGND}
N 340 80 340 180 {lab=VDDA}
N 340 180 500 180 {lab=VDDA}
N 360 80 360 200 {lab=VSS}
N 360 200 520 200 {lab=VSS}
N 440 80 440 120 {lab=WL}
N 440 120 600 120 {lab=WL}
N 460 80 460 140 {lab=VPWR}
N 460 140 620 140 {lab=VPWR}
N 480 80 480 160 {lab=VGND}
N 480 160 640 160 {lab=VGND}
N 500 80 500 180 {lab=VDDA}
N 500 180 660 180 {lab=VDDA}
N 520 80 520 200 {lab=VSS}
N 520 200 680 200 {lab=VSS}
N 600 80 600 120 {lab=WL}
N 600 120 760 120 {lab=WL}
N 620 80 620 140 {lab=VPWR}
N 620 140 780 140 {lab=VPWR}
N 640 80 640 160 {lab=VGND}
N 640 160 800 160 {lab=VGND}
N 660 80 660 180 {lab=VDDA}
N 660 180 820 180 {lab=VDDA}
N 680 80 680 200 {lab=VSS}
N 680 200 840 200 {lab=VSS}
N 760 80 760 120 {lab=WL}
N 760 120 920 120 {lab=WL}
N 780 80 780 140 {lab=VPWR}
N 780 140 940 140 {lab=VPWR}
N 800 80 800 160 {lab=VGND}
N 800 160 960 160 {lab=VGND}
N 820 80 820 180 {lab=VDDA}
N 820 180 980 180 {lab=VDDA}
N 840 80 840 200 {lab=VSS}
N 840 200 1000 200 {lab=VSS}
N 920 80 920 120 {lab=WL}
N 920 120 1080 120 {lab=WL}
N 940 80 940 140 {lab=VPWR}
N 940 140 1100 140 {lab=VPWR}
N 960 80 960 160 {lab=VGND}
N 960 160 1120 160 {lab=VGND}
N 980 80 980 180 {lab=VDDA}
N 980 180 1140 180 {lab=VDDA}
N 1000 80 1000 200 {lab=VSS}
N 1000 200 1160 200 {lab=VSS}
N 1080 80 1080 120 {lab=WL}
N 1080 120 1240 120 {lab=WL}
N 1100 80 1100 140 {lab=VPWR}
N 1100 140 1260 140 {lab=VPWR}
N 1120 80 1120 160 {lab=VGND}
N 1120 160 1280 160 {lab=VGND}
N 1140 80 1140 180 {lab=VDDA}
N 1140 180 1300 180 {lab=VDDA}
N 1160 80 1160 200 {lab=VSS}
N 1160 200 1320 200 {lab=VSS}
N 1240 80 1240 120 {lab=WL}
N 1240 120 1400 120 {lab=WL}
N 1260 80 1260 140 {lab=VPWR}
N 1260 140 1420 140 {lab=VPWR}
N 1280 80 1280 160 {lab=VGND}
N 1280 160 1440 160 {lab=VGND}
N 1300 80 1300 180 {lab=VDDA}
N 1300 180 1460 180 {lab=VDDA}
N 1320 80 1320 200 {lab=VSS}
N 1320 200 1480 200 {lab=VSS}
N 1400 80 1400 120 {lab=WL}
N 1400 120 1560 120 {lab=WL}
N 1420 80 1420 140 {lab=VPWR}
N 1420 140 1580 140 {lab=VPWR}
N 1440 80 1440 160 {lab=VGND}
N 1440 160 1600 160 {lab=VGND}
N 1460 80 1460 180 {lab=VDDA}
N 1460 180 1620 180 {lab=VDDA}
N 1480 80 1480 200 {lab=VSS}
N 1480 200 1640 200 {lab=VSS}
N 1560 80 1560 120 {lab=WL}
N 1560 120 1720 120 {lab=WL}
N 1580 80 1580 140 {lab=VPWR}
N 1580 140 1740 140 {lab=VPWR}
N 1600 80 1600 160 {lab=VGND}
N 1600 160 1760 160 {lab=VGND}
N 1620 80 1620 180 {lab=VDDA}
N 1620 180 1780 180 {lab=VDDA}
N 1640 80 1640 200 {lab=VSS}
N 1640 200 1800 200 {lab=VSS}
N 1720 80 1720 120 {lab=WL}
N 1720 120 1880 120 {lab=WL}
N 1740 80 1740 140 {lab=VPWR}
N 1740 140 1900 140 {lab=VPWR}
N 1760 80 1760 160 {lab=VGND}
N 1760 160 1920 160 {lab=VGND}
N 1780 80 1780 180 {lab=VDDA}
N 1780 180 1940 180 {lab=VDDA}
N 1800 80 1800 200 {lab=VSS}
N 1800 200 1960 200 {lab=VSS}
N 1880 80 1880 120 {lab=WL}
N 1880 120 2040 120 {lab=WL}
N 1900 80 1900 140 {lab=VPWR}
N 1900 140 2060 140 {lab=VPWR}
N 1920 80 1920 160 {lab=VGND}
N 1920 160 2080 160 {lab=VGND}
N 1940 80 1940 180 {lab=VDDA}
N 1940 180 2100 180 {lab=VDDA}
N 1960 80 1960 200 {lab=VSS}
N 1960 200 2120 200 {lab=VSS}
N 2040 80 2040 120 {lab=WL}
N 2040 120 2200 120 {lab=WL}
N 2060 80 2060 140 {lab=VPWR}
N 2060 140 2220 140 {lab=VPWR}
N 2080 80 2080 160 {lab=VGND}
N 2080 160 2240 160 {lab=VGND}
N 2100 80 2100 180 {lab=VDDA}
N 2100 180 2260 180 {lab=VDDA}
N 2120 80 2120 200 {lab=VSS}
N 2120 200 2280 200 {lab=VSS}
N 2200 80 2200 120 {lab=WL}
N 2200 120 2360 120 {lab=WL}
N 2220 80 2220 140 {lab=VPWR}
N 2220 140 2380 140 {lab=VPWR}
N 2240 80 2240 160 {lab=VGND}
N 2240 160 2400 160 {lab=VGND}
N 2260 80 2260 180 {lab=VDDA}
N 2260 180 2420 180 {lab=VDDA}
N 2280 80 2280 200 {lab=VSS}
N 2280 200 2440 200 {lab=VSS}
N 2360 80 2360 120 {lab=WL}
N 2360 120 2600 120 {lab=WL}
N 2380 80 2380 140 {lab=VPWR}
N 2380 140 2600 140 {lab=VPWR}
N 2400 80 2400 160 {lab=VGND}
N 2400 160 2600 160 {lab=VGND}
N 2420 80 2420 180 {lab=VDDA}
N 2440 80 2440 200 {lab=VSS}
