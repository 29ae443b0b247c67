level_shift alone: a 20 ns pulse through the sequencer's buffer, loaded as the SMP shifter is

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
vheld held 0 1.2

* the bridge's 2 ns ramp into the kit's buffer, as in ldo_logic
vdrive drive 0 pwl(0 0 50n 0 52n {vddl} 70n {vddl} 72n 0)
xbuf in drive vddl 0 sg13g2_buf_2

xdut vddl vin 0 in out outb level_shift

* S1 and S2 on OUTB, the half-size dummies on OUT, their channels near VH and wells on CLO
xs1 held outb held held sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs2 held outb held held sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xd1 held out held held sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd2 held out held held sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* route to the sample core
xwb outb 0 cparasitic c=10f
xwt out 0 cparasitic c=10f

.options method=gear reltol=1e-4
.control
set noaskquit
save v(vin_src) v(vddl_src) v(in) v(out) v(outb) i(vvin)
tran 10p 120n 0 50p

let vhalf = 0.5*vecmax(v(vin_src))
let lhalf = 0.5*vecmax(v(vddl_src))

* levels at rest and inside the pulse
meas tran outb_rest find v(outb) at=45n
meas tran out_rest find v(out) at=45n
meas tran outb_on find v(outb) at=65n
meas tran out_on find v(out) at=65n
meas tran i_rest avg i(vvin) from=30n to=45n
let iq_na = -1e9*i_rest
print outb_rest out_rest outb_on out_on iq_na

let live = 0
if outb_rest gt 1.8*vhalf
  if outb_on lt 0.2*vhalf
    if out_rest lt 0.2*vhalf
      if out_on gt 1.8*vhalf
        let live = 1
      end
    end
  end
end

if live eq 1
  meas tran t_in trig v(in) val=$&lhalf rise=1 targ v(in) val=$&lhalf fall=1
  meas tran t_outb trig v(outb) val=$&vhalf fall=1 targ v(outb) val=$&vhalf rise=1
  meas tran t_out trig v(out) val=$&vhalf rise=1 targ v(out) val=$&vhalf fall=1
  meas tran t_rise trig v(in) val=$&lhalf rise=1 targ v(outb) val=$&vhalf fall=1
  meas tran t_fall trig v(in) val=$&lhalf fall=1 targ v(outb) val=$&vhalf rise=1
  let error_outb = 100*abs(t_outb - t_in)/t_in
  let error_out = 100*abs(t_out - t_in)/t_in
  let width_error_pct = error_outb
  if error_out gt error_outb
    let width_error_pct = error_out
  end
  let in_width_ns = 1e9*t_in
  let delay_ns = 1e9*t_rise
  if t_fall gt t_rise
    let delay_ns = 1e9*t_fall
  end
  print in_width_ns error_outb error_out width_error_pct delay_ns
end
.endc
.end
