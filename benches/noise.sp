pocketldo noise: output noise in the hold state, 10 Hz to 100 kHz, plus the hold capacitor's kT/C
.include ../spice/ldo_analog.spice

.param load=0.1m c_hold=60p

Vrail rail_src 0 {vdd}
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Vreference vref_src 0 {vref}
Rreference vref_src vref 1k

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

Iload vout 0 {load}

Xanalog vin 0 vout vref vddl trim0 trim1 trim2 trim3 trim4 smp hold byp clmp ldo_analog

* ngspice's .noise covers the held circuit only. The sampled hold capacitor's kT/C is added as a
* whole, in the band or not, so the figure is an estimate on the high side.
.control
let worst = 0
foreach load 0.1m 10m
  alterparam load=$load
  reset
  noise v(vout) vrail dec 20 10 100k
  setplot noise2
  let held = onoise_total
  let ktc = 1.380649e-23*(temper + 273.15)/6e-11
  let total_uv = sqrt(held^2 + ktc)*1e6
  let held_uv = held*1e6
  echo "load $load: held_uvrms = $&held_uv total_uvrms = $&total_uv"
  if total_uv > worst
    let worst = total_uv
  end
  setplot const
end
echo "vn_uvrms = $&worst"
.endc
.end
