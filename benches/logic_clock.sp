logic_clock: ldo_logic clocked at CLK as the chip clocks it, from RST_N rising, with its pulses and releases timed

.include ../spice/ldo_logic.spice

* The chip's clock tree drives CLK from VDDL: a 50 MHz square wave from 0 to VDDL with 1 ns edges,
* through 100 ohm, held at 0 while RST_N is low and rising 5 ns after RST_N's edge, then every
* 20 ns. RST_N is low from time zero and rises at 0.5 us through one of the kit's buffers on VDDL,
* so no clock edge comes during the reset. In reset the sequencer holds SMP, BYP and CLMP high;
* after RST_N rises it gives SMP on the 128th clock and every 128 clocks after that, so two
* pulses fall in the 6 us after the reset edge, where the count starts, and it releases CLMP on
* the 1024th clock and BYP on the 1536th, 1023 to 1024 and 1535 to 1536 clock periods after the
* reset edge with this first clock edge.
.param t_reset=0.5u

vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
cvddl vddl 0 100p

vclk clk_src 0 pulse(0 {vddl} {t_reset+5n} 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vddl})
xrst rst_n rst_src vddl 0 sg13g2_buf_2

xlogic clk rst_n vddl 0 smp hold byp clmp ldo_logic

csmp smp 0 10f
chold hold 0 10f
cbyp byp 0 10f
cclmp clmp 0 10f

.control
save v(vddl_src) v(rst_n) v(smp) v(byp) v(clmp)
tran 0.1n 31.5u 0 0.2n

* the reset edge at half of VDDL
let lhalf = 0.5*vecmax(v(vddl_src))
meas tran t_rst when v(rst_n)=$&lhalf rise=1

* rising crossings of SMP at half of VDDL in the 6 us after the reset edge: each crossing lies
* between two sample points, and is counted once
let above = v(smp) gt lhalf
let after = (time gt t_rst)*(time lt t_rst + 6u)
let n = length(above)
let rises = (above[1,n-1] - above[0,n-2])*after[1,n-1]
let smp_pulses = length(rises)*mean(rises gt 0.5)
print smp_pulses

* when they came, counted in clock periods from the reset edge (where there are two to time)
if smp_pulses ge 2
  meas tran t_smp1 when v(smp)=$&lhalf rise=1 from=$&t_rst
  meas tran t_smp2 when v(smp)=$&lhalf rise=2 from=$&t_rst
  let first_smp_clocks = (t_smp1 - t_rst)*50e6
  let smp_period_clocks = (t_smp2 - t_smp1)*50e6
  print first_smp_clocks smp_period_clocks
end

* the releases, each timed only if its output was high, held by the reset, at the reset edge and
* fell below half of VDDL after it
let low_after = (time gt t_rst)*(v(clmp) lt lhalf)
let clmp_fell = vecmax(low_after)
meas tran clmp_at_reset find v(clmp) at=$&t_rst
if clmp_at_reset lt lhalf
  echo "logic_clock: CLMP was low at the reset edge, so no clamp release time"
else
  if clmp_fell lt 0.5
    echo "logic_clock: CLMP did not fall after the reset edge, so no clamp release time"
  else
    meas tran t_clmp when v(clmp)=$&lhalf fall=1 from=$&t_rst
    let clamp_release_clocks = (t_clmp - t_rst)*50e6
    print clamp_release_clocks
  end
end
let low_after = (time gt t_rst)*(v(byp) lt lhalf)
let byp_fell = vecmax(low_after)
meas tran byp_at_reset find v(byp) at=$&t_rst
if byp_at_reset lt lhalf
  echo "logic_clock: BYP was low at the reset edge, so no bypass release time"
else
  if byp_fell lt 0.5
    echo "logic_clock: BYP did not fall after the reset edge, so no bypass release time"
  else
    meas tran t_byp when v(byp)=$&lhalf fall=1 from=$&t_rst
    let bypass_release_clocks = (t_byp - t_rst)*50e6
    print bypass_release_clocks
  end
end
.endc
