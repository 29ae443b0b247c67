* run at tt, 1.8 V, 25 C
.include cells.spice
vsupply supply 0 {vdd}
xbias vin 0 ibea ibcl ldo_bias
xamp vin 0 vout inp vh pg ibea error_amp
xpass vin pg vout 0 pass_device
.end
