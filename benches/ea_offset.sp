pocketldo ea_offset: error amplifier offset VOUT - VH at 0.1 and 10 mA, gate clamp released

* supply and bias; IBCL feeds a copy of the clamp amplifier's input diode
vsupply supply 0 {vdd}
rsupply supply vin 0.2
xbias vin 0 ibea ibcl ldo_bias
xclampload ibcl ibcl 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* VH from its own 1.2 V source, so the figure does not move with the reference
vheld held_src 0 1.2
rheld held_src vh 10k
chold vh 0 60p

* regulator with the gate clamp released through the shifter's output resistance
xamp vin 0 vout vh pg ibea error_amp
xpass vin pg vout 0 pass_device
xclamp vin pg clampb gate_clamp
rclampb vin clampb 1k
iload vout 0 dc 0.1m

.options method=gear
.control
set noaskquit

* both loads, then VH 10 mV lower to show that VOUT follows it
dc iload 0.1m 10m 9.9m
let offset_mv = (v(vout) - v(vh))*1000
let pg_v = v(pg)
let vout_v = v(vout)
alter vheld dc=1.19
dc iload 0.1m 10m 9.9m
let follow = (dc1.vout_v - v(vout))/0.01

let light_mv = dc1.offset_mv[0]
let heavy_mv = dc1.offset_mv[1]
let vout_light_v = dc1.vout_v[0]
let vout_heavy_v = dc1.vout_v[1]
let pg_light_v = dc1.pg_v[0]
let pg_heavy_v = dc1.pg_v[1]
let follow_light = follow[0]
let follow_heavy = follow[1]
print light_mv heavy_mv vout_light_v vout_heavy_v pg_light_v pg_heavy_v follow_light follow_heavy

* The figure is printed only when VOUT regulates at both loads and follows VH, so an open loop or a
* railed output leaves it absent and the row fails.
let regulating = 1
if abs(vout_light_v - 1.2) gt 0.03
  let regulating = 0
end
if abs(vout_heavy_v - 1.2) gt 0.03
  let regulating = 0
end
if abs(follow_light - 1) gt 0.1
  let regulating = 0
end
if abs(follow_heavy - 1) gt 0.1
  let regulating = 0
end
print regulating
if regulating eq 1
  let load_offset_mv = abs(heavy_mv - light_mv)
  print load_offset_mv
end
.endc
.end
