pocketldo load_step: whole circuit, 0.1 to 10 mA and back with 1 us edges
.include cells.spice
.param t_ramp=2u t_reset=3u t_up=38u t_down=46u t_edge=1u
.param t_code=1 trim_code=16 kick_code=16
.param load_light=0.1m load_heavy=10m
.control
tran 2n 52u 0 10n uic
wrdata load_step_vout.txt v(vout)
.endc
.param vdd=1.8
.end
