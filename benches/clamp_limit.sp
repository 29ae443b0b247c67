gate_clamp alone: pass current allowed with VOUT held at 0 V and the clamp engaged

* rail, and VOUT held at ground
vsupply supply 0 {vdd}
rsupply supply vin 0.2
vvout vout 0 0

* CLMPB as the shifter leaves it: low while the clamp is engaged
vclmpb clmpb 0 0

* the pass device's own schematic device, 8 fingers of 250u/0.4u
xpass vout pg vin vin sg13_hv_pmos w=2000u l=0.4u ng=8 m=1

* The error amplifier with VOUT far below VH pulls PG down with its output branch's full sink,
* 12 to 22 uA over the corners, so a 16 uA NMOS mirror stands in for it.
iref vin nbias 16u
xmref nbias nbias 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xmsink pg nbias 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* the clamp's own rail current through its own source
vclamp vin vin_clamp 0
xdut vin_clamp pg clmpb gate_clamp

.control
set noaskquit

* engaged, then released
op
let vrail = v(supply)
let i_engaged = abs(i(vvout))
let vpg_engaged = v(pg)
let rail = vrail
alter vclmpb dc = $&rail
op
let i_released = abs(op2.i(vvout))
let ilimit_ma = 1e3*op1.i_engaged
let ifree_ma = 1e3*i_released
let vpg = op1.vpg_engaged
let clamp_engaged_ua = 1e6*abs(op1.i(vclamp))
let clamp_released_ua = 1e6*abs(op2.i(vclamp))
print ilimit_ma ifree_ma vpg clamp_engaged_ua clamp_released_ua

* Judged only when PG sits between the rails and the clamp takes at least a third off the pass
* current, so that a dead clamp or a dead pass device prints no figure.
if vpg gt 0.1
  if vpg lt op1.vrail - 0.3
    if ifree_ma gt 1.5*ilimit_ma
      let clamp_limit_ma = ilimit_ma
      print clamp_limit_ma
    end
  end
end
.endc
.end
