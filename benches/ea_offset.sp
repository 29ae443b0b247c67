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
xamp vin 0 vout vout vh pg ibea error_amp
xpass vin pg vout 0 pass_device
xclamp vin pg clampb gate_clamp
rclampb vin clampb 1k

* resistive loads, 0.1 mA and 10 mA at 1.2 V; unlike a current sink they cannot pull VOUT below
* ground, which an operating point found at 10 mA for one mismatch seed
rload vout 0 12k

.options method=gear
.control
set noaskquit

* both loads, then VH 10 mV lower to show that VOUT follows it
op
let light_mv = (v(vout) - v(vh))*1000
let vout_light_v = v(vout)
let pg_light_v = v(pg)
alter rload r=120
op
let heavy_mv = (v(vout) - v(vh))*1000
let vout_heavy_v = v(vout)
let pg_heavy_v = v(pg)
alter vheld dc=1.19
op
let follow_heavy = (op2.vout_heavy_v - v(vout))/0.01
alter rload r=12k
op
let follow_light = (op1.vout_light_v - v(vout))/0.01

let light_mv = op1.light_mv
let heavy_mv = op2.heavy_mv
let vout_light_v = op1.vout_light_v
let vout_heavy_v = op2.vout_heavy_v
let pg_light_v = op1.pg_light_v
let pg_heavy_v = op2.pg_heavy_v
let follow_heavy = op3.follow_heavy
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
