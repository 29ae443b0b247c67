pocketldo load_step with an edge time given as an expression
.param t_ramp=2u t_up = 38u
+ t_down=46u t_edge=1u
* .param t_edge=5u
.param t_up={t_ramp+36u}
.end
