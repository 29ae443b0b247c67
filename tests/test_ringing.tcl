# Ringing after the load step's edges from synthetic VOUT waveforms
source [file join $::project scripts ringing.tcl]

# VOUT's distance from its settled level after an edge, in V, at s seconds after the edge ends,
# counted positive in the direction of the first excursion: {first MV TAU_US} is a first-order
# recovery, {sine MV MHZ TAU_US} a damped cosine, {pwl {US MV ...}} straight lines between points
# from 0 us, and {triangle MV MHZ} a triangle of MV peak to peak
proc ringing_response {shape s} {
    switch -- [lindex $shape 0] {
        first {
            lassign $shape - millivolts tau
            expr {1e-3 * $millivolts * exp(-$s / ($tau * 1e-6))}
        }
        sine {
            lassign $shape - millivolts megahertz tau
            expr {1e-3 * $millivolts * exp(-$s / ($tau * 1e-6)) * cos(2 * acos(-1) * $megahertz * 1e6 * $s)}
        }
        pwl {
            set points [lindex $shape 1]
            set micro [expr {$s * 1e6}]
            for {set i 2} {$i < [llength $points]} {incr i 2} {
                lassign [lrange $points $i-2 $i+1] time_a millivolts_a time_b millivolts_b
                if {$micro <= $time_b} {
                    return [expr {1e-3 * ($millivolts_a + ($millivolts_b - $millivolts_a) \
                        * ($micro - $time_a) / ($time_b - $time_a))}]
                }
            }
            expr {1e-3 * [lindex $points end]}
        }
        triangle {
            lassign $shape - millivolts megahertz
            set cycle [expr {$s * $megahertz * 1e6}]
            expr {1e-3 * $millivolts * (2 * abs($cycle - floor($cycle) - 0.5) - 0.5)}
        }
    }
}

# As the bench writes it, every 2 ns to 56 us: 1.2 V at 0.1 mA, 1.19 V at 10 mA, a straight edge
# from 38 us and from 46 us, 1 us long, to the first excursion, and then each edge's response.
# A ripple, if given, is added throughout.
proc ringing_lines {rise fall {ripple {}}} {
    set lines {}
    for {set k 0} {$k <= 28000} {incr k} {
        set t [expr {$k * 2e-9}]
        if {$t < 38e-6} {
            set vout 1.2
        } elseif {$t < 39e-6} {
            set vout [expr {1.2 + (1.19 - [ringing_response $rise 0] - 1.2) * ($t - 38e-6) / 1e-6}]
        } elseif {$t < 46e-6} {
            set vout [expr {1.19 - [ringing_response $rise [expr {$t - 39e-6}]]}]
        } elseif {$t < 47e-6} {
            set heavy [expr {1.19 - [ringing_response $rise 7e-6]}]
            set vout [expr {$heavy + (1.2 + [ringing_response $fall 0] - $heavy) * ($t - 46e-6) / 1e-6}]
        } else {
            set vout [expr {1.2 + [ringing_response $fall [expr {$t - 47e-6}]]}]
        }
        if {$ripple ne {}} {
            set vout [expr {$vout + [ringing_response $ripple $t]}]
        }
        lappend lines [format " %.10e  %.10e " $t $vout]
    }
    return $lines
}

# The bench's .param lines, a measure in the .control block, and the tool's own .param lines
# appended after it
set ringing_deck {pocketldo load_step
.param t_ramp=2u t_reset=3u t_up=38u t_down=46u t_edge=1u
.param load_light=0.1m load_heavy=10m
.control
tran 2n 56u 0 10n uic
meas tran vout_low min v(vout) from=38u to=46u
.endc
.param vdd=1.8
.param t_up=38u
.end
}

close [file tempfile ringing_scratch]
file delete $ringing_scratch
file mkdir $ringing_scratch

# A run folder with the deck and the waveform's lines; either given as {} is left out
proc ringing_write {name lines {deck default}} {
    set folder [file join $::ringing_scratch $name]
    file mkdir $folder
    if {$deck eq "default"} {
        set deck $::ringing_deck
    }
    foreach {file text} [list run.sp $deck load_step_vout.txt [join $lines \n]] {
        if {$text ne {}} {
            set channel [open [file join $folder $file] w]
            puts $channel $text
            close $channel
        }
    }
    return $folder
}

proc ringing_figures {name rise fall} {
    ringing::figures [ringing_write $name [ringing_lines $rise $fall]]
}

proc ringing_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::project scripts ringing.tcl] {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    list $status $output
}

proc ringing_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Swings of a damped cosine in mV: its extremes after the first are where tan(w s) = -1/(w tau),
# and a swing runs from one of them to the next
proc ringing_sine_swings {millivolts megahertz tau} {
    set omega [expr {2 * acos(-1) * $megahertz * 1e6}]
    set tau [expr {$tau * 1e-6}]
    set phase [expr {atan(1 / ($omega * $tau))}]
    set swings {}
    for {set k 1} {$k <= 30} {incr k} {
        set here [expr {($k * acos(-1) - $phase) / $omega}]
        set next [expr {(($k + 1) * acos(-1) - $phase) / $omega}]
        lappend swings [expr {$millivolts * cos($phase) * (exp(-$here / $tau) + exp(-$next / $tau))}]
    }
    return $swings
}

proc ringing_above {swings} {
    llength [lmap swing $swings {if {$swing > 2.0} {set swing} else continue}]
}

# 30 mV at 1 MHz decaying in 1 us swings 29.6, 18.0, 10.9, 6.6, 4.0, 2.4 and then 1.5 mV; 20 mV at
# 2 MHz decaying in 0.4 us swings 16.8, 9.0, 4.8, 2.6 and then 1.4 mV
set ringing_recovery {first 40 0.5}
set ringing_six {sine 30 1 1}
set ringing_four {sine 20 2 0.4}

test ringing-first-order {a first-order recovery from both edges has no swing} -body {
    set figures [ringing_figures first_order $ringing_recovery {first 60 0.3}]
    lmap name {ringing_rise ringing_fall ringing ringing_rise_mv ringing_fall_mv} {dict get $figures $name}
} -result {0 0 0 0.0 0.0}

test ringing-ripple {a 1.9 mV ripple at 5 MHz on the recoveries has no swing} -body {
    set figures [ringing::figures [ringing_write ripple [ringing_lines $ringing_recovery $ringing_recovery {triangle 1.9 5}]]]
    list [dict get $figures ringing_rise] [dict get $figures ringing_fall]
} -result {0 0}

# The release's 5 mV stays below the load edge's first overshoot, 8.6 mV above 1.19 V
test ringing-sine {a damped sine after the load edge: its count and its largest swing} -body {
    set figures [ringing_figures sine_rise $ringing_six {first 5 0.3}]
    set swings [ringing_sine_swings 30 1 1]
    list [dict get $figures ringing_rise] [expr {[dict get $figures ringing_rise] == [ringing_above $swings]}] \
        [ringing_near [dict get $figures ringing_rise_mv] [lindex $swings 0] 0.1] \
        [dict get $figures ringing_fall] [dict get $figures ringing_fall_mv] [dict get $figures ringing]
} -result {6 1 1 0 0.0 6}

test ringing-sine-release {a damped sine after the release only} -body {
    set figures [ringing_figures sine_fall $ringing_recovery $ringing_four]
    set swings [ringing_sine_swings 20 2 0.4]
    list [dict get $figures ringing_rise] [dict get $figures ringing_fall] \
        [expr {[dict get $figures ringing_fall] == [ringing_above $swings]}] \
        [ringing_near [dict get $figures ringing_fall_mv] [lindex $swings 0] 0.1] \
        [dict get $figures ringing_rise_mv] [dict get $figures ringing]
} -result {0 4 1 1 0.0 4}

test ringing-both-orders {unequal ringing after both edges, either way round} -body {
    set first [ringing_figures six_four $ringing_six $ringing_four]
    set second [ringing_figures four_six $ringing_four $ringing_six]
    set six [lindex [ringing_sine_swings 30 1 1] 0]
    set four [lindex [ringing_sine_swings 20 2 0.4] 0]
    lmap figures [list $first $second] large [list $six $four] small [list $four $six] {
        list [dict get $figures ringing_rise] [dict get $figures ringing_fall] [dict get $figures ringing] \
            [ringing_near [dict get $figures ringing_rise_mv] $large 0.1] \
            [ringing_near [dict get $figures ringing_fall_mv] $small 0.1]
    }
} -result {{6 4 6 1 1} {4 6 6 1 1}}

# the recovery overshoots its settled level by 1.9 or 2.1 mV and comes back to it
test ringing-threshold {a 2.1 mV swing counts and a 1.9 mV swing does not} -body {
    set low {pwl {0 40 1 0 1.5 -1.9 2.5 0}}
    set high {pwl {0 40 1 0 1.5 -2.1 2.5 0}}
    lmap {rise fall} [list $high $low $low $high] {
        set figures [ringing::figures [ringing_write threshold [ringing_lines $rise $fall]]]
        list [dict get $figures ringing_rise] [dict get $figures ringing_fall] \
            [format %.3f [dict get $figures ringing_rise_mv]] [format %.3f [dict get $figures ringing_fall_mv]]
    }
} -result {{1 0 2.100 0.000} {0 1 0.000 2.100}}

# Beyond the settled level after the load edge (mV): up to 3, back 1.5, up to 4, back 3 (a swing
# at 4), up 1.5, down to 0 (a swing at 0, 4 mV from 4), up to 2.2 (2.2 mV from 0), back 0.7
test ringing-hysteresis {a reversal counts only past 2 mV from the extreme since the last one} -body {
    set rise {pwl {0 40 1 0 1.3 -3 1.6 -1.5 2 -4 2.4 -1 2.8 -2.5 3.2 0 3.6 -2.2 4 -1.5}}
    set figures [ringing_figures hysteresis $rise $ringing_recovery]
    list [dict get $figures ringing_rise] [format %.3f [dict get $figures ringing_rise_mv]] \
        [ringing::swings {0.0 0.003 0.0015 0.004 0.001 0.0025 0.0 0.0022 0.0015} 1]
} -result {2 4.000 {0.004 0.0022}}

test ringing-script {the script prints the five figures and exits 0} -body {
    ringing_script [ringing_write script [ringing_lines $ringing_six $ringing_four]]
} -match glob -result {0 {ringing_rise = 6
ringing_fall = 4
ringing = 6
ringing_rise_mv = 29.60*
ringing_fall_mv = 16.76*}}

test ringing-deck {the times from the deck, in seconds, with a continued line} -body {
    set deck ".param t_ramp=2u t_up = 38us\n+ t_down=0.046m t_edge=1e-6\n.control\nlet t_up = 1\n.endc\n.end"
    set folder [ringing_write deck {} $deck]
    dict map {name value} [ringing::deck_times [file join $folder run.sp]] {format %.4g $value}
} -result {t_up 3.8e-05 t_down 4.6e-05 t_edge 1e-06}

test ringing-deck-faults {a time missing, given twice or as an expression fails, naming it} -body {
    lmap deck {
        ".param t_up=38u t_down=46u\n.end"
        ".param t_up=38u t_down=46u t_edge=1u\n.param t_up=40u\n.end"
        ".param t_up=38u t_down={t_up+8u} t_edge=1u\n.end"
        ".param t_up=38u t_down=38.5u t_edge=1u\n.end"
    } {
        catch {ringing::deck_times [file join [ringing_write deck_faults {} $deck] run.sp]} message
        regsub {^.*run.sp: } $message {}
    }
} -result {{no t_edge in a .param line} {t_up is given as 38u and 40u} {t_down: '{t_up+8u}' is not a number} {the release at t_down=38.5 us starts before the load edge from t_up=38 us has ended}}

set ringing_good [ringing_lines $ringing_six $ringing_four]

test ringing-missing {a missing waveform, deck or run folder fails the script} -body {
    list [ringing_script [ringing_write no_waveform {}]] \
        [ringing_script [ringing_write no_deck $ringing_good {}]] \
        [ringing_script [file join $ringing_scratch absent]] \
        [lindex [ringing_script] 0]
} -match glob -result {{1 {ringing: no VOUT waveform at */load_step_vout.txt}} {1 {ringing: no deck at */run.sp}} {1 {ringing: no run folder at */absent}} 2}

test ringing-missing-param {a deck without t_down fails the script} -body {
    ringing_script [ringing_write no_param $ringing_good ".param t_up=38u t_edge=1u\n.end"]
} -match glob -result {1 {ringing: */run.sp: no t_down in a .param line}}

test ringing-garbled {a garbled line, a VOUT of nan and a third column fail the script} -body {
    lmap replacement {{ 4.0e-05  1.1.9} { 4.0000000000e-05  nan } { 4.0000000000e-05  1.19  1.19}} {
        ringing_script [ringing_write garbled [lreplace $ringing_good 20000 20000 $replacement]]
    }
} -match glob -result {{1 {ringing: */load_step_vout.txt: line 20001 is not a time and a VOUT: '4.0e-05  1.1.9'}} {1 {*line 20001 is not a time and a VOUT: '4.0000000000e-05  nan'}} {1 {*line 20001 is not a time and a VOUT*}}}

test ringing-unordered {two lines swapped, or a time given twice, fail the script} -body {
    set swapped [lreplace $ringing_good 20000 20001 [lindex $ringing_good 20001] [lindex $ringing_good 20000]]
    set repeated [lreplace $ringing_good 20001 20001 [lindex $ringing_good 20000]]
    list [ringing_script [ringing_write unordered $swapped]] [ringing_script [ringing_write repeated $repeated]]
} -match glob -result {{1 {ringing: */load_step_vout.txt: line 20002: time 4.0000000000e-05 does not increase from 4.0002000000e-05}} {1 {*line 20002: time 4.0000000000e-05 does not increase from 4.0000000000e-05}}}

test ringing-short {99 points fail, and an empty file} -body {
    set sparse {}
    for {set k 0} {$k < 99} {incr k} {
        lappend sparse [format " %.10e  1.2 " [expr {$k * 56e-6 / 98}]]
    }
    list [ringing_script [ringing_write short $sparse]] [ringing_script [ringing_write empty {" "}]]
} -match glob -result {{1 {ringing: */load_step_vout.txt: 99 points, fewer than 100}} {1 {*: 0 points, fewer than 100}}}

test ringing-outside {data that end before the release has ended, or start after t_up, fail} -body {
    list [ringing_script [ringing_write early_end [lrange $ringing_good 0 23499]]] \
        [ringing_script [ringing_write late_start [lrange $ringing_good 19001 end]]]
} -match glob -result {{1 {ringing: */load_step_vout.txt: the edges from t_up=38 us to t_down+t_edge=47 us are not inside the data from 0 us to 46.998 us}} {1 {*inside the data from 38.002 us to 56 us}}}

file delete -force $ringing_scratch
