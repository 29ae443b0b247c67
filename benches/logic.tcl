#!/usr/bin/env tclsh
# logic bench: ldo_seq in Icarus Verilog, self-checking function bench and reset test

# The counts of the one summary line that a bench log must end with.
proc read_summary {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines [regexp -all -inline -line {^summary .*$} $text]
    if {[llength $lines] != 1} {
        error "$path: [llength $lines] summary lines, expected one"
    }
    set pattern {^summary checks=(\d+) failures=(\d+) unknowns=(\d+)$}
    if {![regexp $pattern [string trimright [lindex $lines 0]] -> checks failures unknowns]} {
        error "$path: unreadable summary '[lindex $lines 0]'"
    }
    if {$checks == 0} {
        error "$path: the bench checked nothing"
    }
    return [dict create checks $checks failures $failures unknowns $unknowns]
}

# Compile and run one bench; a compile error or a non-zero exit of vvp raises an error.
proc simulate {root work bench} {
    set binary [file join $work $bench.vvp]
    set log [file join $work $bench.log]
    file delete -force $binary $log
    exec iverilog -g2012 -o $binary [file join $root rtl ldo_seq.sv] \
        [file join $root tests logic $bench.sv] 2>@1
    exec vvp -n $binary >$log 2>@1
    return $log
}

proc main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic tb]
    }
    file mkdir $work

    set failures 0
    set unknowns 0
    foreach bench {ldo_seq_tb ldo_seq_reset_tb} {
        set summary [read_summary [simulate $root $work $bench]]
        puts "$bench: [dict get $summary checks] checks"
        incr failures [dict get $summary failures]
        incr unknowns [dict get $summary unknowns]
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
