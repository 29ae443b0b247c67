pocketldo regulation loop, broken at the error amplifier's + input
.param vdd=1.8

* supply, reference hold node, bias
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vvh vhsrc 0 1.2
rvh vhsrc vh 1k
chold vh 0 60p
xbias vin 0 ibea ibcl ldo_bias
xclampload ibcl ibcl 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* regulator with the clamp released; Cc stays on the real VOUT, only the + input is broken
xamp vin 0 vout inp vh pg ibea error_amp
xpass vin pg vout 0 pass_device
xclamp vin pg vin gate_clamp
iload vout 0 0.1m

* loop break: DC through the choke, AC injected at the + input
lbreak vout inp 1e9
cinject inp inject 1
vinject inject 0 dc 0 ac 1

* The released gate clamp leaves the nodes between its off switches on junction leakage alone,
* and with the extracted clamp the 10 mA operating point of one seed (tt, seed 2) failed.
* 1 pS from every node settles them and moves the loop gain by far less than its print.
.options rshunt=1e12

.control
set noaskquit

* Each load: operating point and every device's gm, then the loop gain. scripts/loop.tcl reads the
* sweeps and judges the margins, and finds the input device and the current buffer under PG by
* their terminals in cells.spice, because an extracted amplifier's devices are only numbered.
op
let op_light_mv = 1000*abs(v(vout) - 1.2)
print op_light_mv
show n : gm > devices_0.1m.txt
ac dec 50 0.1 1g
let loop = -v(vout)/v(inp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
wrdata loop_0.1m.txt loopdb loopph
let dc_phase_light = loopph[0]

alter iload dc=10m
op
let op_heavy_mv = 1000*abs(v(vout) - 1.2)
print op_heavy_mv
show n : gm > devices_10m.txt
ac dec 50 0.1 1g
let loop = -v(vout)/v(inp)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
wrdata loop_10m.txt loopdb loopph
let dc_phase_heavy = loopph[0]

* worst of both loads
let op_error_mv = max(op1.op_light_mv, op2.op_heavy_mv)
let dc_phase_deg = ac1.dc_phase_light
if abs(dc_phase_heavy) gt abs(dc_phase_deg)
  let dc_phase_deg = dc_phase_heavy
end
print op_error_mv dc_phase_deg
.endc
.end
