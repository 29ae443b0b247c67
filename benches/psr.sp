pocketldo psr: rail to VOUT in the hold state, 0.1 and 10 mA
.include ../spice/ldo_analog.spice

.param load=0.1m

Vrail rail_src 0 dc {vdd} ac 1
Rrail rail_src vin 0.2
Vlogic vddl_src 0 {vddl}
Rlogic vddl_src vddl 2
Vreference vref_src 0 {vref}
Rreference vref_src vref 1k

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

Iload vout 0 {load}

Xanalog vin 0 vout vref vddl trim0 trim1 trim2 trim3 trim4 smp hold byp clmp ldo_analog

* VH floats in hold; its operating point comes from the switches' leakage, printed below
.control
let worst = 1000
foreach load 0.1m 10m
  alterparam load=$load
  reset
  op
  let vh_op = v(xanalog.vh)
  let vscale_op = v(xanalog.vscale)
  let vout_op = v(vout)
  echo "load $load: vh_op_v = $&vh_op vscale_op_v = $&vscale_op vout_op_v = $&vout_op"
  ac dec 10 1k 1meg
  meas ac gain_100k find vdb(vout) at=100k
  let psr_case = -gain_100k
  echo "load $load: psr_case_db = $&psr_case"
  if psr_case < worst
    let worst = psr_case
  end
end
echo "psr_db = $&worst"
.endc
.end
