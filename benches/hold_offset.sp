sample_core with clamp_amp, settled hold offset from +-10 mV starts

.param vscale0=1.2 period=2.56u tstart=1u
* The drift per pulse is a few uV: reltol=1e-4 moves the settled offset by 0.1 mV,
* from 1e-5 down it holds to 0.01 mV.
.options reltol=1e-6 vntol=1e-9 method=gear

* one filter path: reference, trim divider at code 16, core, clamp with a forced input offset
.subckt filter_path vh vscale smp smpb holdb bypb ibcl trim0 trim1 trim2 trim3 trim4 vddl vin vss vos=0
vref_src ref_src vss {vref}
rref ref_src vref 100
xdivider vref vscale vddl vin vss trim0 trim1 trim2 trim3 trim4 trim_divider
xcore vscale vh clo smp smpb holdb vss bypb vin vss sample_core
vos vhc vh {vos}
xclamp vhc clo ibcl vin vss clamp_amp
.ends

* supplies
vvin vin 0 {vdd}
vvss vss 0 0
vvddl vddl_src vss {vddl}
rvddl vddl_src vddl 2

* code 16 at VDDL levels
vtrim_low trim_low vss 0
vtrim_high trim_high vss {vddl}
rtrim0 trim_low trim0 1k
rtrim1 trim_low trim1 1k
rtrim2 trim_low trim2 1k
rtrim3 trim_low trim3 1k
rtrim4 trim_high trim4 1k

* clamp bias: 1 uA mirrored by PMOS into each IBCL
iref mref vss 1u
xmpr mref mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmb1 ib1 mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmb2 ib2 mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmb3 ib3 mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1
xmb4 ib4 mref vin vin sg13_hv_pmos w=2u l=4u ng=1 m=1

* gates at rail levels, 1 ns edges through 1 kohm
* SMPB low 20 ns; HOLDB high from 20 ns before to 20 ns after
vgsmpb gsmpb vss pulse({vdd} 0 {tstart-0.5n} 1n 1n 19n {period})
vgsmp gsmp vss pulse(0 {vdd} {tstart-0.5n} 1n 1n 19n {period})
vgholdb gholdb vss pulse(0 {vdd} {tstart-20.5n} 1n 1n 59n {period})
rgsmpb gsmpb smpb 1k
rgsmp gsmp smp 1k
rgholdb gholdb holdb 1k
vbypb bypb vss {vdd}

* A pair started 10 mV above and below VSCALE gives alpha. Alpha does not depend on the clamp's
* offset, so each forced offset (-6 mV, +6 mV) needs one path, started on either side.
xp0 vhp0 vsp0 smp smpb holdb bypb ib1 trim0 trim1 trim2 trim3 trim4 vddl vin vss filter_path vos=0
xn0 vhn0 vsn0 smp smpb holdb bypb ib2 trim0 trim1 trim2 trim3 trim4 vddl vin vss filter_path vos=0
xm vhm vsm smp smpb holdb bypb ib3 trim0 trim1 trim2 trim3 trim4 vddl vin vss filter_path vos=-6m
xp vhp vsp smp smpb holdb bypb ib4 trim0 trim1 trim2 trim3 trim4 vddl vin vss filter_path vos=6m
.ic v(vhp0)={vscale0+10m} v(vhn0)={vscale0-10m} v(vhm)={vscale0+10m} v(vhp)={vscale0-10m}

.control
save vhp0 vhn0 vhm vhp vsp0 vsn0 vsm vsp
tran 0.2n 52.2u 0 2n
let tlast = 1u + 20*2.56u - 100n
let tprev = tlast - 2.56u

* drift over the last pulse, at the middle of its step
* meas keeps about six digits, so VH is measured in uV from its own VSCALE
foreach path p0 n0 m p
  let gap = 1e6*(v(vh$path) - v(vs$path))
  meas tran gap1 find gap at=$&tprev
  meas tran gap2 find gap at=$&tlast
  let mid_$path = (gap1 + gap2)/2
  let drift_$path = gap2 - gap1
end
let alpha = (drift_n0 - drift_p0)/(mid_p0 - mid_n0)
let settled_offset_mv = 1e-3*(mid_p0 + drift_p0/alpha)
let settled_offset_m6_mv = 1e-3*(mid_m + drift_m/alpha)
let settled_offset_p6_mv = 1e-3*(mid_p + drift_p/alpha)

* net charge a cycle and the M capacitance that carries the clamp offset, C_hold 60 pF
let q_net_fc = 1e-3*settled_offset_mv*alpha*60e-12*1e15
let c_m_ff = 1e-3*(settled_offset_p6_mv - settled_offset_m6_mv)/12e-3*alpha*60e-12*1e15

* A dead divider, clamp or switch still gives numbers, so figures are printed only when every
* VSCALE sits near its 1.2 V and alpha is within a factor of about 4 of its design value.
let dead = 0
foreach node vsp0 vsn0 vsm vsp
  meas tran vscale_end find v($node) at=$&tlast
  if abs(vscale_end - 1.2) gt 30m
    let dead = dead + 1
    echo "dead operating point: $node = $&vscale_end V"
  end
end
if alpha lt 3e-4
  let dead = dead + 1
end
if alpha gt 4e-3
  let dead = dead + 1
end
if dead eq 0
  print alpha settled_offset_mv settled_offset_m6_mv settled_offset_p6_mv q_net_fc c_m_ff
else
  echo "hold_offset: no figures, alpha = $&alpha"
end
.endc
.end
