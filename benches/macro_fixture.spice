* pocketldo whole-circuit fixture: supplies, clock, reset, trim code and the macro
* The including deck sets t_ramp, t_reset, t_code, trim_code and kick_code.

* supplies and reference through their source impedances
Vrail rail_src 0 PWL(0 0 {t_ramp} {vdd})
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Clogic vddl 0 100p
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* 50 MHz clock from 0 to VDDL with 1 ns edges through 100 ohm, as the chip's clock tree drives
* CLK. A dac_bridge timed by an event oscillator makes the ramps: the waveform of a PULSE source,
* which would cut the time-step to a tenth at each of its corners (load_step took half as long
* again with it). The oscillator rises at 5 ns and every 20 ns after. CLK is held at 0 while
* RST_N is low, as the pin table has it run only while RST_N is high: a latch, open while the
* oscillator is low, takes RST_N's level, so the clock starts on the first whole pulse after
* RST_N rises, as a clock gate does.
Vclock_control clock_control 0 1
Aclock clock_control clock_d clock_50m
.model clock_50m d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=90
+ rise_delay=20p fall_delay=20p)
Aclock_run [rst_n] [run_d] clock_run
.model clock_run adc_bridge(in_low={0.49*vddl} in_high={0.51*vddl} rise_delay=1p fall_delay=1p)
Aclock_low clock_d clock_low_d clock_low
.model clock_low d_inverter(rise_delay=1p fall_delay=1p)
Aclock_latch run_d clock_low_d NULL NULL run_q NULL clock_latch
.model clock_latch d_dlatch(data_delay=1p enable_delay=1p ic=0)
Aclock_gate [clock_d run_q] clock_gated_d clock_gate
.model clock_gate d_and(rise_delay=1p fall_delay=1p)
Aclock_drive [clock_gated_d] [clock_src] clock_drive
.model clock_drive dac_bridge(out_low=0 out_high={vddl} out_undef={vddl} input_load=1f
+ t_rise=1n t_fall=1n)
Rclock clock_src clk 100
Vreset reset_src 0 PWL(0 0 {t_reset} 0 {t_reset+2n} {vddl})
Rreset reset_src rst_n 1k

* trim code, then kick_code from t_code on (bit k of a code: floor(c/2^k) - 2*floor(c/2^(k+1)))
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

Xtop vin 0 vout vref vddl clk rst_n trim0 trim1 trim2 trim3 trim4 ldo_top
