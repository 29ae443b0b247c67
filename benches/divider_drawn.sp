trim_divider alone, all 32 codes, with a stand-in of the sampling path on VSCALE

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

* Next stage in the sampling state, as sample_core draws it: 2.5 pF on VSCALE, the rhigh, S1 and
* S2 on, the bypass off, wells on CLO held at VH. Only leakage loads VSCALE at DC.
cvs vscale vss 2.5p
xr vscale ro vss rhigh w=0.5e-6 l=80e-6 m=1 b=0
xs1 m vss ro vh sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs2 vh vss m vh sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xsb vh vin vscale vh sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xsbn vh vss vscale vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
chold vh vss 60p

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
let steps = vout[1,31] - vout[0,30]
let step_min_mv = 1000*scale*vecmin(steps)
let vscale_16_v = vout[16]

* figures only from a live divider: 10 to 16 uA from VREF, code 16 within 30 mV of 1.200 V and
* every code above the one below
let live = 1
if iref_ua lt 10
  let live = 0
end
if iref_ua gt 16
  let live = 0
end
if abs(vscale_16_v - 1.2) gt 30m
  let live = 0
end
if step_min_mv le 0
  let live = 0
end
print live iref_ua vscale_16_v step_min_mv
if live eq 1
  let mid = (vout[15] + vout[16])/2
  let below = mid - vout[0]
  let above = vout[31] - mid
  let range_pct = 100*below/mid
  if above lt below
    let range_pct = 100*above/mid
  end
  let step_max_mv = 1000*scale*vecmax(steps)
  let mid_v = mid
  print range_pct step_max_mv mid_v
end
.endc
.end
