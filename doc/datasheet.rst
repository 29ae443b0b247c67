pocketldo datasheet
===================

pocketldo is a capless low-noise linear regulator, a hard macro for IHP SG13G2. It supplies
1.200 V, trimmed, at 0.1 to 10 mA to a PLL and clock domain, from a 1.62 to 1.98 V rail over
-20 to 100 C, with no external capacitor. The reference is scaled and trimmed by a resistor
divider first, then filtered by a duty-cycled sample-and-hold RC, then buffered at unity gain
onto VOUT, so the divider's own noise is filtered together with the reference's.

Every figure in the tables and plots below comes from one signoff run, named in each caption.
The tables and plots are made from that run by ``make datasheet RUN=... RUN_NAME=...``
(scripts/datasheet.tcl, and KLayout for the layout views).

Block diagram
-------------

::

   VREF 1.350 V
     |
   [trim_divider] rppd string, 32 taps, 5-level PMOS tree <- TRIM[4:0]
     | VSCALE ~1.2 V                        +----------- [bypass switch] -----------+
     +--[ R: rhigh ]--RO--[S1]--M--[S2]--VH-----------------------------------------+
                         |       |         |
                         |      [S3]<--CLO [clamp_amp] <--+      VH --> [C_hold 60 pF] --> VSS
            dummies on RO and M, driven by the complement of S1 and S2
                                           |
                          VH --> (-)[error_amp]--PG--[pass PMOS]-- VOUT --+-- C_out 150 pF
                        VOUT --> (+)   | Cc from VOUT to COMP (inside)    +-- load
                                   [gate_clamp] --> PG (start-up only)
   [ldo_bias] constant-gm with start-up: bias for error_amp and clamp_amp
   CLK 50 MHz, RST_N --> [ldo_seq] --> SMP, HOLD, BYP, CLMP --> buffers --> [level_shift] x4

Every 2.56 us (128 clocks) the sequencer closes S1 and S2 for 20 ns, and C_hold takes a share
alpha, about 1e-3, of the difference between VSCALE and VH. Between pulses the clamp amplifier
holds the switches' middle node M at VH through S3, so S2 sees no voltage and leaks nothing. The
filter's time constant is about T / alpha: 1.43 to 3.23 ms over the corners in the model bench's
step runs of the extracted blocks (the block parameter table below), which puts its corner near 50
to 110 Hz. The error amplifier follows VH at unity gain and drives a PMOS pass device with the
150 pF on-chip output capacitor. Its compensation capacitor runs from VOUT into the source of
the cascode under the pass gate, so the pass gate carries no capacitance to VOUT and follows the
rail by itself, which gives the rejection of the curves below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - rail; every device across it is a thick-oxide (sg13_hv) device
   * - VSS
     - supply
     - 0 V
     - ground
   * - VOUT
     - output
     - 1.200 V
     - regulated output, 0.1 to 10 mA, no external capacitor
   * - VREF
     - input
     - 1.350 V +-1%
     - reference, drives only the trim divider (at most 15 uA)
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply of the sequencer and its buffers
   * - CLK
     - input
     - VDDL
     - 50 MHz sampling clock, running whenever RST_N is high
   * - RST_N
     - input
     - VDDL
     - low: bypass and gate clamp on, S3 off, no pulses; the sequence starts when it rises
   * - TRIM[4:0]
     - input
     - VDDL
     - static trim code, TRIM0 least significant; code 16 is the untrimmed default

Operating rules
---------------

RST_N must be held low while VIN is below its range. The macro has no rail detector, so it relies
on the SoC's power-on reset for this. With RST_N high through a supply dropout, the bypass stays
released and VH recovers only through the slow filter.

After RST_N rises, the sequencer releases the gate clamp at 1024 clocks (20.48 us) and the bypass
at 1536 clocks (30.72 us). While the bypass is on, VH follows VSCALE directly, so VOUT is in
regulation within the start-up time of the table. The hold node then settles to its own offset
with the filter's time constant, and VOUT is valid for trimming 17 ms after the bypass releases,
which is five time constants at slow_cold.

TRIM may change only while RST_N is low. A change of TRIM with RST_N high moves VSCALE at once,
and VH follows it only through the filter.

Trim procedure
--------------

The part is trimmed in one insertion at 25 C, 1.8 V and VDDL 1.2 V, by ``trim::run`` in
scripts/trim.tcl, which a tester runs with its own commands for setting a pin, waiting and
reading VOUT:

1. Hold RST_N low, set TRIM to 16 and release RST_N.
2. Wait 17.031 ms (the bypass release plus 17 ms), then read VOUT.
3. Choose the code whose predicted VOUT is nearest 1.200 V, at one nominal step of 1.4505e-3 of
   VREF (1.958 mV at 1.350 V) a code. A tie goes to the code nearer 16.
4. Hold RST_N low, set the code, release RST_N and wait again.
5. Read VOUT and check that it lies within 1.200 V +-6 mV.

The procedure returns the code and both readings. It fails, naming the step and the reading,
on a missing or unreadable reading, on an untrimmed VOUT beyond the reach of codes 0 to 31, on a
tester command that fails and on a verification outside 6 mV. The simulated trim bench runs the
same procedure, with its second reading taken at the corner's temperature and supply.

Electrical characteristics
--------------------------

The corners are tt (typical, 1.8 V, 25 C), slow_cold (ss, 1.62 V, -20 C, resistors and
capacitors at their high corner) and fast_hot (ff, 1.98 V, 100 C, at their low corner), with
VDDL at 1.2, 1.08 and 1.32 V. Min and Max are the least and greatest value over the corners, and
over the fixed mismatch seeds and reference settings where a row has them. Typ is the value at
tt, or the median of the tt values where a row runs at several references or seeds there. The
Status column is signoff's verdict in that run. Stretch rows are printed and gate nothing.

The From column says what each figure is simulated on. "extracted blocks, schematic buffers" is
the whole circuit or a block bench with every analog block as its extracted layout (capacitance
only, with the pass device's straps as hand-computed resistances and the routes between blocks as
wire estimates), and the sequencer's four sg13g2_buf_2 buffers as the kit's transistor netlists.
"extracted layout" rows run one drawn block alone, in its own configuration. "model" rows come from
the real-number model (model/ldo_model.sv) in Icarus, whose parameters the model bench takes at
the same corner from runs of the extracted blocks.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in a transient, so the row adds the .noise of the hold state (switches open, VH held)
and the hold capacitor's kT/C.

.. include:: datasheet_table.rst

Typical curves
--------------

.. figure:: plots/startup.png

   Start-up on a 10 us rail ramp at tt, at 0.1 and 10 mA, with RST_N rising at 0 and at 10 us
   (startup bench, extracted blocks).

.. figure:: plots/load_step.png

   Load steps from 0.1 to 10 mA and back with 1 us edges at the three corners (load_step bench,
   extracted blocks). The undershoot row judges the dip of the rising edge, the
   overshoot row the peak of the falling edge, load_kick any move against an edge's direction and
   load_settle what is left 5 us after each edge.

.. figure:: plots/loop.png

   Loop gain and phase at tt, at 0.1 and 10 mA, broken at the error amplifier's + input with Cc
   left on VOUT, with the phase margin at the crossover and the gain margin at -180 deg marked
   (loop bench, extracted blocks).

.. figure:: plots/psr.png

   Rail to VOUT rejection in the hold state from 1 kHz to 10 MHz at the three corners and both
   loads (psr bench, extracted blocks).

.. figure:: plots/noise.png

   Output noise density of the hold state at the three corners and both loads, from .noise; the
   hold capacitor's kT/C is not in this curve (noise bench, an estimate).

.. figure:: plots/model_tone.png

   The real-number model at each corner: a 10 mV, 2 kHz tone on VREF as it reaches VOUT, and a
   50 mV step on VSCALE (model bench).

Layout
------

Every analog block is drawn, and every whole-circuit figure above is simulated on their
extractions. The eight cells take 278,051 um2 in their drawn bounding boxes, counting the level
shifter four times. Each has no DRC errors in the kit's KLayout deck and matches LVS. The areas
are from the same run as the table.

.. figure:: trim_divider_layout.png

   trim_divider, from layout/trim_divider.tcl: the 31 tap units of 18 x 10.35 um in one column
   with a dummy at each end, the end sections as eleven equal 7.5 um pieces, the tap tree in one
   n-well on VREF; 74,432 um2, of which 27,974 um2 rppd bodies.

.. figure:: sample_core_layout.png

   sample_core, from layout/sample_core.tcl: S1, S2, S3, the dummies and the bypass PMOS in one
   n-well on CLO with guard rings, C_hold as a 7 x 7 cmim array and the 2.5 pF on VSCALE beside
   it; 56,911 um2.

.. figure:: clamp_amp_layout.png

   clamp_amp, from layout/clamp_amp.tcl: input pair and mirror in D A B B A D rows with dummies
   and a substrate ring; 3,865 um2.

.. figure:: error_amp_layout.png

   error_amp, from layout/error_amp.tcl: input pair D A B B A D with dummies, folding sources,
   cascodes and mirror as A B B A, Cc as two 56 um cmim units beside M8 with the Metal5 plate on
   VOUT; 20,031 um2.

.. figure:: pass_device_layout.png

   pass_device, from layout/pass_device.tcl: the pass PMOS as one column of eight 250 um fingers
   inside n-well and substrate rings, beside C_out as 5 x 4 cmim units, with TopMetal straps of
   0.072 ohm (VIN) and 0.12 ohm (VOUT) at 100 C; 118,968 um2.

.. figure:: ldo_bias_layout.png

   ldo_bias, from layout/ldo_bias.tcl: the beta multiplier's mirrors in two rows of unit fingers
   with dummies, its rppd as five strips; 2,082 um2.

.. figure:: gate_clamp_layout.png

   gate_clamp, from layout/gate_clamp.tcl: four PMOS and the five-strip rppd sense load over one
   n-well on VIN; 469 um2.

.. figure:: level_shift_layout.png

   level_shift, from layout/level_shift.tcl: input inverter, hv NMOS inputs, cross-coupled latch
   and output inverters; 323 um2, four instances.

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell at 50 MHz, with slow and fast
Liberty corners and a 5% derate (flow/); the flow rows of the table give its worst slack and its
count of routing, antenna and unrouted violations.
