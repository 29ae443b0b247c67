two-stage loop: ea_quiet and the SSF driving the drawn pass device, outer and local loops broken apart

* supply; VH held by its own source behind C_hold
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vvh vhsrc 0 1.2
rvh vhsrc vh 1k
chold vh 0 60p

* 4 uA mirrored by PMOS into IBEA, as ldo_bias's 8u/2u output devices give it
iref mref 0 4u
xmref mref mref vin vin sg13_hv_pmos w=8u l=2u ng=1 m=1
xmout ibea mref vin vin sg13_hv_pmos w=8u l=2u ng=1 m=1

* bypass state, rail levels; the operating point is found with it on (bias filters shorted)
vbyp byp 0 {vdd}
vbypb bypb 0 0

xea vin 0 vh fb vg ibea byp bypb ibs ea_quiet
xssf vin 0 vg vout pg xd xs ibs ibea byp bypb ssf
xpass vin pg vout 0 pass_device

* The load fades out below 0.1 V, so a wrong operating point cannot pull VOUT below ground.
vload load_set 0 0.1m
bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)

* outer break at ea_quiet's - input: DC through the choke, AC injected at VFB
lbreak vout fb 1e9
cinject fb inject 1
vinject inject 0 dc 0 ac 0

* local break at M1's drain: XD held at AC ground through vxd, current injected into XS; the
* choke and the capacitor are swapped for the outer loop, so that XD and XS are one node there
lx xd xs 1e-9
cx xd xdm 1e-18
vxd xdm 0 dc 0
ix 0 xs dc 0 ac 0
* The SSF's bias filters carry no DC current, so at DC each filtered line sits exactly on its
* source; a 1 GH choke across each states that for the operating point, which ngspice's gmin
* stepping does not find through 10 Mohm at slow_cold. Above 1 Hz it is over 300 times the
* filter's resistance, and it is noiseless.
lfilter_n ibea xssf.ibnf 1e9
lfilter_p ibs xssf.ibsf 1e9

.options rshunt=1e12

.control
set noaskquit
* figures in the const plot, which every analysis's plot can read
setplot const
let op_error_mv = 0
let dc_phase_outer_deg = 0
let dc_phase_local_deg = 0
* the rail's value, for the bypass levels
op
set last = $curplot
setplot const
let rail = {$last}.v(supply)
foreach load 0.1m 1m 10m
  alter vload dc=$load
  * With the bias filters' 10 Mohm in circuit the operating point does not converge from zero,
  * so it is found with the bypass on and then followed with it off.
  alter vbyp dc=$&rail
  alter vbypb dc=0
  op
  alter vbyp dc=0
  alter vbypb dc=$&rail
  op
  set last = $curplot
  setplot const
  let error_mv = 1000*abs({$last}.v(vout) - 1.2)
  let vg_v = {$last}.v(vg)
  let pg_v = {$last}.v(pg)
  let x_v = {$last}.v(xs)
  echo "load $load: vout_op_error_mv = $&error_mv vg_v = $&vg_v pg_v = $&pg_v x_v = $&x_v"
  if error_mv gt op_error_mv
    let op_error_mv = error_mv
  end

  * outer loop, local loop closed
  alter lx 1e-9
  alter cx 1e-18
  alter vinject ac=1
  alter @ix[acmag]=0
  ac dec 50 0.1 1g
  let loop = -v(vout)/v(fb)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  wrdata loop_outer_{$load}.txt loopdb loopph
  set last = $curplot
  setplot const
  let phase = {$last}.loopph[0]
  if abs(phase) gt abs(dc_phase_outer_deg)
    let dc_phase_outer_deg = phase
  end

  * local loop: M1's drain current returned against the current injected into X
  alter lx 1e9
  alter cx 1
  alter vinject ac=0
  alter @ix[acmag]=1
  ac dec 50 0.1 1g
  let loop = -vxd#branch
  let loopdb = 20*log10(mag(loop) + 1e-30)
  let loopph = 180/pi*cph(loop)
  wrdata loop_local_{$load}.txt loopdb loopph
  set last = $curplot
  setplot const
  let phase = {$last}.loopph[0]
  if abs(phase) gt abs(dc_phase_local_deg)
    let dc_phase_local_deg = phase
  end
end
echo "op_error_mv = $&op_error_mv"
echo "dc_phase_outer_deg = $&dc_phase_outer_deg"
echo "dc_phase_local_deg = $&dc_phase_local_deg"
.endc
.end
