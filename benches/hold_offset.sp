sample_core with clamp_amp, settled hold offset from +-10 mV starts, gates through the real drive
.include ../spice/ldo_logic.spice

.param period=2.56u tstart=1u vh_start=1.2
* The drift per pulse is a few uV. The settled offset moved 5 uV from reltol 1e-5 to 1e-6.
* The extracted divider's coupling capacitance fills the matrix, and ngspice's default sparse
* solver took 630 s at slow_cold; KLU takes about 100 s and moves the settled offsets by at most
* 0.07 mV, which is 0.06 uV of drift a period divided by alpha.
.options reltol=1e-5 vntol=1e-9 method=gear klu

* One filter path as it sits in the macro: the kit's buffers on VDDL and the level shifters on the
* gates, the clamp biased by its own ldo_bias, and the wiring of ldo_analog. vos is an offset forced
* at the clamp's input.
.subckt filter_path vh vscale smp hold vin vddl vss vos=0
xbuf_smp smp_l smp vddl vss sg13g2_buf_2
xbuf_hold hold_l hold vddl vss sg13g2_buf_2
xshift_smp vddl vin vss smp_l smp_h smp_hb level_shift
xshift_hold vddl vin vss hold_l hold_h hold_hb level_shift
xcore vscale vh clo smp_h smp_hb hold_hb vss vin vin vss sample_core
xbias vin vss ibea ibcl ldo_bias
xmirror ibea ibea vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
vos vhc vh {vos}
xclamp vhc clo ibcl vin vss clamp_amp
xwire_vh vh vss cparasitic C=10f
xwire_clo clo vss cparasitic C=4f
xwire_smp smp_l vss cparasitic C=6f
xwire_hold hold_l vss cparasitic C=6f
.ends

* rail, and the divider at code 16 shared by the paths: each path draws a few fC a pulse from the
* 2 pF on VSCALE inside its core, which the divider refills within 100 ns
vvin vin_src 0 {vdd}
rvin vin_src vin 0.5
.include divider_fixture.spice

* sequencer outputs as the bridges of ldo_logic give them, 2 ns edges: SMP high for 20 ns at half
* swing, HOLD low from one clock before SMP rises to one clock after it falls
vsmp smp 0 pulse(0 {vddl} {tstart} 2n 2n 18n {period})
vhold hold 0 pulse({vddl} 0 {tstart-20n} 2n 2n 58n {period})

* A pair started 10 mV above and below VSCALE gives alpha. Alpha does not depend on the clamp's
* offset, so each forced offset (-6 mV, +6 mV) needs one path, started on either side.
xp0 vhp0 vscale smp hold vin vddl 0 filter_path vos=0
xn0 vhn0 vscale smp hold vin vddl 0 filter_path vos=0
xm vhm vscale smp hold vin vddl 0 filter_path vos=-6m
xp vhp vscale smp hold vin vddl 0 filter_path vos=6m
.ic v(vhp0)={vh_start+10m} v(vhn0)={vh_start-10m} v(vhm)={vh_start+10m} v(vhp)={vh_start-10m}

.control
save vhp0 vhn0 vhm vhp vscale
tran 0.2n 31.7u 0 2n
let tlast = 1u + 12*2.56u - 100n
let tprev = tlast - 2.56u

* drift over the last period, read in the middle of the hold
* meas keeps seven digits, so VH is measured in uV from VSCALE
foreach path p0 n0 m p
  let gap = 1e6*(v(vh$path) - v(vscale))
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

* A dead divider, clamp or switch still gives numbers, so figures are printed only when VSCALE
* sits near its 1.2 V and alpha is within a factor of about 4 of its design value.
meas tran vscale_end find v(vscale) at=$&tlast
let dead = 0
if abs(vscale_end - 1.2) gt 30m
  let dead = 1
end
if alpha lt 3e-4
  let dead = 1
end
if alpha gt 4e-3
  let dead = 1
end
if dead eq 0
  print alpha settled_offset_mv settled_offset_m6_mv settled_offset_p6_mv q_net_fc c_m_ff
else
  echo "hold_offset: no figures, VSCALE = $&vscale_end V, alpha = $&alpha"
end
.endc
.end
