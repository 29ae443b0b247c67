pocketldo regulate: whole circuit at code 16, light then heavy load in one transient
.include ../spice/ldo_top.spice

* The rail ramps from zero and the run starts with every node at zero, as the macro powers up.
* The bypass releases at 33.7 us. Windows: light from 36 us over ten periods, heavy from 70 us,
* drift reference from 79 us at a far code (the control lines repeat these times).
* The load edge starts just after the sampling pulse at 64.43 us and ends before the next one: a
* pulse inside the edge let ngspice reject a step that d_cosim had already taken (timestep collapse).
.param t_ramp=2u t_reset=3u t_step=64.7u t_edge=1u t_code=78u
.param trim_code=16 kick_code=31
.param load_light=0.1m load_heavy=10m
.include macro_fixture.spice

* load: 0.1 mA, a 1 us edge to 10 mA. The sink fades out below 0.1 V so that an unpowered output
* is not pulled below ground, and draws exactly the set current at 1.2 V.
Vload_set load_set 0 PWL(0 {load_light} {t_step} {load_light} {t_step+t_edge} {load_heavy})
Bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)

.options method=gear reltol=1e-4
.save v(vout) i(vrail) v(xtop.xanalog.smp_hb) v(xtop.xanalog.vh) v(xtop.xanalog.vscale)

.control
tran 2n 87u 0 50n uic

* windows start and end on the end of a sampling pulse at S2's gate
meas tran t_light_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=36u
meas tran t_light_1 when v(xtop.xanalog.smp_hb)=0.8 rise=11 td=36u
meas tran t_heavy_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=70u
meas tran t_heavy_1 when v(xtop.xanalog.smp_hb)=0.8 rise=3 td=70u
meas tran t_kick_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=79u
meas tran t_kick_1 when v(xtop.xanalog.smp_hb)=0.8 rise=3 td=79u
echo "light_periods = 10"
echo "kick_periods = 2"

meas tran vout_light avg v(vout) from=$&t_light_0 to=$&t_light_1
meas tran vout_heavy avg v(vout) from=$&t_heavy_0 to=$&t_heavy_1
meas tran ripple_light pp v(vout) from=$&t_light_0 to=$&t_light_1
meas tran ripple_heavy pp v(vout) from=$&t_heavy_0 to=$&t_heavy_1
meas tran irail_light avg i(vrail) from=$&t_light_0 to=$&t_light_1

* VH - VSCALE in uV, because meas keeps seven digits: on VH itself that is 1 uV, as much as the
* drift of ten periods. Read half a period after each window edge, in the middle of the hold.
let hold_gap = 1e6*(v(xtop.xanalog.vh) - v(xtop.xanalog.vscale))
let t_read = t_light_0 + 1.28u
meas tran gap_light_0 find hold_gap at=$&t_read
let t_read = t_light_1 + 1.28u
meas tran gap_light_1 find hold_gap at=$&t_read
let t_read = t_kick_0 + 1.28u
meas tran gap_kick_0 find hold_gap at=$&t_read
let t_read = t_kick_1 + 1.28u
meas tran gap_kick_1 find hold_gap at=$&t_read
meas tran gap_heavy avg hold_gap from=$&t_heavy_0 to=$&t_heavy_1
.endc
.end
