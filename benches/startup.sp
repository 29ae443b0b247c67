pocketldo startup: whole circuit on a 10 us supply ramp, reset rising at 0 or 10 us, light and heavy load
.include ../spice/ldo_top.spice

.param t_ramp=10u t_reset=10n load=0.1m
.param t_code=1 trim_code=16 kick_code=16

* rail ramps from zero; logic supply and reference are up; code 16 throughout
.include macro_fixture.spice

* a resistive load, which draws its share as the output rises
Rload vout 0 {1.2/load}


* d_cosim cannot step back when ngspice rejects a timestep. At reltol 1e-4, sampling pulses during
* the rail ramp left the two out of step and the timestep collapsed; a 1% band needs no more than 1e-3.
.options method=gear reltol=1e-3
.save v(vout) v(vin) v(xtop.xanalog.vh) v(xtop.xanalog.vscale) v(xtop.xanalog.byp_hb)

* Each case runs to 60 us. VH still moves toward VSCALE with the filter's time constant of
* milliseconds, so final is VOUT over the last 2.56 us plus VSCALE - VH over the same period (the
* settled hold offset, under 2 mV, is left out). Settling is the last time VOUT leaves the 1% band.
* A case whose VOUT over the last 2.56 us, or whose final, is more than 30 mV from 1.200 V, or that
* never reached the band, voids the figure.
.control
let worst = 0
let cases = 0
set dead = 0
foreach reset 10n 10.01u
  foreach load 0.1m 10m
    alterparam t_reset=$reset
    alterparam load=$load
    reset
    tran 2n 60u 0 20n uic
    wrdata startup_{$reset}_{$load}.txt v(vout) v(vin)
    meas tran vout_end avg v(vout) from=57.44u to=60u
    let hold_gap = v(xtop.xanalog.vscale) - v(xtop.xanalog.vh)
    meas tran hold_error avg hold_gap from=57.44u to=60u
    let final = vout_end + hold_error
    let low = final*0.99
    let high = final*1.01
    let t_low = 0
    let t_high = 0
    meas tran t_low when v(vout)=low cross=last
    if t_low eq 0
      set dead = 1
    end
    if abs(final - 1.2) gt 0.03
      set dead = 1
    end
    if abs(vout_end - 1.2) gt 0.03
      set dead = 1
    end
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
if $dead eq 0
  echo "settle_us = $&worst"
else
  echo "startup: a case ended more than 30 mV from 1.200 V or never reached its band, so no settling time"
end
.endc
.end
