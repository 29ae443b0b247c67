* pocketldo macro: analog core and its sequencer

.include ldo_analog.spice
.include ldo_logic.spice

.subckt ldo_top VIN VSS VOUT VREF VDDL CLK RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xlogic CLK RST_N VDDL VSS SMP HOLD BYP CLMP ldo_logic
Xanalog VIN VSS VOUT VREF VDDL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SMP HOLD BYP CLMP ldo_analog
* sequencer outputs, 60 um each from the buffers to the level shifters' inputs
Xwire_smp SMP VSS cparasitic C=6f
Xwire_hold HOLD VSS cparasitic C=6f
Xwire_byp BYP VSS cparasitic C=6f
Xwire_clmp CLMP VSS cparasitic C=6f
.ends ldo_top
