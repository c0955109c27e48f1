read_snm
* row 0 open with the checkerboard written, bitlines precharged; column 1 (holding 1) is swept

XROW sel bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl vpwr vgnd vdda vdd 0 row

XPRE0 bl0 blb0 preb vddb precharge
XPRE1 bl1 blb1 preb vddb precharge
XPRE2 bl2 blb2 preb vddb precharge
XPRE3 bl3 blb3 preb vddb precharge
XPRE4 bl4 blb4 preb vddb precharge
XPRE5 bl5 blb5 preb vddb precharge
XPRE6 bl6 blb6 preb vddb precharge
XPRE7 bl7 blb7 preb vddb precharge
XPRE8 bl8 blb8 preb vddb precharge
XPRE9 bl9 blb9 preb vddb precharge
XPRE10 bl10 blb10 preb vddb precharge
XPRE11 bl11 blb11 preb vddb precharge
XPRE12 bl12 blb12 preb vddb precharge
XPRE13 bl13 blb13 preb vddb precharge
XPRE14 bl14 blb14 preb vddb precharge
XPRE15 bl15 blb15 preb vddb precharge

* swept cell, column 1: its storage nodes inside the row, named here only
VSWEPTQ xrow.xcell1_q swept_q 0
VSWEPTQB xrow.xcell1_qb swept_qb 0

* supplies and bench drivers
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBENCH vbench 0 {vdd}
VSELIN selin 0 {vdd}
VPREIN prein 0 0
XBSEL sel selin vbench 0 sg13g2_buf_1
XBPRE preb prein vbench 0 sg13g2_buf_1

* row rails: free for the op, held by bench sources during the sweeps
RBP vpwr vbp 1e17
RBG vgnd vbg 1e17
VBP vbp 0 {vdd}
VBG vbg 0 0

* forcing sources, open until altered
VFQ fq 0 0
VFQB fqb 0 0
RFQ fq swept_q 1e17
RFQB fqb swept_qb 1e17

.nodeset v(vpwr)={vdd} v(vgnd)=0 v(wl)={vdd} v(xrow.selb)=0
+ v(xrow.xdriver_seld)={vdd} v(xrow.xdriver_wlb)=0
+ v(swept_q)={vdd} v(swept_qb)=0
+ v(xrow.xcell0_qb)={vdd} v(xrow.xcell0_q)=0 v(xrow.xcell2_qb)={vdd} v(xrow.xcell2_q)=0
+ v(xrow.xcell3_q)={vdd} v(xrow.xcell3_qb)=0 v(xrow.xcell4_qb)={vdd} v(xrow.xcell4_q)=0
+ v(xrow.xcell5_q)={vdd} v(xrow.xcell5_qb)=0 v(xrow.xcell6_qb)={vdd} v(xrow.xcell6_q)=0
+ v(xrow.xcell7_q)={vdd} v(xrow.xcell7_qb)=0 v(xrow.xcell8_qb)={vdd} v(xrow.xcell8_q)=0
+ v(xrow.xcell9_q)={vdd} v(xrow.xcell9_qb)=0 v(xrow.xcell10_qb)={vdd} v(xrow.xcell10_q)=0
+ v(xrow.xcell11_q)={vdd} v(xrow.xcell11_qb)=0 v(xrow.xcell12_qb)={vdd} v(xrow.xcell12_q)=0
+ v(xrow.xcell13_q)={vdd} v(xrow.xcell13_qb)=0 v(xrow.xcell14_qb)={vdd} v(xrow.xcell14_q)=0
+ v(xrow.xcell15_q)={vdd} v(xrow.xcell15_qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* no pseudo-transient fallback, so a failed op stops the run
optran 1 0 0 0 1n 0
op

let vlo = v(vgnd)
let vhi = v(vpwr)
let half = 0.5 * (vhi - vlo)
let held = 16
let split = v(swept_q) - v(swept_qb)
if split < half
  let held = held - 1
end
foreach cell xrow.xcell3 xrow.xcell5 xrow.xcell7 xrow.xcell9 xrow.xcell11 xrow.xcell13 xrow.xcell15
  let split = v({$cell}_q) - v({$cell}_qb)
  if split < half
    let held = held - 1
  end
end
foreach cell xrow.xcell0 xrow.xcell2 xrow.xcell4 xrow.xcell6 xrow.xcell8 xrow.xcell10 xrow.xcell12 xrow.xcell14
  let split = v({$cell}_qb) - v({$cell}_q)
  if split < half
    let held = held - 1
  end
end
let supply = 1e3 * (vhi - vlo)
let foot = 1e3 * vlo
let lost = 16 - held
echo "cell_supply_mv = $&supply"
echo "vgnd_rise_mv = $&foot"
echo "cells_not_held = $&lost"

if held < 16
  echo "read_snm: a cell lost its written level at the operating point, no curves written"
else
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata read_op.txt q qb vlo vhi

  let step = (vhi - vlo) / 200
  set low = "$&vlo"
  set high = "$&vhi"
  set step = "$&step"

  * the rails stay where the open row's 16 read currents left them; the row's
  * current then flows through the 1 mohm ties, a fraction of a millivolt
  alter vbp dc = $high
  alter vbg dc = $low
  alter rbp = 1m
  alter rbg = 1m

  * each sweep forces one storage node through 1 ohm. At -40 C some mismatch
  * samples stall where the cell trips unless the sweep runs at reltol 1e-3
  option reltol=1e-3 itl2=500
  alter rfq = 1
  dc vfq $low $high $step
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata read_q.txt q qb

  alter rfq = 1e17
  alter rfqb = 1
  dc vfqb $low $high $step
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata read_qb.txt q qb
end
.endc
.end
