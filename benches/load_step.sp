pocketldo load_step: whole circuit, 0.1 to 10 mA and back with 1 us edges
.include ../spice/ldo_top.spice

* the rail ramps from zero and the run starts with every node at zero
.param t_ramp=2u t_reset=3u t_up=38u t_down=46u t_edge=1u
.param load_light=0.1m load_heavy=10m

* supplies and reference through their source impedances
Vrail rail_src 0 PWL(0 0 {t_ramp} {vdd})
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Clogic vddl 0 100p
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* clock and reset
Vclock_control clock_control 0 1
Aclock clock_control clk clock_50m
.model clock_50m d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=20p fall_delay=20p)
Vreset reset_src 0 PWL(0 0 {t_reset} 0 {t_reset+2n} {vddl})
Rreset reset_src rst_n 1k

* code 16
Vtrim_low trim_low_src 0 0
Vtrim_high trim_high_src 0 {vddl}
Rtrim0 trim_low_src trim0 1k
Rtrim1 trim_low_src trim1 1k
Rtrim2 trim_low_src trim2 1k
Rtrim3 trim_low_src trim3 1k
Rtrim4 trim_high_src trim4 1k

* the sink fades out below 0.1 V, so an unpowered output is not pulled below ground
Vload_set load_set 0 PWL(0 {load_light} {t_up} {load_light} {t_up+t_edge} {load_heavy} {t_down} {load_heavy} {t_down+t_edge} {load_light})
Bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)

Xtop vin 0 vout vref vddl clk rst_n trim0 trim1 trim2 trim3 trim4 ldo_top

* d_cosim cannot step back when ngspice rejects a timestep, and at reltol 1e-4 the timestep collapsed
* at fast_hot; an undershoot of tens of mV needs no more than 1e-3.
.options method=gear reltol=1e-3
.save v(vout)

.control
tran 2n 52u 0 10n uic
meas tran vout_before avg v(vout) from=36u to=38u
meas tran vout_low min v(vout) from=38u to=44u
meas tran vout_heavy avg v(vout) from=44u to=46u
meas tran vout_high max v(vout) from=46u to=52u
let undershoot = (vout_before - vout_low)*1000
let overshoot = (vout_high - vout_heavy)*1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
