read_snm
* row 0 open with the checkerboard written, bitlines precharged; column 1 (holding 1) is swept
.include $ROOT/spice/array.spice

XCELL0 bl0 blb0 wl vpwr vgnd vdda 0 bitcell
XCELL1 bl1 blb1 wl cvpwr cvgnd vdda 0 bitcell
XCELL2 bl2 blb2 wl vpwr vgnd vdda 0 bitcell
XCELL3 bl3 blb3 wl vpwr vgnd vdda 0 bitcell
XCELL4 bl4 blb4 wl vpwr vgnd vdda 0 bitcell
XCELL5 bl5 blb5 wl vpwr vgnd vdda 0 bitcell
XCELL6 bl6 blb6 wl vpwr vgnd vdda 0 bitcell
XCELL7 bl7 blb7 wl vpwr vgnd vdda 0 bitcell
XCELL8 bl8 blb8 wl vpwr vgnd vdda 0 bitcell
XCELL9 bl9 blb9 wl vpwr vgnd vdda 0 bitcell
XCELL10 bl10 blb10 wl vpwr vgnd vdda 0 bitcell
XCELL11 bl11 blb11 wl vpwr vgnd vdda 0 bitcell
XCELL12 bl12 blb12 wl vpwr vgnd vdda 0 bitcell
XCELL13 bl13 blb13 wl vpwr vgnd vdda 0 bitcell
XCELL14 bl14 blb14 wl vpwr vgnd vdda 0 bitcell
XCELL15 bl15 blb15 wl vpwr vgnd vdda 0 bitcell
XRAIL sel selb vpwr vgnd vdda 0 rowrail
XDRIVER sel wl selb vdd 0 wldriver
XWIRES bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl vpwr vgnd 0 row_wires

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

* supplies and bench drivers
VDDA vdda 0 {vdd}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBENCH vbench 0 {vdd}
VSELIN selin 0 {vdd}
VPREIN prein 0 0
XBSEL sel selin vbench 0 sg13g2_buf_1
XBPRE preb prein vbench 0 sg13g2_buf_1

* swept cell rails: on the row for the op, on bench sources for the sweeps
RCP cvpwr vpwr 1
RCG cvgnd vgnd 1
RBP cvpwr vbp 1e17
RBG cvgnd vbg 1e17
VBP vbp 0 {vdd}
VBG vbg 0 0

* forcing sources, open until altered
VFQ fq 0 0
VFQB fqb 0 0
RFQ fq xcell1.q 1e17
RFQB fqb xcell1.qb 1e17

.nodeset v(vpwr)={vdd} v(vgnd)=0 v(cvpwr)={vdd} v(cvgnd)=0 v(wl)={vdd} v(selb)=0
+ v(xdriver.seld)={vdd} v(xdriver.wlb)=0
+ v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
+ v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
+ v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
+ v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
+ v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
+ v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
+ v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0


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
foreach cell xcell1 xcell3 xcell5 xcell7 xcell9 xcell11 xcell13 xcell15
  let split = v({$cell}.q) - v({$cell}.qb)
  if split < half
    let held = held - 1
  end
end
foreach cell xcell0 xcell2 xcell4 xcell6 xcell8 xcell10 xcell12 xcell14
  let split = v({$cell}.qb) - v({$cell}.q)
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
  let q = v(xcell1.q)
  let qb = v(xcell1.qb)
  wrdata read_op.txt q qb vlo vhi

  let step = (vhi - vlo) / 200
  set low = "$&vlo"
  set high = "$&vhi"
  set step = "$&step"
  alter vbp dc = $high
  alter vbg dc = $low
  alter rcp = 1e17
  alter rcg = 1e17
  alter rbp = 1
  alter rbg = 1

  * each sweep forces one storage node through 1 ohm, with the swept cell's rails
  * held where the open row's 16 read currents left them. At -40 C some mismatch
  * samples stall where the cell trips unless the sweep runs at reltol 1e-3
  option reltol=1e-3 itl2=500
  alter rfq = 1
  dc vfq $low $high $step
  let q = v(xcell1.q)
  let qb = v(xcell1.qb)
  wrdata read_q.txt q qb

  alter rfq = 1e17
  alter rfqb = 1
  dc vfqb $low $high $step
  let q = v(xcell1.q)
  let qb = v(xcell1.qb)
  wrdata read_qb.txt q qb
end
.endc
.end
