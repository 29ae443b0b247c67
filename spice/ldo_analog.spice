* pocketldo analog core: every analog block of the macro, wired as in the block diagram

.subckt ldo_analog VIN VSS VOUT VREF VDDL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SMP HOLD BYP CLMP

* reference scaling and trim
Xdivider VREF VSCALE VDDL VIN VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_divider

* gate drive, VDDL to rail
Xshift_smp VDDL VIN VSS SMP SMP_H SMP_HB level_shift
Xshift_hold VDDL VIN VSS HOLD HOLD_H HOLD_HB level_shift
Xshift_byp VDDL VIN VSS BYP BYP_H BYP_HB level_shift
Xshift_clmp VDDL VIN VSS CLMP CLMP_H CLMP_HB level_shift

* sampled filter and leakage clamp
Xsample VSCALE VH CLO SMP_H SMP_HB HOLD_HB BYP_H BYP_HB VIN VSS sample_core
Xclamp VH CLO IBCL VIN VSS clamp_amp

* bias
Xbias VIN VSS IBEA IBCL ldo_bias

* regulation loop
Xerror VIN VSS VOUT VOUT VH PG IBEA error_amp
Xpass VIN_PASS PG VOUT_PASS VSS pass_device
Xgate_clamp VIN PG CLMP_HB gate_clamp

* The pass device's extraction holds capacitance only, so its VIN and VOUT straps enter here as
* wire estimates: 0.072 and 0.12 ohm at 100 C, hand-computed in layout/pass_device.tcl, given at
* 25 C because the kit's metal carries +3530 ppm/K. VOUT is sensed and loaded at the strap's far end.
Xstrap_vin VIN VIN_PASS Rparasitic R=0.057
Xstrap_vout VOUT_PASS VOUT Rparasitic R=0.095

* Routes between blocks, from the floorplan: trim_divider, sample_core with clamp_amp below it and
* the four level shifters over its gate buses, error_amp and ldo_bias beside it, the gate clamp at
* PG's end of the pass device. Each is a Metal3 track at 0.1 fF/um; wiring inside a block is in its
* extraction.
* VSCALE, 80 um from the tap tree to sample_core
Xwire_vscale VSCALE VSS cparasitic C=8f
* VH, 100 um from sample_core to clamp_amp and error_amp
Xwire_vh VH VSS cparasitic C=10f
* CLO, 40 um from clamp_amp to sample_core
Xwire_clo CLO VSS cparasitic C=4f
* PG, 150 um from error_amp to the pass gate and the gate clamp
Xwire_pg PG VSS cparasitic C=15f
* VOUT sense, 400 um from the load end of the strap back to error_amp
Xwire_vout VOUT VSS cparasitic C=40f
* bias, 50 um each from ldo_bias to error_amp and clamp_amp
Xwire_ibea IBEA VSS cparasitic C=5f
Xwire_ibcl IBCL VSS cparasitic C=5f
* shifter outputs, 30 um each down to the gate buses of sample_core and the gate clamp
Xwire_smp_h SMP_H VSS cparasitic C=3f
Xwire_smp_hb SMP_HB VSS cparasitic C=3f
Xwire_hold_hb HOLD_HB VSS cparasitic C=3f
Xwire_byp_h BYP_H VSS cparasitic C=3f
Xwire_byp_hb BYP_HB VSS cparasitic C=3f
Xwire_clmp_hb CLMP_HB VSS cparasitic C=3f

.ends ldo_analog
