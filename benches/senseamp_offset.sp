* senseamp_offset

* the split is dv = shift - 0.15, so alterparam only ever passes a positive value
.param shift=0.15
.param vlow_dl={max(0.15 - shift, 0)}
.param vlow_dlb={max(shift - 0.15, 0)}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VDL dl_drive 0 {vdd - vlow_dl}
VDLB dlb_drive 0 {vdd - vlow_dlb}
VSAE sae_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
XBSAE sae sae_in vbench 0 sg13g2_buf_1

* bitline and data line seen through the mux, about 20 fF
RDL dl_drive dl 5k
RDLB dlb_drive dlb 5k
CDL dl 0 20f
CDLB dlb 0 20f

XSENSE dl dlb sae q vdd 0 senseamp
CQ q 0 6f

.control
set num_threads=1
save vdd q
let lo = -0.15
let hi = 0.15
let steps = 0

* bisection on the split: a positive split reads as 1
repeat 12
  let mid = (lo + hi) / 2
  let shift = mid + 0.15
  alterparam shift = $&shift
  reset
  tran 10p 2.5n
  let vh = v(vdd)[0] / 2
  meas tran qend find v(q) at=1.9n
  if qend > vh
    let hi = mid
  else
    let lo = mid
  end
  let steps = steps + 1
  destroy all
end

let offset_mv = 1000 * (lo + hi) / 2
if steps = 12
  echo "offset_mv = $&offset_mv"
end
.endc
.end
