ldo_bias alone: start-up on a 10 us rail ramp, loaded by the bias inputs of its next stages

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
xbias vin 0 ibea ibcl ldo_bias

* error_amp: the 4u/2u input diode MN0 and the five 4u/2u mirror gates it drives
vsenseea ibea ibea_load 0
xeadiode ibea_load ibea_load 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xeagates 0 ibea_load 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=5

* clamp_amp: the 2u/4u bias diode and its two tail fingers
vsensecl ibcl ibcl_load 0
xcldiode ibcl_load ibcl_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xclgates 0 ibcl_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=2

* routes between the blocks, as estimated in ldo_analog
xwea ibea 0 cparasitic c=5f
xwcl ibcl 0 cparasitic c=5f

.options method=gear reltol=1e-4
.control
set noaskquit
save i(vsenseea) i(vsensecl) i(vsupply)
tran 2n 60u 0 10n

let iea = i(vsenseea)
let icl = i(vsensecl)
meas tran ibea_final avg iea from=55u to=60u
meas tran ibcl_final avg icl from=55u to=60u
meas tran isupply avg i(vsupply) from=55u to=60u
let ibea_ua = 1e6*ibea_final
let ibcl_ua = 1e6*ibcl_final
let ibias_ua = -1e6*isupply
print ibea_ua ibcl_ua ibias_ua

* settling of each output to within 5% of its own final value, from the start of the ramp
let outside_ea = abs(iea - ibea_final) gt 0.05*abs(ibea_final)
let outside_cl = abs(icl - ibcl_final) gt 0.05*abs(ibcl_final)
meas tran t_ea when outside_ea=0.5 cross=last
meas tran t_cl when outside_cl=0.5 cross=last
let start_ea_us = 1e6*t_ea
let start_cl_us = 1e6*t_cl
print start_ea_us start_cl_us

* A generator left in its zero-current state, or far from its 4 and 1 uA, prints no start time.
if ibea_ua gt 2
  if ibea_ua lt 8
    if ibcl_ua gt 0.5
      if ibcl_ua lt 2
        let start_us = start_ea_us
        if start_cl_us gt start_ea_us
          let start_us = start_cl_us
        end
        print start_us
      end
    end
  end
end
.endc
.end
