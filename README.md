# pocketldo

pocketldo is a capless low-noise LDO hard macro for IHP SG13G2. It supplies 1.200 V, trimmed, at
0.1 to 10 mA to a PLL and clock domain, from a 1.62 to 1.98 V rail over -20 to 100 C, with no
external capacitor. The reference is scaled and trimmed first, then filtered by a duty-cycled
sample-and-hold RC, then buffered at unity gain onto VOUT. Because the trim divider sits ahead of
the filter, its noise is filtered too.

```
 VREF 1.350 V (bench, through its source impedance)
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
 CLK 50 MHz, RST_N --> [ldo_seq] (SystemVerilog, VDDL) --> SMP, HOLD, BYP, CLMP
                   --> sg13g2_buf_2 --> [level_shift] x4 --> rail-level gates
```

Between pulses the hold capacitor C_hold is isolated and the leakage clamp holds the switches'
middle node M at VH, so S2 sees no voltage and leaks nothing. Every 2.56 us, S1 and S2 close for
20 ns and C_hold takes a small share (alpha, about 1e-3) of the difference to VSCALE, which gives an
effective filter time constant of a few milliseconds. At start-up the bypass switch holds VH at
VSCALE and the gate clamp limits the pass current until the sequencer releases them.

The error amplifier is a folded cascode whose compensation capacitor runs from VOUT into COMP, the
source of the NMOS cascode under the pass gate PG (Ahuja compensation). PG then carries only the
pass gate and follows the rail by itself, so the rail reaches VOUT about 40 dB down at 100 kHz
instead of through the loop gain alone. The cascode runs at four times the input device's
current, so the loop gain stays below -12 dB beyond four times its crossover, and the load steps
need no slew help on PG.

## Two-stage loop, drawn but not yet in the macro

Two new leaves are drawn beside the macro's blocks: ea_quiet, a quiet NMOS-input folded cascode
whose output VG carries the dominant pole on 90 pF, and ssf, a super-source-follower output stage
(a PMOS follower on VOUT folded into PG through an NMOS common gate, an r1-c1 branch on PG with r1
a triode copy of the pass device, and filtered bias lines). Each has its configuration
(signoff/ea_quiet.toml, signoff/ssf.toml) with one row on the bench two_stage_loop, which drives
the drawn pass device; both end SIGNOFF OPEN, since the kit's recommended total MIM area (MIM.gR)
is exceeded by the three layouts together. The macro still regulates with error_amp: a trial of
the two-stage loop in the macro missed rows at slow_cold and fast_hot (doc/design_notes.rst,
Two-stage loop, and signoff/pending). The figures below are those of the single-stage macro.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit ac99f63, on
2026-12-26, which took 3189 s on 8 cores and closed with 207 passed, 0 failed (`signoff run
signoff/pocketldo.toml` 2777 s of that, its planted faults 128 s). pocketldo and the eight block
configurations of the macro end SIGNOFF PASS; ea_quiet and ssf end SIGNOFF OPEN on the kit's
MIM.gR alone. In that run every whole-circuit bench drives CLK from 0 to VDDL with 1 ns edges
through 100 ohm, as the chip does, held at 0 while RST_N is low, which made those benches about
three times slower than with the event clock they had before, so CI misses the 30 minutes it aims
at. The list of open items (signoff/pending) holds that CPU budget, two rows on Magic's
extraction, the error amplifier's load offset at one crossing, the two leaves of the later loop
that are drawn but not in the macro (ea_quiet, ssf), the MIM.gR finding, a limit of the
sequencer's ngspice view in a later transient of one session, and sc_notch, which is not built
yet, so no release can be cut.

Every analog block is simulated as its extracted layout (capacitance only) in every row, with the
pass device's straps as hand-computed resistances and the routes between blocks as wire estimates.
The sequencer's four sg13g2_buf_2 buffers are the kit's transistor netlists, so signoff labels the
whole-circuit rows "on the schematic". Each figure is the worst over the tt, slow_cold and
fast_hot corners unless a row names fewer, and over the fixed mismatch seeds where a row has them.

| row | limit | worst | where |
|---|---|---|---|
| function_typ: untrimmed VOUT error at code 16 | at most 12 mV | 1.57 mV | tt |
| function: the same at every corner | at most 30 mV | 3.94 mV | fast_hot |
| vout_trimmed: VOUT error after trim, reference at -1% and +1% | at most 6 mV | 2.20 mV | slow_cold, VREF 1.3365 V |
| vout_trimmed_mismatch: the same with 6 seeds at tt | at most 6 mV | 2.22 mV | seed 4, VREF 1.3365 V |
| untrimmed_spread (stretch) | at most 30 mV | 13.9 mV | fast_hot, VREF 1.3635 V |
| trim_range, 6 seeds | at least 2.5% | 2.528% | slow_cold, seed 2 |
| trim_step, 6 seeds | at most 2 mV | 1.966 mV | fast_hot, seed 1 |
| tone_rejection: 2 kHz on VREF at VOUT, on the model | at least 20 dB | 26.19 dB | fast_hot |
| ripple at the sampling rate | at most 0.5 mV | 0.004 mV | slow_cold |
| undershoot, 0.1 to 10 mA in 1 us | at most 80 mV | 36.4 mV | fast_hot |
| phase_margin, 0.1 and 10 mA | at least 45 deg | 84.3 deg | fast_hot |
| startup, 10 us rail ramp to within 1% | at most 50 us | 15.0 us | slow_cold |
| quiescent current at 0.1 mA | at most 120 uA | 56.0 uA | tt |
| psr_100k (stretch), hold state | at least 25 dB | 40.3 dB | slow_cold |
| noise (stretch), .noise of the hold state plus kT/C, an estimate | at most 60 uVrms | 38.6 uVrms | fast_hot |
| model_tau: model against the switched extracted filter | at most 10% | 0.81% | fast_hot |
| clamp_phase_margin | at least 45 deg | 80.9 deg | fast_hot |
| bias_startup | at most 50 us | 9.21 us | slow_cold |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | no corners |
| flow_slack, flow_violations (routed, slow and fast Liberty, 5% derate) | at least 0 ns, 0 | 0.171 ns, 0 | hold at the fast corner |

The project's own rows, from the design reviews, and the row of each block's own configuration:

| row | limit | worst | where |
|---|---|---|---|
| hold_offset_charge: settled VH - VSCALE | within 1.65 mV | -0.64 mV | slow_cold |
| hold_offset_clamp_low, clamp offset forced to -6 mV | within 3.65 mV | -1.31 mV | slow_cold |
| hold_offset_clamp_high, +6 mV | within 3.65 mV | +0.24 mV | fast_hot |
| clamp_offset: the drawn clamp's offset, 30 seeds at tt | within 6 mV | -4.07 mV | seed 27 |
| hold_gap_open, hold_gap_close | at least 5 ns | 20.3, 20.2 ns | slow_cold |
| shift_delay, shift_width | at most 5 ns, 5% | 1.79 ns, 2.00% | slow_cold, fast_hot |
| shift_ramp | 1 | 1 | every corner |
| logic_clock_pulses: SMP pulses in 6 us after RST_N, ldo_logic clocked from 0 to VDDL through 100 ohm | 2 | 2 | every corner |
| logic_clamp_release, logic_bypass_release: clock periods from RST_N to CLMP and BYP falling, CLK held at 0 in reset | 1023 to 1024, 1535 to 1536 | 1023.3, 1535.3 | every corner |
| overshoot, 10 to 0.1 mA in 1 us | at most 60 mV | 38.7 mV | fast_hot |
| load_kick: VOUT against an edge's direction | at most 10 mV | 1.1 mV | slow_cold |
| load_settle: from 5 us after each edge | at most 5 mV | 0.002 mV | fast_hot |
| undershoot, overshoot, load_kick, load_settle, 6 seeds at tt | 80, 60, 10, 5 mV | 32.6, 34.2, 0.82, 0.001 mV | seeds 4, 6, 5, 1 |
| gain_margin, 0.1 and 10 mA | at least 10 dB | 17.7 dB | tt |
| loop_level: largest loop gain beyond 4 x crossover | at most -10 dB | -12.4 dB | slow_cold |
| loop_crossings | 1 | 1 | every corner |
| buffer_gm_ratio: gm of the cascode under PG over the input device's | at least 3.2 | 4.24 | slow_cold |
| phase_margin, gain_margin, loop_level, 6 seeds at every corner | 45 deg, 10 dB, -10 dB | 84.2 deg, 17.4 dB, -12.4 dB | fast_hot, tt, slow_cold |
| rail_rejection: psr_100k held as a project row | at least 25 dB | 40.3 dB | slow_cold |
| ea_load_offset, 30 seeds | at most 2 mV | 1.14 mV | tt, seed 30 |
| clamp_engaged: VOUT error at 10 mA with the gate clamp on | at most 12 mV | 1.17 mV | fast_hot |
| divider_area: the drawn divider's rppd bodies | at most 30,000 um2 | 27,974 um2 | every corner |
| divider_heads: head share of the worst divider section | at most 3% | 2.95% | fast_hot |
| divider_step (signoff/trim_divider.toml, drawn divider alone, 6 seeds) | at most 2 mV | 1.966 mV | fast_hot, seed 1 |
| hold_offset_core (signoff/sample_core.toml, drawn core and clamp) | within 1.65 mV | -0.97 mV | slow_cold |
| clamp_amp_phase_margin (signoff/clamp_amp.toml, drawn clamp alone) | at least 45 deg | 80.8 deg | fast_hot |
| error_amp_phase_margin (signoff/error_amp.toml, drawn amplifier and pass device) | at least 45 deg | 85.3 deg | fast_hot |
| pass_drop (signoff/pass_device.toml, drawn power stage with Magic's resistance network) | at most 420 mV | 270.7 mV | slow_cold |
| bias_start_time (signoff/ldo_bias.toml, drawn bias alone) | at most 15 us | 9.21 us | slow_cold |
| clamp_limit (signoff/gate_clamp.toml, pass current allowed with VOUT at 0 V) | 15 to 60 mA | 32.3 to 35.3 mA | slow_cold, fast_hot |
| shift_pulse_width (signoff/level_shift.toml, drawn shifter alone) | at most 5% | 2.41% | fast_hot |

The rejection at 1 MHz, printed and judged by no row, is 22.7 dB worst (slow_cold). The loop
crosses over at 402 to 613 kHz at 0.1 mA and 803 kHz to 1.18 MHz at 10 mA.

The eight drawn cells have zero DRC errors in the kit's KLayout deck and match LVS. Eight planted
faults are caught in CI:

| fault (tests/faults/) | slip | caught by |
|---|---|---|
| level_shift_strong_latch | the level shifter's latch PMOS drawn 2 um wide instead of 0.5 um, in layout and schematic | shift_width, 6.53% at slow_cold |
| hold_cap_columns | C_hold drawn three units wide instead of seven | tone_rejection through the model's block runs, 18.9 dB at fast_hot |
| clamp_amp_pair_gate | a clamp-amplifier finger's gate contact on the wrong track | LVS |
| ldo_seq_hold_window | the sequencer's hold window taken from the counts after the edge | logic_bench, 54 failures |
| ldo_logic_clock_unbridged | CLK taken straight into d_cosim, without its bridge at half of VDDL | logic_clock_pulses, 0 pulses at every corner |
| ldo_seq_reset_by_edge | the sequencer's ngspice wrapper resets the model on RST_N alone, without the power-up edge | logic_clamp_release, 0.069 clock periods at fast_hot, missed at every corner |
| cc_on_pass_gate | Cc's top plates on the PG track instead of COMP, in layout and schematic | rail_rejection, 12.0 dB at slow_cold |
| divider_short_unit | tap unit RU16 drawn as two 5.175 um pieces, which LVS merges back into one | divider_step (signoff/trim_divider.toml), 2.017 mV at fast_hot |

The four crossings of the ranges that the corners leave out were run with `make crossings` on
this circuit, with every block drawn, before CLK was driven as an analog clock, and not again
since; doc/design_notes.rst has that run. Every row it judges was
met there, and one figure outside CI's rows is over a limit: the error amplifier's unseeded load
offset at ff_hot_low, 2.16 mV against the 2 mV that ea_load_offset holds at tt, which is listed in
signoff/pending. The datasheet
(doc/datasheet.rst) lists every row with its least, typical and greatest value, made from the
same CI run.

## Ports and operating rules

| port | direction | domain | function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | rail; every device across it is sg13_hv |
| VSS | supply | 0 V | ground |
| VOUT | output | 1.200 V | regulated output, 0.1 to 10 mA, no external capacitor |
| VREF | input | 1.350 V +-1% | bench reference, drives only the trim divider |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| CLK | input | VDDL | 50 MHz sampling clock |
| RST_N | input | VDDL | low: bypass and gate clamp on, S3 off, no pulses |
| TRIM[4:0] | input | VDDL | static trim code; code 16 is the untrimmed default |

RST_N must be low whenever VIN is below its range, and may rise only once VIN is up or ramping.
The sequencer cannot see the rail, so a supply dropout with RST_N held high leaves the bypass
released and VH recovers only through the slow filter.

TRIM may change only while RST_N is low. The bypass releases 1536 clocks (30.72 us) after RST_N
rises, and VOUT is valid for trimming no earlier than 17 ms after that: five filter time constants
at slow_cold, where alpha is 7.8e-4 a period and tau_eff 3.3 ms (regulate at slow_cold).

The trim is one insertion at 25 C and 1.8 V, run by the procedure in scripts/trim.tcl (see
doc/design_notes.rst). It reads VOUT at code 16, applies the code nearest 1.200 V under reset and
checks the result within 6 mV. The simulated trim (benches/trim.tcl) runs the same procedure on an
ngspice session, but cannot wait 17 ms. Every run starts from reset at its code, and the settling
still to come is measured from the hold node's drift and added. Its check of the code is taken at
the corner's temperature and supply, not at 25 C and 1.8 V.

## Use

Build the netlists and the sequencer library, then run the whole circuit at the typical corner
(the regulate bench, printing its figures):

    make regulate

Run the tests of the project's own code (the regulation figures and their settling estimate, the
trim procedure on a synthetic part, the logic bench's log reader, the flow bench's report reader
and the latch-up check on small drawn cells), on inputs with known answers:

    make test

The sequencer goes through the stock OpenROAD flow on sg13g2_stdcell with `tclsh flow/flow.tcl`
(about a minute and a half, in build/flow), which prints its worst slack and its violations.

Sign-off is `signoff run` on each configuration in signoff/ (`make signoff` runs the whole
circuit's), and `.ci/run` runs everything as CI does. `make crossings` runs each block's shortest
bench and every whole-circuit bench at the crossings of the ranges that the three corners leave out
(crossings/crossings.toml); it takes about half an hour and is not part of CI. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that
what failed is all on the list of open items, signoff/pending.

## Running one bench

While a block is being changed, one bench at one corner is usually enough. `signoff sim` runs the
named benches of a configuration, prints every figure they print and judges the rows that use them:

    signoff sim signoff/pocketldo.toml BENCH --corner CORNER [--samples 0] [--out DIR]

For example, `signoff sim signoff/pocketldo.toml loop --corner tt --samples 0 --out build/sim_loop`
gives the loop's phase margin at both loads in a few seconds. Several benches may be named at once,
and --corner takes a comma-separated list. `--samples 0` leaves out the mismatch seeds that some
rows run (30 for ea_load_offset, 6 for the trim and divider rows). The output ends with "Not a
sign-off", since only `signoff run` signs off.

| bench | configuration | what it simulates | time at one corner |
|---|---|---|---|
| regulate | pocketldo | whole circuit at code 16, 0.1 then 10 mA in one 87 us transient | 301 to 335 s |
| trim | pocketldo | the tester's trim procedure, two whole-circuit transients | 553 to 627 s |
| load_step | pocketldo | 0.1 to 10 mA and back with 1 us edges | 156 to 163 s |
| startup | pocketldo | 10 us rail ramp, RST_N rising at 0 or 10 us, both loads (four transients) | 682 to 711 s |
| psr | pocketldo | rail to VOUT rejection in the hold state | 8 s |
| noise | pocketldo | output noise of the hold state | 8 s |
| model | pocketldo | block runs of the extracted filter and loop, then the real-number model | 43 to 69 s |
| divider | pocketldo | trim divider with its load, all 32 codes | 22 to 37 s |
| divider_heads | pocketldo | rppd head share of each divider section | under 1 s |
| loop | pocketldo | regulation loop gain, broken at the error amplifier | 3 s |
| ea_offset | pocketldo | error amplifier offset at 0.1 and 10 mA | 3 s without seeds |
| clamp_engaged | pocketldo | regulation at 10 mA with the gate clamp on | 10 s |
| clamp_loop | pocketldo | clamp_amp in its unity-gain loop, hold state | 2 s |
| bias_start | pocketldo | bias start-up on a 10 us rail ramp | 1 s |
| hold_offset | pocketldo | settled hold offset of the sampled filter through the real gate drive | 136 to 140 s |
| shift_gap | pocketldo | gaps between the S3 and S1/S2 gates through the level shifters | 28 to 33 s |
| logic_clock | pocketldo | ldo_logic alone, CLK held at 0 in reset, then from 0 to VDDL through 100 ohm; SMP pulses counted and CLMP and BYP releases timed after RST_N | 39 to 48 s |
| logic | pocketldo | ldo_seq in Icarus (no corners) | under 1 s |
| flow | pocketldo | ldo_seq through the OpenROAD flow (no corners) | about 90 s |
| clamp_amp_loop | clamp_amp | drawn clamp alone in its unity-gain loop | 1 s |
| hold_core | sample_core | drawn core and clamp, settled hold offset | 18 s |
| pass_drop | pass_device | VIN to VOUT drop at 12 mA with PG at 0.5 V | 37 s, most of it the extraction of its resistance network |
| divider_drawn | trim_divider | drawn divider alone, all 32 codes, with a stand-in of sample_core on VSCALE | 7 s |
| error_amp_loop | error_amp | drawn amplifier and pass device in the regulation loop, bias from a bench mirror | 10 s, most of it extraction |
| bias_ramp | ldo_bias | drawn bias on a 10 us rail ramp, loaded by its next stages | 3 s |
| clamp_limit | gate_clamp | drawn clamp with VOUT held at 0 V, a kit PMOS as the pass device | 2 s |
| shift_pulse | level_shift | drawn shifter passing a 20 ns pulse from sg13g2_buf_2 | 3 s |

The times of regulate, trim, load_step, startup, hold_offset, divider, shift_gap and logic_clock
are those of the CI run at d3f7ea9 (run folders' file times, eight runs sharing 8 cores), model's from the run at
35632c8 and the flow's from doc/design_notes.rst. The others were measured at tt on 8 cores at a
load of 1 to 3, with `signoff sim signoff/pocketldo.toml BENCH --corner tt --samples 0 --out DIR`
(the block benches with their own configurations, under a load of 5 to 10).

The three corners are defined in every signoff/*.limits.toml:

| corner | process | VIN | VDDL | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 1.20 V | 25 C | typical |
| slow_cold | ss | 1.62 V | 1.08 V | -20 C | wcs |
| fast_hot | ff | 1.98 V | 1.32 V | 100 C | bcs |

The crossings ss_cold_high, ff_hot_low, ff_wcs and ss_bcs are defined only in
crossings/crossings.toml, so they are run with that file as the configuration, for example
`signoff sim crossings/crossings.toml psr --corner ss_bcs --samples 0 --out build/sim_psr`.

Without --out the results land in build/signoff/NAME, where NAME is the configuration's name
(pocketldo, clamp_amp, ...). That folder is emptied first, and it is also where `signoff run`
leaves the run that `make datasheet` reads, so `make regulate` or a `signoff sim` without --out
replaces that run. A run leaves spec/table.md with the judged rows and spec/values.csv with every
figure by row and corner. Each bench and corner has its own folder spec/BENCH/CORNER, which
contains the deck as ngspice ran it (run.sp), its output (run.log), the cells' netlist
(cells.spice) and the files the deck wrote with wrdata. A command bench leaves command.log there
instead of run.log, and a post script leaves post.log.

`make regulate` prints one line of figures, first those the deck measures and then those that
scripts/measure.tcl works out from them:

| name | unit | meaning |
|---|---|---|
| t_light_0, t_light_1, t_heavy_0, t_heavy_1, t_kick_0, t_kick_1 | s | window edges, each at the end of a sampling pulse |
| light_periods, kick_periods | sampling periods | length of the 0.1 mA window and of the far-code (code 31) window |
| vout_light, vout_heavy | V | mean VOUT at 0.1 and 10 mA |
| ripple_light, ripple_heavy | V | VOUT peak to peak in each load's window |
| irail_light | A | mean rail current at 0.1 mA, negative because the rail sources it |
| gap_light_0, gap_light_1, gap_kick_0, gap_kick_1 | uV | VH - VSCALE half a period after each window edge |
| gap_heavy | uV | mean VH - VSCALE at 10 mA |
| vout_err_mv | mV | settled VOUT error from 1.200 V, the worse of both loads |
| ripple_pp_mv | mV | the larger of the two ripples |
| iq_ua | uA | quiescent current, the rail current less the 0.1 mA load |
| alpha | none | share of VSCALE - VH that VH takes each pulse |
| hold_offset_mv | mV | settled VH - VSCALE |
| settle_remaining_mv | mV | what VOUT still moves at 0.1 mA before it settles |

## Drawn blocks

Every analog block is drawn by one Magic script (layout/), with the kit's device generators.
`make layout` writes their GDS into build/layout, where a short KLayout step adds the EXTBlock and
nSD layers that Magic leaves off rhigh and rppd. Each block has an analog configuration
(signoff/BLOCK.toml) with DRC, LVS, extraction and one row on the block, and signoff/pocketldo.toml
simulates the extracted netlists of all eight in every whole-circuit row. What is still not drawn
is the sequencer's four sg13g2_buf_2 buffers, which run as the kit's transistor netlists, and the
routes between blocks, which spice/ldo_analog.spice and spice/ldo_top.spice carry as wire
estimates with their lengths.

The kit's DRC deck, which signoff runs, reports LU.b only for an N+ diffusion shape that no
substrate tie comes within 20 um of, so a long channel with one end near a tie passes there.
`make latchup` (layout/lu_b.drc) checks every part of the N+ diffusion outside the n-wells of each
drawn cell against the same 20 um, and CI runs it. Every cell passes it.

| cell | contents | row of its own configuration | area (drawn bounding box) |
|---|---|---|---|
| trim_divider | 31 tap units of 18 x 10.35 um in one column with a dummy at each end, the end sections as eleven equal 7.5 um pieces side by side, the tap tree in two columns in one n-well on VREF, the five inverters below it | divider_step | 74,432 um2, of which rppd bodies 27,974 um2 |
| sample_core | S1, S2, S3, dummies and bypass PMOS in one n-well on CLO with guard rings; C_hold as a 7 x 7 cmim array, the 2.5 pF on VSCALE beside it; rhigh reached at both ends | hold_offset_core | 56,911 um2 |
| clamp_amp | input pair and PMOS mirror as D A B B A D with dummies, tail split around its bias device, substrate ring, 36 x 36 um cmim | clamp_amp_phase_margin | 3,865 um2 |
| error_amp | input pair D A B B A D with dummies, M3/M4, M7/M8 and M9/M10 as A B B A, a substrate tie column between M9/M10's middle fingers, bias units in one row of equal fingers, NMOS rows in a substrate ring and PMOS rows in an n-well ring; Cc as two 56 um cmim units beside M8, the Metal5 plate on VOUT | error_amp_phase_margin | 20,031 um2 |
| pass_device | pass PMOS as one column of 8 fingers of 250 um (8 extracted devices), n-well and substrate rings; C_out as 5 x 4 cmim units of 70.7 um; VIN and VOUT straps of TopMetal1 and TopMetal2, 0.072 and 0.12 ohm at 100 C | pass_drop | 118,968 um2 |
| ldo_bias | mirror rows D N2 N2 N2 N2 N1 N2 N2 N2 N2 D and D O1 O1 P1 P2 O2 O1 O1 D, the rppd as five equal strips | bias_start_time | 2,082 um2 |
| gate_clamp | sense switch, sense device, second switch and diode in one n-well on VIN, the rppd sense load as five strips over it | clamp_limit | 469 um2 |
| level_shift | input inverter on VDDL, hv NMOS inputs, cross-coupled latch and output inverters, latch nodes kept beside tracks of their own phase; four instances | shift_pulse_width | 323 um2 each |
| total | eight cells, four level shifters | | 278,051 um2 |

Extraction is capacitance only, so the pass device's straps enter spice/ldo_analog.spice as
hand-computed resistances, and VOUT is sensed and loaded at the far end of its strap.

![trim_divider](doc/trim_divider_layout.png)
![sample_core](doc/sample_core_layout.png)
![clamp_amp](doc/clamp_amp_layout.png)
![error_amp](doc/error_amp_layout.png)
![pass_device](doc/pass_device_layout.png)
![ldo_bias](doc/ldo_bias_layout.png)
![gate_clamp](doc/gate_clamp_layout.png)
![level_shift](doc/level_shift_layout.png)

## Model and datasheet

model/ldo_model.sv is a real-number model of the regulator: each pulse moves VH by alpha times its
distance to VSCALE plus the settled hold offset, VH droops by the hold leakage in between, and VOUT
follows VH through a single-pole loop. The model bench (benches/model.tcl) takes alpha, the
settled offset, the droop and the loop gain from runs of the extracted blocks and of the regulation
loop at each corner, runs the model in Icarus for the 2 kHz tone on VREF, and compares the model's
filter time constant with a separate 50 mV step run of the switched transistor filter over at
least one time constant. doc/design_notes.rst has the runs.

doc/datasheet.rst is the datasheet. Its electrical table (doc/datasheet_table.rst) and its curves
(doc/plots/) are made from a named signoff run, with the layout views from build/layout:

    make datasheet RUN=build/signoff RUN_NAME="the run's name"

RUN holds the pocketldo, clamp_amp and sample_core folders that `signoff run` leaves in
build/signoff.

## Required tools

- signoff, the sign-off tool, which judges every row of the specification
- ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen), Icarus Verilog
- xschem, Tcl 8.6 with tcllib, GNU make
- OpenROAD-flow-scripts under FLOW_HOME, with its OpenROAD, Yosys and KLayout, for the flow bench
- Magic 8.3 and KLayout's Python module ($PYTHON_EXE), for the drawn core; KLayout in batch mode,
  for `make latchup`; netgen, which signoff runs for LVS; patch, for one test
- the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk)
- gnuplot with its pngcairo terminal, for `make datasheet` only
