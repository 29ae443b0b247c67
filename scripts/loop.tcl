#!/usr/bin/env tclsh
# Margins of the regulation loop from the loop bench's Bode data, and the gm of the input device
# and the buffer under PG from its operating points:
# tclsh scripts/loop.tcl RUN ?-loops {NAME ...}? ?-loads {SUFFIX ...}? ?-gm 0|1?

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop {
    # load, its file suffix and how the messages name it, when no -loads is given
    variable loads {light 0.1m {0.1 mA} heavy 10m {10 mA}}
    variable usage "usage: tclsh scripts/loop.tcl RUN ?-loops {NAME ...}? ?-loads {SUFFIX ...}? ?-gm 0|1?"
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
proc loop::gm_figures {folder loads} {
    variable roles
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

proc loop::list_option {option value} {
    if {![string is list $value]} {
        error "$option takes a list, not '$value'"
    }
    if {![llength $value]} {
        error "$option is given an empty list"
    }
    return $value
}

# Load table of -loads. A figure name takes the suffix with its point written as p (0p1m), since
# the readers of the figures take only letters, digits and underscores in a name.
proc loop::load_table {suffixes} {
    set table {}
    foreach suffix $suffixes {
        if {![regexp {^(\d+\.?\d*|\.\d+)([mu])$} $suffix -> value unit]} {
            error "-loads: '$suffix' is not a load current such as 1m (mA) or 100u (uA)"
        }
        set milliamperes [expr {[scan $value %g] / ($unit eq "u" ? 1e3 : 1.0)}]
        set key [string map {. p} $suffix]
        if {[lsearch -exact $table $key] >= 0} {
            error "-loads: '$suffix' is given twice"
        }
        lappend table $key $suffix "[format %g $milliamperes] mA"
    }
    return $table
}

# Loop names, load table and gm choice from the options after RUN. The unnamed loop is {}.
proc loop::options {arguments} {
    variable loads
    set settings [dict create loops {{}} loads $loads gm 1]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set given {}
    foreach {option value} $arguments {
        if {$option in $given} {
            error "option $option is given twice"
        }
        lappend given $option
        switch -exact -- $option {
            -loops {
                set names [list_option $option $value]
                foreach name $names {
                    if {![regexp {^[A-Za-z_]\w*$} $name]} {
                        error "-loops: '$name' is not a name of letters, digits and underscores"
                    }
                }
                if {[llength [lsort -unique $names]] != [llength $names]} {
                    error "-loops: a name is given twice in '$value'"
                }
                dict set settings loops $names
            }
            -loads {
                dict set settings loads [load_table [list_option $option $value]]
            }
            -gm {
                if {$value ni {0 1}} {
                    error "-gm takes 0 or 1, not '$value'"
                }
                dict set settings gm $value
            }
            default {
                error "unknown option '$option', the options are -loops, -loads and -gm"
            }
        }
    }
    return $settings
}

# Figure and message lines of a run folder, and the problems that must fail it
proc loop::report {folder args} {
    variable op_error_limit
    variable dc_phase_limit
    set settings [options $args]
    set loads [dict get $settings loads]
    set names [dict get $settings loops]
    if {![file isdirectory $folder]} {
        error "no run folder at $folder"
    }

    # operating point and DC phase of each loop from the deck's log
    set log_path [file join $folder run.log]
    set log [measure::parse [measure::read_file $log_path]]
    if {[catch {
        set op_error [measure::get $log op_error_mv]
        foreach name $names {
            set dc_phase($name) [measure::get $log [join [concat dc_phase $name deg] _]]
        }
    } message]} {
        error "$log_path: $message"
    }

    foreach name $names {
        foreach {load suffix label} $loads {
            set path [file join $folder [join [concat loop $name $suffix] _].txt]
            set margins($name,$load) [margins [read_sweep $path]]
        }
    }

    set lines {}
    set problems {}
    foreach name $names {
        set void {}

        # per load
        foreach {load suffix label} $loads {
            set figures $margins($name,$load)
            set tag [join [concat $name $load] _]
            set where [expr {$name eq "" ? $label : "$name loop at $label"}]
            foreach problem [dict get $figures problems] {
                lappend problems "$where: $problem"
            }
            if {[dict get $figures count] > 1} {
                set crossings [lmap crossing [dict get $figures crossings] {
                    format "%s at %s" [expr {[dict get $crossing rising] ? "rising" : "falling"}] \
                        [hertz [dict get $crossing frequency]]
                }]
                lappend lines "$where: the gain crosses 0 dB [dict get $figures count] times\
                    ([join $crossings {, }]), not a single-crossing loop"
                lappend void "more than one 0 dB crossing"
            }
            if {[dict exists $figures gm_bound] && [dict get $figures gm_bound]} {
                lappend lines "$where: the phase never reaches -180 deg in the sweep, so gm_${tag}_db is\
                    a lower bound from the gain where the phase comes closest to -180 deg"
            }
            if {[dict exists $figures fc]} {
                lappend lines [format "ugf_%s_khz = %.6g" $tag [expr {[dict get $figures fc] / 1e3}]]
            }
            foreach {key figure} {pm pm_%s_deg gm gm_%s_db level level_%s_db count crossings_%s} {
                if {[dict exists $figures $key]} {
                    lappend lines [format "$figure = %.6g" $tag [dict get $figures $key]]
                }
            }
        }

        # conditions that void the margins
        if {$op_error > $op_error_limit} {
            if {$name eq [lindex $names 0]} {
                lappend lines "VOUT is [format %.3g $op_error] mV from 1.2 V at the operating point\
                    (limit [format %g $op_error_limit] mV), so the loop is not regulating"
            }
            lappend void "operating point error"
        }
        if {abs($dc_phase($name)) > $dc_phase_limit} {
            set whose [expr {$name eq "" ? "the loop" : "the $name loop's"}]
            lappend lines "$whose phase at DC is [format %.4g $dc_phase($name)] deg, so the feedback is positive"
            lappend void "positive feedback"
        }

        # worst over the loads, where every load has the figure
        set worst [dict create]
        foreach {figure pick key} {pm_deg min pm gm_db min gm level_db max level crossings max count} {
            set values {}
            foreach {load suffix label} $loads {
                if {[dict exists $margins($name,$load) $key]} {
                    lappend values [dict get $margins($name,$load) $key]
                }
            }
            if {[llength $values] == [llength $loads] / 3} {
                dict set worst $figure [tcl::mathfunc::$pick {*}$values]
            }
        }
        if {[llength $void]} {
            set whose [expr {$name eq "" ? "margins" : "$name loop margins"}]
            lappend lines "$whose void: [join [lsort -unique $void] {, }]"
            foreach {figure value} {pm_deg -180 gm_db -100} {
                if {[dict exists $worst $figure]} {
                    dict set worst $figure $value
                }
            }
        }
        set first $margins($name,[lindex $loads 0])
        if {[dict exists $first fc]} {
            dict set worst ugf_khz [expr {[dict get $first fc] / 1e3}]
        }
        dict for {figure value} $worst {
            lappend lines [format "%s = %.6g" [join [concat $name $figure] _] $value]
        }
        set worst_of($name) $worst
    }

    # named loops: the worst over every loop as well, where every loop has the figure
    if {[lindex $names 0] ne ""} {
        foreach {figure pick} {pm_deg min gm_db min level_db max crossings max} {
            set values {}
            foreach name $names {
                if {[dict exists $worst_of($name) $figure]} {
                    lappend values [dict get $worst_of($name) $figure]
                }
            }
            if {[llength $values] == [llength $names]} {
                lappend lines [format "%s = %.6g" $figure [tcl::mathfunc::$pick {*}$values]]
            }
        }
    }

    # gm of the two devices that set the loop's level past crossover
    if {[dict get $settings gm]} {
        if {[catch {gm_figures $folder $loads} gm_lines]} {
            lappend problems $gm_lines
        } else {
            lappend lines {*}$gm_lines
        }
    }
    return [list $lines $problems]
}

# A list written in braces on a shell line, as in a post command (-loops {outer local}), reaches
# argv split at its spaces, so words from an opening brace to its closing one are joined again.
proc loop::shell_words {words} {
    set joined {}
    set open {}
    foreach word $words {
        if {$open eq {} && ![string match "\{*" $word]} {
            lappend joined $word
            continue
        }
        set open [string trimleft "$open $word"]
        if {[info complete $open]} {
            lappend joined [expr {[catch {llength $open} count] || $count != 1 ? $open : [lindex $open 0]}]
            set open {}
        }
    }
    if {$open ne {}} {
        lappend joined $open
    }
    return $joined
}

proc loop::main {argv} {
    variable usage
    if {![llength $argv] || [string match -* [lindex $argv 0]]} {
        error $usage
    }
    lassign [report [lindex $argv 0] {*}[shell_words [lrange $argv 1 end]]] lines problems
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
