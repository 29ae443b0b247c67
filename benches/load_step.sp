pocketldo load_step: whole circuit, 0.1 to 10 mA and back with 1 us edges
.include ../spice/ldo_top.spice

* the rail ramps from zero and the run starts with every node at zero; code 16 throughout
.param t_ramp=2u t_reset=3u t_up=38u t_down=46u t_edge=1u
.param t_code=1 trim_code=16 kick_code=16
.param load_light=0.1m load_heavy=10m
.include macro_fixture.spice

* the sink fades out below 0.1 V, so an unpowered output is not pulled below ground
Vload_set load_set 0 PWL(0 {load_light} {t_up} {load_light} {t_up+t_edge} {load_heavy} {t_down} {load_heavy} {t_down+t_edge} {load_light})
Bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)


* d_cosim cannot step back when ngspice rejects a timestep, and at reltol 1e-4 the timestep collapsed
* at fast_hot; an undershoot of tens of mV needs no more than 1e-3.
.options method=gear reltol=1e-3
.save v(vout)

.control
tran 2n 56u 0 10n uic
wrdata load_step_vout.txt v(vout)

* levels before each edge and at the end of each load
meas tran vout_before avg v(vout) from=36u to=38u
meas tran vout_heavy avg v(vout) from=44u to=46u
meas tran vout_final avg v(vout) from=54u to=56u

* each edge: the excursion with it, the kick against it, and what is left 5 us after it ends
meas tran vout_low min v(vout) from=38u to=46u
meas tran vout_rise max v(vout) from=38u to=46u
meas tran heavy_low min v(vout) from=44u to=46u
meas tran heavy_high max v(vout) from=44u to=46u
meas tran vout_high max v(vout) from=46u to=56u
meas tran vout_dip min v(vout) from=46u to=56u
meas tran light_low min v(vout) from=52u to=56u
meas tran light_high max v(vout) from=52u to=56u

* both loads must regulate before either edge is judged
let op_error_mv = 1000*max(abs(vout_before - 1.2), abs(vout_heavy - 1.2))
echo "vout_op_error_mv = $&op_error_mv"
if op_error_mv gt 30
  echo "load_step: VOUT is more than 30 mV from 1.200 V before an edge, so no edge is judged"
else
  let undershoot = (vout_before - vout_low)*1000
  let overshoot = (vout_high - vout_heavy)*1000
  let kick_rise = (vout_rise - vout_before)*1000
  let kick_fall = (vout_heavy - vout_dip)*1000
  let kick = max(kick_rise, kick_fall)
  let settle_heavy = 1000*max(heavy_high - vout_heavy, vout_heavy - heavy_low)
  let settle_light = 1000*max(light_high - vout_final, vout_final - light_low)
  let settle = max(settle_heavy, settle_light)
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
  echo "kick_rise_mv = $&kick_rise"
  echo "kick_fall_mv = $&kick_fall"
  echo "kick_mv = $&kick"
  echo "settle_heavy_mv = $&settle_heavy"
  echo "settle_light_mv = $&settle_light"
  echo "settle_mv = $&settle"
end
.endc
.end
