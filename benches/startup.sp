pocketldo startup: whole circuit on a 10 us supply ramp, reset rising at 0 or 10 us, light and heavy load
.include ../spice/ldo_top.spice

.param t_ramp=10u t_reset=0 load=0.1m

* rail ramps from zero; logic supply and reference are up
Vrail rail_src 0 PWL(0 0 {t_ramp} {vdd})
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Clogic vddl 0 100p
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* clock, and reset released with a real edge
Vclock_control clock_control 0 1
Aclock clock_control clk clock_50m
.model clock_50m d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=20p fall_delay=20p)
Vreset reset_src 0 PWL(0 0 {t_reset+10n} 0 {t_reset+12n} {vddl})
Rreset reset_src rst_n 1k

* code 16
Vtrim_low trim_low_src 0 0
Vtrim_high trim_high_src 0 {vddl}
Rtrim0 trim_low_src trim0 1k
Rtrim1 trim_low_src trim1 1k
Rtrim2 trim_low_src trim2 1k
Rtrim3 trim_low_src trim3 1k
Rtrim4 trim_high_src trim4 1k

* a resistive load, which draws its share as the output rises
Rload vout 0 {1.2/load}

Xtop vin 0 vout vref vddl clk rst_n trim0 trim1 trim2 trim3 trim4 ldo_top

* d_cosim cannot step back when ngspice rejects a timestep. At reltol 1e-4, sampling pulses during
* the rail ramp left the two out of step and the timestep collapsed; a 1% band needs no more than 1e-3.
.options method=gear reltol=1e-3
.save v(vout) v(xtop.xanalog.vh) v(xtop.xanalog.vscale) v(xtop.xanalog.byp_hb)

* Each case runs to 60 us. VH still moves toward VSCALE with the filter's time constant of
* milliseconds, so final is VOUT over the last 2.56 us plus VSCALE - VH over the same period (the
* settled hold offset, under 2 mV, is left out). Settling is the last time VOUT leaves the 1% band.
.control
let worst = 0
let cases = 0
foreach reset 0 10u
  foreach load 0.1m 10m
    alterparam t_reset=$reset
    alterparam load=$load
    reset
    tran 2n 60u 0 10n uic
    meas tran vout_end avg v(vout) from=57.44u to=60u
    let hold_gap = v(xtop.xanalog.vscale) - v(xtop.xanalog.vh)
    meas tran hold_error avg hold_gap from=57.44u to=60u
    let final = vout_end + hold_error
    let low = final*0.99
    let high = final*1.01
    let t_low = 0
    let t_high = 0
    meas tran t_low when v(vout)=low cross=last
    meas tran t_high when v(vout)=high cross=last
    if t_low gt t_high
      let settle = t_low
    else
      let settle = t_high
    end
    meas tran t_bypass when v(xtop.xanalog.byp_hb)=0.8 rise=1
    meas tran vh_release find v(xtop.xanalog.vh) at=t_bypass
    meas tran vscale_release find v(xtop.xanalog.vscale) at=t_bypass
    let settle_us = settle*1e6
    let vh_offset_mv = (vh_release - vscale_release)*1000
    echo "case reset=$reset load=$load: settle_us_case = $&settle_us vh_minus_vscale_mv = $&vh_offset_mv final_v = $&final"
    if settle_us gt worst
      let worst = settle_us
    end
    let cases = cases + 1
  end
end
echo "cases = $&cases"
echo "settle_us = $&worst"
.endc
.end
