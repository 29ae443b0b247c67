# The datasheet's readers of a run and its table arithmetic
source [file join $::project scripts datasheet.tcl]

proc datasheet_case {name} {
    file join $::project tests cases datasheet $name
}

test datasheet-spread {least, the tt value and greatest} -body {
    datasheet::spread {{tt 2.0 mV} {slow_cold 1.0 mV} {fast_hot 5.0 mV}}
} -result {1.0 2.0 5.0}

test datasheet-spread-order {the same in the other order} -body {
    datasheet::spread {{fast_hot 5.0 mV} {slow_cold 1.0 mV} {tt 2.0 mV}}
} -result {1.0 2.0 5.0}

test datasheet-spread-median {several tt values give their median} -body {
    datasheet::spread {{{tt vref=1.3365} 0.6 mV} {{tt vref=1.3635} 1.4 mV} {{slow_cold vref=1.3635} 1.8 mV}}
} -result {0.6 1.0 1.8}

test datasheet-spread-no-tt {no tt value, no typical} -body {
    datasheet::spread {{slow_cold 1.0 mV} {fast_hot 5.0 mV}}
} -result {1.0 {} 5.0}

test datasheet-values {a run's values by row} -body {
    set values [datasheet::read_values [datasheet_case values.csv]]
    list [llength [dict get $values function]] [datasheet::spread [dict get $values vout_trimmed]]
} -result {3 {0.6558 1.01865 1.8087}}

test datasheet-values-garbled {a value that is not a number fails} -body {
    datasheet::read_values [datasheet_case values_garbled.csv]
} -returnCodes error -match glob -result {*no number*}

test datasheet-values-header {an unknown header fails} -body {
    datasheet::read_values [datasheet_case values_header.csv]
} -returnCodes error -match glob -result {*unexpected header*}

test datasheet-values-missing {a missing file fails} -body {
    datasheet::read_values [datasheet_case none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-statuses {signoff's verdicts by about text or name} -body {
    set statuses [datasheet::statuses [datasheet_case table.md]]
    list [dict get $statuses {|VOUT - 1.200 V|, untrimmed at mid code}] \
        [dict get $statuses {rail to VOUT rejection at 100 kHz}] [dict get $statuses logic_bench]
} -result {met {missed (stretch)} met}

test datasheet-statuses-garbled {an unknown verdict fails} -body {
    datasheet::statuses [datasheet_case table_garbled.md]
} -returnCodes error -match glob -result {*unknown status*}

test datasheet-limits {limits as the table gives them} -body {
    list [datasheet::limit_text {name a min 20}] [datasheet::limit_text {name b max 6}] \
        [datasheet::limit_text {name c min -1.65 max 1.65}]
} -result {{>= 20} {<= 6} {-1.65 to 1.65}}

test datasheet-limits-none {a row without a limit fails} -body {
    datasheet::limit_text {name d unit mV}
} -returnCodes error -match glob -result {*has no limit*}

test datasheet-rows {rows of a configuration and its include, in order} -body {
    set rows [datasheet::spec_rows [datasheet_case config.toml]]
    list [llength $rows] [dict get [lindex $rows 0] name] [dict get [lindex $rows 1] min]
} -result {2 function -1.65}

test datasheet-source {what each row is simulated on} -body {
    list [datasheet::source pocketldo model.tone_atten_db] [datasheet::source clamp_amp clamp_amp_loop.pm_deg] \
        [datasheet::source pocketldo regulate.vout_err_mv]
} -result {{model, block runs on extracted blocks} {extracted layout} {extracted blocks, schematic buffers}}

# ---- the run and the outputs

proc datasheet_scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base datasheet_test_[pid]]
    file delete -force $folder
    file mkdir [file join $folder doc]
    file copy [file join $::project doc datasheet_table.rst] [file join $folder doc datasheet_table.rst]
    return $folder
}

proc datasheet_outputs {folder} {
    lsort [glob -nocomplain -tails -directory [file join $folder doc] * */*]
}

test datasheet-run-complete {the synthetic run holds every file the datasheet reads} -body {
    datasheet::check_run [datasheet_case run]
    llength [datasheet::run_files [datasheet_case run]]
} -result 47

test datasheet-run-none {no run fails, says how to make one and leaves the table alone} -setup {
    set folder [datasheet_scratch]
    set before [spice::read_text [file join $folder doc datasheet_table.rst]]
} -body {
    set failed [catch {exec tclsh [file join $::project scripts datasheet.tcl] [file join $folder none] name \
        [file join $folder doc]} message]
    list $failed [string match "*no signoff run*.ci/run*signoff run signoff/pocketldo.toml*" $message] \
        [expr {[spice::read_text [file join $folder doc datasheet_table.rst]] eq $before}] \
        [datasheet_outputs $folder]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 datasheet_table.rst}

test datasheet-run-one-file {a run without one curve's file fails before anything is written} -setup {
    set folder [datasheet_scratch]
    file copy [datasheet_case run] [file join $folder run]
    file delete [file join $folder run pocketldo spec psr slow_cold psr_10m.txt]
    set before [spice::read_text [file join $folder doc datasheet_table.rst]]
} -body {
    set failed [catch {datasheet::main [list [file join $folder run] name [file join $folder doc]]} message]
    list $failed [string match "*lacks */psr/slow_cold/psr_10m.txt" $message] \
        [expr {[spice::read_text [file join $folder doc datasheet_table.rst]] eq $before}] \
        [datasheet_outputs $folder]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 datasheet_table.rst}

test datasheet-run-config {a run without one configuration's folder fails} -setup {
    set folder [datasheet_scratch]
    file copy [datasheet_case run] [file join $folder run]
    file delete -force [file join $folder run sample_core]
} -body {
    datasheet::check_run [file join $folder run]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds no sample_core run*signoff run signoff/pocketldo.toml*}

test datasheet-commit {nothing is renamed into place while one output is unwritten} -setup {
    set folder [datasheet_scratch]
    set table [file join $folder doc datasheet_table.rst]
    set before [spice::read_text $table]
} -body {
    datasheet::write_text [datasheet::stage $table] new
    datasheet::stage [file join $folder doc plots.png]
    set failed [catch datasheet::commit message]
    datasheet::discard
    list $failed $message [expr {[spice::read_text $table] eq $before}] [datasheet_outputs $folder]
} -cleanup {
    datasheet::discard
    file delete -force $folder
} -match glob -result {1 {nothing was written for */doc/plots.png} 1 datasheet_table.rst}

test datasheet-commit-all {written outputs replace their targets} -setup {
    set folder [datasheet_scratch]
    set table [file join $folder doc datasheet_table.rst]
} -body {
    datasheet::write_text [datasheet::stage $table] new
    datasheet::commit
    list [string trim [spice::read_text $table]] [datasheet_outputs $folder]
} -cleanup {
    datasheet::discard
    file delete -force $folder
} -result {new datasheet_table.rst}

# ---- curve inputs

test datasheet-data-span {the new psr sweep covers 1 kHz to 10 MHz} -body {
    file tail [datasheet::data_file [datasheet_case run/pocketldo/spec/psr/tt/psr_0.1m.txt] 2 {1e3 1e7}]
} -result psr_0.1m.txt

test datasheet-data-short {a sweep that stops at 1 MHz fails} -body {
    datasheet::data_file [datasheet_case psr_to_1meg.txt] 2 {1e3 1e7}
} -returnCodes error -match glob -result {*does not cover 1e3 to 1e7}

test datasheet-data-zero-start {a transient whose first point lies just after 0 covers a span from 0} -body {
    file tail [datasheet::data_file [datasheet_case step_from_zero.txt] 2 {0 4.7e-5}]
} -result step_from_zero.txt

test datasheet-data-late-start {a transient that starts 1 us late fails} -body {
    datasheet::data_file [datasheet_case step_late.txt] 2 {0 4.7e-5}
} -returnCodes error -match glob -result {*does not cover 0 to 4.7e-5}

test datasheet-data-columns {a file with too few columns fails} -body {
    datasheet::data_file [datasheet_case run/pocketldo/spec/psr/tt/psr_0.1m.txt] 4
} -returnCodes error -match glob -result {*unreadable line*}

test datasheet-deck-edges {edge times from the run's deck, in seconds} -body {
    set params [datasheet::deck_params [datasheet_case run/pocketldo/spec/load_step/tt/run.sp] {t_up t_down t_edge}]
    lmap name {t_up t_down t_edge} {format %.3g [dict get $params $name]}
} -result {3.8e-05 4.6e-05 1e-06}

test datasheet-deck-continued {continued .param lines count, comments do not} -body {
    set params [datasheet::deck_params [datasheet_case deck_expression.sp] {t_down t_edge}]
    lmap name {t_down t_edge} {format %.3g [dict get $params $name]}
} -result {4.6e-05 1e-06}

test datasheet-deck-expression {an edge time given as an expression fails} -body {
    datasheet::deck_params [datasheet_case deck_expression.sp] {t_up}
} -returnCodes error -match glob -result {*.param t_up is '{t_ramp+36u}', not a number}

test datasheet-deck-missing {a deck without the edge fails} -body {
    datasheet::deck_params [datasheet_case deck_expression.sp] {t_fall}
} -returnCodes error -match glob -result {*no .param t_fall}

test datasheet-loop-margins {margins of both loads, the heavy gain margin a bound} -body {
    set margins [datasheet::loop_margins [datasheet_case run/pocketldo/spec/loop/tt]]
    lmap load {light heavy} {
        dict with margins $load {}
        list [format %.4g $fc] $pm $gm $bound
    }
} -result {{6.208e+05 79.1356 31.7438 0} {1.183e+06 82.2526 3.6239 1}}

test datasheet-loop-post {margins that a post script printed are read from post.log} -body {
    set margins [datasheet::loop_margins [datasheet_case loop_post]]
    lmap load {light heavy} {
        dict with margins $load {}
        list [format %.6g $fc] $pm $gm $bound
    }
} -result {{519310 71.552 12.5 1} {1.0504e+06 84.834 22.1 0}}

test datasheet-loop-missing {a log without a gain margin fails} -body {
    datasheet::loop_margins [datasheet_case loop_no_gm]
} -returnCodes error -match glob -result {*measure 'gm_heavy_db' is missing}

test datasheet-loop-marks {both margins are marked, or the bound is said} -body {
    lassign [datasheet::margin_marks [datasheet::loop_margins [datasheet_case run/pocketldo/spec/loop/tt]]] \
        gain phase
    list [regexp {first -31.7438 to graph 1} $gain] [regexp {0.1 mA: gain margin 31.7 dB at -180 deg} $gain] \
        [regexp {10 mA: phase does not reach -180 deg, gain margin at least 3.6 dB} $gain] \
        [regexp {10 mA: phase margin 82.3 deg at 1183 kHz} $phase] [regexp {first -180 to} $phase]
} -result {1 1 1 1 1}
