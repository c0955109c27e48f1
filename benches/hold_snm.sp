hold_snm
* row 0 in standby with the checkerboard written; column 1 (holding 1) is swept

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
VSELIN selin 0 0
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

.nodeset v(vpwr)={vdd} v(vgnd)=0 v(wl)=0 v(xrow.selb)={vdd}
+ v(xrow.xdriver_seld)=0 v(xrow.xdriver_wlb)={vdd}
+ v(swept_q)={vdd} v(swept_qb)=0
+ v(xrow.xcell0_qb)={vdd} v(xrow.xcell0_q)=0 v(xrow.xcell2_qb)={vdd} v(xrow.xcell2_q)=0
+ v(xrow.xcell3_q)={vdd} v(xrow.xcell3_qb)=0 v(xrow.xcell4_qb)={vdd} v(xrow.xcell4_q)=0
+ v(xrow.xcell5_q)={vdd} v(xrow.xcell5_qb)=0 v(xrow.xcell6_qb)={vdd} v(xrow.xcell6_q)=0
+ v(xrow.xcell7_q)={vdd} v(xrow.xcell7_qb)=0 v(xrow.xcell8_qb)={vdd} v(xrow.xcell8_q)=0
+ v(xrow.xcell9_q)={vdd} v(xrow.xcell9_qb)=0 v(xrow.xcell10_qb)={vdd} v(xrow.xcell10_q)=0
+ v(xrow.xcell11_q)={vdd} v(xrow.xcell11_qb)=0 v(xrow.xcell12_qb)={vdd} v(xrow.xcell12_q)=0
+ v(xrow.xcell13_q)={vdd} v(xrow.xcell13_qb)=0 v(xrow.xcell14_qb)={vdd} v(xrow.xcell14_q)=0
+ v(xrow.xcell15_q)={vdd} v(xrow.xcell15_qb)=0

* standby currents fall to femtoamperes at -40 C
.options gmin=1e-18 abstol=1e-18 itl1=500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled rails; no pseudo-transient fallback, so a failed op stops the run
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
echo "vgnd_mv = $&foot"
echo "cells_not_held = $&lost"

if held < 16
  echo "hold_snm: a cell lost its written level at the operating point, no curves written"
else
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata hold_op.txt q qb vlo vhi

  let step = (vlo - vhi) / 200
  set low = "$&vlo"
  set high = "$&vhi"
  set step = "$&step"
  alter vbp dc = $high
  alter vbg dc = $low
  alter rbp = 1m
  alter rbg = 1m

  * each sweep forces one storage node through 1 ohm; at -40 C some mismatch
  * samples stall where the cell trips, so the sweeps run at reltol 1e-3 with more iterations,
  * gmin and abstol at 1e-16 and gmin or source stepping allowed (the standby op above
  * stays plain Newton at 1e-18); the margins agree with 1e-18 to 0.1 mV where both converge.
  * The forced node runs from the top rail down, so that the free node rises: rising from
  * VGND, the QB sweep of two samples at ss, -40 C found no convergence where Q falls fastest
  option reltol=1e-3 itl2=500 gmin=1e-16 abstol=1e-16
  optran 1 1 1 0 1n 0
  alter rfq = 1
  dc vfq $high $low $step
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata hold_q.txt q qb

  alter rfq = 1e17
  alter rfqb = 1
  dc vfqb $high $low $step
  let q = v(swept_q)
  let qb = v(swept_qb)
  wrdata hold_qb.txt q qb
end
.endc
.end
