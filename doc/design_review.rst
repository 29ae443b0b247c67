Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation only. A second
reading of the plan and the specification added four more cases (S1 to S4). Each finding is listed
with the run that now covers it. "Not covered yet" means exactly that: no run shows the case today.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pass PMOS inverts. With VH on the error amplifier's + input the loop is positive feedback,
       VOUT stays at zero and every row fails.
     - high
     - VOUT goes to the + input and VH to the - input. The loop is broken at the + input.
     - ``loop`` prints the DC loop phase and reports ``pm_deg = -180`` unless the feedback is negative;
       ``regulate`` at tt (function_typ).
   * - R2
     - The rhigh resistor's own end capacitance recharges to VSCALE in hold and is dumped on C_hold at
       each pulse, so alpha is larger than t_on/(R*C_hold) and a model built on R*C is 35 to 80% off.
     - high
     - alpha includes C_RO/C_hold. C_hold is 60 pF with R about 330 kohm. The model takes alpha from a
       switched sample_core run.
     - ``hold_offset`` prints alpha per period from a switched run, and ``regulate`` and ``trim`` print
       the alpha they measure in the whole circuit. The model bench takes alpha from hold_core's
       switched run of the extracted core, and model_tau compares the model with a separate step
       run of the same filter (0.2 to 0.8% in CI).
   * - R3
     - The net channel charge that S1 and S2 leave on RO and M each cycle gives a settled hold offset
       of q_net*R/t_on, 40 mV per fC at 800 kohm, which breaks the trimmed budget as R drifts.
     - high
     - R about 330 kohm (16.5 mV per fC), q_net at most 0.1 fC, dummies on M and RO (see S2).
     - ``hold_offset`` (row hold_offset_charge) at tt. The supply and temperature crossings are not
       covered yet.
   * - R4
     - M is charged to VH plus the clamp offset in hold and shared onto C_hold at each pulse, a
       settled offset of Vos*C_M*R/t_on.
     - high
     - C_M at most 20 fF, clamp offset sigma at most 2 mV, R about 330 kohm.
     - ``hold_offset`` with the clamp offset forced to -6 and +6 mV (rows hold_offset_clamp_low and
       hold_offset_clamp_high); vout_trimmed_mismatch.
   * - R5
     - S3's gate came from the SMP shifter's complement, which overlaps S1 and S2 by about 1 ns at
       each edge at slow_cold.
     - high
     - A fourth sequencer output, HOLD, with its own level shifter. S3 opens one clock before SMP and
       closes one clock after.
     - ``shift_gap`` prints the gaps between S3's and S1/S2's gate crossings (rows hold_gap_open and
       hold_gap_close, at least 5 ns).
   * - R6
     - Undershoot at fast_hot is 91 to 109 mV with a 0.5 MHz UGF, and raising C_out costs phase
       margin at 0.1 mA.
     - high
     - C_out fixed at 150 pF. The error amplifier's bias follows the load through a sense copy of
       the pass device.
     - ``load_step`` (undershoot) and ``loop`` (phase_margin) at every corner.
   * - R7
     - Whole rppd units need about 686 instances, and long end sections shift the step across
       resistor corners because rppd's heads do not follow the sheet.
     - medium
     - Tap segments of at least 3 um x 5 um, end sections a few long instances of the same width with
       heads at most 3% of each section, at most 60 instances.
     - ``divider`` at every corner with 6 seeds (trim_range, trim_step); ``divider_heads``, the
       head share of every section at -20 and 100 C with each corner's resistors.
   * - R8
     - About 50 whole-circuit transients a sign-off run at 3 minutes each is 2.4 hours.
     - medium
     - At most 45 s a whole-circuit transient at slow_cold, both loads in one transient, trim and
       verify in one ngspice session, the clock kept digital.
     - The CPU time of each whole-circuit bench at slow_cold, measured with ``signoff sim``, is listed
       in the README: load_step 34 s and startup 38 s a transient meet the budget, regulate and trim
       at 66 s do not (open as cpu_budget). CI prints its own wall time, about 12 minutes.
   * - R9
     - ldo_bias's budget was the whole start-up allowance, and while VIN is low both level-shifter
       outputs sat low, turning S3 on with S1, S2 and the bypass.
     - medium
     - ldo_bias within 5% by 15 us. The level shifters follow the held reset levels as VIN rises.
     - ``startup`` with RST_N rising at 0 and at 10 us, printing VH - VSCALE at bypass release;
       ``bias_start``; ``shift_gap`` prints the shifter states at the end of a VIN ramp.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A settled VOUT extrapolated from the ratio of successive hold-node drifts amplifies numerical
       noise about 900 times, so a trim row can pass on an output several mV off.
     - high
     - No drift ratio is used. Each whole-circuit run steps the trim code by at least 15 codes after
       its measuring windows. The two windows give alpha from two values of VSCALE - VH, and the
       drift in the measuring window over alpha is the part of VH still to settle.
     - ``scripts/measure.tcl`` with its tests (tests/test_measure.tcl); ``regulate`` and ``trim``
       print the remaining settling they added.
   * - S2
     - Dummies on VH return all their charge within each cycle, so they cannot cancel the net charge
       that S1 and S2 leave on M and RO.
     - high
     - Complement-driven half-size dummies sit on M (one for S1, one for S2) and on RO (for S1), and
       count in C_M and C_RO.
     - ``hold_offset`` (row hold_offset_charge).
   * - S3
     - A supply ramp with RST_N already high finds the sequencer released: the bypass is off and VH
       recovers only through the sampled filter, taking milliseconds.
     - medium
     - RST_N must be low whenever VIN is below its range, and may rise only once VIN is up or ramping.
       The rule is in the port table of the README. A VIN detector that resets the sequencer is not
       built.
     - Not covered by a run. ``startup`` covers RST_N rising at 0 and at 10 us only.
   * - S4
     - The tester has no rule for changing TRIM or for when VOUT is valid, and a reading 1 ms after a
       code change shows only a third of the step.
     - medium
     - TRIM changes only while RST_N is low, and VOUT is read no earlier than five slow-corner tau_eff
       after the bypass releases. Both rules are in the README's port table and in benches/trim.tcl's
       procedure, which restarts each run from reset.
     - ``trim`` (the procedure); the rule itself is a datasheet item.

Review of the first circuit
---------------------------

The landed whole circuit was read again at its corners, netlists and CI run logs, with a few cases
simulated. Cases T1 to T10 were mended in the circuit or the benches, T11 once the divider was
drawn, T12 and T13 in the sequencer's ngspice view, and T14 in two drawn blocks. Figures are from
``signoff sim`` on the extracted sample_core and clamp_amp unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - meas keeps seven digits, so the hold-node drifts were 0 or 1 uV and the settling term took
       only 0, 0.45 or 0.9 mV. No function or trim figure held the settled hold offset.
     - high
     - regulate and trim form VH - VSCALE in uV, read it in the middle of the hold, and take the
       light window's drift over ten periods. They print ``hold_offset_mv``. hold_offset now drives
       its gates like the macro does (see the design notes), and the two agree: -0.416 mV in
       regulate against -0.459 mV in hold_offset at tt, and within 0.08 mV at the four crossings. VOUT is read for trimming no earlier than
       17 ms after the bypass releases (five tau_eff at slow_cold, alpha 7.8e-4 a period).
     - ``regulate``, ``trim`` and ``hold_offset`` at every corner; the measurement's tests in
       tests/test_measure.tcl.
   * - T2
     - Overshoot of 190 to 204 mV on the 10 to 0.1 mA release.
     - high
     - A capacitor-coupled rise detector pulls PG toward VIN while VOUT rises, and the two
       detectors hold each other off for about 1 us. Row ``overshoot`` at most 120 mV.
     - ``load_step`` at every corner (80 to 104 mV on the schematic core).
   * - T3
     - The droop detector was held off by 12.5% of its current, so a few percent of mismatch moved
       the amplifier's offset by about 13 mV at 0.1 mA.
     - high
     - 62.5% margin for the droop detector and 60% for the rise detector, on larger devices. Row
       ``ea_load_offset`` at most 2 mV over 30 seeds.
     - ``ea_offset`` with 30 seeds at tt (0.83 mV worst).
   * - T4
     - With RST_N pulsed low at 10 mA, VOUT sat 144 mV low until the clamp released.
     - medium
     - The gate clamp senses the pass current and feeds PG through its diode only above the limit.
       Row ``clamp_engaged`` at most 12 mV; ``ilimit_ma`` is printed beside it.
     - ``clamp_engaged`` at every corner (0.07 to 0.52 mV, limit 38 to 59 mA with VOUT at 0 V).
   * - T5
     - regulate at fast_hot with VIN 1.62 V stopped at the first sequencer edge, and trim repeated
       10 of 18 runs with a 2 ns step.
     - medium
     - The DAC bridges ramp in 2 ns, so the step after a sequencer output change is no longer
       rejected behind d_cosim's time. trim repeats nothing; a collapse fails the run.
     - Every whole-circuit bench at every corner in CI and at the four crossings (make crossings).
   * - T6
     - startup and load_step passed on a dead output.
     - medium
     - startup, load_step, psr and noise print no figure, and loop prints -180 deg, when VOUT is
       more than 30 mV from 1.200 V at the operating point. startup also needs each case to cross
       its band.
     - The five benches.
   * - T7
     - A drawn n-well on M would add capacitance the MOS model lacks, pumping the clamp offset
       onto VH.
     - medium
     - The wells of S1, S2, S3, the dummies and the bypass PMOS sit on CLO. C_M fell from 13.6 to
       6.1 fF. Magic's extraction for this kit holds no well capacitance, which is listed as a
       tool item; clamp_loop carries the well as 40 fF on CLO.
     - ``hold_offset`` rows on the extracted core at every corner; ``clamp_loop``.
   * - T8
     - hold_offset was fed through the first divider's 97 kohm.
     - low
     - The real trim_divider at code 16 feeds every path.
     - ``hold_offset``.
   * - T9
     - The bypass NMOS puts an n+ junction on VH, against a note that none sees bias; a stale
       7 mV shortfall stayed in the design notes.
     - low
     - Note corrected in sample_core; its leakage is 9 fA at ff and 100 C, about 0.2 uV of settled
       offset. The stale sentence is gone.
     - ``hold_offset`` at fast_hot.
   * - T10
     - benches/core_dev.sp was in no configuration and held a behavioural source.
     - low
     - Removed. clamp_engaged and ea_offset cover what it showed.
     - none needed
   * - T11
     - The trim divider's 18 um rppd string takes 0.127 mm2.
     - medium
     - Narrowing the whole string failed: the head rule sets a unit's length, so a string within
       0.03 mm2 is at most about 4 um wide with 48 kohm at mid code, and such strings missed
       startup at slow_cold (design notes). Mended with narrower end sections at the same
       resistance: the 31 units stay 18 um x 10.35 um, and the end sections are eleven equal
       pieces 7.5 um wide, so the string keeps its impedance. 27,974 um2 drawn.
     - ``divider_area`` on the drawn divider at every corner; ``startup``, ``trim_range`` and
       ``trim_step``.
   * - T12
     - CLK entered d_cosim through ngspice's own bridge, its threshold above VDDL: a VDDL clock
       gave no SMP.
     - high
     - Bridged at half of VDDL, like RST_N; whole-circuit benches drive CLK 0 to VDDL through 100 ohm.
     - ``logic_clock_pulses`` at every corner.
   * - T13
     - The sequencer's model, reset only by an edge, started unreset without a clock in reset,
       releasing BYP and CLMP at RST_N.
     - high
     - A power-up edge resets it; bench clocks start at RST_N.
     - ``logic_clamp_release``, ``logic_bypass_release``, ``startup``.
   * - T14
     - Parts of error_amp's M9/M10 and of ea_quiet's input pair lay more than 20 um from a
       substrate tie (LU.b), which the kit's deck passes when another part of the shape is near one.
     - medium
     - A tie column between M9/M10's middle fingers and a tie under the pair's VSS rail.
     - ``make latchup`` in CI, on every drawn cell.

Review of the third-step plan
-----------------------------

The plan to move Cc off PG and to draw the power stage was read against the landed schematics, the
design notes of the first trial of Cc on COMP and its figures, by reading and hand calculation. A
new user's reading of the project added V1 to V3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - With Cc on COMP the loop gain levels off above gm8/(2 pi Cc) at gm1/gm8, near 0 dB while the
       cascode M8 carries the input device's current. The current buffer's pole pair peaks on that
       level, which matches the trial's -3 dB at 3.6 and 21 MHz and its oscillation at 10 mA.
     - high
     - M8 carries four times the input device's current at four times the width: gm8/gm2 is 4.3
       to 4.5 at both loads and every corner. The detectors that drove the trial into its limit
       cycle are gone.
     - ``loop`` prints both gm's and their ratio (buffer_gm_ratio, at least 3.2), and the level
       beyond four times the crossover (loop_level, loop_level_seeds: six seeds at every corner).
   * - U2
     - loop.sp took the phase at the first falling 0 dB crossing, so a loop that rises back over
       0 dB and falls again past -180 deg printed a healthy margin, and no gain margin was printed.
     - high
     - scripts/loop.tcl reads both sweeps, finds every 0 dB crossing, takes the phase margin at the
       last one and the gain margin at every -180 deg crossing, and voids both margins when the
       gain crosses 0 dB more than once. Its tests use Bode data of known poles.
     - ``loop`` (phase_margin, gain_margin, loop_crossings and the seeded rows). On the trial
       design with seed 5 it reads loop_level -2.96 dB and fails (design notes).
   * - U3
     - Extraction is capacitance only, so no run saw the VIN and VOUT straps of the power stage.
     - high
     - The straps are sized by drop, 0.072 and 0.12 ohm at 100 C, hand-computed in
       layout/pass_device.tcl and entered in spice/ldo_analog.spice as wire estimates, with VOUT
       sensed at the load end. pass_drop runs the drawn block with Magic's resistance network.
     - ``load_step`` at every corner; ``pass_drop`` (signoff/pass_device.toml).
   * - U4
     - Cc drawn in pass_device would put COMP, a node inside error_amp, on a route between blocks
       with no wire estimate.
     - medium
     - Cc is inside error_amp, from VOUT to COMP beside M8, so COMP stays inside one leaf.
     - ``loop`` at 10 mA on the drawn error_amp, whose Cc sits beside M8 with its Metal5 plate on
       VOUT; ``error_amp_phase_margin`` in signoff/error_amp.toml.
   * - U5
     - Seeded loop and load-step runs and a pass device of 200 extracted fingers add to a CI run
       that already took 900 to 1500 s.
     - medium
     - Loop seeds at every corner (.ac), load-step seeds at tt only. The pass device is 8 fingers
       of 250 um, so it extracts as 8 devices.
     - CI's own time, printed by .ci/run.
   * - V1
     - ``make datasheet`` with no run emptied the committed table before it failed.
     - medium
     - scripts/datasheet.tcl checks every file of the run first, writes to temporary files and
       renames them only when all are written, and says how to make a run.
     - tests/test_datasheet.tcl.
   * - V2
     - No ``make help``, and no way in the README to run one bench at one corner.
     - low
     - ``make help``; the README's "Running one bench" gives the command, the bench and corner
       names, times, where results land and the units of what ``make regulate`` prints.
     - none needed
   * - V3
     - The README's results named no run and stated no verdict.
     - low
     - The README names the clean-clone CI run behind its table (commit, date, time) and its
       verdict and open items beside it.
     - none needed

Review of the fifth to seventh steps
------------------------------------

The plan for the two-stage loop, the chopped first stage and the drawn macro was read against the
landed netlists, the design notes and the figures, by reading and hand calculation. The plan was
corrected for each finding before any of that work began. Those steps are not built yet, so W1 to
W6 are covered by no run today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - An SSF whose follower drain drives PG through a gain stage cannot span PG's range (0.5 V at
       10 mA and slow_cold to VIN - 0.38 V at 0.1 mA), and a common-source stage there makes the
       local loop positive.
     - high
     - The follower's drain current is folded into PG through an NMOS common-gate device, PG loaded
       by a PMOS source on a VIN diode.
     - Not covered yet: the two-stage loop is not built.
   * - W2
     - A fixed r1-c1 in the SSF cannot serve both loads, because the pass device's gm moves about
       100 times from 0.1 to 10 mA.
     - high
     - r1 as a MOS resistor from a sense copy of the pass current, about 1/sqrt(gm_p).
     - Not covered yet: the two-stage loop is not built.
   * - W3
     - The notch's charge share adds a pole near f_ch ln(1.5)/(2 pi) and up to a period of delay,
       which a 50 kHz outer crossover cannot carry, and .ac freezes the notch.
     - high
     - Chopping at 781.25 kHz, outer crossover at most 15 kHz at the fastest corner, the notch
       transparent until BYP releases, the outer margin read from a transient step or a
       discrete-time model.
     - Not covered yet: the chopped stage is not built.
   * - W4
     - With the sequencer outside the macro, EN low while the sequencer runs sinks VH through a dead
       clamp amplifier, and at EN rising the bypass is already released.
     - high
     - The sequencer's routed block sits inside the drawn macro, with EN gating its reset.
     - Not covered yet: the macro is not drawn.
   * - W5
     - PGOOD at -5% clears on load steps that meet the undershoot row, and a VREF-referred rising
       threshold may never rise on a trimmed part.
     - medium
     - The falling edge is filtered for 2 us in logic, rising needs the start-up count and the
       comparator, and the comparator is referred to VSCALE.
     - Not covered yet: PGOOD is not built.
   * - W6
     - VOUT rings for about three cycles at 25 to 30 MHz at the start of the 0.1 to 10 mA edge, the
       large-signal face of the current buffer's pole pair.
     - medium
     - The load-step bench prints the ringing it sees, and the two-stage loop is judged on it.
     - Not covered yet: the two-stage loop is not built.
   * - W7
     - The README and the design notes named different designs for the last run of the crossings.
     - low
     - One statement, from the run that was made: the crossings were run again with every block
       drawn, and both documents name that run.
     - ``make crossings`` (doc/design_notes.rst, Crossings of the ranges).
