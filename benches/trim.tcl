# Trim procedure: measure at code 16 at 25 C and 1.8 V, choose the code, verify at the corner
#
# On a tester, TRIM changes only while RST_N is low, and VOUT is read no earlier than five
# slow-corner filter time constants after the bypass releases. Here every run starts from reset at
# its code, and the settling still to come is measured and added instead of waited for.

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts measure.tcl]
source [file join $project scripts trim.tcl]

# output step per code at the nominal 1.350 V reference (the divider's step ratio times VREF)
set step_fraction 1.4505e-3
set reference_nominal 1.350
set target 1.200

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The project's includes inlined, with $ROOT and the kit's path filled in, as signoff does for decks
proc inline {path} {
    set lines {}
    foreach line [split [string map [list \$ROOT $::project] [read_text $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            set name [string map [list \$PDK_ROOT $::env(PDK_ROOT)] $name]
            if {[string match /* $name]} {
                lappend lines ".include $name"
            } else {
                lappend lines {*}[inline [file join [file dirname $path] $name]]
            }
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc first_word {line} {
    regexp {^\s*(\S*)} $line -> word
    return [string tolower $word]
}

# The regulate bench split at its control block: the circuit and measures without title and end,
# and the control lines, which start with its transient
proc regulate_parts {} {
    set body {}
    set control_lines {}
    set control 0
    foreach line [lrange [inline [file join $::project benches regulate.sp]] 1 end] {
        set word [first_word $line]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {$control} {
            set line [string trim $line]
            if {$line ne "" && ![string match {[*]*} $line]} {
                lappend control_lines $line
            }
        } elseif {$word ne ".end"} {
            lappend body $line
        }
    }
    if {![regexp {^tran .* uic$} [lindex $control_lines 0]]} {
        fail "benches/regulate.sp's control block does not start with its transient"
    }
    return [list $body $control_lines]
}

proc ngspice_command {channel command} {
    puts $channel $command
    puts $channel "echo @@done@@"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            fail "ngspice ended during '$command'"
        }
        if {$line eq "@@done@@"} {
            return [join $output \n]
        }
        lappend output $line
        puts $::log $line
    }
}

proc simulate {channel what temperature} {
    ngspice_command $channel "reset"
    ngspice_command $channel "set temp=$temperature"
    set output {}
    foreach line $::control_lines {
        append output [ngspice_command $channel $line] \n
    }
    if {[regexp -nocase {timestep too small} $output]} {
        error "$what: the timestep collapsed"
    }
    if {[regexp -nocase {(error|simulation interrupted)[^\n]*} $output message]} {
        fail "$what: ngspice: $message"
    }
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $output -> simulated] || abs($simulated - $temperature) > 0.01} {
        fail "$what: the transient did not run at $temperature C"
    }
    return [measure::parse $output]
}

set folder [setting DIR]
set temperature [setting TEMP]
set supply [setting VDD]
set logic_supply [setting VDDL]
set reference [setting VREF]
set header [setting HEADER]
set netlist [setting NETLIST]

lassign [regulate_parts] body control_lines
set deck [file join $folder trim.sp]
set channel [open $deck w]
puts $channel "* pocketldo trim, written by benches/trim.tcl"
puts $channel ".include $header"
puts $channel ".include $netlist"
puts $channel [join $body \n]
puts $channel ".end"
close $channel

set log [open [file join $folder trim.log] w]

# One session measures at code 16 and verifies the chosen code, so the mismatch draw is the same in
# both. d_cosim cannot step back when ngspice rejects a timestep, so a transient that collapses is
# not repeated but fails the run.
proc procedure {deck} {
    global target step_fraction reference_nominal supply logic_supply temperature
    set ngspice [open "|ngspice -p 2>@1" r+]
    fconfigure $ngspice -buffering line
    try {
        ngspice_command $ngspice "source $deck"

        # untrimmed at 25 C and 1.8 V, the tester's conditions
        ngspice_command $ngspice "alterparam vdd=1.8"
        ngspice_command $ngspice "alterparam vddl=1.2"
        set untrimmed [simulate $ngspice "code 16 at 25 C" 25]
        if {[catch {
            set settle [measure::remaining $untrimmed]
            set vout_16 [expr {[measure::get $untrimmed vout_light] + [dict get $settle remaining]}]
            set code [trim::best_code $vout_16 $target [expr {$step_fraction * $reference_nominal}]]
        } message]} {
            fail "code 16 at 25 C: $message"
        }

        # the chosen code at the corner's temperature and supply; the drift reference moves away from it
        set kick [expr {$code < 16 ? 31 : 0}]
        ngspice_command $ngspice "alterparam trim_code=$code"
        ngspice_command $ngspice "alterparam kick_code=$kick"
        ngspice_command $ngspice "alterparam vdd=$supply"
        ngspice_command $ngspice "alterparam vddl=$logic_supply"
        set trimmed [simulate $ngspice "code $code at $temperature C" $temperature]
        if {[catch {measure::regulate $trimmed} figures]} {
            fail "code $code at $temperature C: $figures"
        }
    } finally {
        catch {puts $ngspice quit}
        catch {close $ngspice}
    }
    return [list $vout_16 $code $figures]
}

if {[catch {procedure $deck} result]} {
    fail $result
}
lassign $result vout_16 code figures
close $log

puts [format "untrimmed_mv = %.4f" [expr {abs($vout_16 - $target) * 1e3}]]
puts [format "vout_16_v = %.6f" $vout_16]
puts "code = $code"
puts [format "vout_err_mv = %.4f" [dict get $figures vout_err_mv]]
puts [format "settle_remaining_mv = %.4f" [dict get $figures settle_remaining_mv]]
puts [format "hold_offset_mv = %.4f" [dict get $figures hold_offset_mv]]
puts "reference_v = $reference"
