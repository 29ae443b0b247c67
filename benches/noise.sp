pocketldo noise: output noise in the hold state, 10 Hz to 100 kHz, plus the hold capacitor's kT/C
.include ../spice/ldo_analog.spice

.param load=0.1m

Vrail rail_src 0 dc {vdd} ac 1
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* hold state, code 16
Vlow low_src 0 0
Vhigh high_src 0 {vddl}
Rsmp low_src smp 1k
Rhold high_src hold 1k
Rbyp low_src byp 1k
Rclmp low_src clmp 1k
Rtrim0 low_src trim0 1k
Rtrim1 low_src trim1 1k
Rtrim2 low_src trim2 1k
Rtrim3 low_src trim3 1k
Rtrim4 high_src trim4 1k

* the sink fades out below 0.1 V, so a wrong operating point cannot pull VOUT below ground
Bload vout 0 I = {load} * tanh(v(vout) / 0.05)

Xanalog vin 0 vout vref vddl trim0 trim1 trim2 trim3 trim4 smp hold byp clmp ldo_analog

* In hold, VH keeps its charge with no DC path, so 100 Mohm from VSCALE stands for that charge at
* DC, noiseless because the sampled kT/C is counted on its own. Its pole with C_hold is at 26 Hz.
* With 1 Gohm, about 60 pA leaving VH in the DC operating point at ss, -20 C and 1.98 V put VH
* 59 mV low, which the switched hold does not show. The shunts let the operating point converge.
Rheld xanalog.vscale xanalog.vh 100meg noisy=0
.options rshunt=1e12

* ngspice's .noise covers the held circuit only. The sampled hold capacitor's kT/C is added whole,
* at 100 C, the top of the range, so the figure is an estimate on the high side.
.control
set op_bad = 0
let worst = 0
let ktc = 1.380649e-23*373.15/6e-11
foreach load 0.1m 10m
  alterparam load=$load
  reset
  op
  let op_error_mv = 1000*abs(v(vout) - 1.2)
  echo "load $load: vout_op_error_mv = $&op_error_mv"
  if op_error_mv gt 30
    set op_bad = 1
  end
  noise v(vout) vrail dec 20 10 100k
  let held = onoise_total
  set last = $curplot
  setplot const
  let held_uv = {$last}.held*1e6
  let total_uv = sqrt({$last}.held^2 + ktc)*1e6
  echo "load $load: held_uvrms = $&held_uv total_uvrms = $&total_uv"
  if total_uv gt worst
    let worst = total_uv
  end
end
* spectra for the datasheet: each load's noise run leaves its density and its total as two plots
setplot noise1
wrdata noise_0.1m.txt onoise_spectrum
setplot noise3
wrdata noise_10m.txt onoise_spectrum
setplot const
if $op_bad eq 0
  echo "vn_uvrms = $&worst"
else
  echo "noise: VOUT is more than 30 mV from 1.200 V at the operating point, so no figure"
end
.endc
.end
