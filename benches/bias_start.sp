pocketldo bias reference start-up on a 10 us supply ramp
.param vdd=1.8

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
xbias vin 0 ibea ibcl ldo_bias
vsenseea ibea ibea_load 0
vsensecl ibcl ibcl_load 0
xampload ibea_load ibea_load 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xclampload ibcl_load ibcl_load 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.options method=gear reltol=1e-4
.control
set noaskquit
save i(vsenseea) i(vsensecl) i(vsupply)
tran 2n 60u 0 10n
let iea = i(vsenseea)
meas tran ibea_final avg iea from=55u to=60u
meas tran ibcl_final avg i(vsensecl) from=55u to=60u
meas tran isupply avg i(vsupply) from=55u to=60u
let outside = abs(iea - ibea_final) gt 0.05*ibea_final
meas tran start_s when outside=0.5 cross=last
let start_us = 1e6*start_s
let ibea_ua = 1e6*ibea_final
let ibcl_ua = 1e6*ibcl_final
let ibias_ua = -1e6*isupply
print start_us ibea_ua ibcl_ua ibias_ua
.endc
.end
