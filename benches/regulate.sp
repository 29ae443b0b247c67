pocketldo regulate: whole circuit at code 16, light then heavy load in one transient
.include ../spice/ldo_top.spice

* The rail ramps from zero and the run starts with every node at zero, as the macro powers up.
* Windows: light from 36 us, heavy from 48 us, drift reference from 56 us (the control lines
* repeat these times).
.param t_ramp=2u t_reset=3u t_step=42u t_edge=1u t_code=54.5u
.param load_light=0.1m load_heavy=10m

* supplies and reference through their source impedances
Vrail rail_src 0 PWL(0 0 {t_ramp} {vdd})
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Clogic vddl 0 100p
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* 50 MHz bench clock as an event source, reset with a real edge
Vclock_control clock_control 0 1
Aclock clock_control clk clock_50m
.model clock_50m d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=20p fall_delay=20p)
Vreset reset_src 0 PWL(0 0 {t_reset} 0 {t_reset+2n} {vddl})
Rreset reset_src rst_n 1k

* trim code 16, then a far code for the hold-node drift reference (bit k of a code: floor(c/2^k) - 2*floor(c/2^(k+1)))
.param trim_code=16 kick_code=31
.func trim_bit(c, k) {floor(c/2^k) - 2*floor(c/2^(k+1))}
Vtrim0 trim0_src 0 PWL(0 {vddl*trim_bit(trim_code,0)} {t_code} {vddl*trim_bit(trim_code,0)} {t_code+2n} {vddl*trim_bit(kick_code,0)})
Vtrim1 trim1_src 0 PWL(0 {vddl*trim_bit(trim_code,1)} {t_code} {vddl*trim_bit(trim_code,1)} {t_code+2n} {vddl*trim_bit(kick_code,1)})
Vtrim2 trim2_src 0 PWL(0 {vddl*trim_bit(trim_code,2)} {t_code} {vddl*trim_bit(trim_code,2)} {t_code+2n} {vddl*trim_bit(kick_code,2)})
Vtrim3 trim3_src 0 PWL(0 {vddl*trim_bit(trim_code,3)} {t_code} {vddl*trim_bit(trim_code,3)} {t_code+2n} {vddl*trim_bit(kick_code,3)})
Vtrim4 trim4_src 0 PWL(0 {vddl*trim_bit(trim_code,4)} {t_code} {vddl*trim_bit(trim_code,4)} {t_code+2n} {vddl*trim_bit(kick_code,4)})
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k

* load: 0.1 mA, a 1 us edge to 10 mA. The sink fades out below 0.1 V so that an unpowered output
* is not pulled below ground, and draws exactly the set current at 1.2 V.
Vload_set load_set 0 PWL(0 {load_light} {t_step} {load_light} {t_step+t_edge} {load_heavy})
Bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)

Xtop vin 0 vout vref vddl clk rst_n trim0 trim1 trim2 trim3 trim4 ldo_top

.options method=gear reltol=1e-4
.save v(vout) i(vrail) v(xtop.xanalog.smp_hb) v(xtop.xanalog.vh) v(xtop.xanalog.vscale)

.control
* With the extracted core at fast_hot a 10 ns maximum step let the timestep collapse at a sequencer
* edge (23.5 us), while 5 ns and 2 ns both ran through.
tran 2n 62.5u 0 5n uic

* windows start and end on the end of a sampling pulse at S2's gate
meas tran t_light_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=36u
meas tran t_light_1 when v(xtop.xanalog.smp_hb)=0.8 rise=3 td=36u
meas tran t_heavy_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=48u
meas tran t_heavy_1 when v(xtop.xanalog.smp_hb)=0.8 rise=3 td=48u
meas tran t_kick_0 when v(xtop.xanalog.smp_hb)=0.8 rise=1 td=56u
meas tran t_kick_1 when v(xtop.xanalog.smp_hb)=0.8 rise=3 td=56u

meas tran vout_light avg v(vout) from=$&t_light_0 to=$&t_light_1
meas tran vout_heavy avg v(vout) from=$&t_heavy_0 to=$&t_heavy_1
meas tran ripple_light pp v(vout) from=$&t_light_0 to=$&t_light_1
meas tran ripple_heavy pp v(vout) from=$&t_heavy_0 to=$&t_heavy_1
meas tran irail_light avg i(vrail) from=$&t_light_0 to=$&t_light_1

* hold node at the ends of each window, and the scaled reference over it
meas tran vh_light_0 find v(xtop.xanalog.vh) at=$&t_light_0
meas tran vh_light_1 find v(xtop.xanalog.vh) at=$&t_light_1
meas tran vh_kick_0 find v(xtop.xanalog.vh) at=$&t_kick_0
meas tran vh_kick_1 find v(xtop.xanalog.vh) at=$&t_kick_1
meas tran vscale_light avg v(xtop.xanalog.vscale) from=$&t_light_0 to=$&t_light_1
meas tran vscale_kick avg v(xtop.xanalog.vscale) from=$&t_kick_0 to=$&t_kick_1

* meas prints seven digits, which quantises the hold drifts to about 1 uV, so print again in full
print vout_light vout_heavy ripple_light ripple_heavy irail_light
print vh_light_0 vh_light_1 vh_kick_0 vh_kick_1 vscale_light vscale_kick
.endc
.end
