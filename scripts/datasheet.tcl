#!/usr/bin/env tclsh
# Datasheet table and curves from one signoff run: tclsh scripts/datasheet.tcl RUN NAME DOC

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] divider_area.tcl]

namespace eval datasheet {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    # configurations whose rows the datasheet lists, with the run folder each leaves
    variable configs {pocketldo clamp_amp sample_core pass_device error_amp ldo_bias gate_clamp level_shift
        trim_divider}
    variable corners {tt slow_cold fast_hot}
    # file suffix of each load and its text in mA
    variable loads {0.1m 0.1 10m 10}
    # startup runs: RST_N rising at 10 ns and at 10.01 us
    variable resets {10n 0 10.01u 10}
    # outputs written so far as TARGET.tmp
    variable staged {}
    variable how_to_run "A run is left in build/signoff by .ci/run, or by `signoff run signoff/pocketldo.toml`\
        followed by the same on every block's configuration in signoff/\
        (make datasheet RUN=FOLDER reads one elsewhere)."
}

# The [[spec]] rows of a configuration and the files it includes, in their order. Only the flat
# keys of a row are read; a value is a number, a quoted string, or kept as written.
proc datasheet::spec_rows {path} {
    set rows {}
    set row {}
    set in_spec 0
    foreach line [split [spice::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$in_spec} {
                lappend rows $row
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: unreadable line '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        if {$key eq "include" && !$in_spec} {
            lappend rows {*}[spec_rows [file join [file dirname [file dirname $path]] $value]]
        } elseif {$in_spec} {
            dict set row $key $value
        }
    }
    if {$in_spec} {
        lappend rows $row
    }
    return $rows
}

# values.csv of a run: row -> list of {where value unit}
proc datasheet::read_values {path} {
    set values [dict create]
    set lines [split [string trim [spice::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path: row $row at $where has no number: '$value'"
        }
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# Least, typical and greatest of a row's values. Typical is the value at tt, or the median of the
# tt values where a row runs at several references or seeds there.
proc datasheet::spread {entries} {
    if {[llength $entries] == 0} {
        error "no values"
    }
    set all {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        lappend all $value
        if {[lindex $where 0] eq "tt"} {
            lappend typical $value
        }
    }
    set all [lsort -real $all]
    if {[llength $typical]} {
        set typical [lsort -real $typical]
        set middle [expr {[llength $typical] / 2}]
        if {[llength $typical] % 2} {
            set typ [lindex $typical $middle]
        } else {
            set typ [expr {([lindex $typical [expr {$middle - 1}]] + [lindex $typical $middle]) / 2.0}]
        }
    } else {
        set typ {}
    }
    return [list [lindex $all 0] $typ [lindex $all end]]
}

proc datasheet::limit_text {row} {
    set low [expr {[dict exists $row min] ? [dict get $row min] : {}}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : {}}]
    if {$low ne {} && $high ne {}} {
        return "$low to $high"
    } elseif {$low ne {}} {
        return ">= $low"
    } elseif {$high ne {}} {
        return "<= $high"
    }
    error "row [dict get $row name] has no limit"
}

# What a row's figure is simulated on
proc datasheet::source {config figure} {
    switch -glob -- $figure {
        model.* { return "model, block runs on extracted blocks" }
        flow.* { return "routed netlist" }
        logic.* { return "RTL" }
    }
    if {$config ne "pocketldo"} {
        return "extracted layout"
    }
    return "extracted blocks, schematic buffers"
}

# signoff's verdict on each row of a configuration, from the table its run leaves, keyed by the
# row's about text (its name where it has none): met, missed or not measured, and whether stretch
proc datasheet::statuses {path} {
    set statuses [dict create]
    foreach line [split [spice::read_text $path] \n] {
        if {![string match {| *} $line] || [string match {| Row |*} $line] || [string match {|---*} $line]} {
            continue
        }
        set fields [split [string map {\\| \x01} $line] |]
        if {[llength $fields] != 10} {
            error "$path: unreadable row '$line'"
        }
        set about [string map {\x01 |} [string trim [lindex $fields 1]]]
        set status [string trim [lindex $fields 8]]
        if {![regexp {^(met|missed|not measured)\M} $status -> verdict]} {
            error "$path: unknown status '$status'"
        }
        if {[string match {*(stretch)*} $status]} {
            append verdict " (stretch)"
        }
        dict set statuses $about $verdict
    }
    if {[dict size $statuses] == 0} {
        error "$path: no rows"
    }
    return $statuses
}

proc datasheet::number {value} {
    if {$value eq {}} {
        return "-"
    }
    return [format %.4g $value]
}

proc datasheet::table {run name} {
    variable configs
    variable project
    set lines [list \
        ".. Generated by scripts/datasheet.tcl from the run '$name'; do not edit." "" \
        ".. list-table:: Electrical characteristics ($name)" \
        "   :header-rows: 1" \
        "   :widths: 14 38 8 8 8 10 6 16 8" "" \
        "   * - Row" "     - Conditions" "     - Min" "     - Typ" "     - Max" "     - Limit" \
        "     - Unit" "     - From" "     - Status"]
    foreach config $configs {
        set values [read_values [file join $run $config spec values.csv]]
        set statuses [statuses [file join $run $config spec table.md]]
        foreach row [spec_rows [file join $project signoff $config.toml]] {
            set row_name [dict get $row name]
            foreach key {about reason} {
                if {[dict exists $row $key]} {
                    set conditions [dict get $row $key]
                    break
                }
            }
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            if {[dict exists $values $row_name]} {
                lassign [spread [dict get $values $row_name]] least typical greatest
            } else {
                lassign {{} {} {}} least typical greatest
            }
            set key [expr {[dict exists $row about] ? [dict get $row about] : $row_name}]
            if {![dict exists $statuses $key]} {
                error "the run's table has no row '$key'"
            }
            set status [dict get $statuses $key]
            lappend lines "   * - $row_name" "     - [string map {| \\|} $conditions]" \
                "     - [number $least]" "     - [number $typical]" "     - [number $greatest]" \
                "     - [limit_text $row]" "     - $unit" \
                "     - [source $config [dict get $row figure]]" "     - $status"
        }
    }
    return [join $lines \n]
}

# The model bench's block parameters at each corner, from what it printed in the run
proc datasheet::model_table {run name} {
    set figures {
        alpha {alpha per pulse} {}
        settled_offset_mv {settled VH - VSCALE} mV
        droop_uv_per_ms {hold droop} uV/ms
        c_hold_pf {hold node capacitance} pF
        loop_gain_db {DC loop gain, the lower of 0.1 and 10 mA} dB
        crossover_khz {loop crossover, the lower of 0.1 and 10 mA} kHz
        tau_tr_us {filter time constant, switched transistors} us
        tau_model_us {filter time constant, model} us
        tone_atten_db {2 kHz tone attenuation, model} dB
    }
    variable corners
    set printed [dict create]
    foreach corner $corners {
        set text [spice::read_text [file join [run_folder $run model $corner] command.log]]
        foreach {figure label unit} $figures {
            if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                error "the model run at $corner printed no $figure"
            }
            dict set printed $corner $figure $value
        }
    }
    set lines [list ".. list-table:: Block parameters of the model by corner ($name)" \
        "   :header-rows: 1" "   :widths: 40 12 16 16 16" "" \
        "   * - Parameter" "     - Unit" "     - tt" "     - slow_cold" "     - fast_hot"]
    foreach {figure label unit} $figures {
        lappend lines "   * - $label" "     - $unit"
        foreach corner $corners {
            lappend lines "     - [number [dict get $printed $corner $figure]]"
        }
    }
    return [join $lines \n]
}

# ---- the run

# Every file of a run that the table and the curves read
proc datasheet::run_files {run} {
    variable configs
    variable corners
    variable loads
    variable resets
    set files {}
    foreach config $configs {
        lappend files [file join $run $config spec values.csv] [file join $run $config spec table.md]
    }
    foreach {reset text} $resets {
        foreach {load mA} $loads {
            lappend files [file join [run_folder $run startup tt] startup_${reset}_$load.txt]
        }
    }
    foreach name {loop_0.1m.txt loop_10m.txt run.log} {
        lappend files [file join [run_folder $run loop tt] $name]
    }
    lappend files [file join [run_folder $run load_step tt] run.sp]
    foreach corner $corners {
        lappend files [file join [run_folder $run load_step $corner] load_step_vout.txt]
        foreach bench {psr noise} {
            foreach {load mA} $loads {
                lappend files [file join [run_folder $run $bench $corner] ${bench}_$load.txt]
            }
        }
        foreach name {command.log model_trace.txt} {
            lappend files [file join [run_folder $run model $corner] $name]
        }
    }
    return $files
}

# A run must be complete before anything is written, because a failed datasheet would otherwise
# leave a table or a curve from another run beside the rest.
proc datasheet::check_run {run} {
    variable configs
    variable how_to_run
    if {![file isdirectory $run]} {
        error "there is no signoff run in $run. $how_to_run"
    }
    foreach config $configs {
        if {![file isdirectory [file join $run $config]]} {
            error "$run holds no $config run (it must hold [join $configs {, }]). $how_to_run"
        }
    }
    set missing {}
    foreach path [run_files $run] {
        if {![file readable $path]} {
            lappend missing $path
        }
    }
    if {[llength $missing] > 5} {
        error "the run in $run lacks [llength $missing] files, among them [join [lrange $missing 0 4] {, }]"
    } elseif {[llength $missing]} {
        error "the run in $run lacks [join $missing {, }]"
    }
}

proc datasheet::run_folder {run bench corner} {
    file join $run pocketldo spec $bench $corner
}

# ---- outputs

# Each output is written as TARGET.tmp and renamed into place by commit once all were written
proc datasheet::stage {target} {
    variable staged
    lappend staged $target
    file delete $target.tmp
    return $target.tmp
}

proc datasheet::discard {} {
    variable staged
    foreach target $staged {
        file delete $target.tmp
    }
    set staged {}
}

proc datasheet::commit {} {
    variable staged
    foreach target $staged {
        if {![file exists $target.tmp] || [file size $target.tmp] == 0} {
            error "nothing was written for $target"
        }
    }
    foreach target $staged {
        file rename -force $target.tmp $target
    }
    set staged {}
}

# ---- curves

# A wrdata file, checked to hold at least columns numbers in its first and last lines and, where a
# span {low high} is given, to run over it in its first column
proc datasheet::data_file {path {columns 2} {span {}}} {
    set lines [split [string trim [spice::read_text $path]] \n]
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    foreach line [list [lindex $lines 0] [lindex $lines end]] {
        set fields [regexp -all -inline {\S+} $line]
        set readable [expr {[llength $fields] >= $columns}]
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                set readable 0
            }
        }
        if {!$readable} {
            error "$path: unreadable line '$line'"
        }
    }
    if {[llength $span]} {
        lassign $span low high
        set first [lindex [regexp -inline {\S+} [lindex $lines 0]] 0]
        set last [lindex [regexp -inline {\S+} [lindex $lines end]] 0]
        # A transient's first point lies just after 0, so a span from 0 gets a share of its width.
        set slack_low [expr {$low == 0 ? 1e-6 * $high : 1e-3 * abs($low)}]
        if {$first > $low + $slack_low || $last < $high - 1e-3 * abs($high)} {
            error "$path runs from $first to $last, which does not cover $low to $high"
        }
    }
    return $path
}

# The named .params of a deck as numbers. The last definition of a name wins, as in ngspice.
proc datasheet::deck_params {path names} {
    set defined [dict create]
    foreach line [divider_area::lines [measure::read_file $path deck]] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        regsub -all {\s*=\s*} $assignments = assignments
        foreach assignment [regexp -all -inline {\S+} $assignments] {
            if {[regexp {^([A-Za-z_]\w*)=(.+)$} $assignment -> key value]} {
                dict set defined [string tolower $key] $value
            }
        }
    }
    set params [dict create]
    foreach name $names {
        if {![dict exists $defined $name]} {
            error "$path: no .param $name"
        }
        if {[catch {divider_area::number [dict get $defined $name]} value]} {
            error "$path: .param $name is '[dict get $defined $name]', not a number"
        }
        dict set params $name $value
    }
    return $params
}

# The loop bench's margins by load (light, heavy): crossover fc in Hz, pm in deg and gm in dB, with
# bound set where the phase never reaches -180 deg and gm is only the least it can be. The bench
# says so in a line that names gm_LOAD_db and the bound. A post script's lines land in post.log, not
# in run.log, so both are read where both exist.
proc datasheet::loop_margins {folder} {
    set text [measure::read_file [file join $folder run.log] "loop bench log"]
    if {[file exists [file join $folder post.log]]} {
        append text \n [measure::read_file [file join $folder post.log] "loop bench post log"]
    }
    set values [measure::parse $text]
    set margins [dict create]
    foreach load {light heavy} {
        if {[catch {
            dict set margins $load fc [expr {[measure::get $values ugf_${load}_khz] * 1e3}]
            dict set margins $load pm [measure::get $values pm_${load}_deg]
            dict set margins $load gm [measure::get $values gm_${load}_db]
        } message]} {
            error "the loop run in $folder: $message"
        }
        dict set margins $load bound [regexp -nocase -line "gm_${load}_db\\M\[^=\]*\\mbound\\M" $text]
    }
    return $margins
}

# gnuplot lines that mark the margins on the loop plot: {gain phase}
proc datasheet::margin_marks {margins} {
    variable loads
    set gain {}
    set phase {}
    set row 0
    foreach {suffix mA} $loads load {light heavy} {
        incr row
        dict with margins $load {}
        set y [expr {0.04 + 0.08 * (2 - $row)}]

        # gain margin at the -180 deg crossing
        lappend gain "set arrow from $fc, graph 0 to $fc, graph 1 nohead dashtype 3 lc $row"
        if {$bound} {
            set text [format "%s mA: phase does not reach -180 deg, gain margin at least %.1f dB" $mA $gm]
        } else {
            lappend gain "set arrow from graph 0, first [expr {-$gm}] to graph 1, first [expr {-$gm}] nohead dashtype 2 lc $row"
            set text [format "%s mA: gain margin %.1f dB at -180 deg" $mA $gm]
        }
        lappend gain [format "set label '%s' at graph 0.02, graph %.2f textcolor lt %d" $text $y $row]

        # phase margin at the crossover
        lappend phase "set arrow from $fc, graph 0 to $fc, graph 1 nohead dashtype 3 lc $row"
        lappend phase [format "set label '' at %s, %s point pointtype 7 lc %d" $fc [expr {$pm - 180}] $row]
        lappend phase [format "set label '%s mA: phase margin %.1f deg at %.4g kHz' at graph 0.02, graph %.2f\
            textcolor lt %d" $mA $pm [expr {$fc / 1e3}] $y $row]
    }
    lappend phase "set arrow from graph 0, first -180 to graph 1, first -180 nohead dashtype 2 lc rgb 'gray40'"
    return [list [join $gain \n] [join $phase \n]]
}

proc datasheet::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

proc datasheet::terminal {png {height 380}} {
    return "set terminal pngcairo size 640,$height font ',9' noenhanced\nset output '[stage $png]'\nset grid\nset key box opaque\n"
}

# One curve a corner and load, from the files PREFIX_LOAD.txt of a bench's run folders
proc datasheet::corner_load_curves {run bench prefix using {span {}}} {
    variable corners
    variable loads
    set curves {}
    foreach corner $corners {
        foreach {load mA} $loads {
            set path [data_file [file join [run_folder $run $bench $corner] ${prefix}_$load.txt] 2 $span]
            lappend curves "'$path' using $using with lines title '$corner, $mA mA'"
        }
    }
    return $curves
}

proc datasheet::plots {run name doc} {
    variable corners
    variable loads
    variable resets
    variable project
    set plots [file join $doc plots]
    file mkdir $plots

    # start-up at tt, both loads, RST_N at 0 and at 10 us
    set folder [run_folder $run startup tt]
    set curves {}
    foreach {reset reset_us} $resets {
        foreach {load mA} $loads {
            set path [data_file [file join $folder startup_${reset}_${load}.txt] 4]
            lappend curves "'$path' using (\$1*1e6):2 with lines title 'VOUT, RST_N at $reset_us us, $mA mA'"
        }
    }
    lappend curves "'$path' using (\$3*1e6):4 with lines dashtype 2 lc rgb 'gray' title 'VIN'"
    gnuplot "[terminal [file join $plots startup.png]]
set title 'Start-up on a 10 us rail ramp, tt ($name)'
set xlabel 'time (us)'
set ylabel 'V'
set key bottom right
set yrange \[0:2\]
plot [join $curves {, }]"

    # load step at the three corners, both edges, timed as the tt deck of the run sets them
    set before 1e-6
    set after 6e-6
    set step [deck_params [file join [run_folder $run load_step tt] run.sp] \
        {t_up t_down t_edge load_light load_heavy}]
    dict with step {}
    set light [format %g [expr {$load_light * 1e3}]]
    set heavy [format %g [expr {$load_heavy * 1e3}]]
    set curves {}
    foreach corner $corners {
        set path [data_file [file join [run_folder $run load_step $corner] load_step_vout.txt] 2 \
            [list 0 [expr {$t_down + $t_edge}]]]
        lappend curves "'$path' using (\$1*1e6):(\$2*1e3) with lines title '$corner'"
    }
    set rise_window [format {%g:%g} [expr {($t_up - $before) * 1e6}] [expr {min($t_up + $after, $t_down) * 1e6}]]
    set fall_window [format {%g:%g} [expr {($t_down - $before) * 1e6}] [expr {($t_down + $after) * 1e6}]]
    gnuplot "[terminal [file join $plots load_step.png] 420]
set multiplot layout 1,2 title 'Load step $light to $heavy mA and back, [format %g [expr {$t_edge * 1e6}]] us edges ($name)'
set xlabel 'time (us)'
set ylabel 'VOUT (mV)'
set xrange \[$rise_window\]
set title '$light to $heavy mA at [format %g [expr {$t_up * 1e6}]] us'
plot [join $curves {, }]
set xrange \[$fall_window\]
set title '$heavy to $light mA at [format %g [expr {$t_down * 1e6}]] us'
plot [join $curves {, }]
unset multiplot"

    # loop gain and phase at tt, both loads, with their margins
    set folder [run_folder $run loop tt]
    set gain {}
    set phase {}
    set row 0
    foreach {load mA} $loads {
        incr row
        set path [data_file [file join $folder loop_$load.txt] 4]
        lappend gain "'$path' using 1:2 with lines lc $row title '$mA mA'"
        lappend phase "'$path' using 3:4 with lines lc $row title '$mA mA'"
    }
    lassign [margin_marks [loop_margins $folder]] gain_marks phase_marks
    gnuplot "[terminal [file join $plots loop.png] 480]
set multiplot layout 2,1 title 'Regulation loop gain, broken at the error amplifier input, tt ($name)'
set logscale x
set format x '%.0e'
set xrange \[10:1e9\]
set ylabel 'gain (dB)'
$gain_marks
plot [join $gain {, }]
unset arrow
unset label
set ylabel 'phase (deg)'
set xlabel 'frequency (Hz)'
$phase_marks
plot [join $phase {, }]
unset multiplot"

    # supply rejection at the three corners, both loads, against the psr_100k row
    set frequency 1e5
    set limit {}
    foreach row [spec_rows [file join $project signoff pocketldo.toml]] {
        if {[dict get $row name] eq "psr_100k"} {
            set limit [dict get $row min]
        }
    }
    if {![string is double -strict $limit]} {
        error "signoff/pocketldo.toml has no psr_100k row with a min"
    }
    set curves [corner_load_curves $run psr psr 1:(-\$2) {1e3 1e7}]
    gnuplot "[terminal [file join $plots psr.png]]
set title 'Rail to VOUT rejection in the hold state ($name)'
set logscale x
set xrange \[1e3:1e7\]
set format x '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set arrow from $frequency, graph 0 to $frequency, graph 1 nohead dashtype 3 lc rgb 'gray40'
set arrow from graph 0, first $limit to graph 1, first $limit nohead dashtype 3 lc rgb 'gray40'
set label 'psr_100k: at least $limit dB at [format %g [expr {$frequency / 1e3}]] kHz' at $frequency, $limit point pointtype 7 offset 1,0.8
plot [join $curves {, }]"

    # output noise density at the three corners, both loads
    set curves [corner_load_curves $run noise noise 1:(\$2*1e9)]
    gnuplot "[terminal [file join $plots noise.png]]
set title 'Output noise density, .noise of the hold state (an estimate) ($name)'
set logscale xy
set format x '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'nV/sqrt(Hz)'
plot [join $curves {, }]"

    # the model's 2 kHz tone and step at the three corners
    set tone {}
    set step {}
    foreach corner $corners {
        set path [data_file [file join [run_folder $run model $corner] model_trace.txt] 3]
        lappend step "'$path' using (\$1 == 0 ? \$2*1e3 : 1/0):((\$3-1.2)*1e3) with lines title '$corner'"
        lappend tone "'$path' using (\$1 == 1 ? \$2*1e3 : 1/0):((\$4-1.2)*1e3) with lines title 'VOUT - 1.2 V, $corner'"
    }
    set path [file join [run_folder $run model tt] model_trace.txt]
    gnuplot "[terminal [file join $plots model_tone.png] 480]
set multiplot layout 2,1 title 'Real-number model with the block parameters of each corner ($name)'
set ylabel 'mV'
set xlabel 'time (ms)'
set title '10 mV, 2 kHz tone on VREF, at VOUT: two cycles after the filter has settled'
plot '$path' using (\$1 == 1 ? \$2*1e3 : 1/0):((\$3-1.35)*1e2) with lines dashtype 2 lc rgb 'gray' title 'VREF - 1.35 V, divided by 10', [join $tone {, }]
set title '50 mV step on VSCALE, at VOUT'
plot [join $step {, }]
unset multiplot"
}

proc datasheet::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc datasheet::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh scripts/datasheet.tcl RUN NAME DOC"
    }
    lassign $argv run name doc
    check_run $run
    if {![file isdirectory $doc]} {
        error "no folder $doc for the datasheet"
    }
    set text "[table $run $name]\n\n[model_table $run $name]"
    if {[catch {
        write_text [stage [file join $doc datasheet_table.rst]] $text
        plots $run $name $doc
        commit
    } message options]} {
        discard
        return -options $options $message
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
