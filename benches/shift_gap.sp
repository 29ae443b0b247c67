shift_gap: gaps between the S3 and S1/S2 gates through ldo_logic and the level shifters

.include ../spice/ldo_logic.spice

* The ramp check runs first (ramp=1), the gap run second: in a later transient of one session the
* sequencer's view passes on only the outputs that differ from their values at the end of the run
* before, and the rest stay at 0 (doc/design_notes.rst, A later transient's sequencer outputs).
.param ramp=1
.param rst_at={1u + ramp} vin_start={vdd*(1 - ramp)}

* supplies
vvin vin_src 0 pwl(0 {vin_start} 0.5u {vin_start} 10.5u {vdd})
rvin vin_src vin 0.5
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5

* reset, and the clock from 0 to VDDL with 1 ns edges through 100 ohm, as the chip drives CLK,
* rising at 5 ns and every 20 ns after
vrst rst_src 0 pwl(0 0 {rst_at} 0 {rst_at+1n} {vddl})
rrst rst_src rst_n 1k
crst rst_n 0 5f
vclk clk_src 0 pulse(0 {vddl} 5n 1n 1n 9n 20n)
rclk clk_src clk 100

xlogic clk rst_n vddl 0 smp hold byp clmp ldo_logic

xshift_smp vddl vin 0 smp smp_hv smpb level_shift
xshift_hold vddl vin 0 hold hold_hv holdb level_shift
xshift_byp vddl vin 0 byp byp_hv bypb level_shift
xshift_clmp vddl vin 0 clmp clmp_hv clmpb level_shift

* stand-in gates: S1 and S2 on SMPB, half-size dummies on SMP, S3 on HOLDB, bypass, clamp switch
xs1 vin smpb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xs2 vin smpb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xd1 vin smp_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xd2 vin smp_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xs3 vin holdb vin vin sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xsb vin bypb vin vin sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsc vin clmpb vin vin sg13_hv_pmos w=4u l=0.45u ng=1 m=1

* routes to the sample core and the gate clamp
xw1 smpb 0 cparasitic c=10f
xw2 smp_hv 0 cparasitic c=10f
xw3 holdb 0 cparasitic c=10f
xw4 bypb 0 cparasitic c=10f
xw5 clmpb 0 cparasitic c=10f

.control
* VIN ramp with the logic held in reset
save v(vin_src) v(smpb) v(holdb) v(bypb) v(clmpb)
tran 1n 10.6u 0 1n
let vfull = vecmax(v(vin_src))
meas tran v_smpb find v(smpb) at=10.55u
meas tran v_holdb find v(holdb) at=10.55u
meas tran v_bypb find v(bypb) at=10.55u
meas tran v_clmpb find v(clmpb) at=10.55u
let ramp_ok = 0
if v_smpb lt 0.1*vfull
  if v_bypb lt 0.1*vfull
    if v_clmpb lt 0.1*vfull
      if v_holdb gt 0.9*vfull
        let ramp_ok = 1
      end
    end
  end
end
print ramp_ok

* sampling pulses after a reset edge at 1 us, with the rail up
alterparam ramp=0
reset
save v(vin_src) v(vddl_src) v(smp) v(smpb) v(holdb) v(bypb) v(clmpb) i(vvin)
tran 1n 9.4u 0 1n

let vhalf = 0.5*vecmax(v(vin_src))
let lhalf = 0.5*vecmax(v(vddl_src))

* the second sampling pulse after reset, from 5 us on
meas tran t_open trig v(holdb) val=$&vhalf rise=1 td=5u targ v(smpb) val=$&vhalf fall=1 td=5u
meas tran t_close trig v(smpb) val=$&vhalf rise=1 td=5u targ v(holdb) val=$&vhalf fall=1 td=5u
meas tran t_width trig v(smpb) val=$&vhalf fall=1 td=5u targ v(smpb) val=$&vhalf rise=1 td=5u
meas tran t_in_width trig v(smp) val=$&lhalf rise=1 td=5u targ v(smp) val=$&lhalf fall=1 td=5u
meas tran t_rise trig v(smp) val=$&lhalf rise=1 td=5u targ v(smpb) val=$&vhalf fall=1 td=5u
meas tran t_fall trig v(smp) val=$&lhalf fall=1 td=5u targ v(smpb) val=$&vhalf rise=1 td=5u
meas tran t_period trig v(smpb) val=$&vhalf fall=1 td=5u targ v(smpb) val=$&vhalf fall=2 td=5u
meas tran i_vin avg i(vvin) from=7u to=8u

let gap_open_ns = t_open*1e9
let gap_close_ns = t_close*1e9
let smp_width_ns = t_width*1e9
let width_error_pct = 100*abs(t_width-t_in_width)/t_in_width
let shift_delay_ns = t_rise*1e9
if t_fall gt t_rise
  let shift_delay_ns = t_fall*1e9
end
let period_us = t_period*1e6
let iq_shift_ua = -i_vin*1e6
print gap_open_ns gap_close_ns smp_width_ns width_error_pct shift_delay_ns period_us iq_shift_ua
.endc
