clamp_amp in its unity-gain loop, hold state

.param vh0=1.2

* supplies
vvin vin 0 {vdd}
vvss vss 0 0

* 1 uA from a PMOS mirror into IBCL
iref mref vss 1u
xmpr mref mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmpo ibcl_src mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* hold state: S3 on, S1 S2 and bypass off
vsmp smp vss 0
vsmpb smpb vss {vdd}
vholdb holdb vss 0
vbypb bypb vss {vdd}
vscale vscale vss {vh0}

* VH drives the clamp input; C_hold sits inside the core
vvh vh vss dc {vh0} ac 1
xcore vscale vh clo smp smpb holdb vss bypb vin vss sample_core
vmeter vin vin_clamp 0
vmbias ibcl_src ibcl 0
xclamp vh clo ibcl vin_clamp vss clamp_amp

* sample_core's n-well sits on CLO. Neither the MOS model nor Magic's extraction holds its
* capacitance to the substrate, about 35 fF at zero bias for the drawn 24 x 5 um well, so it is added here.
xwell clo vss cparasitic C=40f

.control
op
let offset_mv = 1000*(v(clo) - v(vh))
let iclamp_ua = 1e6*(i(vmeter) + i(vmbias))
let vsg_mirror = v(vin) - v(xclamp.x)
let vds_pair = v(xclamp.x) - v(xclamp.tail)
print offset_mv iclamp_ua vsg_mirror vds_pair
ac dec 50 1 1g
* The follower closes its loop inside the cell, so the loop gain comes from
* the closed-loop response: H = A/(1+A) gives A = H/(1-H).
let loopgain = v(clo)/(v(vh) - v(clo))
let lg_db = db(loopgain)
let lg_ph = 180/pi*cph(loopgain)
meas ac ugf when lg_db=0 fall=1
meas ac phase_ugf find lg_ph at=ugf
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf/1e3
let dc_gain_db = lg_db[0]
print pm_deg ugf_khz dc_gain_db
.endc
.end
