.subckt tisane_core CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 RST_N VDDA VDDB VDDW VDD VSS

XCTRL CLK RST_N CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 ceq weq aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3
+ VDD VSS sram_ctrl

XTIMING CLK ceq weq acc preb wen sae VDD VSS timing

XDECODER aq0 aq1 aq2 aq3 aq4 aq5 acc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 VDD VSS decoder

XARRAY sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ VDDA VDDW VSS array

XCOLUMN bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ preb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 wen sae dq0 dq1 dq2 dq3 Q0 Q1 Q2 Q3 VDDB VDD VSS column

* wire loads at 0.2 fF/um: control lines 40 um along the column, address and data 20 um
CACC acc VSS 4f
CPREB preb VSS 8f
CWEN wen VSS 8f
CSAE sae VSS 8f
CAQ0 aq0 VSS 4f
CAQ1 aq1 VSS 4f
CAQ2 aq2 VSS 4f
CAQ3 aq3 VSS 4f
CAQ4 aq4 VSS 4f
CAQ5 aq5 VSS 4f
CDQ0 dq0 VSS 4f
CDQ1 dq1 VSS 4f
CDQ2 dq2 VSS 4f
CDQ3 dq3 VSS 4f
.ends tisane_core

.subckt tisane CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 RST_N VDD VSS
XCORE CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 RST_N VDD VDD VDD VDD VSS tisane_core
.ends tisane
