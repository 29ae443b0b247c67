logic_clock: ldo_logic clocked at CLK as the chip clocks it, sampling pulses counted after reset

.include ../spice/ldo_logic.spice

* The chip's clock tree drives CLK from VDDL: a 50 MHz square wave from 0 to VDDL with 1 ns edges,
* through 100 ohm, rising at 5 ns and every 20 ns after, so no clock edge meets the reset edge.
* RST_N rises at 0.5 us through one of the kit's buffers on VDDL. In reset the sequencer holds
* SMP high; after RST_N rises it gives SMP on the 128th clock and every 128 clocks after that, so
* two pulses fall in the 6 us after the reset edge, where the count starts.
.param t_reset=0.5u

vvddl vddl_src 0 {vddl}
rvddl vddl_src vddl 0.5
cvddl vddl 0 100p

vclk clk_src 0 pulse(0 {vddl} 5n 1n 1n 9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vddl})
xrst rst_n rst_src vddl 0 sg13g2_buf_2

xlogic clk rst_n vddl 0 smp hold byp clmp ldo_logic

csmp smp 0 10f
chold hold 0 10f
cbyp byp 0 10f
cclmp clmp 0 10f

.control
save v(vddl_src) v(rst_n) v(smp)
tran 0.1n 6.5u 0 0.2n

* the reset edge at half of VDDL
let lhalf = 0.5*vecmax(v(vddl_src))
meas tran t_rst when v(rst_n)=$&lhalf rise=1

* rising crossings of SMP at half of VDDL after the reset edge: each crossing lies between two
* sample points, and is counted once
let above = v(smp) gt lhalf
let after = time gt t_rst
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
.endc
