#!/usr/bin/env tclsh
# Margins of the regulation loop from the loop bench's Bode data, and the gm of the input device
# and the buffer under PG from its operating points: tclsh scripts/loop.tcl RUN

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop {
    # load, its file suffix and how the messages name it
    variable loads {light 0.1m {0.1 mA} heavy 10m {10 mA}}
    variable op_error_limit 30.0
    variable dc_phase_limit 90.0

    # The deck's amplifier instance, and the two devices whose gm it reports, found by their
    # terminals in whatever netlist was simulated: model, gate, and drain and source in either order
    variable amplifier xamp
    variable roles {input {sg13_hv_nmos VH {F2 TAIL}} buffer {sg13_hv_nmos BNC {PG COMP}}}
}

proc loop::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc loop::hertz {frequency} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale} {
            break
        }
    }
    format "%.3g %s" [expr {$frequency / $scale}] $unit
}

# A wrdata file of loopdb and loopph: points of {frequency gain phase}
proc loop::read_sweep {path} {
    set points {}
    set previous {}
    foreach line [split [string trim [measure::read_file $path "loop gain data"]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set readable [expr {[llength $fields] == 4}]
        foreach field $fields {
            if {![number $field]} {
                set readable 0
            }
        }
        if {!$readable} {
            error "$path: unreadable line '$line'"
        }
        lassign $fields frequency gain phase_frequency phase
        if {$phase_frequency != $frequency} {
            error "$path: gain and phase at different frequencies in '$line'"
        }
        if {$frequency <= 0} {
            error "$path: frequency $frequency is not positive"
        }
        if {$previous ne {} && $frequency <= $previous} {
            error "$path: frequency $frequency does not increase from $previous"
        }
        lappend points [list $frequency $gain $phase]
        set previous $frequency
    }
    if {[llength $points] < 20} {
        error "$path: [llength $points] points, too few for a sweep"
    }
    return $points
}

# Where column 1 (gain) or 2 (phase) passes level, interpolated linearly in log frequency. Each
# crossing is a dict of its frequency, direction and the gain and phase there.
proc loop::crossings {points column level} {
    set found {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set from [lindex $a $column]
        set to [lindex $b $column]
        if {($from > $level) == ($to > $level)} {
            continue
        }
        set t [expr {($level - $from) / ($to - $from)}]
        lassign $a frequency_a gain_a phase_a
        lassign $b frequency_b gain_b phase_b
        lappend found [dict create \
            frequency [expr {$frequency_a * pow($frequency_b / $frequency_a, $t)}] \
            rising [expr {$to > $from}] \
            gain [expr {$gain_a + $t * ($gain_b - $gain_a)}] \
            phase [expr {$phase_a + $t * ($phase_b - $phase_a)}]]
    }
    return $found
}

# Gain at a frequency inside the sweep
proc loop::gain_at {points frequency} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a frequency_a gain_a
        lassign $b frequency_b gain_b
        if {$frequency >= $frequency_a && $frequency <= $frequency_b} {
            set t [expr {log($frequency / $frequency_a) / log($frequency_b / $frequency_a)}]
            return [expr {$gain_a + $t * ($gain_b - $gain_a)}]
        }
    }
    error "[hertz $frequency] is outside the sweep"
}

# Crossover, phase and gain margins and the level past crossover of one load. A figure that
# cannot be had is left out and a problem says why.
proc loop::margins {points} {
    set gain_crossings [crossings $points 1 0.0]
    set margins [dict create crossings $gain_crossings count [llength $gain_crossings] problems {}]

    # crossover
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[lindex $first 1] <= 0} {
        dict lappend margins problems "the gain is [format %.3g [lindex $first 1]] dB at\
            [hertz [lindex $first 0]], it never rises to 0 dB"
    } elseif {[lindex $last 1] > 0} {
        dict lappend margins problems "the gain is still [format %.3g [lindex $last 1]] dB at\
            [hertz [lindex $last 0]], it never falls through 0 dB"
    } else {
        set crossover [lindex $gain_crossings end]
        set fc [dict get $crossover frequency]
        dict set margins fc $fc
        dict set margins pm [expr {180.0 + [dict get $crossover phase]}]
        if {4 * $fc > [lindex $last 0]} {
            dict lappend margins problems "4 fc ([hertz [expr {4 * $fc}]]) is past the end of the sweep"
        } else {
            set level [gain_at $points [expr {4 * $fc}]]
            foreach point $points {
                if {[lindex $point 0] > 4 * $fc} {
                    set level [expr {max($level, [lindex $point 1])}]
                }
            }
            dict set margins level $level
        }
    }

    # gain margin at every odd multiple of -180 deg the phase passes
    set phases [lmap point $points {lindex $point 2}]
    set lowest [tcl::mathfunc::min {*}$phases]
    set highest [tcl::mathfunc::max {*}$phases]
    set phase_crossings {}
    for {set multiple [expr {180.0 + 360.0 * ceil(($lowest - 180.0) / 360.0)}]} {$multiple <= $highest} \
        {set multiple [expr {$multiple + 360.0}]} {
        lappend phase_crossings {*}[crossings $points 2 $multiple]
    }
    dict set margins phase_crossings $phase_crossings
    if {[llength $phase_crossings]} {
        dict set margins gm [tcl::mathfunc::min {*}[lmap crossing $phase_crossings {
            expr {-[dict get $crossing gain]}
        }]]
        dict set margins gm_bound 0
    } elseif {[dict exists $margins fc]} {
        # The phase's closest approach to -180 deg above fc stands in, as a lower bound.
        set closest {}
        foreach point $points {
            if {[lindex $point 0] > $fc && ($closest eq {} || [lindex $point 2] < [lindex $closest 2])} {
                set closest $point
            }
        }
        dict set margins gm [expr {-[lindex $closest 1]}]
        dict set margins gm_bound 1
    }
    return $margins
}

# The cell that the deck's amplifier instance calls
proc loop::amplifier_cell {path} {
    variable amplifier
    foreach line [split [string tolower [measure::read_file $path "deck"]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $amplifier} {
            return [lindex $fields end]
        }
    }
    error "$path: no instance $amplifier"
}

# MOS instances of one subcircuit: name -> {model drain gate source}, all in lower case
proc loop::cell_devices {path cell} {
    set text [string tolower [measure::read_file $path "netlist"]]
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {[lindex $fields 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $fields 0]] && [string match sg13_* [lindex $fields 5]]} {
            lassign $fields name drain gate source
            dict set devices $name [list [lindex $fields 5] $drain $gate $source]
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return $devices
}

# Names of the devices of this model and gate whose drain and source are the pair
proc loop::match {devices model gate pair} {
    set pair [lsort [string tolower $pair]]
    set names {}
    dict for {name device} $devices {
        lassign $device device_model drain device_gate source
        if {$device_model eq $model && $device_gate eq [string tolower $gate] \
                && [lsort [list $drain $source]] eq $pair} {
            lappend names $name
        }
    }
    return $names
}

# gm of the amplifier's devices from ngspice's show table, by instance name. Its columns are 21
# characters wide, so a name counts only when the cut falls after the instance.
proc loop::read_devices {path} {
    variable amplifier
    set table [dict create]
    set names {}
    foreach line [split [measure::read_file $path "device table"] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            device {
                set names [lrange $fields 1 end]
            }
            gm {
                set values [lrange $fields 1 end]
                if {[llength $values] != [llength $names]} {
                    error "$path: [llength $values] gm values for [llength $names] devices\
                        in '[string trim $line]'"
                }
                foreach name $names value $values {
                    if {[regexp "^n\\.$amplifier\\.(\[^.\]+)\\." [string tolower $name] -> instance]} {
                        dict set table $instance $value
                    }
                }
                set names {}
            }
        }
    }
    if {![dict size $table]} {
        error "$path: no device of $amplifier"
    }
    return $table
}

# summed gm of the named devices in uS
proc loop::gm_sum {table names path} {
    set sum 0.0
    foreach name $names {
        if {![dict exists $table $name]} {
            error "$path: no gm for $name"
        }
        set value [dict get $table $name]
        if {![number $value] || $value <= 0} {
            error "$path: gm of $name is '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    expr {1e6 * $sum}
}

# gm of the input device and of the buffer under PG at each load, every finger summed, and the
# lower of their ratios
proc loop::gm_figures {folder} {
    variable roles
    variable loads
    set netlist [file join $folder cells.spice]
    set cell [amplifier_cell [file join $folder run.sp]]
    set devices [cell_devices $netlist $cell]
    foreach {role terminals} $roles {
        lassign $terminals model gate pair
        set names($role) [match $devices $model $gate $pair]
        if {![llength $names($role)]} {
            error "$netlist: no $model in $cell with gate $gate between [join $pair { and }]"
        }
    }
    set lines {}
    set ratios {}
    foreach {load suffix label} $loads {
        set path [file join $folder devices_$suffix.txt]
        set table [read_devices $path]
        foreach role [dict keys $roles] {
            set gm($role) [gm_sum $table $names($role) $path]
            lappend lines [format "gm_%s_%s_us = %.6g" $role $load $gm($role)]
        }
        lappend ratios [expr {$gm(buffer) / $gm(input)}]
    }
    lappend lines [format "gm_ratio = %.6g" [tcl::mathfunc::min {*}$ratios]]
    return $lines
}

# Figure and message lines of a run folder, and the problems that must fail it
proc loop::report {folder} {
    variable loads
    variable op_error_limit
    variable dc_phase_limit

    # operating point and DC phase from the deck's log
    set log_path [file join $folder run.log]
    set log [measure::parse [measure::read_file $log_path]]
    if {[catch {
        set op_error [measure::get $log op_error_mv]
        set dc_phase [measure::get $log dc_phase_deg]
    } message]} {
        error "$log_path: $message"
    }

    foreach {load suffix label} $loads {
        set margins($load) [margins [read_sweep [file join $folder loop_$suffix.txt]]]
    }

    # per load
    set lines {}
    set problems {}
    set void {}
    foreach {load suffix label} $loads {
        set figures $margins($load)
        foreach problem [dict get $figures problems] {
            lappend problems "$label: $problem"
        }
        if {[dict get $figures count] > 1} {
            set where [lmap crossing [dict get $figures crossings] {
                format "%s at %s" [expr {[dict get $crossing rising] ? "rising" : "falling"}] \
                    [hertz [dict get $crossing frequency]]
            }]
            lappend lines "$label: the gain crosses 0 dB [dict get $figures count] times\
                ([join $where {, }]), not a single-crossing loop"
            lappend void "more than one 0 dB crossing"
        }
        if {[dict exists $figures gm_bound] && [dict get $figures gm_bound]} {
            lappend lines "$label: the phase never reaches -180 deg in the sweep, so gm_${load}_db is\
                a lower bound from the gain where the phase comes closest to -180 deg"
        }
        if {[dict exists $figures fc]} {
            lappend lines [format "ugf_%s_khz = %.6g" $load [expr {[dict get $figures fc] / 1e3}]]
        }
        foreach {key name} {pm pm_%s_deg gm gm_%s_db level level_%s_db count crossings_%s} {
            if {[dict exists $figures $key]} {
                lappend lines [format "$name = %.6g" $load [dict get $figures $key]]
            }
        }
    }

    # conditions that void the margins
    if {$op_error > $op_error_limit} {
        lappend lines "VOUT is [format %.3g $op_error] mV from 1.2 V at the operating point\
            (limit [format %g $op_error_limit] mV), so the loop is not regulating"
        lappend void "operating point error"
    }
    if {abs($dc_phase) > $dc_phase_limit} {
        lappend lines "the loop phase at DC is [format %.4g $dc_phase] deg, so the feedback is positive"
        lappend void "positive feedback"
    }

    # worst of both loads, where both have the figure
    set worst [dict create]
    foreach {name pick key} {pm_deg min pm gm_db min gm level_db max level crossings max count} {
        set values {}
        foreach {load suffix label} $loads {
            if {[dict exists $margins($load) $key]} {
                lappend values [dict get $margins($load) $key]
            }
        }
        if {[llength $values] == 2} {
            dict set worst $name [tcl::mathfunc::$pick {*}$values]
        }
    }
    if {[llength $void]} {
        lappend lines "margins void: [join [lsort -unique $void] {, }]"
        foreach {name value} {pm_deg -180 gm_db -100} {
            if {[dict exists $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    if {[dict exists $margins(light) fc]} {
        dict set worst ugf_khz [expr {[dict get $margins(light) fc] / 1e3}]
    }
    dict for {name value} $worst {
        lappend lines [format "%s = %.6g" $name $value]
    }

    # gm of the two devices that set the loop's level past crossover
    if {[catch {gm_figures $folder} gm_lines]} {
        lappend problems $gm_lines
    } else {
        lappend lines {*}$gm_lines
    }
    return [list $lines $problems]
}

proc loop::main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/loop.tcl RUN"
    }
    lassign [report [lindex $argv 0]] lines problems
    puts [join $lines \n]
    if {[llength $problems]} {
        error [join $problems "; "]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
