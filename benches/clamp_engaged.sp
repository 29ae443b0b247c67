pocketldo clamp_engaged: regulation at 10 mA with the start-up gate clamp on, and its current limit

.param t_on=15u

* supplies and bias; IBCL feeds a copy of the clamp amplifier's input diode
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vlogic logic_src 0 {vddl}
rlogic logic_src vddl 2
clogic vddl 0 100p
xbias vin 0 ibea ibcl ldo_bias
xclampload ibcl ibcl 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* VH from its own 1.2 V source
vheld held_src 0 1.2
rheld held_src vh 10k
chold vh 0 60p

* CLMP rises at t_on and reaches the clamp through its own level shifter
vclamp clamp_src 0 PWL(0 0 {t_on} 0 {t_on+2n} {vddl})
rclamp clamp_src clamp 1k
xshift vddl vin 0 clamp clamp_h clamp_hb level_shift

xamp vin 0 vout vout vh pg ibea error_amp
xpass vin pg vout 0 pass_device
xgate_clamp vin pg clamp_hb gate_clamp

* 10 mA load; the short holds VOUT at 0 V in the second run
iload vout 0 dc 10m
rshort vout 0 1e9

.options method=gear reltol=1e-4
.save v(vout) v(pg) i(vsupply)

.control
set noaskquit

* full load, released then engaged
tran 5n 40u 0 10n
meas tran vout_free avg v(vout) from=12u to=15u
meas tran vout_clamped avg v(vout) from=35u to=40u

* light load, released then engaged
alter iload dc=0.1m
tran 5n 40u 0 10n
meas tran vlight_free avg v(vout) from=12u to=15u
meas tran vlight_clamped avg v(vout) from=35u to=40u

* output shorted through 1 ohm, released then engaged
alter rshort r=1
alter iload dc=0
tran 5n 40u 0 10n
meas tran vshort_free avg v(vout) from=12u to=15u
meas tran vshort_clamped avg v(vout) from=35u to=40u
let ishort_free_ma = vshort_free*1000
let ilimit_ma = vshort_clamped*1000
let free_err_mv = abs(tran1.vout_free - 1.2)*1000
let clamped_err_mv = abs(tran1.vout_clamped - 1.2)*1000
let light_free_err_mv = abs(tran2.vlight_free - 1.2)*1000
let vout_err_light_mv = abs(tran2.vlight_clamped - 1.2)*1000
print free_err_mv light_free_err_mv vout_err_light_mv ishort_free_ma ilimit_ma

* A loop that does not regulate with the clamp off leaves the figure absent, so the row fails.
if free_err_mv lt 30
  let vout_err_mv = clamped_err_mv
  print vout_err_mv
end
.endc
.end
