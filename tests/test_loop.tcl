# Loop margins from synthetic Bode data of known poles
source [file join $::project scripts loop.tcl]

# Gain (dB) and unwrapped phase (deg) of a model loop: DC gain, real poles and resonant pairs
# {f0 Q}, with the phase starting at phase_start
proc loop_model_at {model frequency} {
    set gain [dict get $model gain]
    set phase [dict get $model phase_start]
    foreach pole [dict get $model poles] {
        set x [expr {$frequency / $pole}]
        set gain [expr {$gain - 10 * log10(1 + $x * $x)}]
        set phase [expr {$phase - 180 / acos(-1) * atan($x)}]
    }
    foreach {f0 q} [dict get $model pairs] {
        set x [expr {$frequency / $f0}]
        set gain [expr {$gain - 10 * log10((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
        set phase [expr {$phase - 180 / acos(-1) * atan2($x / $q, 1 - $x * $x)}]
    }
    list $gain $phase
}

proc loop_model {gain poles {pairs {}} {phase_start 0.0}} {
    dict create gain $gain poles $poles pairs $pairs phase_start $phase_start
}

# As the bench writes it: 50 points a decade from 0.1 Hz to 1 GHz
proc loop_sweep {model} {
    set lines {}
    for {set k 0} {$k <= 500} {incr k} {
        set frequency [expr {0.1 * 10 ** ($k / 50.0)}]
        lassign [loop_model_at $model $frequency] gain phase
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " $frequency $gain $frequency $phase]
    }
    join $lines \n
}

# Frequency in low..high where the model's gain (column 0) or phase (column 1) is level, by
# bisection in log frequency
proc loop_solve {model column level low high} {
    set sign [expr {[lindex [loop_model_at $model $low] $column] > $level}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {([lindex [loop_model_at $model $middle] $column] > $level) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc loop_gain {model frequency} {
    lindex [loop_model_at $model $frequency] 0
}

proc loop_phase {model frequency} {
    lindex [loop_model_at $model $frequency] 1
}

proc loop_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# run folders
close [file tempfile loop_scratch]
file delete $loop_scratch
file mkdir $loop_scratch

# The amplifier's netlist, deck and device tables of a run folder. The netlist holds both fingers
# of the input device and of the buffer under PG, each either way round, among decoys: the other
# input device, M7, PMOS devices on the same nets and a device of the same name in pass_device.
foreach {name file} {loop_cells cells.spice loop_deck run.sp loop_devices_light devices_0.1m.txt
        loop_devices_heavy devices_10m.txt} {
    set channel [open [file join $::project tests cases loop $file]]
    set $name [read $channel]
    close $channel
}

set loop_inputs [dict create cells.spice $loop_cells run.sp $loop_deck \
    devices_0.1m.txt $loop_devices_light devices_10m.txt $loop_devices_heavy]

# A run folder with the log, the inputs {file text} and the sweeps {file suffix model}. A file given
# as {} is left out.
proc loop_write {name log inputs sweeps} {
    set folder [file join $::loop_scratch $name]
    file mkdir $folder
    file copy -force [file join $::project tests cases loop $log] [file join $folder run.log]
    dict for {target text} $inputs {
        if {$text ne {}} {
            set channel [open [file join $folder $target] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    dict for {suffix model} $sweeps {
        if {$model ne {}} {
            set channel [open [file join $folder loop_$suffix.txt] w]
            puts $channel [loop_sweep $model]
            close $channel
        }
    }
    return $folder
}

proc loop_folder {name light heavy {log run.log} {inputs {}}} {
    loop_write $name $log [dict merge $::loop_inputs $inputs] [dict create 0.1m $light 10m $heavy]
}

# figures and message lines of a folder, and its problems
proc loop_report {name light heavy {log run.log} {inputs {}}} {
    lassign [loop::report [loop_folder $name $light $heavy $log $inputs]] lines problems
    set notes [lsearch -all -inline -not -regexp $lines {^\w+ = }]
    dict create figures [measure::parse [join $lines \n]] notes $notes problems $problems
}

proc loop_figure {report name} {
    dict get $report figures $name
}

proc loop_script {folder args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::project scripts loop.tcl] $folder {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

set loop_single [loop_model 60.0 1e3]
set loop_double [loop_model 60.0 {1e3 1e6}]
set loop_triple [loop_model 60.0 {1e3 2e6 2e6}]
set loop_slow_pair [loop_model 60.0 {1e3 4e5 2e8}]
set loop_resonant [loop_model 60.0 1e3 {3e6 5.0}]

test loop-single-pole {60 dB and a pole at 1 kHz cross at 1 MHz with 90 deg} -body {
    set report [loop_report single $loop_single $loop_single]
    set fc [loop_solve $loop_single 0 0.0 1e5 1e7]
    list [loop_near [loop_figure $report ugf_light_khz] [expr {$fc / 1e3}] 5.0] \
        [loop_near [loop_figure $report pm_light_deg] [expr {180 + [loop_phase $loop_single $fc]}] 0.1] \
        [loop_near [loop_figure $report ugf_khz] 1000.0 5.0] \
        [loop_figure $report crossings_light] [loop_figure $report crossings] \
        [dict get $report problems]
} -result {1 1 1 1 1 {}}

test loop-single-pole-gm {a phase that never reaches -180 deg gives the loss at its lowest phase} -body {
    set report [loop_report single $loop_single $loop_single]
    list [loop_near [loop_figure $report gm_db] [expr {-[loop_gain $loop_single 1e9]}] 0.1] \
        [llength [lsearch -all [dict get $report notes] {*phase never reaches -180*lower bound*}]]
} -result {1 2}

test loop-two-pole {a second pole at the single-pole crossover} -body {
    set report [loop_report double $loop_double $loop_double]
    set fc [loop_solve $loop_double 0 0.0 1e5 1e7]
    list [loop_near [loop_figure $report ugf_heavy_khz] [expr {$fc / 1e3}] [expr {$fc / 1e5}]] \
        [loop_near [loop_figure $report pm_deg] [expr {180 + [loop_phase $loop_double $fc]}] 0.2] \
        [format %.0f [loop_figure $report pm_deg]]
} -result {1 1 52}

test loop-level {the largest gain above 4 fc of the single-pole loop} -body {
    set report [loop_report single $loop_single $loop_single]
    set fc [loop_solve $loop_single 0 0.0 1e5 1e7]
    list [loop_near [loop_figure $report level_light_db] -12.0 0.1] \
        [loop_near [loop_figure $report level_db] [loop_gain $loop_single [expr {4 * $fc}]] 0.05]
} -result {1 1}

test loop-three-pole {the gain margin at the -180 deg crossing} -body {
    set report [loop_report triple $loop_triple $loop_triple]
    set fc [loop_solve $loop_triple 0 0.0 1e5 1e7]
    set f180 [loop_solve $loop_triple 1 -180.0 1e5 1e8]
    list [loop_near [loop_figure $report gm_light_db] [expr {-[loop_gain $loop_triple $f180]}] 0.1] \
        [loop_near [loop_figure $report pm_deg] [expr {180 + [loop_phase $loop_triple $fc]}] 0.2] \
        [format %.0f [loop_figure $report gm_db]] [dict get $report notes]
} -result {1 1 12 {}}

test loop-resonant {a peak back over 0 dB voids the margins and reports the -180 deg crossing} -body {
    set report [loop_report resonant $loop_resonant $loop_single]
    list [loop_figure $report crossings_light] [loop_figure $report crossings_heavy] \
        [loop_figure $report crossings] [loop_figure $report pm_deg] [loop_figure $report gm_db] \
        [expr {[loop_figure $report gm_light_db] < 0}] \
        [llength [lsearch -all [dict get $report notes] {0.1 mA: the gain crosses 0 dB 3 times (falling at *, rising at *, falling at *)*}]]
} -result {3 1 3 -180 -100 1 1}

test loop-resonant-gm {the gain margin at the resonance's -180 deg crossing} -body {
    set report [loop_report resonant $loop_resonant $loop_single]
    set f180 [loop_solve $loop_resonant 1 -180.0 1e6 1e7]
    loop_near [loop_figure $report gm_light_db] [expr {-[loop_gain $loop_resonant $f180]}] 0.3
} -result 1

# pm is worst on slow_pair (35 deg against 44), gm (12 dB against 46) and level (-22.37 dB
# against -22.49) on triple
proc loop_worst {name light heavy} {
    set report [loop_report $name $light $heavy]
    set pm_fc [loop_solve $::loop_slow_pair 0 0.0 1e5 1e7]
    set level_fc [loop_solve $::loop_triple 0 0.0 1e5 1e7]
    set f180 [loop_solve $::loop_triple 1 -180.0 1e5 1e8]
    set light_fc [loop_solve $light 0 0.0 1e5 1e7]
    list [loop_near [loop_figure $report pm_deg] [expr {180 + [loop_phase $::loop_slow_pair $pm_fc]}] 0.2] \
        [loop_near [loop_figure $report gm_db] [expr {-[loop_gain $::loop_triple $f180]}] 0.1] \
        [loop_near [loop_figure $report level_db] [loop_gain $::loop_triple [expr {4 * $level_fc}]] 0.05] \
        [loop_near [loop_figure $report ugf_khz] [expr {$light_fc / 1e3}] [expr {$light_fc / 1e5}]]
}

test loop-worst-heavy-pm {pm worst at 10 mA, gm and level at 0.1 mA} -body {
    loop_worst worst_heavy $loop_triple $loop_slow_pair
} -result {1 1 1 1}

test loop-worst-light-pm {pm worst at 0.1 mA, gm and level at 10 mA} -body {
    loop_worst worst_light $loop_slow_pair $loop_triple
} -result {1 1 1 1}

test loop-worst-crossings {the greater crossing count, on either load} -body {
    list [loop_figure [loop_report crossings_light $loop_resonant $loop_triple] crossings] \
        [loop_figure [loop_report crossings_heavy $loop_triple $loop_resonant] crossings]
} -result {3 3}

# faults
test loop-positive-feedback {a DC phase of 180 deg voids the margins} -body {
    set report [loop_report positive [loop_model 60.0 1e3 {} 180.0] $loop_single run_positive.log]
    list [loop_figure $report pm_deg] [loop_figure $report gm_db] \
        [llength [lsearch -all [dict get $report notes] {*feedback is positive*}]]
} -result {-180 -100 1}

test loop-op-error {VOUT 40 mV off at the operating point voids the margins} -body {
    set report [loop_report op_error $loop_single $loop_single run_op_error.log]
    list [loop_figure $report pm_deg] [loop_figure $report gm_db] \
        [llength [lsearch -all [dict get $report notes] {VOUT is 40 mV from 1.2 V*}]]
} -result {-180 -100 1}

test loop-no-op-error {a log without op_error_mv fails} -body {
    loop_report no_op_error $loop_single $loop_single run_no_op_error.log
} -returnCodes error -match glob -result {*run.log: measure 'op_error_mv' is missing}

test loop-garbled-log {a dc_phase_deg that is not a number fails} -body {
    loop_report garbled_log $loop_single $loop_single run_garbled.log
} -returnCodes error -match glob -result {*run.log: measure 'dc_phase_deg' is not a number*}

test loop-missing-file {a missing file fails the script, naming the file} -body {
    loop_script [loop_folder missing $loop_single {}]
} -match glob -result {1 {*no loop gain data at */loop_10m.txt}}

test loop-garbled-line {a line of three numbers fails} -body {
    loop::read_sweep [file join $::project tests cases loop garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: unreadable line*}

test loop-garbled-nan {a gain of nan fails} -body {
    loop::read_sweep [file join $::project tests cases loop garbled_nan.txt]
} -returnCodes error -match glob -result {*garbled_nan.txt: unreadable line*}

test loop-unordered {frequencies that do not increase fail} -body {
    loop::read_sweep [file join $::project tests cases loop unordered.txt]
} -returnCodes error -match glob -result {*unordered.txt: frequency * does not increase*}

test loop-short {fewer than 20 points fail} -body {
    loop::read_sweep [file join $::project tests cases loop short.txt]
} -returnCodes error -match glob -result {*short.txt: 10 points*}

test loop-below-0db {a loop below 0 dB at 0.1 Hz prints no pm_deg and fails the script} -body {
    lassign [loop_script [loop_folder below $loop_single [loop_model -6.0 1e3]]] status output
    list $status [string match {*pm_deg = *} $output] [string match {*level_db = *} $output] \
        [string match {*10 mA: the gain is -6 dB at 0.1 Hz, it never rises to 0 dB*} $output]
} -result {1 0 0 1}

test loop-above-0db {a loop still above 0 dB at 1 GHz prints no pm_deg} -body {
    set report [loop_report above [loop_model 200.0 1e3] $loop_single]
    list [dict exists $report figures pm_deg] [dict exists $report figures level_db] \
        [dict exists $report figures ugf_khz] [dict exists $report figures ugf_heavy_khz] \
        [string match {0.1 mA: the gain is still 80 dB at 1 GHz*} [lindex [dict get $report problems] 0]]
} -result {0 0 0 1 1}

test loop-script {the script prints the figures and exits 0} -body {
    lassign [loop_script [loop_folder script $loop_triple $loop_single]] status output
    list $status [regexp -all -line {^\w+ = \S+$} $output]
} -result {0 20}

# gm of the input device and the buffer under PG, found by their terminals: both fingers of each,
# either way round, and none of the decoys (the other input device, M7, PMOS devices on the same
# nets, a device of the same name in pass_device)
test loop-gm-known {gm summed over fingers at both loads, and the lower ratio} -body {
    set report [loop_report gm_known $loop_single $loop_single]
    lmap name {gm_input_light_us gm_buffer_light_us gm_input_heavy_us gm_buffer_heavy_us gm_ratio} \
        expected {55.0 235.0 111.0 530.0 4.27273} {
        loop_near [loop_figure $report $name] $expected 0.001
    }
} -result {1 1 1 1 1}

test loop-gm-missing-table {a missing device table fails and prints no gm_ratio} -body {
    set report [loop_report gm_missing $loop_single $loop_single run.log {devices_10m.txt {}}]
    list [dict exists $report figures gm_ratio] [dict exists $report figures pm_deg] \
        [string match {no device table at */devices_10m.txt} [lindex [dict get $report problems] 0]]
} -result {0 1 1}

# problems of a folder with one input replaced
proc loop_gm_problems {name target text} {
    join [dict get [loop_report $name $::loop_single $::loop_single run.log [list $target $text]] problems]
}

test loop-gm-garbled {a gm that is not a number fails} -body {
    loop_gm_problems gm_garbled devices_10m.txt \
        [string map {{3.96e-05              5.6e-05} {3.96e-05              ?????????}} $loop_devices_heavy]
} -match glob -result {*devices_10m.txt: gm of x7 is '?????????'}

test loop-gm-short-row {a row of gm values shorter than its names fails} -body {
    loop_gm_problems gm_short devices_10m.txt \
        [string map {{0.00027               3.98e-05} 0.00027} $loop_devices_heavy]
} -match glob -result {*devices_10m.txt: 2 gm values for 3 devices in 'gm *'}

test loop-gm-missing-finger {a finger absent from the table fails} -body {
    loop_gm_problems gm_finger devices_10m.txt \
        [string map {n.xamp.x5.nsg13_hv_n n.xamp.x15.nsg13_hv_} $loop_devices_heavy]
} -match glob -result {*devices_10m.txt: no gm for x5}

test loop-gm-no-buffer {a netlist without the buffer fails} -body {
    loop_gm_problems gm_no_buffer cells.spice [regsub -all -line -nocase {^x[25] .*\n(\+.*\n)?} $loop_cells {}]
} -match glob -result {*cells.spice: no sg13_hv_nmos in error_amp with gate BNC between PG and COMP}

test loop-gm-no-amplifier {a deck without the amplifier instance fails} -body {
    loop_gm_problems gm_no_amp run.sp [string map {"xamp " "xamplifier "} $loop_deck]
} -match glob -result {*run.sp: no instance xamp}

# named loops at three loads
set loop_three {0.1m 1m 10m}

# sweeps of a loop, one model a load of loop_three
proc loop_sweeps {name models} {
    set sweeps [dict create]
    foreach suffix $::loop_three model $models {
        dict set sweeps [join [concat $name $suffix] _] $model
    }
    return $sweeps
}

# figures, message lines and problems of a folder with no gm inputs
proc loop_named {name sweeps arguments {log run_loops.log} {inputs {}}} {
    set folder [loop_write $name $log $inputs $sweeps]
    lassign [loop::report $folder {*}$arguments] lines problems
    set notes [lsearch -all -inline -not -regexp $lines {^\w+ = }]
    dict create figures [measure::parse [join $lines \n]] notes $notes problems $problems
}

proc loop_pm {model} {
    expr {180 + [loop_phase $model [loop_solve $model 0 0.0 1e4 1e8]]}
}

proc loop_fc_khz {model} {
    expr {[loop_solve $model 0 0.0 1e4 1e8] / 1e3}
}

# The local loop's crossover doubles from load to load, so its pm falls from 0.1 mA to 10 mA.
set loop_local_light [loop_model 52.0 {1e4 2e7}]
set loop_local_middle [loop_model 46.0 {1e4 2e7}]
set loop_local_heavy [loop_model 40.0 {1e4 2e7}]
set loop_outer [loop_sweeps outer [list $loop_double $loop_triple $loop_slow_pair]]
set loop_local [loop_sweeps local [list $loop_local_light $loop_local_middle $loop_local_heavy]]
set loop_two [list -loops {outer local} -loads $loop_three -gm 0]

test loop-load-labels {figure keys with the point as p, and labels in mA} -body {
    loop::load_table {0.1m 1m 10m 100u}
} -result {0p1m 0.1m {0.1 mA} 1m 1m {1 mA} 10m 10m {10 mA} 100u 100u {0.1 mA}}

test loop-two-loops {outer pm worst at 10 mA and gm at 1 mA, local pm worst at 0.1 mA} -body {
    set report [loop_named two [dict merge $loop_outer $loop_local] $loop_two]
    set f180 [loop_solve $loop_triple 1 -180.0 1e5 1e8]
    set outer_fc [loop_fc_khz $loop_double]
    set local_fc [loop_fc_khz $loop_local_light]
    list [loop_near [loop_figure $report outer_pm_deg] [loop_pm $loop_slow_pair] 0.2] \
        [loop_near [loop_figure $report outer_gm_db] [expr {-[loop_gain $loop_triple $f180]}] 0.1] \
        [loop_near [loop_figure $report outer_ugf_khz] $outer_fc [expr {$outer_fc / 100}]] \
        [loop_near [loop_figure $report pm_outer_1m_deg] [loop_pm $loop_triple] 0.2] \
        [loop_near [loop_figure $report local_pm_deg] [loop_pm $loop_local_light] 0.2] \
        [loop_near [loop_figure $report local_ugf_khz] $local_fc [expr {$local_fc / 100}]] \
        [loop_near [loop_figure $report ugf_local_10m_khz] [loop_fc_khz $loop_local_heavy] \
            [expr {[loop_fc_khz $loop_local_heavy] / 100}]] \
        [format %.0f [loop_figure $report outer_pm_deg]] [format %.0f [loop_figure $report outer_gm_db]] \
        [format %.0f [loop_figure $report local_pm_deg]] [format %.0f [loop_figure $report pm_local_10m_deg]] \
        [loop_figure $report outer_crossings] [loop_figure $report local_crossings] \
        [format %.0f [loop_figure $report pm_deg]] [loop_figure $report crossings] \
        [dict exists $report figures gm_ratio] [dict get $report problems]
} -result {1 1 1 1 1 1 1 35 12 79 88 1 1 35 1 0 {}}

test loop-two-loops-swapped {the worst over both loops when the local loop holds the lower pm and gm} -body {
    set outer [loop_sweeps outer [list $loop_local_light $loop_local_middle $loop_local_heavy]]
    set local [loop_sweeps local [list $loop_double $loop_triple $loop_slow_pair]]
    set report [loop_named swapped [dict merge $outer $local] $loop_two]
    list [format %.0f [loop_figure $report outer_pm_deg]] [format %.0f [loop_figure $report local_pm_deg]] \
        [format %.0f [loop_figure $report pm_deg]] [format %.0f [loop_figure $report gm_db]] \
        [expr {[loop_figure $report gm_db] == min([loop_figure $report outer_gm_db], [loop_figure $report local_gm_db])}]
} -result {79 35 35 12 1}

# pm is worst on slow_pair (35 deg), gm on triple (12 dB) and level on double (-20.3 dB), which
# sits in the middle in both orders
proc loop_worst_three {name models} {
    set report [loop_named $name [loop_sweeps {} $models] [list -loads $::loop_three -gm 0] run.log]
    set fc [loop_solve $::loop_double 0 0.0 1e5 1e7]
    set f180 [loop_solve $::loop_triple 1 -180.0 1e5 1e8]
    set first_fc [loop_fc_khz [lindex $models 0]]
    list [loop_near [loop_figure $report pm_deg] [loop_pm $::loop_slow_pair] 0.2] \
        [loop_near [loop_figure $report gm_db] [expr {-[loop_gain $::loop_triple $f180]}] 0.1] \
        [loop_near [loop_figure $report level_db] [loop_gain $::loop_double [expr {4 * $fc}]] 0.05] \
        [loop_near [loop_figure $report ugf_khz] $first_fc [expr {$first_fc / 100}]] \
        [loop_near [loop_figure $report pm_0p1m_deg] [loop_pm [lindex $models 0]] 0.2] \
        [loop_near [loop_figure $report pm_10m_deg] [loop_pm [lindex $models 2]] 0.2]
}

test loop-worst-three-first {pm worst at the first of three loads, gm at the last} -body {
    loop_worst_three worst_first [list $loop_slow_pair $loop_double $loop_triple]
} -result {1 1 1 1 1 1}

test loop-worst-three-last {pm worst at the last of three loads, gm at the first} -body {
    loop_worst_three worst_last [list $loop_triple $loop_double $loop_slow_pair]
} -result {1 1 1 1 1 1}

test loop-worst-every-load {a load without a crossover leaves out that loop's worst pm, gm and level} -body {
    set above [loop_sweeps outer [list $loop_double [loop_model 200.0 1e3] $loop_slow_pair]]
    set report [loop_named every [dict merge $above $loop_local] $loop_two]
    list [dict exists $report figures outer_pm_deg] [dict exists $report figures outer_gm_db] \
        [dict exists $report figures outer_level_db] [dict exists $report figures outer_ugf_khz] \
        [dict exists $report figures pm_outer_10m_deg] [dict exists $report figures local_pm_deg] \
        [dict get $report problems]
} -result {0 0 0 1 1 1 {{outer loop at 1 mA: the gain is still 80 dB at 1 GHz, it never falls through 0 dB}}}

# the voided loop goes first, so that its void cannot pass to the loop after it unseen
test loop-void-one-loop {three crossings at 1 mA void the local loop and leave the outer one} -body {
    set resonant [dict replace $loop_local local_1m $loop_resonant]
    set report [loop_named void_one [dict merge $loop_outer $resonant] \
        [list -loops {local outer} -loads $loop_three -gm 0]]
    set notes [dict get $report notes]
    list [loop_figure $report local_pm_deg] [loop_figure $report local_gm_db] \
        [loop_figure $report local_crossings] [loop_figure $report crossings_local_0p1m] \
        [loop_near [loop_figure $report outer_pm_deg] [loop_pm $loop_slow_pair] 0.2] \
        [llength [lsearch -all $notes {local loop at 1 mA: the gain crosses 0 dB 3 times*}]] \
        [lsearch -all -inline $notes {*margins void*}]
} -result {-180 -100 3 1 1 1 {{local loop margins void: more than one 0 dB crossing}}}

test loop-positive-one-loop {a local DC phase of 180 deg voids only the local loop} -body {
    set report [loop_named positive_one [dict merge $loop_outer $loop_local] $loop_two run_loops_positive.log]
    list [loop_figure $report local_pm_deg] [loop_figure $report local_gm_db] \
        [format %.0f [loop_figure $report outer_pm_deg]] \
        [lsearch -all -inline [dict get $report notes] {*positive*}]
} -result {-180 -100 35 {{the local loop's phase at DC is 180 deg, so the feedback is positive} {local loop margins void: positive feedback}}}

test loop-op-error-both {VOUT 40 mV off voids both loops and is told once} -body {
    set report [loop_named op_error_both [dict merge $loop_outer $loop_local] $loop_two run_loops_op_error.log]
    list [loop_figure $report outer_pm_deg] [loop_figure $report local_pm_deg] \
        [llength [lsearch -all [dict get $report notes] {VOUT is 40 mV from 1.2 V*}]] \
        [llength [lsearch -all [dict get $report notes] {* margins void: operating point error}]]
} -result {-180 -180 1 2}

test loop-no-loop-phase {a log without one loop's DC phase fails} -body {
    loop_named no_local [dict merge $loop_outer $loop_local] $loop_two run_loops_no_local.log
} -returnCodes error -match glob -result {*run.log: measure 'dc_phase_local_deg' is missing}

test loop-missing-sweep {a load without its sweep fails the script, named or not} -body {
    set named [loop_write missing_named run_loops.log {} \
        [dict merge $loop_outer [dict replace $loop_local local_1m {}]]]
    set unnamed [loop_folder missing_unnamed $loop_single $loop_single]
    list [loop_script $named {*}$loop_two] [loop_script $unnamed -loads $loop_three]
} -match glob -result {{1 {*loop: no loop gain data at */loop_local_1m.txt}} {1 {*loop: no loop gain data at */loop_1m.txt}}}

test loop-loads-gm {gm figures at every load of -loads, from its own device table} -body {
    set report [loop_named loads_gm [loop_sweeps {} [list $loop_single $loop_single $loop_single]] \
        [list -loads $loop_three] run.log [dict merge $loop_inputs [list devices_1m.txt $loop_devices_heavy]]]
    list {*}[lmap name {gm_input_0p1m_us gm_buffer_0p1m_us gm_input_1m_us gm_buffer_10m_us gm_ratio} \
        expected {55.0 235.0 111.0 530.0 4.27273} {
        loop_near [loop_figure $report $name] $expected 0.001
    }] [dict exists $report figures gm_input_light_us] [dict get $report problems]
} -result {1 1 1 1 1 0 {}}

test loop-bad-options {unknown, repeated, empty or garbled options fail} -body {
    lmap {arguments pattern} {
        {-load 1m} {unknown option '-load', the options are -loops, -loads and -gm}
        {-loops} {option -loops has no value}
        {-loops {}} {-loops is given an empty list}
        {-loads {}} {-loads is given an empty list}
        {-loops "outer \{"} "-loops takes a list, not 'outer \{'"
        {-loops {outer outer}} {-loops: a name is given twice in 'outer outer'}
        {-loops 2nd} {-loops: '2nd' is not a name of letters, digits and underscores}
        {-loads {1m heavy}} {-loads: 'heavy' is not a load current such as 1m (mA) or 100u (uA)}
        {-loads {1m 1m}} {-loads: '1m' is given twice}
        {-gm 2} {-gm takes 0 or 1, not '2'}
        {-gm 0 -gm 1} {option -gm is given twice}
    } {
        if {![catch {loop::options $arguments} message]} {
            set message "passed: $message"
        }
        expr {$message eq $pattern ? 1 : $message}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

# bash splits -loops {outer local} into the words {outer and local}
test loop-script-options {the script takes lists whole or split by a shell, and fails on garbled options} -body {
    set folder [loop_write script_options run_loops.log {} [dict merge $loop_outer $loop_local]]
    lassign [loop_script $folder -loops {outer local} -loads $loop_three -gm 0] status output
    set split [loop_script $folder -loops "\{outer" "local\}" -loads "\{0.1m" 1m "10m\}" -gm 0]
    lassign [loop_script $folder -loops "\{outer" local -gm 0] open_status open_output
    list $status [regexp -all -line {^\w+ = \S+$} $output] [expr {$split eq [list 0 $output]}] \
        [loop_script $folder -loops {outer local} -lods $loop_three] \
        [list $open_status [string match {loop: -loops takes a list, not '\{outer local -gm 0'} $open_output]] \
        [lindex [loop_script -loops {outer local}] 0] \
        [loop_script [file join $loop_scratch absent]]
} -match glob -result {0 44 1 {1 {loop: unknown option '-lods'*}} {1 1} 1 {1 {loop: no run folder at */absent}}}

file delete -force $loop_scratch
