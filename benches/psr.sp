pocketldo psr: rail to VOUT in the hold state, 0.1 and 10 mA
.include ../spice/ldo_analog.spice

.param load=0.1m

Vrail rail_src 0 dc {vdd} ac 1
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Vreference vref_src 0 {vref}
Rreference vref_src vref 100

* hold state: S1, S2 and the bypass open, S3 closed, gate clamp released; code 16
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

.control
set op_bad = 0
let worst = 1000
let worst_1m = 1000
foreach load 0.1m 10m
  alterparam load=$load
  reset
  op
  let op_error_mv = 1000*abs(v(vout) - 1.2)
  echo "load $load: vout_op_error_mv = $&op_error_mv"
  if op_error_mv gt 30
    set op_bad = 1
  end
  ac dec 10 1k 10meg
  wrdata psr_{$load}.txt vdb(vout)
  meas ac gain_100k find vdb(vout) at=100k
  meas ac gain_1m find vdb(vout) at=1meg
  set last = $curplot
  setplot const
  let psr_case = -{$last}.gain_100k
  let psr_case_1m = -{$last}.gain_1m
  echo "load $load: rejection $&psr_case dB at 100 kHz, $&psr_case_1m dB at 1 MHz"
  if psr_case lt worst
    let worst = psr_case
  end
  if psr_case_1m lt worst_1m
    let worst_1m = psr_case_1m
  end
end
if $op_bad eq 0
  echo "psr_db = $&worst"
  echo "psr_1m_db = $&worst_1m"
else
  echo "psr: VOUT is more than 30 mV from 1.200 V at the operating point, so no figure"
end
.endc
.end
