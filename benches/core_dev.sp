pocketldo core: start-up with the gate clamp, then a 0.1 to 10 mA load step
.param vdd=1.8

* supply ramp, reference following it, clamp released at 20 us
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vvh vhsrc 0 pwl(0 0 10u 1.2)
rvh vhsrc vh 1k
chold vh 0 60p
vrelease release 0 pwl(0 0 20u 0 20.05u 1)
bclamp clmpb 0 v=v(vin)*v(release)

xbias vin 0 ibea ibcl ldo_bias
xclampload ibcl ibcl 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xamp vin 0 vout vh pg ibea error_amp
xpass vin pg vout 0 pass_device
xclamp vin pg clmpb gate_clamp

* load: 0.1 mA; 40 mA while the clamp holds (12 to 16 us) to read its current limit;
* then a step to 10 mA at 80 us with 1 us edges, back at 100 us.
* The sink has 0.1 V of compliance, so VOUT is not dragged below ground.
vprogram program 0 pwl(0 0.1 12u 0.1 12.1u 40 16u 40 16.1u 0.1 80u 0.1 81u 10 100u 10 101u 0.1)
bload vout 0 i=1m*v(program)*min(max(v(vout)/0.1, 0), 1)

.options method=gear reltol=1e-4
.control
set noaskquit
save vout v(vin) v(pg) i(vsupply)
tran 2n 130u 0 10n
let isup = -i(vsupply)
meas tran iclamp avg isup from=15u to=16u
meas tran ipeak_start max isup from=16.5u to=60u
meas tran vlight avg vout from=70u to=80u
meas tran vmin min vout from=80u to=100u
meas tran vheavy avg vout from=95u to=100u
meas tran vmax max vout from=100u to=125u
meas tran vend avg vout from=120u to=130u
meas tran isupply_light avg isup from=70u to=80u
meas tran vout_release find vout at=20u
meas tran pg_release find v(pg) at=20u
let undershoot_mv = 1e3*(vlight - vmin)
let overshoot_mv = 1e3*(vmax - vlight)
let load_reg_mv = 1e3*(vheavy - vlight)
let iq_ua = 1e6*(isupply_light - 0.1m)
let iclamp_ma = 1e3*iclamp
let inrush_ma = 1e3*ipeak_start
let vout_light = vlight
let vout_settled = vend
print undershoot_mv overshoot_mv load_reg_mv iq_ua iclamp_ma inrush_ma vout_light vout_release
.endc
.end
