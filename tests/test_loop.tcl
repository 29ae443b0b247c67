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

# a file given as {} is left out
proc loop_folder {name light heavy {log run.log} {inputs {}}} {
    set folder [file join $::loop_scratch $name]
    file mkdir $folder
    file copy -force [file join $::project tests cases loop $log] [file join $folder run.log]
    dict for {target text} [dict merge $::loop_inputs $inputs] {
        if {$text ne {}} {
            set channel [open [file join $folder $target] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    foreach suffix {0.1m 10m} model [list $light $heavy] {
        if {$model ne {}} {
            set channel [open [file join $folder loop_$suffix.txt] w]
            puts $channel [loop_sweep $model]
            close $channel
        }
    }
    return $folder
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

proc loop_script {folder} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::project scripts loop.tcl] $folder} output options]} {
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

file delete -force $loop_scratch
