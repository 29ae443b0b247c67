error_amp driving pass_device, regulation loop broken at the amplifier's + input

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

* regulator; Cc stays on the real VOUT, only the + input is broken
xamp vin 0 vout inp vh pg ibea error_amp
xpass vin pg vout 0 pass_device

* A plain current sink let the slow_cold operating point settle with VOUT at -9.8 V and the pass
* device off, so the load fades out below 0.1 V.
vload load_set 0 0.1m
bload vout 0 I = v(load_set) * tanh(v(vout) / 0.05)

* loop break: DC through the choke, AC injected at the + input
lbreak vout inp 1e9
cinject inp inject 1
vinject inject 0 dc 0 ac 1

* Without a shunt, the 0.1 mA operating point at slow_cold converges or not by the order of the
* extracted devices: of eight shuffled orders of the drawn amplifier and pass device, four fell
* back to a transient op that left VOUT 419 mV off. 1 pS from every node makes all eight converge
* and moves that VOUT by 2 uV.
.options rshunt=1e12

.control
set noaskquit

* each load: operating point and its device table, then the loop gain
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

alter vload dc=10m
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
