* ldo_logic: the sequencer in d_cosim, bridged to VDDL levels through the kit's buffers
* Use one instance a simulation: a second d_cosim instance of the same library crashes ngspice 45.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt ldo_logic CLK RST_N VDDL VSS SMP HOLD BYP CLMP

* reset and clock in, each read at half of VDDL
arst [RST_N] [rst_d] ldo_logic_adc
aclk [CLK] [clk_d] ldo_logic_adc

* power-up marker, high at time zero and through half of VDDL at 0.5 ns: the model takes its
* asynchronous reset only at an edge, so with RST_N low this edge resets it and RST_N's level then
* holds it, as the level holds the silicon's flops from power-up (see ldo_seq_cosim)
vpowerup powerup VSS pwl(0 {vddl} 1n 0)
apowerup [powerup] [powerup_d] ldo_logic_adc

* sequencer, input vector [powerup rst_n clk], output vector [smp hold byp clmp]
aseq [powerup_d rst_d clk_d] [smp_d hold_d byp_d clmp_d] ldo_logic_seq

* ideal levels, so every output is rebuilt by a real buffer on VDDL
adac [smp_d hold_d byp_d clmp_d] [smp_a hold_a byp_a clmp_a] ldo_logic_dac
xsmp SMP smp_a VDDL VSS sg13g2_buf_2
xhold HOLD hold_a VDDL VSS sg13g2_buf_2
xbyp BYP byp_a VDDL VSS sg13g2_buf_2
xclmp CLMP clmp_a VDDL VSS sg13g2_buf_2

* A level between in_low and in_high reads as unknown, which d_cosim ignores, so the window
* is kept narrow around half of VDDL.
.model ldo_logic_adc adc_bridge(in_low={0.49*vddl} in_high={0.51*vddl}
+ rise_delay=100p fall_delay=100p)
.model ldo_logic_seq d_cosim(simulation="$ROOT/build/logic/ldo_seq.so" delay=100p)
.model ldo_logic_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl}
+ input_load=1f t_rise=2n t_fall=2n)

.ends ldo_logic
