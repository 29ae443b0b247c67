#!/usr/bin/env tclsh
# Ringing of VOUT after each edge of the load step bench: tclsh scripts/ringing.tcl RUN

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ringing {
    variable hysteresis 2e-3
    variable least_points 100
    variable waveform load_step_vout.txt
}

proc ringing::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

proc ringing::micro {seconds} {
    format "%.6g us" [expr {$seconds * 1e6}]
}

# A SPICE value such as 38u or 1.5meg. Letters after the scale factor are ignored, as SPICE does.
proc ringing::spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set factor [expr {$scale eq "" ? 1.0 : [dict get $factors [string tolower $scale]]}]
    expr {$mantissa * $factor}
}

# t_up, t_down and t_edge in seconds from the deck's .param lines, outside its .control block.
# The sign-off tool appends .param lines of its own, so a name may come twice, but only with
# one value.
proc ringing::deck_times {path} {
    set text [measure::read_file $path "deck"]
    regsub -all {\n\+} $text { } text
    set found [dict create]
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\.endc\M} $line]} {
            set control 0
        } elseif {!$control && [regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} $assignments] {
                dict lappend found [string tolower $name] $value
            }
        }
    }
    set times [dict create]
    foreach name {t_up t_down t_edge} {
        if {![dict exists $found $name]} {
            error "$path: no $name in a .param line"
        }
        set values [lsort -unique [dict get $found $name]]
        if {[llength $values] > 1} {
            error "$path: $name is given as [join $values { and }]"
        }
        if {[catch {spice_value [lindex $values 0]} value]} {
            error "$path: $name: $value"
        }
        dict set times $name $value
    }
    dict with times {
        if {$t_edge < 0} {
            error "$path: t_edge is negative"
        }
        if {$t_up + $t_edge > $t_down} {
            error "$path: the release at t_down=[micro $t_down] starts before the load edge from\
                t_up=[micro $t_up] has ended"
        }
    }
    return $times
}

# wrdata of v(vout): a time and a VOUT on every line
proc ringing::read_waveform {path} {
    variable least_points
    set times {}
    set values {}
    set number 0
    foreach line [split [measure::read_file $path "VOUT waveform"] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        lassign $fields time value
        if {[llength $fields] != 2 || ![number $time] || ![number $value]} {
            error "$path: line $number is not a time and a VOUT: '[string trim $line]'"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path: line $number: time $time does not increase from [lindex $times end]"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < $least_points} {
        error "$path: [llength $times] points, fewer than $least_points"
    }
    return [list $times $values]
}

# Swings from an edge's first excursion, the first of values, to the end of its window. The
# running extreme is followed, and once VOUT has come back from it by more than the hysteresis it
# counts as a swing and the following turns round from there. The first excursion only starts the
# following, so a recovery without overshoot has no swing. A swing's amplitude is the distance
# from its extreme to the next one, or to the running extreme at the end of the window, in volts.
proc ringing::swings {values minimum} {
    variable hysteresis
    set extreme [lindex $values 0]
    set rising $minimum
    set extremes {}
    foreach value [lrange $values 1 end] {
        if {$rising ? $value > $extreme : $value < $extreme} {
            set extreme $value
        } elseif {abs($value - $extreme) > $hysteresis} {
            lappend extremes $extreme
            set extreme $value
            set rising [expr {!$rising}]
        }
    }
    lappend extremes $extreme
    lmap from [lrange $extremes 0 end-1] to [lrange $extremes 1 end] {
        expr {abs($from - $to)}
    }
}

# Index of the first time at or after t, in times that increase
proc ringing::first_from {times t} {
    set index [lsearch -sorted -increasing -real -bisect $times $t]
    expr {$index < 0 || [lindex $times $index] < $t ? $index + 1 : $index}
}

# Figures of a run folder: for the rising load edge the window runs from t_up to t_down and its
# first excursion is its lowest VOUT, for the release from t_down to the end of the data and the
# highest VOUT
proc ringing::figures {folder} {
    variable waveform
    if {![file isdirectory $folder]} {
        error "no run folder at $folder"
    }
    set times [deck_times [file join $folder run.sp]]
    set path [file join $folder $waveform]
    lassign [read_waveform $path] time vout
    dict with times {}
    set start [lindex $time 0]
    set end [lindex $time end]
    if {$t_up < $start || $t_down + $t_edge >= $end} {
        error "$path: the edges from t_up=[micro $t_up] to t_down+t_edge=[micro [expr {$t_down + $t_edge}]]\
            are not inside the data from [micro $start] to [micro $end]"
    }

    set up [first_from $time $t_up]
    set down [first_from $time $t_down]
    set figures [dict create]
    foreach {edge first last minimum} [list rise $up [expr {$down - 1}] 1 fall $down end 0] {
        set window [lrange $vout $first $last]
        if {[llength $window] < 2} {
            error "$path: [llength $window] points in the $edge window"
        }
        set excursion 0
        for {set index 1} {$index < [llength $window]} {incr index} {
            set value [lindex $window $index]
            set best [lindex $window $excursion]
            if {$minimum ? $value < $best : $value > $best} {
                set excursion $index
            }
        }
        set amplitudes [swings [lrange $window $excursion end] $minimum]
        dict set figures ringing_$edge [llength $amplitudes]
        dict set figures ringing_${edge}_mv [expr {1e3 * [tcl::mathfunc::max 0.0 {*}$amplitudes]}]
    }
    dict set figures ringing [expr {max([dict get $figures ringing_rise], [dict get $figures ringing_fall])}]
    return $figures
}

proc ringing::print {figures} {
    foreach name {ringing_rise ringing_fall ringing} {
        puts [format "%s = %d" $name [dict get $figures $name]]
    }
    foreach name {ringing_rise_mv ringing_fall_mv} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/ringing.tcl RUN"
        exit 2
    }
    if {[catch {ringing::print [ringing::figures [lindex $argv 0]]} message]} {
        puts stderr "ringing: $message"
        exit 1
    }
}
