trim_divider with its sample_core load, all 32 codes

* supplies and the reference through its source resistance
vvin vin 0 {vdd}
vvss vss 0 0
vvddl vddl vss {vddl}
vvref vref_src vss {vref}
rvref vref_src vref 100

* trim bits at VDDL levels, set per code below
vt0 tb0 vss 0
vt1 tb1 vss 0
vt2 tb2 vss 0
vt3 tb3 vss 0
vt4 tb4 vss 0
rt0 tb0 trim0 1k
rt1 tb1 trim1 1k
rt2 tb2 trim2 1k
rt3 tb3 trim3 1k
rt4 tb4 trim4 1k

xdiv vref vscale vddl vin vss trim0 trim1 trim2 trim3 trim4 trim_divider

* next stage in the sampling state: S1 and S2 on, S3 and bypass off
vsmp smp vss {vdd}
vsmpb smpb vss 0
vholdb holdb vss {vdd}
vbypb bypb vss {vdd}
iref mref vss 1u
xmpr mref mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmpo ibcl mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xcore vscale vh clo smp smpb holdb vss bypb vin vss sample_core
xclamp vh clo ibcl vin vss clamp_amp

.control
op
set base = $curplot
let logic = v(vddl)
let scale = 1.35/v(vref_src)
let iref_ua = -1e6*i(vvref)
let vout = vector(32)
let code = 0
while code < 32
  let rest = code
  foreach source vt0 vt1 vt2 vt3 vt4
    let level = logic*(rest - 2*floor(rest/2))
    alter $source dc = $&level
    let rest = floor(rest/2)
  end
  op
  set last = $curplot
  setplot $base
  let out = {$last}.vscale
  let vout[code] = out
  destroy $last
  let code = code + 1
end
let mid = (vout[15] + vout[16])/2
let below = mid - vout[0]
let above = vout[31] - mid
let range_pct = 100*below/mid
if above < below
  let range_pct = 100*above/mid
end
let steps = vout[1,31] - vout[0,30]
let step_max_mv = 1000*scale*vecmax(steps)
let step_min_mv = 1000*scale*vecmin(steps)
let vscale_16_v = vout[16]
let mid_v = mid
print vout
print range_pct step_max_mv step_min_mv vscale_16_v mid_v iref_ua
.endc
.end
