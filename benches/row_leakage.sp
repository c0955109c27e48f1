row_leakage
* one row on its clamps beside one with the clamps shorted (VPWR on VDDA, VGND on VSS),
* both deselected with every bitline held at the supply; the checkerboard is held

* supplies and bench driver
VBENCH vbench 0 {vdd}
VDD vdd 0 {vdd}
VSELIN selin 0 0
XBSEL sel selin vbench 0 sg13g2_buf_1

* row on its clamps
VDDAC vddac 0 {vdd}
VBITC bitc 0 {vdd}
XROWC sel bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc
+ bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc bitc
+ wlc vpwrc vgndc vddac vdd 0 row

* row with its clamps shorted
VDDAS vddas 0 {vdd}
VBITS bits 0 {vdd}
XROWS sel bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ wls vddas 0 vddas vdd 0 row

* rails and storage nodes tied to their levels, the ties opened a decade at a time from
* 1 S to 1e-20 S, so that the row settles on the held solution and not on the one where
* every cell sits mid-rail
VTIE tie 0 0
VHIGHC highc 0 {vdd - 0.2}
VLOWC lowc 0 0.2
BTIEP vpwrc 0 i = (v(vpwrc) - v(highc)) * pow(10, -v(tie))
BTIEG vgndc 0 i = (v(vgndc) - v(lowc)) * pow(10, -v(tie))
BTC0Q xrowc.xcell0.q 0 i = (v(xrowc.xcell0.q) - v(lowc)) * pow(10, -v(tie))
BTC0QB xrowc.xcell0.qb 0 i = (v(xrowc.xcell0.qb) - v(highc)) * pow(10, -v(tie))
BTC1Q xrowc.xcell1.q 0 i = (v(xrowc.xcell1.q) - v(highc)) * pow(10, -v(tie))
BTC1QB xrowc.xcell1.qb 0 i = (v(xrowc.xcell1.qb) - v(lowc)) * pow(10, -v(tie))
BTC2Q xrowc.xcell2.q 0 i = (v(xrowc.xcell2.q) - v(lowc)) * pow(10, -v(tie))
BTC2QB xrowc.xcell2.qb 0 i = (v(xrowc.xcell2.qb) - v(highc)) * pow(10, -v(tie))
BTC3Q xrowc.xcell3.q 0 i = (v(xrowc.xcell3.q) - v(highc)) * pow(10, -v(tie))
BTC3QB xrowc.xcell3.qb 0 i = (v(xrowc.xcell3.qb) - v(lowc)) * pow(10, -v(tie))
BTC4Q xrowc.xcell4.q 0 i = (v(xrowc.xcell4.q) - v(lowc)) * pow(10, -v(tie))
BTC4QB xrowc.xcell4.qb 0 i = (v(xrowc.xcell4.qb) - v(highc)) * pow(10, -v(tie))
BTC5Q xrowc.xcell5.q 0 i = (v(xrowc.xcell5.q) - v(highc)) * pow(10, -v(tie))
BTC5QB xrowc.xcell5.qb 0 i = (v(xrowc.xcell5.qb) - v(lowc)) * pow(10, -v(tie))
BTC6Q xrowc.xcell6.q 0 i = (v(xrowc.xcell6.q) - v(lowc)) * pow(10, -v(tie))
BTC6QB xrowc.xcell6.qb 0 i = (v(xrowc.xcell6.qb) - v(highc)) * pow(10, -v(tie))
BTC7Q xrowc.xcell7.q 0 i = (v(xrowc.xcell7.q) - v(highc)) * pow(10, -v(tie))
BTC7QB xrowc.xcell7.qb 0 i = (v(xrowc.xcell7.qb) - v(lowc)) * pow(10, -v(tie))
BTC8Q xrowc.xcell8.q 0 i = (v(xrowc.xcell8.q) - v(lowc)) * pow(10, -v(tie))
BTC8QB xrowc.xcell8.qb 0 i = (v(xrowc.xcell8.qb) - v(highc)) * pow(10, -v(tie))
BTC9Q xrowc.xcell9.q 0 i = (v(xrowc.xcell9.q) - v(highc)) * pow(10, -v(tie))
BTC9QB xrowc.xcell9.qb 0 i = (v(xrowc.xcell9.qb) - v(lowc)) * pow(10, -v(tie))
BTC10Q xrowc.xcell10.q 0 i = (v(xrowc.xcell10.q) - v(lowc)) * pow(10, -v(tie))
BTC10QB xrowc.xcell10.qb 0 i = (v(xrowc.xcell10.qb) - v(highc)) * pow(10, -v(tie))
BTC11Q xrowc.xcell11.q 0 i = (v(xrowc.xcell11.q) - v(highc)) * pow(10, -v(tie))
BTC11QB xrowc.xcell11.qb 0 i = (v(xrowc.xcell11.qb) - v(lowc)) * pow(10, -v(tie))
BTC12Q xrowc.xcell12.q 0 i = (v(xrowc.xcell12.q) - v(lowc)) * pow(10, -v(tie))
BTC12QB xrowc.xcell12.qb 0 i = (v(xrowc.xcell12.qb) - v(highc)) * pow(10, -v(tie))
BTC13Q xrowc.xcell13.q 0 i = (v(xrowc.xcell13.q) - v(highc)) * pow(10, -v(tie))
BTC13QB xrowc.xcell13.qb 0 i = (v(xrowc.xcell13.qb) - v(lowc)) * pow(10, -v(tie))
BTC14Q xrowc.xcell14.q 0 i = (v(xrowc.xcell14.q) - v(lowc)) * pow(10, -v(tie))
BTC14QB xrowc.xcell14.qb 0 i = (v(xrowc.xcell14.qb) - v(highc)) * pow(10, -v(tie))
BTC15Q xrowc.xcell15.q 0 i = (v(xrowc.xcell15.q) - v(highc)) * pow(10, -v(tie))
BTC15QB xrowc.xcell15.qb 0 i = (v(xrowc.xcell15.qb) - v(lowc)) * pow(10, -v(tie))
BTS0Q xrows.xcell0.q 0 i = (v(xrows.xcell0.q) - 0) * pow(10, -v(tie))
BTS0QB xrows.xcell0.qb 0 i = (v(xrows.xcell0.qb) - v(vddas)) * pow(10, -v(tie))
BTS1Q xrows.xcell1.q 0 i = (v(xrows.xcell1.q) - v(vddas)) * pow(10, -v(tie))
BTS1QB xrows.xcell1.qb 0 i = (v(xrows.xcell1.qb) - 0) * pow(10, -v(tie))
BTS2Q xrows.xcell2.q 0 i = (v(xrows.xcell2.q) - 0) * pow(10, -v(tie))
BTS2QB xrows.xcell2.qb 0 i = (v(xrows.xcell2.qb) - v(vddas)) * pow(10, -v(tie))
BTS3Q xrows.xcell3.q 0 i = (v(xrows.xcell3.q) - v(vddas)) * pow(10, -v(tie))
BTS3QB xrows.xcell3.qb 0 i = (v(xrows.xcell3.qb) - 0) * pow(10, -v(tie))
BTS4Q xrows.xcell4.q 0 i = (v(xrows.xcell4.q) - 0) * pow(10, -v(tie))
BTS4QB xrows.xcell4.qb 0 i = (v(xrows.xcell4.qb) - v(vddas)) * pow(10, -v(tie))
BTS5Q xrows.xcell5.q 0 i = (v(xrows.xcell5.q) - v(vddas)) * pow(10, -v(tie))
BTS5QB xrows.xcell5.qb 0 i = (v(xrows.xcell5.qb) - 0) * pow(10, -v(tie))
BTS6Q xrows.xcell6.q 0 i = (v(xrows.xcell6.q) - 0) * pow(10, -v(tie))
BTS6QB xrows.xcell6.qb 0 i = (v(xrows.xcell6.qb) - v(vddas)) * pow(10, -v(tie))
BTS7Q xrows.xcell7.q 0 i = (v(xrows.xcell7.q) - v(vddas)) * pow(10, -v(tie))
BTS7QB xrows.xcell7.qb 0 i = (v(xrows.xcell7.qb) - 0) * pow(10, -v(tie))
BTS8Q xrows.xcell8.q 0 i = (v(xrows.xcell8.q) - 0) * pow(10, -v(tie))
BTS8QB xrows.xcell8.qb 0 i = (v(xrows.xcell8.qb) - v(vddas)) * pow(10, -v(tie))
BTS9Q xrows.xcell9.q 0 i = (v(xrows.xcell9.q) - v(vddas)) * pow(10, -v(tie))
BTS9QB xrows.xcell9.qb 0 i = (v(xrows.xcell9.qb) - 0) * pow(10, -v(tie))
BTS10Q xrows.xcell10.q 0 i = (v(xrows.xcell10.q) - 0) * pow(10, -v(tie))
BTS10QB xrows.xcell10.qb 0 i = (v(xrows.xcell10.qb) - v(vddas)) * pow(10, -v(tie))
BTS11Q xrows.xcell11.q 0 i = (v(xrows.xcell11.q) - v(vddas)) * pow(10, -v(tie))
BTS11QB xrows.xcell11.qb 0 i = (v(xrows.xcell11.qb) - 0) * pow(10, -v(tie))
BTS12Q xrows.xcell12.q 0 i = (v(xrows.xcell12.q) - 0) * pow(10, -v(tie))
BTS12QB xrows.xcell12.qb 0 i = (v(xrows.xcell12.qb) - v(vddas)) * pow(10, -v(tie))
BTS13Q xrows.xcell13.q 0 i = (v(xrows.xcell13.q) - v(vddas)) * pow(10, -v(tie))
BTS13QB xrows.xcell13.qb 0 i = (v(xrows.xcell13.qb) - 0) * pow(10, -v(tie))
BTS14Q xrows.xcell14.q 0 i = (v(xrows.xcell14.q) - 0) * pow(10, -v(tie))
BTS14QB xrows.xcell14.qb 0 i = (v(xrows.xcell14.qb) - v(vddas)) * pow(10, -v(tie))
BTS15Q xrows.xcell15.q 0 i = (v(xrows.xcell15.q) - v(vddas)) * pow(10, -v(tie))
BTS15QB xrows.xcell15.qb 0 i = (v(xrows.xcell15.qb) - 0) * pow(10, -v(tie))

* periphery in standby: SEL low, SELB high, SELD low, WLB high, WL low
.nodeset v(sel)=0 v(wlc)=0 v(wls)=0 v(vpwrc)={vdd - 0.2} v(vgndc)=0.2
+ v(xrowc.selb)={vdd} v(xrowc.xdriver.seld)=0 v(xrowc.xdriver.wlb)={vdd} v(xrowc.xdriver.sn)=0
+ v(xrowc.xdriver.dp1)={vdd} v(xrowc.xdriver.dp2)={vdd} v(xrowc.xdriver.nn)=0 v(xrowc.xdriver.wp)={vdd}
+ v(xrowc.xrail.head)={vdd - 0.1} v(xrowc.xrail.hsw)={vdd} v(xrowc.xrail.foot)=0.1 v(xrowc.xrail.stack)=0
+ v(xrowc.xcell0.q)=0.2 v(xrowc.xcell0.qb)={vdd - 0.2} v(xrowc.xcell1.q)={vdd - 0.2} v(xrowc.xcell1.qb)=0.2
+ v(xrowc.xcell2.q)=0.2 v(xrowc.xcell2.qb)={vdd - 0.2} v(xrowc.xcell3.q)={vdd - 0.2} v(xrowc.xcell3.qb)=0.2
+ v(xrowc.xcell4.q)=0.2 v(xrowc.xcell4.qb)={vdd - 0.2} v(xrowc.xcell5.q)={vdd - 0.2} v(xrowc.xcell5.qb)=0.2
+ v(xrowc.xcell6.q)=0.2 v(xrowc.xcell6.qb)={vdd - 0.2} v(xrowc.xcell7.q)={vdd - 0.2} v(xrowc.xcell7.qb)=0.2
+ v(xrowc.xcell8.q)=0.2 v(xrowc.xcell8.qb)={vdd - 0.2} v(xrowc.xcell9.q)={vdd - 0.2} v(xrowc.xcell9.qb)=0.2
+ v(xrowc.xcell10.q)=0.2 v(xrowc.xcell10.qb)={vdd - 0.2} v(xrowc.xcell11.q)={vdd - 0.2} v(xrowc.xcell11.qb)=0.2
+ v(xrowc.xcell12.q)=0.2 v(xrowc.xcell12.qb)={vdd - 0.2} v(xrowc.xcell13.q)={vdd - 0.2} v(xrowc.xcell13.qb)=0.2
+ v(xrowc.xcell14.q)=0.2 v(xrowc.xcell14.qb)={vdd - 0.2} v(xrowc.xcell15.q)={vdd - 0.2} v(xrowc.xcell15.qb)=0.2
+ v(xrows.selb)={vdd} v(xrows.xdriver.seld)=0 v(xrows.xdriver.wlb)={vdd} v(xrows.xdriver.sn)=0
+ v(xrows.xdriver.dp1)={vdd} v(xrows.xdriver.dp2)={vdd} v(xrows.xdriver.nn)=0 v(xrows.xdriver.wp)={vdd}
+ v(xrows.xrail.head)={vdd} v(xrows.xrail.hsw)={vdd} v(xrows.xrail.foot)=0 v(xrows.xrail.stack)=0
+ v(xrows.xcell0.q)=0 v(xrows.xcell0.qb)={vdd} v(xrows.xcell1.q)={vdd} v(xrows.xcell1.qb)=0
+ v(xrows.xcell2.q)=0 v(xrows.xcell2.qb)={vdd} v(xrows.xcell3.q)={vdd} v(xrows.xcell3.qb)=0
+ v(xrows.xcell4.q)=0 v(xrows.xcell4.qb)={vdd} v(xrows.xcell5.q)={vdd} v(xrows.xcell5.qb)=0
+ v(xrows.xcell6.q)=0 v(xrows.xcell6.qb)={vdd} v(xrows.xcell7.q)={vdd} v(xrows.xcell7.qb)=0
+ v(xrows.xcell8.q)=0 v(xrows.xcell8.qb)={vdd} v(xrows.xcell9.q)={vdd} v(xrows.xcell9.qb)=0
+ v(xrows.xcell10.q)=0 v(xrows.xcell10.qb)={vdd} v(xrows.xcell11.q)={vdd} v(xrows.xcell11.qb)=0
+ v(xrows.xcell12.q)=0 v(xrows.xcell12.qb)={vdd} v(xrows.xcell13.q)={vdd} v(xrows.xcell13.qb)=0
+ v(xrows.xcell14.q)=0 v(xrows.xcell14.qb)={vdd} v(xrows.xcell15.q)={vdd} v(xrows.xcell15.qb)=0

* gmin and abstol far below the femtoampere currents at -40 C
.option gmin=1e-21 abstol=1e-21 itl2=500

.control
set num_threads=1

* no pseudo-transient fallback, so a failed point stops the run
optran 1 0 0 0 1n 0
dc VTIE 0 20 0.5
let last = length(v(vpwrc)) - 1

* standby currents into VDDA and the bitlines
let clamped = -(i(vddac)[last] + i(vbitc)[last])
let shorted = -(i(vddas)[last] + i(vbits)[last])
let ratio = shorted / clamped
let clamped_pa = clamped * 1e12
let shorted_pa = shorted * 1e12
let periphery_pa = -i(vdd)[last] * 1e12 / 2
let cell_supply_mv = (v(vpwrc)[last] - v(vgndc)[last]) * 1000

* every cell of the clamped row must hold its level with at least half of its supply
let half = (v(vpwrc)[last] - v(vgndc)[last]) / 2
let cells_not_held = 0
let cells_not_held = cells_not_held + ((v(xrowc.xcell0.qb)[last] - v(xrowc.xcell0.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell1.q)[last] - v(xrowc.xcell1.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell2.qb)[last] - v(xrowc.xcell2.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell3.q)[last] - v(xrowc.xcell3.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell4.qb)[last] - v(xrowc.xcell4.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell5.q)[last] - v(xrowc.xcell5.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell6.qb)[last] - v(xrowc.xcell6.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell7.q)[last] - v(xrowc.xcell7.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell8.qb)[last] - v(xrowc.xcell8.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell9.q)[last] - v(xrowc.xcell9.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell10.qb)[last] - v(xrowc.xcell10.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell11.q)[last] - v(xrowc.xcell11.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell12.qb)[last] - v(xrowc.xcell12.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell13.q)[last] - v(xrowc.xcell13.qb)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell14.qb)[last] - v(xrowc.xcell14.q)[last]) lt half)
let cells_not_held = cells_not_held + ((v(xrowc.xcell15.q)[last] - v(xrowc.xcell15.qb)[last]) lt half)

print ratio clamped_pa shorted_pa periphery_pa cell_supply_mv cells_not_held
.endc
.end
