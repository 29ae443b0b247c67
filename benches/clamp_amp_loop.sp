clamp_amp in its unity-gain loop, loaded by S3 and the hold-state devices on M

.param vh0=1.2

* supplies
vvin vin 0 {vdd}
vvss vss 0 0

* 1 uA mirrored by PMOS into each IBCL
iref mref vss 1u
xmpr mref mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmba iba mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmbb ibb mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* hold state: S3 on, S1, S2 and bypass off
vsmp smp vss 0
vsmpb smpb vss {vdd}
vholdb holdb vss 0
vbypb bypb vss {vdd}
vscale vscale vss {vh0}
xrs vscale ro vss rhigh w=0.5e-6 l=80e-6 m=1 b=0

* held voltage through about 2 kohm of rppd
vvh vhsrc vss dc {vh0} ac 1
xrvh vhsrc vh vss rppd w=1e-6 l=7e-6 m=1 b=0

* M with S3, S1, S2, their dummies and the bypass, as in sample_core; the drawn wells
* are a 5 um cmim (about 40 fF) on whichever node carries them
.subckt hold_load clo m well vh ro smp smpb holdb bypb vscale vss
xs3 m holdb clo well sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xs1 m smpb ro well sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs2 vh smpb m well sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xd1r ro smp ro well sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd1m m smp m well sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd2m m smp m well sg13_hv_pmos w=0.15u l=0.45u ng=1 m=1
xsb vh bypb vscale well sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xcwell well vss cap_cmim w=5e-6 l=5e-6 m=1
.ends

* wells on M, and wells moved onto CLO
xclampm vh clom iba vin vss clamp_amp
xloadm clom mm mm vh ro smp smpb holdb bypb vscale vss hold_load
xclampc vh cloc ibb vin vss clamp_amp
xloadc cloc mc cloc vh ro smp smpb holdb bypb vscale vss hold_load

.control
set noaskquit
op
let offset_m_mv = 1000*(v(clom) - v(vh))
let offset_c_mv = 1000*(v(cloc) - v(vh))
let m_follow_mv = 1000*(v(mm) - v(vh))
print offset_m_mv offset_c_mv m_follow_mv

ac dec 50 1 1g
* The follower closes its loop inside the cell: H = A/(1+A) gives A = H/(1-H).
foreach case m c
  let lg = v(clo$case)/(v(vh) - v(clo$case))
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  let ugf_$case = 0
  let ph_$case = -360
  meas ac ugf_$case when lg_db=0 fall=1
  meas ac ph_$case find lg_ph when lg_db=0 fall=1
  let dc_gain_$case = lg_db[0]
  let dc_phase_$case = lg_ph[0]
end

let pm_wells_m_deg = 180 + ph_m
let pm_wells_clo_deg = 180 + ph_c
let pm_deg = min(pm_wells_m_deg, pm_wells_clo_deg)
let ugf_khz = max(ugf_m, ugf_c)/1e3
let dc_gain_db = min(dc_gain_m, dc_gain_c)

* The loop must be closed before its margin counts: CLO and M within 10 mV of VH (the 2 mV
* offset budget at 3 sigma plus the systematic part), at least 40 dB of negative loop gain at DC,
* and a crossover found.
let op_ok = 1
if abs(op1.offset_m_mv) gt 10
  let op_ok = 0
end
if abs(op1.offset_c_mv) gt 10
  let op_ok = 0
end
if abs(op1.m_follow_mv) gt 10
  let op_ok = 0
end
if dc_gain_db lt 40
  let op_ok = 0
end
if abs(dc_phase_m) gt 90
  let op_ok = 0
end
if abs(dc_phase_c) gt 90
  let op_ok = 0
end
if ugf_m eq 0
  let op_ok = 0
end
if ugf_c eq 0
  let op_ok = 0
end
if op_ok eq 0
  let pm_deg = -180
end
print op_ok pm_deg pm_wells_m_deg pm_wells_clo_deg ugf_khz dc_gain_db
.endc
.end
