Design notes
============

Every failure met while the design was brought up, with its cause and the fix. Figures come from
``signoff sim`` at tt unless a corner is named. Notes from before the core was drawn use the
schematic throughout. The Layout notes, the crossings and the bench notes that name the drawn core
use the extracted sample_core and clamp_amp, with every other block on its schematic. The notes
on attempt 4 of the supply rejection work use the schematic pass device until it was drawn; the
figures after that, and the pass_device notes under Layout, use its extraction. The notes on
error_amp, ldo_bias, gate_clamp, level_shift and trim_divider under Layout say which blocks were
drawn in each run. From then on every analog block of the whole circuit is its extraction, and
only the sequencer's sg13g2_buf_2 buffers are the kit's schematic netlists.

Circuit
-------

Hold capacitor never reached VSCALE before the bypass released
   Symptom: in the first whole-circuit run VH was 0.855 V at bypass release, with VSCALE at 1.2 V.
   Cause: the bypass was a PMOS alone. C_hold pulls VSCALE down to about 0.66 V while it charges,
   below the sg13_hv PMOS threshold of 0.8 to 1.0 V, so the bypass sat in subthreshold and passed
   about 1.5 uA. Fix: the bypass is a transmission gate. An sg13_hv NMOS of the same size, gated by
   the BYP shifter's true output, carries the low part of the ramp.

Tap tree starved of gate drive
   Symptom: with the transmission gate, VSCALE itself fell to VH and rose at 26 mV/us. Cause: the
   tree's wells were on VIN, so body effect lifted \|Vth\| close to the 1.2 V of gate drive, and
   4 um switches passed only 1.6 uA into 60 pF. Fix: the 62 switches are 16 um wide with their
   wells on VREF, which lies above every tap, so no junction can forward-bias. The divider alone now
   brings 60 pF to within 5 mV in 30 us. The divider was later rebuilt with a lower output resistance,
   and startup now prints VH - VSCALE at bypass release of -0.13 to -0.26 mV over the corners.

Settled hold offset of +12 mV at the first cut of sample_core
   Cause: the dummies and S3 put about 0.7 fC a cycle onto VH. Each dummy hands its channel charge
   back when sampling starts, and S3's turn-off charge on M is shared onto C_hold. Fix: S3 is
   0.3 um and the dummy for S2 on M a quarter of S2, found by a width sweep, which gives
   -0.52 mV (hold_offset).

The divider's output resistance entered alpha
   Cause: during the 20 ns pulse the 97 kohm divider source sat in series with R. Fix: 2 pF on
   VSCALE inside sample_core supplies the pulse.

Undershoot of about 200 mV on the 0.1 to 10 mA step
   Cause: almost all of it falls in the first 60 to 100 ns of the edge. The pass device needs about
   100 mV more gate drive to go from 0.1 to 1 mA, and the error amplifier cannot discharge Cc quickly
   at its light-load bias. More bias and a steeper adaptive gain reached about 140 mV, and a
   level-threshold boost about 120 mV. Fix: a capacitor-coupled droop detector in error_amp pulls PG
   down only while VOUT falls, and draws no static current from PG. Undershoot is now 60 mV in the
   whole circuit (load_step). Overshoot on release is 190 mV. No row limits it, and there is no
   matching pull-up yet.

VOUT 4.5 mV high and -3.9 mV of load regulation at fast_hot (error_amp alone)
   Cause: at light load PG sits at VIN - 0.38 V, where the output stage ran out of headroom. Fix:
   twice the width in the top PMOS and cascodes.

Gate clamp did not limit
   Cause: with the switch on the PG side and its body at VIN, the diode was starved. Fix: the switch
   is on the VIN side, and the diode 2.5 um wide. The limit is 22 mA at tt, 15 to 30 mA over corners.

Clamp amplifier headroom at 1.62 V
   Cause: the sg13_hv PMOS threshold of 0.8 to 1.0 V left no room for the NMOS pair under a long
   mirror. Fix: a W/L of 1 mirror keeps 0.23 V on the pair at slow_cold.

Trim divider units 10 um long broke the head rule at bcs and -20 C
   rppd's heads are 35 ohm um over the width at each end, so their share of a unit depends on its
   length alone. In the kit's model they fall 950 ppm/K while the body rises 170 ppm/K, so the share
   is largest with bcs resistors at -20 C, where the 18 um x 10 um units had 3.05%. Fix: the units
   are 10.35 um long and both sections 3.5% longer, which keeps the step at 1.4505e-3 of VREF and
   mid code at 1.200 V. The rppd bodies take 131,472 um2.
   Figures from ``signoff sim`` with ``--samples 6`` on the schematic divider, with the extracted
   sample_core as its load (divider and divider_heads), are listed below. The step ratio is
   step_max_mv of the nominal run over 1.350 V.

   .. list-table::
      :header-rows: 1

      * - corner
        - step ratio
        - range_pct, worst seed
        - step_max_mv, worst seed
        - heads of a unit, -20 / 100 C
        - heads of top, bottom section
      * - tt
        - 1.4506e-3
        - 2.531%
        - 1.965 mV
        - 2.67 / 2.33%
        - 0.044%, 0.027%
      * - slow_cold (wcs)
        - 1.4491e-3
        - 2.528%
        - 1.963 mV
        - 2.43 / 2.12%
        - 0.040%, 0.024%
      * - fast_hot (bcs)
        - 1.4511e-3
        - 2.532%
        - 1.966 mV
        - 2.95 / 2.58%
        - 0.049%, 0.030%

   divider_heads runs every rppd instance of the netlist at its own length and at twice it with the
   corner's resistors, at -20 and 100 C, and takes the heads as 2 R(l) - R(2l). startup gives
   13.5 us at tt, 17.5 us at slow_cold and 10.0 us at fast_hot, with VH - VSCALE at bypass
   release of -0.18, -0.14 and -0.26 mV, as before.

The trim divider cannot be narrowed to 0.03 mm2
   The budget allows 0.03 mm2 of rppd, a quarter of the 18 um string's. Narrower units at the same
   L/W would keep its impedance, but the head rule sets a unit's length, not its width: at least
   10.3 um. The step of 1.4505e-3 then sets about 7.2 mm of string, and 0.03 mm2 allows at most
   about 4 um of width. The string's resistance rises from 102 to 487 kohm and its output
   resistance at mid code from 10 to 48 kohm. Mismatch stays small: a hand-run deck of 100
   instances at each of two seeds gave a unit sigma of 0.25 to 0.27% at 3.6 um x 11 um and 0.10 to
   0.12% at 18 um x 10 um, against 0.5% allowed. C_hold charges through the 48 kohm, the tree and
   the bypass at start-up. We tried the sizes below, with the extracted sample_core and clamp_amp.
   startup runs with reset at 0 and at 10 us and both loads, and the worst case is shown.

   .. list-table::
      :header-rows: 1

      * - string, tree width
        - startup at tt: settle, VH - VSCALE at release
        - startup at slow_cold
        - regulate at tt
      * - 3.7 um x 10.8 um units (28,194 um2), 16 um
        - 28.7 us, -1.58 mV
        - not run
        - not run
      * - 3.9 um x 10.35 um units (28,507 um2), 16 um
        - 26.9 us, -1.13 mV
        - not run
        - met, 1.03 mV
      * - the same, 32 um
        - 25.0 us, -0.77 mV
        - no figure: VOUT 17.6 mV below final at 60 us, outside the 1% band
        - not run
      * - the same, 64 um
        - 24.2 us, -0.67 mV
        - no figure: 12.7 mV below final against a 12.0 mV band
        - not run
      * - the same, 128 um
        - 24.4 us, -0.70 mV
        - 31.2 us, -2.63 mV at release, 11.8 mV below final at 60 us
        - no figure
      * - the same, 16, 32, 128, 256 and 512 um from the taps to VSCALE
        - not run
        - no figure: 15.4 mV below final
        - not run
      * - the same, 16, 16, 64, 256 and 512 um
        - not run
        - no figure: 18.1 mV below final
        - not run

   At slow_cold the reset at 0 is the binding case. The bypass releases at 30.7 us while VSCALE is
   still rising, and VH then closes the gap only with the filter's time constant of milliseconds.
   A wider tree shortens the charge, but with the 128 um tree VSCALE settles with a time constant of
   about 1 us after a code change, from the tree's capacitance on 48 kohm. regulate reads its
   far-code window 1.8 us after the change, finds alpha of -0.028 per period and gives no figure.
   With the 3.9 um string, divider, divider_heads and hold_offset met their rows at tt (range_pct
   2.532%, step_max_mv 1.973 mV, heads 2.67%, settled offset -0.46 mV), and the heads reached 2.96%
   at fast_hot. The 18 um string stays, and divider_area stays open at 131,472 um2.

Divider area met with narrower end sections
   The head rule binds the tap units, not the end sections, whose heads are a small share of a
   long piece. The 31 units therefore stay 18 um x 10.35 um, and the two end sections keep their
   resistance at 7.5 um: RT1 is one piece of 267.46 um (9.27 kohm) and the bottom section ten
   pieces of 264.27 um (91.56 kohm), so all eleven pieces are within 1.2% of each other and are
   drawn side by side. At 7.5 um a piece measures 34.61 ohm/um plus 9.34 ohm of heads. The string
   keeps its resistance, so start-up and the output resistance at mid code stay as they were.
   The rppd bodies take 27,602 um2 in the schematic and 27,974 um2 drawn with the two dummy units,
   and divider_area now reads the drawn divider in the netlist that each divider run simulates.
   The step ratio is 1.4506e-3 at tt and code 16 gives 1.2010 V at VSCALE. Figures with the drawn
   divider are under Layout (Figures that moved with each drawn block).

Level shifter pulse width 11% long at slow_cold
   Cause: OUT was taken from one latch node and OUTB from the other, so one edge carried the input
   inverter's delay twice. Fix: both outputs come from one latch node, and a wider input inverter
   brings the error to 0.9%.

Overshoot of 190 to 204 mV on load release
   Cause: at 10 mA the amplifier's gm is about 85 uS, set by the 1 MHz UGF, so tens of mV of error
   give only a few uA while PG must rise about 0.4 V, and Cc couples about 9% of PG's swing into
   VOUT. Fix: a capacitor-coupled rise detector (CR 8 pF into a PMOS common-gate stage) pulls PG
   toward VIN only while VOUT rises. Overshoot is now 80 to 104 mV over the corners (load_step).

The two detectors oscillated against each other
   Symptom: VOUT swung between 1.1 and 1.78 V at tt. Cause: a droop kick makes VOUT rebound fast
   enough to fire the rise detector, whose kick turns the pass device off, so VOUT falls at
   I_load/C_out (0.67 V/us at 0.1 mA), well above the droop threshold, and the droop detector fires
   again. Fix: each detector holds the other off for about 1 us (nodes INH and INHB).

A dip after the release
   After the overshoot VOUT falls 32 to 49 mV below 1.2 V in the error-amplifier block, because
   PG sits above its light-load value while the droop detector is held off. A shorter hold let
   the droop detector fire again and gave a second peak of 121 to 138 mV, so the pull-up mirror is
   x20 as a compromise. No row judges the dip.

Droop detector held off by 12.5%
   A few percent of mismatch between MPDDO and MNS turned MD on, and MPD then sank twenty times the
   excess from PG, moving the amplifier's offset by about 13 mV at 0.1 mA. Raising the margin
   alone cost speed: undershoot went to 96 to 169 mV, because at a low standing current MCG needs a
   large VGS step, and the 10u/2u mirror was slow. Fix: 2 uA standing current, a 5u/1u x4 mirror,
   CF 8 pF and a 13 uA sink, a margin of 62.5%. ea_load_offset reads 0.83 mV worst over 30 seeds.

The amplifier could not override the diode gate clamp
   Cause: the diode was a 1:800 mirror of the pass device, so it took 12.5 uA at 10 mA, and for any
   mirror clamp the limit over full load equals the amplifier's full sink over its sink at 12 mV of
   error. Fix: the clamp senses the pass current through a one-finger copy into an rppd returned
   to CLMPB, and its diode feeds PG only above the limit (38 to 59 mA at VOUT = 0 V, against 68 to
   147 mA with no clamp). With the clamp engaged VOUT moves 0.07 to 0.52 mV at 10 mA
   (clamp_engaged). gate_clamp has no ground pin, so the sense resistor returns through CLMPB,
   and a second switch blocks the path to PG once the clamp is released.

Clamp diode's well on its own node
   Symptom: VOUT 70 mV high at 0.1 mA with the clamp engaged at fast_hot, and startup at fast_hot
   took 30.9 us. Cause: PG's p+ at 1.60 V forward-biased into the diode's well at 0.96 V. Fix: the
   well is on VIN.

Layout
------

Hold offset of +3.9 mV when the wells moved to CLO
   Symptom: hold_offset read +3.94 mV on the schematic and +2.22 mV extracted, against 1.65 mV.
   Cause: the switches' gate-to-bulk charge now lands on CLO instead of M, which undid the dummies'
   balance. Fix: a sweep of the dummy on M (0.45u +3.94 mV, 0.30u +0.11 mV, 0.15u -2.74 mV on the
   schematic). D2M is gone and D1M stays at 0.3u.

KLayout DRC on the first sample_core
   NW.e1 needed a wider n-well around the tap ring, TGO.f a thick-oxide mask over the rings and
   SBN, M1.b a hand-drawn gate contact 0.6 um above the channel (the generator puts it 0.17 um from
   the source and drain Metal1 at w <= 0.3 um), M1.d Metal1 strips under source and drain, MIM.e
   and TM1.b a TopMetal1 bar 1.64 um above the plates, and TV1.d a TopVia1 smaller than its pad.

Stale Magic views
   A .mag left by an earlier build was loaded again and broke the GDS write. The scripts delete
   their cells first and save no .mag.

LVS and DRC on the first clamp_amp
   The PMOS row's X drain track stopped short, so one MP1 finger's drain sat alone on a small
   Metal2 pad (LVS: three PMOS against two, M2.d). The track now runs the whole row. A 0.4 um
   Metal2 pad under the IBCL via sat 0.20 um from the VSS track (M2.b); the pads are 0.3 um.

Whole circuit with the extracted core at fast_hot
   With the 500 ps bridge edges, regulate at fast_hot stopped at 23.5 us in the HOLD shifter once
   the extracted core was in. Removing any one class of coupling capacitance did not cure it, only
   thinning them all. With the 2 ns bridge edges (see below) it runs to its end at a 10 ns or 50 ns
   maximum step.

Output capacitor units over the MIM area limit
   Symptom: the first pass_device drew C_out as 16 units of 79 x 79 um and failed MIM.g in the
   kit's DRC deck. Cause: a 79 um unit is 6,241 um2, over the 5,625 um2 that one MIM device may
   have. Fix: 20 units of 70.7 um (150.18 pF against 149.99 pF), one generator array of 5 x 4.

Pass device fingers cut short by a rule that does not apply
   Symptom: the first drawing had 64 fingers of 31.25 um, on the belief that the latch-up rule
   LU.a caps a finger's width. It passed sign-off, but it extracts as 64 PSP devices. Cause: Magic
   extracts each finger of a generator device as one device and nothing merges them, and LU.a
   binds only wide rows, while a single column has its well ties close to every point. Fix: 8
   fingers of 250 um, as tall as the C_out array, with both gate ends contacted (about 0.2 ns of
   gate time constant a finger). It extracts as 8 devices and 20 capacitors.

Strap resistance in Magic's network
   In the rc extraction of pass_device each strap reads 0.68 ohm, against 0.072 ohm (VIN) and
   0.12 ohm (VOUT) hand-computed at 100 C from the sheet and cut resistances of the kit's process
   specification. Magic joins each finger's source and drain at one point mid-finger, behind about
   0.9 ohm of contact resistance, which the 48 stripes do not have. The block's own row
   (pass_drop) keeps the rc network, so it reads high: 270.7 mV at slow_cold against 219.4 mV on
   the schematic, limit 420 mV. The whole circuit takes the capacitance extraction and the
   hand-computed straps (spice/ldo_analog.spice). Not mended; the row holds with the pessimistic
   figure.

Offset of the drawn clamp
   The hold_offset_clamp rows force the clamp's offset to -6 and +6 mV, which assumes the drawn
   clamp stays inside that. clamp_offset now judges it: CLO - VH of the extracted clamp in its
   hold-state loop over 30 seeds at tt reads -4.07 to +0.70 mV, a mean of -1.49 mV and a sigma of
   1.16 mV (CI run at 35632c8), within the 2 mV sigma of its budget.

Latch-up spacing in the error amplifier's PMOS row
   Symptom: the first error_amp drawing had five LU.a errors. Cause: the PMOS row is 50 um tall
   with its ties only in the ring, which left some p+ up to 30 um from a tie. Fix: a well-tie
   column after M3 and M4.

Latch-up spacing of the NMOS in error_amp and ea_quiet
   Symptom: checked on every part of the N+ diffusion, LU.b found four parts of error_amp's
   M9/M10 and seven of ea_quiet's input pair more than 20 um from a substrate tie, while the
   kit's deck passed both. Cause: both had their substrate ties only in the ring. M9/M10's 64 um
   channels left their middles about 30 um from it, and the pair's upper ends were about 22 um
   away. The kit's deck reports only a shape that no grown tie touches at all. Fix: a tie column
   between M9/M10's middle fingers, and a tie under the pair's VSS rail. ``make latchup``
   (layout/lu_b.drc) checks every part of every drawn cell in CI, and finds none.

Thick-oxide sliver between two rings
   Symptom: TGO.f, a 0.84 um band of thick oxide between the NMOS and PMOS rings of error_amp.
   Cause: MASKHINTS_THKOX was set twice, and a second ``property`` call replaces the first. Fix:
   one thick-oxide box over both rings. In trim_divider the kit's 0.3 um hv well-tie ring grew a
   0.84 um band by itself, so the tree's well ties there are drawn 0.5 um wide with 0.9 um of well
   around them.

Error amplifier bench with the pass device off
   Symptom: error_amp_loop at slow_cold found VOUT at -9.8 V at the operating point, and the
   margins were void. Cause: a constant 0.1 mA sink lets the solver settle with the pass device
   off. Fix: the bench load fades out below 0.1 V (a tanh of VOUT), as in noise.sp.

Cc's plate order
   The kit's LVS takes a MIM's top plate first, so the schematic now lists Cc as COMP, VOUT. The
   Metal5 plate sits on VOUT and the TopMetal1 plate on COMP, so COMP carries 54 fF of wiring and
   no bottom-plate capacitance (U4).

A Metal2 pad under its minimum area in ldo_bias
   Symptom: M2.d at R1's free end. Cause: the pad there was 0.133 um2 against 0.144 um2. Fix: the
   pad runs on in Metal2. The same rule met the lone via stacks of trim_divider, whose pads are
   now 0.4 um.

Level shifter latch loaded by its own tracks
   Symptom: with the first level_shift drawing in the whole circuit, shift_width rose to 2.17% and
   shift_delay to 1.95 ns. Cause: the latch nodes carried 7.5 to 9.2 fF against the schematic's 1
   to 1.5 fF estimates, most of it coupling between tracks that swing the opposite way (LATCH to
   LATCHB 3.1 fF, LATCH to OUTB 2.7 fF). Fix: LATCH runs beside tracks of its own phase and the
   gate tracks are spaced out, which brought the couplings to 1.9 and 1.3 fF and the figures to
   2.00% and 1.79 ns. The planted latch fault reads 6.4% at slow_cold on this drawing, against
   11.1% on the first.

Gate clamp bench one eighth of the pass device
   Symptom: the first clamp_limit bench limited at 4.5 mA. Cause: the kit's w is a device's total
   width, so w=250u ng=8 stood in for one finger of the pass device. Fix: w=2000u.

Trim divider units too close for EXTBlock
   Symptom: 33 EXTB.b errors along the unit column. Cause: the Makefile copies each rppd cell's pSD
   into EXTBlock, and units at the generator's 0.52 um end spacing leave their pSD 0.16 um apart.
   Fix: 0.7 um between units.

Trim divider vias on the generator's own
   Symptom: 76 M2.b and 4 V1.b errors. Cause: the rppd generator already puts Via1 and Metal2 on
   its heads, and the script's own vias collided with them. Fix: the units are joined in Metal1
   and Metal2 across the heads, and the tap links leave from that Metal2.

A shorter tap unit is caught by LVS
   The first planted divider fault drew RU1 7.35 um long instead of 10.35 um. signoff's LVS
   compares an rppd's W and L within 1% once series pieces are merged, so it failed the fault as
   "XRU1 ... L=10.35 in the schematic and L=7.35 in the layout", before any row ran. A shorter
   unit would not move trim_step anyway, because it lowers its own step and raises the others by
   only its share of the string, about 0.04%. The fault now splits RU16 into two 5.175 um pieces:
   LVS merges them, while the extraction keeps the second pair of heads (3.9 ohm), and the step from
   code 15 to 16 grows 2.4 to 2.6%. On a patched copy trim_step read 2.004 to 2.017 mV over the
   18 runs of the three corners and divider_heads 4.7 to 5.7%.

Figures that moved with each drawn block
   Each block was tried in the whole circuit alone, with the blocks drawn before it, against the
   same benches on its schematic, with ``signoff sim`` on a copy of signoff/pocketldo.toml that
   listed its layout, ``--samples 0`` unless a row's seeds are named.

   .. list-table::
      :header-rows: 1
      :widths: 14 36 25 25

      * - block
        - figure
        - schematic
        - extracted
      * - error_amp
        - phase margin at tt, slow_cold, fast_hot
        - 86.36, 87.52, 84.54 deg
        - 86.17, 87.36, 84.30 deg
      * - error_amp
        - gain margin, loop_level (worst corner)
        - 17.66 dB, -12.37 dB
        - 17.77 dB, -12.43 dB
      * - error_amp
        - ea_load_offset, 30 seeds at tt
        - 1.604 mV (seed 7)
        - 1.225 mV (seed 30)
      * - error_amp
        - rejection at 100 kHz, tt, slow_cold, fast_hot
        - 42.86, 41.42, 43.61 dB
        - 41.75, 40.33, 42.55 dB
      * - error_amp
        - load_step at tt: undershoot, overshoot, kick
        - 30.93, 31.32, 1.16 mV
        - 31.33, 32.84, 0.72 mV
      * - ldo_bias
        - bias_startup at tt, slow_cold, fast_hot
        - 9.25 us worst (slow_cold)
        - 7.42, 9.21, 5.91 us
      * - level_shift
        - shift_width, shift_delay (worst corner)
        - 1.22%, 1.47 ns
        - 2.00%, 1.79 ns
      * - level_shift
        - hold_gap_open, hold_gap_close (least)
        - 19.9, 19.8 ns
        - 20.25, 20.18 ns
      * - gate_clamp
        - clamp_engaged at tt, slow_cold, fast_hot
        - 1.18 mV worst (fast_hot)
        - 0.14, 0.52, 1.18 mV
      * - trim_divider
        - trim_range, trim_step, 6 seeds (worst corner)
        - 2.5283%, 1.9658 mV
        - 2.5283%, 1.9655 mV
      * - trim_divider
        - startup at slow_cold, tt
        - 15.40, 11.92 us
        - 15.25, 11.80 us
      * - trim_divider
        - vout_trimmed, untrimmed_spread at tt
        - 1.631, 13.48 mV
        - 1.634, 13.47 mV

   The offset over seeds fell because the schematic's m copies share one mismatch draw, while
   each drawn finger draws its own. The shifter's width error rose with its drawn latch wiring
   (above). The others moved by less than their run-to-run spread. A whole-circuit transient
   took 5 to 11% longer with the extracted error amplifier (regulate 88 to 90 s against 94 to
   98 s at tt, under the same machine load), and startup at slow_cold 170 s against 165 s with the
   three small cells drawn.

Simulation and benches
----------------------

Sequencer outputs read zero until the first clock edge
   Symptom: the whole circuit's operating point had the bypass open and VH floating at 0 V.
   Cause: the compiled sequencer acts on its asynchronous reset only at an edge. Fix: the d_cosim
   wrapper shows the reset state while rst_n is low, which is what an asynchronous-reset flip-flop
   does from power-up on. A comment starting with the simulator's own name was read as a pragma and
   stopped the build, so it is worded otherwise.

Operating point of the whole circuit failed
   Symptom: gmin and source stepping failed with singular-matrix warnings at the divider's bottom
   nodes. Fix: the whole-circuit benches start from zero (``uic``) with the rail ramping in 2 us,
   which is how the macro powers up anyway.

Ideal load sinks drove VOUT to -8 V
   An ideal current sink pulls an unpowered output below ground. The bench loads fade out below
   0.1 V (a tanh of VOUT over 50 mV) and draw exactly the set current at 1.2 V.

Small-signal benches had no operating point for VH
   In hold VH has no DC path. psr and noise put 1 Gohm from VSCALE to VH, whose pole with C_hold is
   at 2.6 Hz, below the band, and a 1e12 ohm shunt on every node for convergence. VH then sits
   8 mV under VSCALE at DC, which moves no small-signal figure.

Timestep too small at sequencer edges at fast_hot
   Symptom: regulate stopped 30 ns after reset, when HOLD first rose. No solver option helped.
   Fix: the DAC bridges drive the kit's buffers with 500 ps edges instead of 100 ps. The buffers
   still make the real edges.

Timestep collapse during the rail ramp in startup
   Symptom: with RST_N rising at 0, startup stopped at the first sampling pulse (2.57 us at tt,
   5.11 us at fast_hot) with "XSPICE time is behind vtime" from the d_cosim instance. Cause:
   d_cosim cannot step back when ngspice rejects a timestep, and pulses reaching the level shifters
   while VIN is still low made ngspice reject steps right after digital events. Fix: startup runs
   at reltol 1e-3, which a 1% settling band allows; a 2 ns maximum step or trapezoidal
   integration also passed. The message itself still appears a few times a run. The sequencer
   counts edges, not time, so its outputs keep their cycle counts.

Timestep collapse at the first sequencer edges in trim
   Symptom: in CI, several trim sessions collapsed 30 ns after reset (the first HOLD edge), and a
   transient repeated in the same session then ran with the sequencer stuck: VH stayed at 0.07 V and
   the trim read up to 620 mV off. Cause: d_cosim does not recover from an aborted transient within
   its session. Fix: the whole-circuit benches decouple the VDDL bench supply with 100 pF, and for a while
   trim repeated a collapsed procedure in a new session with a 2 ns maximum step. The cause was
   found later (Timestep collapse at the first sequencer edge, below), and the repeat is gone.

A later transient's sequencer outputs
   Symptom: shift_gap's rail-ramp check read the sequencer released although RST_N was held low for
   the whole run. Cause: the check was the second transient of its session. ngspice's Verilator
   shim keeps, across the transients of one session, the last value it passed on for each output
   and passes on only changes from it, while d_cosim starts each transient's outputs at 0. The run
   before ended inside the first 1024 clocks with BYP and CLMP high, so in the check, held in
   reset, they stayed at 0. A hand run of ldo_logic alone at tt (the kit's buffer netlists, on the
   schematic) showed it: a 22 us transient that
   ended with CLMP released and BYP high, then a 3 us transient in reset, read CLMP and SMP high
   and BYP at 0. (This note first read the cause as a reset that did not reach the model.) Fix:
   the ramp check is the first transient. startup's and trim's later transients follow runs that
   ended with BYP and CLMP released, so those outputs are passed on; SMP would not be if a run
   ended inside a sampling pulse, which startup's runs do not and trim's were not checked for.
   The shim is ngspice's, so signoff/pending lists this.

Drift measured to only six digits
   ngspice's meas prints six significant digits, so hold-node drifts came out in steps of 1 uV. The
   hold_offset bench measures VH - VSCALE in uV, and needs reltol 1e-6 with a 2 ns maximum step:
   the settled offset read -0.404 mV at 1e-4 and -0.516 mV at 1e-5 and 1e-6.

A measure cannot use another measure's result in a netlist .meas
   The window edges of regulate and load_step are measured first, so all measures sit in the
   control block.

Timestep collapse at the first sequencer edge
   Symptom: regulate at fast_hot with VIN 1.62 V stopped at 3.01 us with 'timestep too small' at
   the internal source node of the RO dummy (xsample.xd1r), and trim repeated 10 of its 18 runs
   with a 2 ns step. Cause: the step that crossed the clock edge at 3.01 us also took the
   sequencer's first output change, whose 500 ps bridge edge drove the kit's buffers and the level
   shifters so hard that ngspice rejected the step and backed up to 3.0086 us, behind the edge that
   d_cosim had already taken (the log says "XSPICE time is behind vtime"). d_cosim cannot step back,
   so its outputs and the analog time no longer agreed. Fix: the DAC bridges of ldo_logic ramp in
   2 ns. The buffers still make the real edges at the shifter inputs. The same deck then runs to
   its end, and trim no longer repeats a procedure: a collapse fails the run. The message itself
   still appears a few times a run, where no output changes; the sequencer's windows stay exactly
   ten periods (25.600 us) apart.

Timestep collapse inside the load edge of trim
   Symptom: in the clean-clone CI run at f8c19c0 trim at fast_hot with VREF 1.3365 V stopped at
   64.41 us of its code 21 run with "timestep too small" at the SMP level shifter's input gate,
   so vout_trimmed had no figure and signoff failed. The same run repeated it exactly. Cause: the
   0.1 to 10 mA edge ran from 64 to 65 us, across the sampling pulse at 64.43 us. With the loop's
   fast response to the edge in progress, ngspice rejected the step that crossed the sequencer's
   edge and backed up to 64.385 us, behind the edge that d_cosim had already taken ("XSPICE time is
   behind vtime"), as in the collapse at the first sequencer edge above. Fix: the edge runs from
   64.7 to 65.7 us, between two pulses. An edge at 62.2 us was tried first and corrupted the
   settling term instead, because the light window's last gap sample lies half a period after
   61.87 us, inside that edge (settle_remaining_mv -26.5 at tt). With 64.7 us the six trim runs at
   the corners went to their ends, the failing one included, with the figures of CI run 35632c8
   (vout_trimmed 2.03 mV, untrimmed_spread 13.8 mV worst).

CLK read by ngspice's own bridge
   Symptom: ldo_logic clocked as the chip clocks it, from 0 to VDDL at 50 MHz with 1 ns edges
   through 100 ohm, gave no SMP pulse after RST_N at tt, slow_cold and fast_hot (bench
   logic_clock, 0 pulses against 2). The whole-circuit benches had passed because their clock was
   a d_osc event source wired straight to the d_cosim input, which no chip does. Cause: CLK went
   into d_cosim with no bridge of ldo_logic's own, so ngspice inserted its automatic adc_bridge,
   whose threshold is half of its default 3.3 V: a ramp on an analog node into a d_buffer switched
   it at 1.652 V, above VDDL at every corner. Fix: CLK passes through ldo_logic_adc at half of
   VDDL, as RST_N does. logic_clock then counts two pulses at every corner, on the 128th rising
   clock edge after the reset edge and 128.00 clocks later; the row logic_clock_pulses
   holds that, and the fault ldo_logic_clock_unbridged plants the old view. The whole-circuit
   benches and shift_gap now drive CLK from 0 to VDDL with 1 ns edges through 100 ohm, and
   shift_gap gave the figures of the CI run at 6964467 to within 0.1 ns and 0.01% (gaps 20.17 to
   20.45 ns, shifter delay 1.79 ns and width error 2.00% worst).

No reset at fast_hot with an analog clock
   Symptom: with the bridged clock in the whole-circuit benches, startup at fast_hot with RST_N
   rising at 10 ns ended with VOUT at 0.55 V: BYP and CLMP were low from 15 ns on, as after 1536
   clocks. Cause: RST_N is low from time zero, so the sequencer's model sees no falling edge of
   it, and its asynchronous reset acts only at a rising clock edge while RST_N is low. The event
   clock rose at 10.02 ns, 1 ns before the reset edge reached d_cosim; the bridged clock's first
   rising edge reaches d_cosim at the end of its 1 ns ramp plus the bridge's 100 ps, about
   11.1 ns, as RST_N does, and at fast_hot the reset won, so the sequencer started unreset. The
   silicon's flops are held by the level. Fix, first in the benches: their clock rose at 5 ns
   and every 20 ns after, so a rising edge fell inside each reset and every reset edge lay 5 ns
   from the nearest rising edge. The fast_hot case then held BYP and CLMP high through reset. The
   view itself was mended later (Sequencer view unreset without a clock in reset, below).

Run time of a clock that ngspice resolves
   An analog clock costs time steps that an event clock did not. load_step at tt, run by hand from
   its signoff folder with ``rusage``: 37 s of analysis with the event clock at CLK (10,054
   accepted points, 35,262 iterations); 207 s with a PULSE source (65,579 points, 179,328
   iterations), because each of its four corners a period cuts the next step to a tenth of the
   step before; 120 s with the same ramps made by a dac_bridge timed by an event oscillator
   (29,201 points, 113,783 iterations). The whole-circuit benches use the bridge; logic_clock and
   shift_gap, which are short, the PULSE source. The figures moved by 0.7 mV at most: undershoot 31.43, 32.08 and 32.01 mV, overshoot
   32.95, 33.25 and 33.25 mV, kick 0.730, 0.725 and 0.723 mV (event clock, PULSE, bridge). KLU
   saved 10% on regulate at tt with the PULSE clock (414 s against 458 s) and is not used.
   On a 20 us cut of load_step at tt, a dac_bridge with 10 ps or 5 ns ramps, bridge delays of
   1 ps or 1 ns at CLK or at the oscillator, and a PULSE source with ``minbreak`` 1.5 ns all took
   10,249 to 23,080 points against 3,479 with the event clock, and a smooth behavioural clock
   (tanh of a sine) into a 20 fF pin 48,419, so no source tried came nearer. In the clean-clone CI
   run at a9f54a2 the whole-circuit runs took 2.3 to 4.2 times their times in the run at 6964467
   (regulate 298 to 313 s against 117 to 137 s, trim 605 to 639 s against 203 to 270 s,
   load_step 157 to 164 s against 45 to 67 s, startup 660 to 685 s against 159 to 164 s), and CI
   took 2692 s against 1112 s, over the 30 minutes it aims at; the row cpu_budget in
   signoff/pending records it.

Sequencer view unreset without a clock in reset
   Symptom: with RST_N low from time zero and CLK held at 0 until 5 ns after RST_N rose, as the
   pin table allows, ldo_logic released CLMP and BYP 0.069 to 0.086 clock periods after RST_N at
   tt, slow_cold and fast_hot (bench logic_clock), against the 1024th and 1536th clock edge. With
   the whole-circuit fixture's clock held at 0 the same way, startup at tt ended at VOUT 0.585 V
   with RST_N at 10 ns and 1.184 V with RST_N at 10.01 us, so it had no settling time (both
   ``signoff sim`` at 669ae3b, extracted blocks and schematic buffers). Cause: the
   compiled model takes its asynchronous reset only at an edge, a falling rst_n or a rising clock
   while rst_n is low. Its registers start at zero, the wrapper forced only the outputs while
   RST_N was low, and the bench clocks that ran through reset had hidden it (No reset at fast_hot
   with an analog clock, above). Fix: ldo_logic gives the model a third input, a power-up marker
   that is high at time zero and falls through half of VDDL at 0.5 ns, and the wrapper resets the
   sequencer on rst_n OR that marker, so with RST_N low the marker's edge resets it and RST_N's
   level holds it, without a clock. ldo_seq, the RTL the flow builds, is unchanged. In the
   clean-clone CI run at d3f7ea9 logic_clock gave 1023.3 and 1535.3 clock periods at every corner
   (rows logic_clamp_release and logic_bypass_release, schematic buffers), startup settled in
   11.4, 15.0 and 9.5 us at tt, slow_cold and fast_hot (extracted blocks, schematic buffers), and the fault ldo_seq_reset_by_edge, which plants the old reset,
   was caught at 0.069 clock periods. The whole-circuit fixture keeps its clock at 0 while RST_N
   is low, through a latch and a gate on the event oscillator, so its clock starts on the first
   whole pulse after RST_N. With the oscillator's phase the first clock edge after each of the
   fixture benches' reset edges (10 ns, 3 us, 10.01 us) falls where it fell before, 25 ns, 3.005
   us and 10.025 us (a hand run of the gate's event models alone, no transistors, gave 10.0255 us
   at half of VDDL). In the CI run
   at d3f7ea9 no figure of the datasheet moved from the run at a9f54a2 by more than 0.2% (ripple
   3.418 to 3.424 uV at tt, function_typ 1.575 to 1.574 mV).

Settling term that only took three values
   ngspice's meas keeps seven significant digits, so VH itself is known to 1 uV and the drift of a
   window came out as 0 or 1 uV. Fix: the whole-circuit benches form VH - VSCALE in uV before meas,
   read it in the middle of the hold, and take the measuring window's drift over ten periods.
   regulate at tt gave the same settled offset at reltol 1e-4 and 1e-5 (0.703 and 0.699 mV).

Block bench 1.2 mV away from the whole circuit
   Symptom: the whole circuit settled with VH 0.70 mV above VSCALE at tt, while hold_offset read
   -0.52 mV. Cause: hold_offset drove the gates with ideal 1 ns pulses, SMP and SMPB at once. In
   the macro SMP comes one inverter after SMPB from the level shifter, with the shifter's own
   edges, which changes the dummies' share of the channel charge by about 0.08 fC a cycle. Fix:
   hold_offset drives each path through the kit's buffers and the level shifters, from pulses shaped
   like the bridges' outputs, and biases each clamp from its own ldo_bias. It then read +0.66 mV at
   tt, 0.04 mV from the whole circuit. This was with the wells on M; after they moved to CLO the
   two gate drives differ by only 0.05 mV, and the drawn core reads -0.46 mV in hold_offset
   against -0.42 mV in regulate at tt.

One loop seed without an operating point
   Symptom: in the first CI run with every block drawn, loop at tt with seed 2 had no figure. The
   10 mA operating point failed in gmin stepping and then in ngspice's transient fallback. Cause:
   the released gate clamp leaves the nodes between its off switches on junction leakage alone,
   and the extracted clamp's node reported a singular matrix. Fix: ``.options rshunt=1e12`` in the
   loop bench, 1 pS from every node. The seeded loop rows then had all 18 figures, and the
   unseeded figures were unchanged to four digits (phase margin 84.331 deg at fast_hot, gain
   margin 17.732 dB at tt, loop_level -12.430 dB at slow_cold).

Drawn amplifier's operating point hung on the extracted device order
   Symptom: with M9/M10 split by the tie column, error_amp_loop at slow_cold fell back to
   ngspice's transient op at 0.1 mA, left VOUT 419 mV off and voided the margins. Cause: the
   extracted devices and their sizes were unchanged, only their order in the netlist moved, and
   the operating point converged for some orders only: of eight shuffled orders of the amplifier
   and pass device, four failed. Fix: ``.options rshunt=1e12`` in the bench, as in loop. All eight
   orders then converge, VOUT at 0.1 mA moves by 2 uV, and the phase margin stays 85.3 deg at
   fast_hot (``signoff sim signoff/error_amp.toml error_amp_loop``, extracted error_amp and
   pass_device).

CI time with every block extracted
   Symptom: the first clean-clone CI run with every block drawn took 1903 s against 1800 s, and
   ``signoff run signoff/pocketldo.toml`` 1750 s of it. Causes: two. hold_offset at slow_cold ran
   622 s, alone at the end, because the extracted divider's 715 capacitors, most of them coupling
   between the tap tree, the trim lines and VSCALE, fill the matrix, and ngspice's default sparse
   solver slows with it. A 6 us cut of the slow_cold deck took 152 s with the extracted divider,
   70 s with its coupling capacitors moved to ground, and 67 s with the schematic divider. The
   second cause was the split-unit fault, listed in pocketldo.toml as well: a fault's rows rerun
   one run after another, so its 18 divider runs took 531 s. Moving hold_offset to the head of the
   bench list did nothing, because signoff starts runs in the order of the rows that use them, the
   locked rows first. Fixes: hold_offset runs with KLU, which took 92 s for the whole slow_cold
   deck against 631 s, and the fault stays in signoff/trim_divider.toml alone, where its divider
   runs take 15 s. KLU moved the settled offsets by 0.005 to 0.072 mV over the corners (for
   example -0.660 to -0.642 mV at slow_cold), which is 0.06 uV or less of drift a period divided
   by alpha. On regulate and load_step KLU saved nothing (97 s against 92 s, 55 s against 51 to
   59 s), so they keep the default. The clean-clone run at 6964467 then took 1112 s.

   .. list-table:: Whole-circuit runs in CI, run folders' file times with eight runs on 8 cores
      :header-rows: 1

      * - bench
        - 7092de2, three blocks drawn
        - 6964467, every block drawn
      * - regulate
        - 76 to 78 s
        - 117 to 137 s
      * - trim, two transients
        - 165 to 220 s
        - 203 to 270 s
      * - load_step
        - 39 to 50 s
        - 45 to 67 s
      * - startup, four transients
        - 164 to 182 s
        - 159 to 164 s
      * - hold_offset
        - 126 to 190 s (35632c8)
        - 128 to 135 s, with KLU
      * - divider
        - 14 s
        - 18 to 41 s
      * - ``signoff run signoff/pocketldo.toml``
        - 863 s
        - 959 s

Other tool behaviour met
   vlnggen names its library after a source ending in .v, so the Makefile links ldo_seq.sv as
   ldo_seq.v. Two d_cosim instances of one library in one simulation crash ngspice 45, so a deck
   holds one ldo_logic. Icarus 13's $isunknown on a concatenation reported known values as
   unknown, so the logic benches use a reduction XOR compared with 1'bx. A ``>`` in a control line
   is a redirection (use ``gt``). Two ``signoff sim`` runs of one bench share a folder, so parallel
   runs take ``--out``. In a control block, ``{param}`` is not expanded in ``tran`` or
   ``alter``, and vectors of an earlier analysis need their plot's prefix (``op1.``, ``tran1.``).
   With an ideal 10 mA sink, one mismatch seed of ea_offset found an operating point with VOUT at
   -7 V, so that bench loads VOUT with resistors.

Schematics of error_amp, pass_device, gate_clamp and ldo_bias
   These four were converted once from hand-written netlists and connect every pin through a net
   label, with no wires. They are the source now and are edited as schematics. The conversion
   script was a one-off aid and is not part of the project.

Crossings of the ranges
-----------------------

The three sign-off corners leave out four crossings that the ranges allow: ss at -20 C with VIN
1.98 V (ss_cold_high), ff at 100 C with VIN 1.62 V and VDDL 1.08 V (ff_hot_low), ff transistors
with wcs resistors and capacitors at 100 C and 1.98 V (ff_wcs), and ss transistors with bcs
passives at -20 C and 1.62 V (ss_bcs). ``make crossings`` runs each block's shortest bench and every
whole-circuit bench there in one go (crossings/crossings.toml, which adds the four corners to
signoff/pocketldo.toml), with no mismatch seeds.

The last run was made on the design of the clean-clone CI run at 6964467, with every analog block
drawn and extracted, on 2026-12-24 (about 8 minutes on 8 cores). Every bench ran to its end at
every crossing, and every row that the run judges was met:

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 38

   * - block
     - bench
     - figure and limit
     - worst crossing
   * - trim_divider
     - divider
     - range_pct at least 2.5, step_max_mv at most 2, divider_area
     - 2.519% at ff_hot_low, 1.966 mV at ff_wcs, 27,974 um2
   * - sample_core
     - hold_offset
     - settled offset within 1.65 mV, with -6 and +6 mV clamp offset within 3.65 mV
     - -1.086, -1.875 mV at ss_cold_high, +0.678 mV at ff_hot_low
   * - clamp_amp
     - clamp_loop
     - pm_deg at least 45
     - 81.1 deg at ff_hot_low
   * - error_amp, pass_device
     - loop
     - phase margin, gain margin, loop_level, crossings, buffer_gm_ratio
     - 84.4 deg at ff_hot_low, 16.6 dB at ss_cold_high, -12.39 dB and 4.17 at ff_wcs, one crossing
   * - error_amp
     - ea_offset
     - load_offset_mv, no seeds (the row's 2 mV is judged at tt with 30 seeds)
     - 2.16 mV at ff_hot_low, over 2 mV; listed in signoff/pending (below)
   * - gate_clamp
     - clamp_engaged
     - vout_err_mv at most 12
     - 1.07 mV at ff_wcs
   * - ldo_bias
     - bias_start
     - start_us at most 50
     - 9.19 us at ss_bcs
   * - level_shift
     - shift_gap
     - gaps at least 5 ns, delay at most 5 ns, width error at most 5%, ramp
     - 20.26 and 20.18 ns, 1.77 ns at ss_bcs, 2.42% at ff_hot_low
   * - whole circuit
     - regulate
     - vout_err_mv at most 12 and 30, ripple at most 0.5 mV
     - 3.70 mV at ff_hot_low, 0.008 mV at ss_cold_high
   * - whole circuit
     - trim
     - vout_err_mv at most 6 at both reference limits, untrimmed spread
     - 2.09 mV at ss_cold_high with VREF 1.3365 V, 14.1 mV at ff_wcs
   * - whole circuit
     - load_step
     - undershoot 80 mV, overshoot 60 mV, kick 10 mV, settling 5 mV
     - 36.9 and 40.2 mV at ff_hot_low, 3.9 mV at ff_wcs, 0.002 mV
   * - whole circuit
     - startup
     - settle_us at most 50
     - 15.3 us at ss_cold_high
   * - whole circuit
     - psr, noise
     - rail rejection at least 25 dB; noise stretch row
     - 40.7 dB at ss_cold_high (23.9 dB at 1 MHz, ff_hot_low), 39.7 uVrms at ff_wcs
   * - model
     - model
     - tone_atten_db at least 20, tau_error_pct at most 10
     - 26.1 dB at ff_hot_low, 1.29% at ff_wcs

The load-dependent offset of the error amplifier is the one figure over a limit. At ff_hot_low
the unseeded change of VOUT - VH from 0.1 to 10 mA is 2.16 mV (2.40 mV at 0.1 mA, 0.24 mV at
10 mA) against the 2 mV that ea_load_offset holds at tt over 30 seeds. The schematic amplifier
gives 2.17 mV there too, so the drawing did not cause it. At 0.1 mA PG sits 0.38 V under the
1.62 V rail, which leaves the output branch's PMOS cascode little headroom at 100 C, and the
folding branches no longer balance. It stays listed in signoff/pending until the two-stage loop
replaces this amplifier. The runs below were made on earlier designs and are kept as records.

Earlier runs
~~~~~~~~~~~~

The figures below are from the first run, with sample_core and clamp_amp
extracted and the other blocks on the schematic, no mismatch seeds, on the design of the
clean-clone CI run of 1492 s (10.35 um divider units, Cc on PG), with the model bench added to the
list. Every bench ran to its end at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 14 24

   * - block
     - bench
     - figure and limit
     - result
     - worst crossing
   * - trim_divider
     - divider
     - range_pct at least 2.5, step_max_mv at most 2
     - met
     - 2.519% at ff_wcs, 1.966 mV at ss_bcs
   * - sample_core
     - hold_offset
     - settled offset within 1.65 mV, with -6 and +6 mV clamp offset within 3.65 mV
     - met
     - -0.969, -1.701 mV at ss_cold_high, +0.562 mV at ff_hot_low
   * - clamp_amp
     - clamp_loop
     - pm_deg at least 45
     - met
     - 81.1 deg at ff_hot_low
   * - error_amp, pass_device
     - loop
     - pm_deg at least 45
     - met
     - 67.1 deg at ff_hot_low
   * - error_amp
     - ea_offset
     - load_offset_mv (no seeds), limit 2 with seeds
     - met
     - 0.97 mV at ff_hot_low
   * - gate_clamp
     - clamp_engaged
     - vout_err_mv at most 12
     - met
     - 0.57 mV at ss_bcs
   * - ldo_bias
     - bias_start
     - start_us at most 50
     - met
     - 9.2 us at ss_bcs
   * - level_shift
     - shift_gap
     - gaps at least 5 ns, delay at most 5 ns, width error at most 5%
     - met
     - 19.8 ns, 1.42 ns at ss_bcs, 1.27% at ff_hot_low
   * - whole circuit
     - regulate
     - vout_err_mv at most 30, ripple at most 0.5 mV
     - met
     - 1.78 mV at ff_wcs, 0.008 mV at ss_cold_high
   * - whole circuit
     - trim
     - vout_err_mv at most 6, both reference limits
     - met
     - 2.03 mV at ss_bcs, VREF 1.3635 V
   * - whole circuit
     - load_step
     - undershoot at most 80 mV, overshoot at most 120 mV
     - met
     - 74.6 and 103.6 mV at ff_hot_low
   * - whole circuit
     - startup
     - settle_us at most 50
     - met
     - 16.0 us at ss_cold_high
   * - whole circuit
     - psr, noise
     - stretch rows
     - psr missed, noise met
     - psr 13.0 dB at ss_cold_high, noise 23.5 uVrms at ff_wcs (after the holding resistor below)
   * - model
     - model
     - tone_atten_db at least 20, tau_error_pct at most 10
     - met
     - 26.1 dB at ff_hot_low, 1.29% at ff_wcs

At every crossing, trim's verify run settled with VH - VSCALE within 0.09 mV of hold_offset at the
same crossing (-0.967 against -0.969 mV at ss_cold_high, 0.225 against 0.211 mV at ff_hot_low).

psr and noise gave no figure at first at the crossings. Their operating point put VOUT 57 mV low at
ss_cold_high, because about 60 pA leaves VH in the DC operating point there and the 1 Gohm that
stands for the held charge turned it into 59 mV. The switched hold does not show this leakage
(hold_offset reads -0.97 mV there, as at slow_cold), so the holding resistor is now 100 Mohm and
noiseless, and VOUT sits 5 mV from 1.200 V.

CPU time of one whole-circuit transient, measured with ``signoff sim`` while other runs shared
the machine (load 4 to 8 on 8 cores): regulate 175 s at tt and 185 s at slow_cold (87 us, single
thread), each of trim's two transients about 160 s at tt, load_step 61 s at fast_hot, startup 75 s
a case at tt. The plan's budget of 45 s is missed and stays listed as cpu_budget. A 50 ns maximum
step saved 10 to 13% and moved the settled offset by 0.03 mV, so regulate and trim run with it,
startup with 20 ns, and hold_offset reads its drift after 12 pulses instead of 20 (-0.459 against
-0.457 mV at tt), which brought CI from 1854 s to under 30 minutes. The 2 ns bridge edges cost
about 4%.

The crossings were run again on the recompensated loop. ``make crossings`` on the design of the
clean-clone CI run at 35632c8 (Cc 11.2 pF, pass device extracted) ran every bench to its end but
one, and met every row but two and divider_area:

- load_kick read 11.3 mV at ff_wcs (limit 10 mV). It was mended with Cc 9.4 pF (Dip after the
  release at ff_wcs, under Supply rejection).
- trim at ff_hot_low with VREF 1.3635 V stopped with "timestep too small" at 5.55 us, at the first
  sampling pulse of its code 9 run, on the node vtrim4#branch, so vout_trimmed and
  untrimmed_spread had no figure there. The cause was not found.

On the design with Cc 9.4 pF, trim, load_step, loop and psr were run again at the four crossings
(``signoff sim crossings/crossings.toml trim load_step loop psr --corner
ss_cold_high,ff_hot_low,ff_wcs,ss_bcs --samples 0``, 3.6 minutes). Every run went to its end,
including both trim sessions at ff_hot_low, and every row was met: vout_trimmed 2.05 mV (ss_bcs),
untrimmed_spread 14.0 mV, undershoot 36.1 mV and overshoot 38.2 mV (ff_hot_low), load_kick 4.6 mV
(ff_wcs), phase margin 84.6 deg, gain margin 16.5 dB, loop_level -12.3 dB, rejection 41.9 dB at
100 kHz. The other benches were not run again on 9.4 pF. On 11.2 pF they gave at the crossings:
noise 39.6 uVrms (ff_wcs), quiescent current 76.6 uA (ff_hot_low), startup 16.1 us and
hold_offset_charge -0.97 mV (ss_cold_high), model_tau 1.29% (ff_wcs), tone_rejection 26.1 dB
(ff_hot_low) and clamp_engaged 1.07 mV (ff_wcs). The collapse in trim was not seen again there,
but one of the same kind then stopped trim at fast_hot in CI (Timestep collapse inside the load
edge of trim, under Simulation and benches). With the load edge moved to 64.7 us, trim and
regulate ran to their ends at all four crossings (vout_trimmed 2.05 mV at ss_bcs,
untrimmed_spread 14.0 mV at ff_wcs, function 3.53 mV at ff_hot_low), and so did trim's twelve
mismatch runs at tt (vout_trimmed_mismatch 1.89 mV). A collapse fails the run, so CI would show
another.

Sequencer flow
--------------

ldo_seq goes through the stock OpenROAD flow on sg13g2_stdcell at 50 MHz. ``tclsh flow/flow.tcl``
runs it in build/flow, and the flow bench of signoff/pocketldo.toml runs the same script in its own
folder ($SIGNOFF_DIR/orfs). The script empties its work folder, writes three small hook scripts
there (routing tracks, the global router's layer adjustment and a per-corner report at the end of
the final step), runs ``make -f $FLOW_HOME/Makefile`` with flow/config.mk and reads the reports.
A failed make, a missing report or a line it cannot parse stops the bench with an error.

The stock reports give only the worst path over both corners, so the final hook writes each
corner's setup and hold slack, the antenna violations that ``check_antennas`` finds and the nets
without wires into 6_flow_checks.rpt. The DRC count is read from the detailed router's
5_route_drc.rpt. worst_slack_ns is the lowest of the four slacks, and violations is the sum of DRC
violations, antenna nets and unrouted nets.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - clock
     - clk, 20 ns, 0.25 ns uncertainty
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired and timed together
   * - derate
     - 0.95 early, 1.05 late (set_timing_derate in flow/ldo_seq.sdc)
   * - outputs
     - 4 ns output delay, 5 fF load (the macro's sg13g2_buf_2 inputs)
   * - rst_n
     - false path, driven by an sg13g2_buf_2
   * - hold repair
     - HOLD_SLACK_MARGIN 0.1 ns
   * - floorplan
     - core 100.8 by 102.06 um (210 sites, 27 rows), 20 um or more to the die edge
   * - clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
   * - routing
     - tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment 0.3
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap
   * - run
     - NUM_CORES 2, OR_SEED 7, SystemVerilog read by slang

rst_n is the SoC's power-on reset and has no relation to clk, so it is not timed. This is safe
because the first edge after its release changes only count[0] (0 to 1) and smp (1 to 0). If a
release close to that edge is seen by one of them a cycle late, the sequence starts one cycle later
or smp stays high one more cycle while hold is still low, and either is harmless.

The figures below come from ``signoff sim signoff/pocketldo.toml flow --corner tt --out
build/sim_flow``, on the routed design with the flow's OpenRCX parasitics. Two such runs and a
standalone run of the script gave the same figures.

.. list-table::
   :header-rows: 1

   * - corner
     - setup slack
     - hold slack
   * - slow
     - 14.357 ns
     - 0.765 ns
   * - fast
     - 15.171 ns
     - 0.171 ns

worst_slack_ns is 0.171 ns (hold at the fast corner), and violations is 0 (no DRC violation, no
antenna net, no unrouted net), so flow_slack and flow_violations are met on the first recorded
attempt. Synthesis gives 53 cells (15 flip-flops), and the final design holds 88 instances,
hold delay cells and clock buffers included. make took 89 and 98 s in two such runs (94 s
standalone), with other runs on the machine, and detailed routing is about 19 s of it. The first run gave a core of 99.84 by 94.5 um, because the
floorplan snaps a core given as 20 20 120 120 inward to the site and row grid. The core is now given
on the grid.

The planted sequencer fault (tests/faults/ldo_seq_hold_window.patch) writes hold's low window with
the counts after the edge (127, 0, 1) in place of the counts before it (126, 127, 0). HOLD then
falls on the edge where SMP rises, so S3 opens exactly as S1 and S2 close. ``tclsh
benches/logic.tcl`` in a patched copy prints failures = 54 (the hold-gap checks at every pulse),
against 0 on the clean RTL. In the clean-clone CI run of 1492 s the faults check read logic_bench as
54 under the patch, so the fault is caught.

Trim procedure
--------------

The part is trimmed in one insertion at 25 C and 1.8 V, with VDDL at 1.2 V. ``trim::run`` in
scripts/trim.tcl holds RST_N low, sets code 16, releases RST_N and waits ``trim::settle_time``,
which is the 17 ms after the bypass release from the README's operating rules plus the 1536
clocks to that release. It then reads VOUT and picks the code whose predicted output is nearest
1.200 V, one nominal step (the divider's step ratio times 1.350 V) a code. The code is applied the
same way, under reset, and after a second wait VOUT is read again and must lie within 1.200 V
+-6 mV. The procedure returns the code and both readings.

The tester's actions are passed in as commands, so the procedure itself does no I/O:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - command
     - on a tester
     - in benches/trim.tcl
   * - ``set_pin RST_N 0|1``
     - drives RST_N
     - recorded only, because every transient starts from reset and RST_N rises at 3 us
   * - ``set_pin TRIM code``
     - drives TRIM[4:0] (``trim::bits``)
     - ``alterparam trim_code``, with the drift reference at the far end code; refused while
       RST_N is high
   * - ``wait seconds``
     - waits
     - adds up the time asked
   * - ``read``
     - measures VOUT
     - runs the regulate deck's 87 us transient and returns VOUT at 0.1 mA plus the settling still
       to come (``measure::remaining``); refused after a wait shorter than ``trim::settle_time``

Every failure is an error that names its step and the reading: a reading that is missing or not a
number, a reading at code 16 more than half a step beyond the reach of codes 0 to 31, a tester
command that fails, and a trimmed VOUT outside 6 mV. A failed verification carries the code and
both readings in its error code (``TRIM VERIFY``).

Because the procedure reads only once before it chooses, it predicts with the nominal step. A
part whose own step is 4% short and which reads 12.45 steps high gets code 4 and lands 1.8 mV
high, although code 3 would land 0.06 mV low (test trim-run-short-step). A step error of 1% costs
at most about 0.3 mV at the ends of the range.

The simulated trim stands in for the tester in two ways. The added settling stands for the wait,
and the second reading is taken at the corner's temperature and supply rather than at 25 C and
1.8 V, because vout_trimmed judges VOUT there. The first reading is the tester's. A run takes two
transients in one ngspice session and makes no retry, so a collapsed transient fails it. If the
verification fails, the bench still prints its figures, and vout_err_mv (the worse of 0.1 and
10 mA) then fails the row.

The bench on the procedure was run with ``signoff sim signoff/pocketldo.toml trim --corner tt
--samples 0 -j 2 --out build/sim_trim_tt``, and once at slow_cold with ``--at vref=1.3635``.
sample_core and clamp_amp were extracted, the other blocks on their schematics, and no mismatch
seeds were run. At tt the earlier bench, which searched the code itself, was run in the same tree
for comparison. Both printed the same figures to the last digit, and ngspice's output of both
transients was the same.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 10 14 14 12

   * - corner, VREF
     - vout_16_v
     - untrimmed_mv
     - code
     - vout_err_mv
     - settle_remaining_mv
     - hold_offset_mv
   * - tt, 1.3365 V
     - 1.189017
     - 10.9827
     - 22
     - 0.6558
     - -0.4162
     - -0.4181
   * - tt, 1.3635 V
     - 1.213058
     - 13.0576
     - 9
     - 1.3815
     - -0.4166
     - -0.4186
   * - slow_cold, 1.3635 V
     - 1.212946
     - 12.9465
     - 9
     - 1.8087
     - -0.5700
     - -0.5811

The slow_cold figure is the 1.81 mV of vout_trimmed in the README's results. Each run took 5 to
6.5 minutes with other runs on the machine.

Real-number model
-----------------

model/ldo_model.sv is the regulator in regulation as a sampled system. Each pulse moves VH by alpha
times (VSCALE + offset - VH), where the offset is chosen so that VH settles at the measured hold
offset against the droop of a period, VH droops at the hold leakage over the hold capacitance
between pulses, and VOUT follows VH through a single-pole loop of the measured DC gain and
crossover. Its testbench (model/ldo_model_tb.sv) runs two copies, one with a 10 mV, 2 kHz tone on
VREF and one with a 50 mV step on VSCALE, and prints the tone's attenuation from VREF to VOUT
(Fourier sums over 20 cycles once eight time constants have passed) and the time the step takes
to reach 1 - 1/e of its change.

benches/model.tcl takes the parameters at the corner that signoff gives it, from four ngspice runs:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - deck
     - gives
   * - benches/hold_core.sp
     - alpha and the settled offset, from a pair started 10 mV above and below VSCALE, 20 pulses
   * - benches/model_hold.sp
     - the hold leakage (DC current of a probe holding VH at VSCALE), the capacitance on VH (the
       probe's current at 1 kHz), and the divider's ratio at code 16
   * - benches/loop.sp
     - the lower DC loop gain and the lower crossover of 0.1 and 10 mA
   * - benches/model_step.sp
     - the switched filter's own time constant tau_tr, from a 50 mV step on VSCALE run over 1.1
       time constants, fitted through three samples with a free end value

tau_error_pct compares the model's step time with tau_tr, which the model never sees. The
extracted core runs in hold_core, model_hold and model_step with gates from pulse sources through
1 kohm and 1 ns edges (benches/core_fixture.spice), as in signoff/sample_core.toml. The same filter
path with the real buffers, level shifters and divider took 500 time points a pulse at reltol
1e-5 and about 4 s a pulse, so a step run of 1,000 to 1,400 pulses could not fit CI.

Runs with ``signoff sim signoff/pocketldo.toml model --corner C`` (extracted core, other blocks on
their schematics):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - alpha
     - 1.126e-3
     - 7.90e-4
     - 1.772e-3
   * - settled offset (mV)
     - -0.52
     - -0.97
     - -0.14
   * - tau_tr (us)
     - 2266
     - 3226
     - 1430
   * - tau of the model (us)
     - 2271
     - 3240
     - 1442
   * - tau_error_pct
     - 0.20
     - 0.43
     - 0.81
   * - tone_atten_db
     - 30.13
     - 33.21
     - 26.19

The bench took 88 s at tt, most of it the step run of 978 pulses. Both rows were met on the first
recorded attempt. The design failures on the way were in the bench:

- The step run at reltol 1e-5 stopped with "timestep too small" on the gate node after about 500
  pulses. Cause: the 1 ns gate edges, 1.3 ms into the run. Fix: reltol 1e-4 for the step run,
  which halves its time and moves the per-pulse alpha by 0.5% against 1e-5.
- The first three-point fit gave a time constant 3% short. Cause: the first pulse after the step
  also moves RO and M to the new VSCALE and takes twice the share of later pulses. Fix: the
  samples start after the second pulse.
- hold_core refused any alpha above 4e-3 as dead, and the model bench any hold capacitance outside
  30 to 120 pF, so a core with a real sizing slip gave no figure at all. Both now refuse only what
  no working filter gives (alpha above 1e-2, which a switch that never opens exceeds at about 0.1,
  and less than 1 pF on VH).

The start-up curve of the datasheet first failed its row. Symptom: the startup bench at tt gave no
settle_us, with ngspice's "no such vector vin". Cause: the deck's ``wrdata`` of VIN, added for the
datasheet's curve, named a node that its .save line did not keep, and signoff counts an ngspice
error as a failed run. Fix: .save keeps v(vin) as well (run again at tt: 13.5 us).

The planted fault tests/faults/hold_cap_columns.patch draws C_hold three units wide instead of
seven. Run by hand at fast_hot on a patched copy, the model bench read alpha 4.12e-3, C_hold
23.2 pF and tone_atten_db 18.91, which misses 20 dB, while tau_error_pct stayed at 0.69%, since the
model and the step run both see the smaller capacitor. In the clean-clone CI run of 1492 s the
faults check caught it with 18.908 dB at fast_hot (25.88 dB at the best corner). The model rows of
that run match the table above, and the bench took 67 to 101 s a corner there.

Supply rejection
----------------

The design now carries Cc (9.4 pF) from VOUT to COMP with a current buffer at four times the
input current and no detectors (attempt 4 at the end of this section). In the clean-clone CI run
at 7092de2 the rejection at 100 kHz is 41.5 dB worst (slow_cold) and 24.1 dB at 1 MHz, the phase
margin 84.4 deg and the gain margin 17.3 dB worst over six seeds at every corner, and the loop
gain stays at -12.3 dB or lower beyond four times the crossover. The undershoot is 34.9 mV and
the overshoot 36.7 mV (fast_hot). The notes below keep the earlier attempts in their order.

The pass device turns any difference between VIN and PG into output current, so for VOUT to stay
put PG must follow the rail. It does (PG/VIN had a magnitude of 1.016 at
100 kHz, tt, 0.1 mA), but with Cc from PG to VOUT nearly every volt of rail on PG also appeared
across Cc. The current for that (up to 8.5 uA per volt at 100 kHz) could only come from the error
amplifier acting on an error at VOUT. The NMOS mirror below PG is referred to VSS, so it adds to the
same current, while the PMOS folding sources and cascodes take their gates from diodes on VIN and
add nothing. The rail path through the pass device was therefore left to the loop alone. psr_db
matched the loop gain at 100 kHz within 0.15 dB at every corner (0.1 mA, which is the worse load):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure at 100 kHz, 0.1 mA
     - tt
     - slow_cold
     - fast_hot
   * - loop gain (loop), Cc on PG
     - 14.56 dB
     - 12.63 dB
     - 16.36 dB
   * - psr_db (psr), Cc on PG
     - 14.59 dB
     - 12.72 dB
     - 16.24 dB
   * - loop gain (loop), Cc on COMP
     - 15.14 dB
     - 13.32 dB
     - 16.81 dB
   * - psr_db (psr), Cc on COMP
     - 43.07 dB
     - 41.87 dB
     - 43.34 dB

The loop gain falls at 20 dB a decade above a few kHz, and review case R6 caps the crossover at
1.0 MHz at 0.1 mA and fast_hot, so the loop can give at most about 20 dB at 100 kHz. The 25 dB of
psr_100k needs the rest from PG following VIN without the loop's help. The attempts below moved Cc
to run from VOUT to COMP, the source of the NMOS cascode M8 under PG (Ahuja compensation). COMP is a low
impedance referred to VSS, so Cc still feeds VOUT's change into PG through M8, but it no longer
sits across PG and the rail. PG then carries only the pass gate, which tracks VIN by itself, and
the rail path without the loop drops to about -28 dB (psr_db less the loop gain at tt). The
remainder is what is still tied to PG from other nodes: the pass device's Cgd to VOUT, the drain
of M8 and the detectors' output devices.

The crossover stays at 484 to 739 kHz at 0.1 mA, and the phase margin is 98 to 100 deg, because
the zero of the COMP node takes the phase back toward -80 deg at the crossover. Note that above
the crossover the loop gain at 0.1 mA flattens and rises again to -3.5 dB at 3 MHz (slow_cold)
before it rolls off, with the phase at -75 deg there and -180 deg at 7 to 8 MHz, 20 to 23 dB
down. A loop with 3.5 dB more gain at 0.1 mA would cross again near 3 MHz, above the 1.0 MHz cap of
R6.

Attempts, each with ``signoff sim signoff/pocketldo.toml BENCH --corner C --samples 0 --out
build/sim_BENCH_C_TAG``, TAG being base, a1 or a2 (schematic with the extracted sample_core and
clamp_amp):

.. list-table::
   :header-rows: 1
   :widths: 8 32 30 30

   * - attempt
     - change
     - psr_db tt / slow_cold / fast_hot
     - other rows
   * - 0
     - none (Cc on PG)
     - 14.59 / 12.72 / 16.24 dB
     - loop at fast_hot: 66.8 deg, 640 kHz
   * - 1
     - Cc (13.5 pF) from VOUT to COMP instead of PG
     - 42.90 / 41.70 / 40.79 dB
     - loop met (99.3 deg, 764 kHz at fast_hot), load_step broken at fast_hot and slow_cold
   * - 2
     - attempt 1, and the detectors' PG pull-down MPD and pull-up MPU cut from 20 to 3 units
     - 43.07 / 41.87 / 43.34 dB
     - every row below met

Attempt 2 met every row that its own single-bench runs covered, each at the corners below with
the same command (tag a2), and was merged. The CI run on it then failed, and it was taken out
again (see the note below the tables), and Cc went back on PG until attempt 4. Before, in the
table, are the figures of the CI run on the design with Cc on PG.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - row (bench)
     - corner
     - attempt 2
     - before
   * - psr_100k (psr)
     - all three
     - 41.87 dB at slow_cold
     - 12.7 dB at slow_cold
   * - phase_margin (loop)
     - all three
     - 98.1 deg at fast_hot, UGF 739 kHz at 0.1 mA
     - 66.8 deg at fast_hot, UGF 640 kHz
   * - undershoot (load_step)
     - slow_cold, fast_hot
     - 62.0, 61.8 mV
     - 74.1 mV at fast_hot
   * - overshoot (load_step)
     - slow_cold, fast_hot
     - 34.2, 35.9 mV
     - 98.3 mV at fast_hot
   * - quiescent, function_typ, ripple (regulate)
     - tt
     - 56.0 uA, 1.04 mV, 0.009 mV
     - 56.0 uA, 1.04 mV, 0.005 mV
   * - startup (startup)
     - slow_cold
     - 15.1 us
     - 17.5 us
   * - noise (noise)
     - all three
     - 23.1 uVrms at fast_hot
     - 23.1 uVrms at fast_hot
   * - ea_load_offset (ea_offset, 30 seeds)
     - tt
     - 0.83 mV, seed 14
     - 0.83 mV, seed 14
   * - clamp_engaged (clamp_engaged)
     - all three
     - 0.52 mV at slow_cold
     - 0.52 mV at slow_cold
   * - tone_rejection, model_tau (model)
     - slow_cold, fast_hot
     - 26.19 dB, 0.80% at fast_hot
     - 26.19 dB, 0.81% at fast_hot

ea_offset ran with ``-j 2`` and its 30 seeds. trim, divider, hold_offset, clamp_loop, bias_start and
shift_gap were not run again, since none of them contains the loop. No figure here comes from an
extracted error_amp or pass_device, which are not drawn yet.

VOUT stuck near VIN with Cc off PG (attempt 1)
   Symptom: load_step printed no edge, with VOUT at 1.92 V before the step at fast_hot and 1.58 V at
   slow_cold, swinging by about 100 mV at about 7 MHz. A hand-run transient of the loop bench's
   circuit with the break shorted (fast_hot, 0.1 to 10 mA in 1 us) rang at 12 to 14 MHz between
   0.81 and 1.37 V. Cause: the droop detector's pull-down and the rise detector's pull-up were sized
   to move PG with Cc on it, about 17 pF, and with Cc on COMP PG carries only 3 to 4 pF. Each kick
   then swung PG by about 0.5 V within 20 ns, which rang the loop. Fix: MPD and MPU are 3 units each
   instead of 20. In the same hand-run transient 2, 3 and 4 units gave 62 to 64 mV of undershoot,
   and 7 and 10 units rang again, with 162 and 229 mV.

A third attempt kept Cc on PG and added a cmim capacitor from PG to VIN, so that the rail would
carry PG by itself. Run with ``signoff sim signoff/pocketldo.toml psr loop --corner slow_cold
--samples 0`` on a scratch copy, with the capacitor in spice/ldo_analog.spice and benches/loop.sp:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - PG to VIN
     - psr_db at slow_cold
     - phase margin at slow_cold, 0.1 mA
   * - none
     - 12.72 dB
     - 75.0 deg
   * - 20 pF
     - 12.49 dB
     - 63.3 deg
   * - 40 pF
     - 12.27 dB
     - 55.2 deg

It made rejection slightly worse and cost phase margin, as the analysis expects: PG already
follows VIN, and what the loop must supply is the current through Cc, which a capacitor to VIN
does not change. It was not kept.

Oscillation at 10 mA under mismatch with Cc on COMP (attempt 2)
   Symptom: in the clean-clone CI run on attempt 2, trim with mismatch seed 5 at tt gave
   vout_err_mv of 106 at both references. Its heavy window (10 mA) held VOUT at 1.30 V with 0.47 V
   peak to peak, and the run of seed 4 at VREF 1.3635 V was still in its second transient after 18
   minutes, when CI was stopped. The attempt was taken out, and the cause was found afterwards, on
   the attempt's own commit (a3f1af7) checked out beside the project.

   First the case was run again in the whole circuit: ``regulate`` over six seeds at tt held VOUT in
   a 0.46 V peak-to-peak swing in its 10 mA window at seeds 4 and 5, and regulated at the others.
   A short deck then held only the loop (error_amp, pass_device, gate_clamp released, ldo_bias, VH
   fixed through 1 kohm and 60 pF, rail through 0.2 ohm) and stepped the load from 0.1 to 10 mA in
   1 us, saving VOUT, PG, COMP and the detector nodes BND, BNU, INH and INHB. Mismatch draws follow
   the order of the devices in the netlist, so seed 5 of the short deck is not seed 5 of the whole
   circuit; over 30 seeds the short deck went into the same swing at four (9, 15, 18 and 21),
   509 to 520 mV peak to peak, and settled at the rest.

   Cause: a limit cycle at 20 MHz, the frequency at which the loop gain at 10 mA peaked. Read from
   seed 9, each cycle runs so: VOUT falls fast, the droop detector fires (BND rises to 1.08 V) and
   MPD pulls PG down by 0.15 V, VOUT rebounds by 0.5 V within 25 ns, and Cc carries that step onto
   COMP, which rises from 0.15 to 0.65 V. M8, biased at 4 uA, is then cut off, because Cc's
   displacement current is about 270 uA, so the current buffer and with it the compensation are
   gone for part of each cycle. The rise detector never fires (BNU stays at VIN), so INH never
   holds the droop detector off, and the next fall fires it again. The small-signal loop of the
   attempt had a single crossover with 99 to 100 deg of phase margin and 15 dB of gain margin at
   every one of the 30 seeds, but above the crossover the gain came back to -2.1 to -3.4 dB (3.6 MHz
   at 0.1 mA, 21 MHz at 10 mA): the current buffer's pole pair peaking on the level gm2/gm8, with
   the cascode M8 at about the input device's current (gm8/gm2 = 1.17). The detector's kick is
   enough to carry a loop that close to 0 dB into the cycle.

   Fix: the current buffer runs at four times the input device's current with four times the
   width (gm8/gm2 = 4.3 to 4.5), and both detectors are gone (attempt 4 below).

The new loop bench (scripts/loop.tcl on the sweeps of benches/loop.sp) on the attempt's design at
tt, 30 seeds, 50 points a decade: phase margin 99 to 100 deg, gain margin 14.8 to 15.3 dB, one 0 dB
crossing at every seed, and loop_level -3.44 to -2.12 dB (seed 5: -2.96 dB at 0.1 mA, -3.68 dB at
10 mA). The loop_level row (at most -10 dB) fails at every seed, so the attempt would not have
passed the bench. No seed's small-signal loop crossed 0 dB twice, so the crossing count alone
would not have caught it; the oscillation needs the detector's large-signal kick.

Attempt 4: a current buffer four times the input, no detectors
   Cc (2 x 56 x 56 um cmim, 9.4 pF) is inside error_amp, from VOUT to COMP beside M8. The folding
   sources M3 and M4 carry five times an input device's current (5 x 20u/4u), so the NMOS cascodes
   M7 and M8 carry four times it, at 80u/1u in four fingers, which keeps them near weak inversion
   and gives gm8/gm2 = 4.3 to 4.5 at both loads and every corner (loop prints both gm's and the
   ratio). The bottom mirror is 8 x 16u/8u and the PMOS cascodes 40u/2u, for the offset (below).
   error_amp has a separate input VFB for the + input, so that the loop bench breaks only the
   input while Cc stays on the real VOUT.

   The droop and rise detectors were sized for 17 pF of Miller capacitance on PG. With Cc on COMP
   the linear loop alone met every load-step row, because the path VOUT to Cc to COMP to M8 pulls
   PG down on a droop at once, without waiting for the input pair, so both detectors, with their
   16 pF of cmim and about 11 uA of standing current, were taken out. No detector stays, so there
   is no trip margin to show over seeds.

Attempt 4 was sized in a short scratch deck (the loop bench's circuit with the amplifier's sizes as
parameters, and a closed-loop copy for rejection and the load step, the whole-circuit benches
then confirming), at the corner named:

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - amplifier (tail units, folding units, M7/M8 width, Cc)
     - corner
     - loop (0.1 mA / 10 mA)
     - psr at 100 kHz; load step
   * - 2, 2, 10u, 13.5 pF (the attempt's output branch, no detectors)
     - tt
     - 281 / 550 kHz, PM 83 / 87 deg
     - 20.4 dB at 10 mA; undershoot 107 mV, overshoot 152 mV
   * - 1, 3, 40u, 13.5 pF
     - slow_cold
     - 240 / 486 kHz, PM 91 deg, level -12.0 dB
     - 36.3 dB; undershoot 42.6 mV, overshoot 27.1 mV, dip after release 20.4 mV
   * - 2, 5, 40u, 6.9 pF
     - slow_cold
     - 587 kHz / 1.12 MHz, PM 85 / 88 deg
     - 39.8 dB; undershoot 45.8 mV, overshoot 54.5 mV
   * - 2, 5, 40u, 11.2 pF
     - slow_cold
     - 370 / 714 kHz, PM 89 / 90 deg, gm8/gm2 3.7
     - 38.8 dB; undershoot 39.7 mV, overshoot 37.9 mV, dip 2.4 mV
   * - 2, 5, 80u, 11.2 pF (before the cascode, mirror and Cc changes below)
     - slow_cold
     - 363 / 707 kHz, PM 89 / 90 deg, gm8/gm2 4.5
     - 38.4 dB; undershoot 36.4 mV, overshoot 33.2 mV, dip 6.0 mV

The output noise rose from 23.1 to 38.5 uVrms worst (fast_hot, CI run at 35632c8), still within
the stretch row's 60 uVrms. The folding sources and the bottom mirror now carry five and four times
an input device's current, and their noise current reaches the output through gm_input alone,
which did not grow. The quiescent current stayed at 56.5 uA at tt, because the detectors' standing
current went with them.

More Cc made the droop response faster (the path through COMP) but left PG rising past its
light-load value at the end of the release edge, which dipped VOUT by up to 20 mV below the 10 mA
level; less Cc removed the dip and raised the overshoot toward 60 mV. 11.2 pF was taken first,
and 9.4 pF after the crossings (below).

Dip after the release at ff_wcs
   Symptom: ``make crossings`` on the design of the CI run at 35632c8 (Cc 11.2 pF) gave load_kick
   11.3 mV at ff_wcs (limit 10 mV): after the release VOUT fell 11.3 mV below its 10 mA level
   (kick_fall), against 6.0 mV worst at the sign-off corners. Cause: at the end of the release
   edge PG runs past its light-load value and the pass device briefly supplies too little. The
   wcs capacitors make Cc and C_out larger, which slows the loop's return. Fix: Cc 9.4 pF
   (2 x 56 um). load_step at tt, slow_cold, fast_hot, ff_wcs and ss_cold_high then read kick 0 to
   4.6 mV, overshoot 27.8 to 36.7 mV and undershoot 28.6 to 36.1 mV; with 8.1 pF the kick was at
   most 1.1 mV but the overshoot 44 mV. The loop at every corner and six seeds kept 84.4 deg of
   phase margin, 17.3 dB of gain margin and a level of -12.3 dB.


Offset moving with load, attempt 4
   Symptom: ea_load_offset 1.73 mV at tt with no mismatch (limit 2 mV over 30 seeds; the design
   with Cc on PG read 0.83 mV worst over the seeds). Cause: at 0.1 mA X sits 0.47 V below PG, and with five times the folding current
   the 20u/1u PMOS cascodes let that difference reach F1 and F2 and unbalance M3 and M4. Fix: the
   PMOS cascodes are 40u/2u (0.99 mV at tt), and the bottom mirror 8 x 16u/8u, since its mismatch
   moves the offset in proportion to the folding current, which rises with load: 1.59 mV worst over
   30 seeds, against 1.81 mV with 4 x 16u/8u.

Two-stage loop
--------------

The single-stage loop ties noise to stability, so the next loop separates the jobs: ea_quiet, a
slow NMOS-input folded cascode whose output VG carries the dominant pole, sets the DC level and the
noise, and an SSF output stage holds VOUT against load and rail at high frequency. This section
starts from a breakdown of today's noise and records each attempt at the new loop. The two leaves
are drawn, with block configurations (signoff/ea_quiet.toml, signoff/ssf.toml), but they are not yet
the macro's loop, so error_amp stays (last note of this section).

Noise of the single-stage loop
   The noise bench's circuit at tt and 0.1 mA was rerun by hand with ngspice's noise summary (one
   point per summary), on the design of the CI run at 6964467. With every block extracted the held
   circuit gives 34.49 uVrms from 10 Hz to 100 kHz, 35.7 uVrms with the hold capacitor's kT/C
   (9.26 uVrms at 100 C). With the schematic error_amp in place of its extraction it gives 34.49
   uVrms held, so the shares below are named by the schematic's devices. Every other device of the
   macro adds less than 0.2% of the total power.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15

      * - error_amp devices
        - share of the power
        - flicker
        - white
      * - M9, M10 (bottom mirror, each)
        - 22.7%
        - 6.8%
        - 15.9%
      * - M3, M4 (folding sources, each)
        - 10.4%, 10.3%
        - 2.0%, 1.9%
        - 8.4%
      * - M5, M6 (PMOS cascodes, each)
        - 9.1%
        - 6.3%
        - 2.8%
      * - M1, M2 (input pair, each)
        - 7.7%
        - 5.8%
        - 1.9%

   Four fifths of the power comes from the folding branch and the mirror, whose noise currents reach
   the output through the input pair's gm alone, and a third of the total is flicker. This is the
   baseline the new figures are set against.

Prototype
   The attempts below were made in a scratch deck: ea_quiet and ssf as hand-written netlists, with
   the extracted ldo_bias, pass_device and gate_clamp of the 6964467 design, VH from a source behind
   1 kohm and 60 pF, and three decks (loop gains with both loops broken, a 0.1 to 10 mA load step
   with 1 us edges and VH fixed, and .noise with the 1 kohm noiseless). Figures are at tt unless a
   corner is named, and the noise figures are held noise without the kT/C.

Attempt 1: the SSF as planned
   Symptom: local loop phase margin 51, 39 and 77 deg at 0.1, 1 and 10 mA with c1 20 pF, but on the
   load step VOUT fell to 7 mV (undershoot 1.19 V) and rose 587 mV on the release. Cause: at
   0.1 mA the pass device's gm is about 2.7 mS, so a 10 mA/us edge needs PG to move about 1 V/us at
   once, and PG can only be pulled by M1's 5.3 uA into c1 and the pass gate. Fix: none in this
   attempt; c1 of 40 pF gave better margins (72, 71, 90 deg) and a slower PG.

Attempt 2: a class-AB detector
   Symptom: a copy of M1 at one eighth, compared with half and 1.5 times its quiescent current,
   drove boost mirrors of 27 uA into PG. Undershoot stayed at 1.19 V and the overshoot grew to
   1.38 V. Cause: the detector's nodes are charged by 0.67 uA through about 0.4 pF of boost gates,
   so it fires 300 ns late, and during the edge it limit-cycled at 3.5 MHz. Fix: the detector was
   taken out.

Attempt 3: fast paths on VOUT
   A capacitor CD from VOUT to X makes a droop pull X down, so MCG pulls PG down at once (as Cc into
   COMP does in error_amp), and a capacitor CR from VOUT into the source of a PMOS common gate on PG
   pulls PG up on a rise. With c1 at 2.4 pF, I_P 16 uA and Ib 37 uA (I1 21 uA): undershoot 44 mV,
   overshoot 33 mV, and VOUT dipped 19 mV under the 10 mA level after the release (load_kick
   allows 10 mV). Smaller c1 helped the step in every sweep: 10 pF gave 111 and 83 mV, 30 pF over
   1 V. Local phase margin 71, 86 and 89 deg, but the phase crosses -180 deg at 8 to 19 MHz where
   the gain is only 3.4 to 5.6 dB down. Fix: CD 20 pF and c1 4.9 pF, which is the first cut now
   committed: undershoot 38 mV, overshoot 39 mV, dip 10 mV (8 mV at fast_hot), local crossover
   1.4 MHz at every load, phase margin 86 to 92 deg and gain margin 7.6 dB at 0.1 mA, 10.3 and
   11.8 dB at 10 and 1 mA. The gain margin at 0.1 mA misses the 10 dB that the plan sets; CD 40 pF
   gave 9.3 dB there and 9.0 dB at 10 mA. Three attempts are recorded, so it stays open with its
   best figure (signoff/pending, two_stage_local_gain_margin).

Noise through the SSF's bias
   Symptom: the first two-stage prototype gave 53 uVrms held at tt. Cause: the SSF's currents come
   from IBEA, and ldo_bias is a weak-inversion beta multiplier with about 70 mV across its resistor,
   so its relative current noise is large. Ib and I_P carry it into I1 = Ib - I_P, whose noise
   moves VOUT by i/gm1 from the outer crossover to 100 kHz. Taking Ib straight from ea_quiet's IBEA
   line instead of through a second mirror gave 43 uVrms (ldo_bias's output devices 24 and 18
   uVrms of it). Fix: both SSF bias lines go through 10 Mohm of rhigh onto a MIM capacitor to their
   own rail, bypassed by a switch while BYP is on, so that they settle during start-up. With 6 pF
   the filter resistor's own noise was 18.5 uVrms at fast_hot. With 12 pF and the input pair doubled
   to 40u/4u: 15.5 uVrms held at tt and 18.6 at fast_hot, which with kT/C is 17.3 and 20.7 uVrms
   against the project's 20. The first stage's thermal share is about 2.2 kT/C_VG, set by its 90 pF.

   A trial with resistors under the SSF's sink and PG load lowered the noise further, but the
   mirrors' other sides were not degenerated, so the SSF's currents fell to a sixth. It was
   dropped.

Operating point with the bias filters
   Symptom: at slow_cold ngspice's operating point did not converge (gmin and source stepping
   failed) and the transient operating point it falls back on left VOUT at 4 mV with the SSF
   unbiased. Cause: the 10 Mohm filters and their capacitors take 120 us to settle, far longer
   than the transient operating point runs. Fix: the block bench (benches/two_stage_loop.sp) finds
   the operating point with BYP on, which shorts the filters, and then follows it with BYP off.

In the macro
   As a trial, the two leaves replaced error_amp in ldo_analog (VG and the SSF's bias lines as
   100 um routes).
   The first whole-circuit runs at tt, with ea_quiet and ssf on their schematics and every other
   block extracted, met every row but three, and each of the three came from a failure below.

Start-up boost that stole its own current
   Symptom: after the rail ramp VOUT crept up at 3.5 mV/us, so at 0.1 mA regulate read VOUT 39 mV
   low with 87 mV of ripple and start-up took 54 us. Cause: the boost added 8 uA to the tail and
   4 uA to each fold. With VOUT low the VH side's fold cannot carry the whole tail, so M2 carried
   the rest out of VG's fold, and VG got its 0.67 uA only. Fix: the tail boost is six units, no more
   than one fold's current, and switches short the bottom mirror's resistors while BYP, since the
   mirror carries 2.3 uA in the boosted balance. Start-up then settled in 21.9 us at tt.

Operating points that would not converge
   Symptom: ea_offset and clamp_engaged found VOUT near 0 V at tt (no regulating loop), and at
   slow_cold the loop bench's operating point fell back on a transient one. Cause: with the boost's
   switches in series with its drains, the boost devices' nodes float once BYP falls, and the
   bias filters' 10 Mohm leave nodes that only junctions hold. Fix: the boost is switched in its gate
   and bias branches, and every operating-point bench carries the 1 pS from every node that psr,
   noise and loop already had.

Supply rejection through the rise path
   Symptom: rail_rejection 31.6 dB at 100 kHz at tt against the 35 dB of the plan. Cause: the rise
   path's PMOS common gate had its source fed from VIN through a resistor and tied to VOUT through
   CR, while its gate followed VIN through a replica; at 100 kHz CR holds the source, so the rail
   ripple appears across the common gate and is pushed into PG, and i/gm1 reaches VOUT. Fix: the
   rise path was taken out (load_step moved from 43.2 to 45.1 mV of overshoot), and I_P raised from
   16 to 18.7 uA, with Ib 40 uA, which brought the overshoot back to 43.5 mV: 52.6 dB at tt.

Ringing after the release
   Symptom: load_ringing read 4 swings over 2 mV after the release (largest 19 mV, about 7 MHz) and
   2 after the rising edge, against at most 2. Cause: at the end of the release PG runs past its
   light-load value and the pass current falls well under 0.1 mA, where the local loop's gain
   margin is smaller (8.9 dB at 20 uA against 14.2 dB at 0.1 mA, loop bench at tt). Attempts, each
   on load_step at tt: RD 2.1 and 2.6 kohm (4 swings, 18.5 and 18.1 mV); c1 9.6 pF (4 swings,
   16.4 mV, undershoot 52.9 mV); MCG 60u, CD 33 pF and r1 25u (4 swings each). Three attempts are
   recorded and the row stays open in signoff/pending with its best figure.

Operating point at slow_cold in the whole circuit
   Symptom: with both leaves in the macro, loop, noise and psr at slow_cold found VOUT at 0 V: gmin
   and source stepping failed, and ngspice's transient fallback stopped with the SSF's filtered
   bias lines far from their sources. With the filters' resistors shorted the same decks
   converged. Cause: gmin stepping holds the filtered lines near ground through 10 Mohm (1 Mohm
   failed too), and the loop settles into a dead state before gmin is small. Fix: the benches that
   take an operating point put a choke across each filter (1 GH, 1 MH in clamp_engaged's transient),
   which states the DC fact that the filters carry no current, as noise.sp's 100 Mohm states VH's
   held charge.

Bypass switches too weak at slow_cold
   Symptom: start-up at slow_cold with RST_N at 10 ns took 53.6 us (limit 50), VOUT stayed at 0 V
   until 28 us and then overshot to 1.31 V, and regulate's ripple read 1.17 mV there. Cause: the
   filtered PMOS line sits about 0.7 V above ground, so neither a PMOS switch with its gate at 0 V
   nor one 4u NMOS with its gate at the rail shorts the filter there, and the SSF stayed unbiased
   while VG ran up. Fix: NMOS switches of five 4u/0.5u fingers on both lines (and the PMOS switch
   beside the NMOS on the PMOS line): start-up 30.8 us, ripple 0.47 mV at slow_cold.

Total MIM area over the kit's recommended maximum
   The kit's recommended rule MIM.gR allows 174,800 um2 of MIM on a chip. The block configurations
   check ea_quiet, ssf and pass_device together (215,547 um2), and the whole macro with C_hold
   carries about 256,000 um2. Each capacitor is set by a row, so the finding stays open in
   signoff/pending until the capacitors are reworked.

Trial in the macro taken back out
   The two-stage loop ran as the macro's loop in commit 9f1547c, with both leaves drawn and
   extracted. Its clean-clone CI run met the new leaves' rows (ea_quiet_crossover, and the SSF's
   local phase margin of 96.8 deg worst) and, in the whole circuit, noise 15.95 to 18.80 uVrms and
   psr_100k 46.0 to 52.1 dB over the corners, but it missed rows that error_amp meets: at
   slow_cold the loop bench (and the model bench, which runs it) found no operating point even
   with the filter chokes once the bypass switches were widened (a transient fallback that stopped
   on a timestep too small, at the corner and at 4 of its 6 seeds), regulate's ripple read 2.16 mV
   at fast_hot (limit 0.5, 0.27 mV at tt), load_kick 11.1 mV at slow_cold and the ringing count 4
   at every corner. The fast_hot ripple appeared together with the five-finger bypass switches; their off
   leakage at 100 C through the 10 Mohm filters is the first suspect, not yet checked. The
   macro was returned to error_amp, its rows and its fault, and the leaves stay drawn beside it.
