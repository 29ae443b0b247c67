#!/usr/bin/env tclsh
# model bench: block runs of the extracted filter and the loop, then the real-number model

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts measure.tcl]
source [file join $project scripts spice.tcl]
source [file join $project scripts loop.tcl]

namespace eval model {
    variable period 2.56e-6
}

# Time constant of VH - VSCALE sampled after 0, n/2 and n periods, towards an asymptote of its own
proc model::three_point_tau {gap_0 gap_half gap_n periods} {
    variable period
    foreach name {gap_0 gap_half gap_n periods} {
        set value [set $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$name is not a number: '$value'"
        }
    }
    if {$periods < 2 || $periods % 2} {
        error "the step run spans $periods periods, not an even count of at least 2"
    }
    set curvature [expr {$gap_0 + $gap_n - 2.0 * $gap_half}]
    if {$curvature == 0.0} {
        error "the step response is a straight line, so it has no time constant"
    }
    set settled [expr {($gap_0 * $gap_n - $gap_half * $gap_half) / $curvature}]
    set first [expr {$gap_half - $settled}]
    set second [expr {$gap_n - $settled}]
    set start [expr {$gap_0 - $settled}]
    if {$first == 0.0} {
        error "the step response reached its end at half the run"
    }
    set ratio [expr {$second / $first}]
    if {$ratio <= 0.0 || $ratio >= 1.0 || $start * $first <= 0.0 || abs($first) >= abs($start)} {
        error "the step response does not decay towards one value: $gap_0, $gap_half, $gap_n uV"
    }
    return [expr {-($periods / 2) * $period / log($ratio)}]
}

# The lower DC gain and the lower crossover of the loop at 0.1 and 10 mA
proc model::loop_figures {loop} {
    set gain_db [expr {min([measure::get $loop dc_gain_light_db], [measure::get $loop dc_gain_db])}]
    set crossover_khz [expr {min([measure::get $loop ugf_khz], [measure::get $loop ugf_heavy_khz])}]
    if {$gain_db <= 0 || $crossover_khz <= 0} {
        error "the loop has $gain_db dB of gain and crosses at $crossover_khz kHz"
    }
    return [list $gain_db $crossover_khz]
}

# Periods that cover at least 1.1 time constants at this alpha, as an even count
proc model::step_periods {alpha} {
    if {![string is double -strict $alpha] || $alpha <= 0.0 || $alpha >= 0.1} {
        error "alpha of '$alpha' gives no step run"
    }
    return [expr {2 * int(ceil(1.1 / -log(1.0 - $alpha) / 2.0))}]
}

# The model in Icarus with the given parameters of its testbench; returns its printed figures
proc model::simulate {root folder parameters {trace {}}} {
    set binary [file join $folder ldo_model.vvp]
    set flags {}
    dict for {name value} $parameters {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        lappend flags -Pldo_model_tb.$name=$value
    }
    file delete -force $binary
    exec iverilog -g2012 {*}$flags -o $binary \
        [file join $root model ldo_model.sv] [file join $root model ldo_model_tb.sv] 2>@1
    set plusargs [expr {$trace eq {} ? {} : [list +trace=$trace]}]
    set output [exec vvp -n $binary {*}$plusargs 2>@1]
    set figures [measure::parse $output]
    foreach name {tone_atten_db tau_model_us} {
        measure::get $figures $name
    }
    return $figures
}

proc model::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc model::main {root} {
    variable period
    set folder [setting DIR]
    set header [setting HEADER]
    set netlist [setting NETLIST]

    # alpha and the settled offset from the +-10 mV pair of hold_core
    set deck [spice::write_deck $folder pair [file join $root benches hold_core.sp] $root $header $netlist]
    set pair [measure::parse [spice::run $deck]]
    set alpha [measure::get $pair alpha]
    set settled_mv [measure::get $pair settled_offset_mv]

    # hold leakage, hold capacitance and the divider's ratio at code 16
    set deck [spice::write_deck $folder hold [file join $root benches model_hold.sp] $root $header $netlist]
    set hold [measure::parse [spice::run $deck]]
    set leak_fa [measure::get $hold leak_fa]
    set c_hold_pf [measure::get $hold c_hold_pf]
    set ratio [measure::get $hold divider_ratio]
    if {$c_hold_pf < 1} {
        error "the hold node carries $c_hold_pf pF, so the probe or the capacitor is missing"
    }
    set droop [expr {$leak_fa * 1e-15 / ($c_hold_pf * 1e-12)}]

    # the regulation loop at 0.1 and 10 mA: the lower DC gain and the lower crossover
    set deck [spice::write_deck $folder loop [file join $root benches loop.sp] $root $header $netlist]
    set loop [measure::parse [spice::run $deck]]
    if {[measure::get $loop op_error_mv] > 30} {
        error "the loop's operating point is [measure::get $loop op_error_mv] mV from 1.200 V"
    }
    if {abs([measure::get $loop dc_phase_deg]) > 90} {
        error "the loop's feedback is positive: [measure::get $loop dc_phase_deg] deg at DC"
    }
    set sweeps [dict create]
    foreach load {0.1m 10m} gain_name {dc_gain_light_db dc_gain_db} crossover_name {ugf_khz ugf_heavy_khz} {
        set points [loop::read_sweep [file join $folder loop_$load.txt]]
        set margins [loop::margins $points]
        if {[dict get $margins count] != 1 || ![dict exists $margins pm] || [dict get $margins pm] <= 0} {
            error "the loop at $load crosses 0 dB [dict get $margins count] times or has no phase margin"
        }
        dict set sweeps $gain_name [lindex $points 0 1]
        dict set sweeps $crossover_name [expr {[dict get $margins fc] / 1e3}]
    }
    lassign [loop_figures $sweeps] gain_db crossover_khz

    # the switched filter's own time constant, from a 50 mV step over at least one of them
    set periods [step_periods $alpha]
    set deck [spice::write_deck $folder step [file join $root benches model_step.sp] $root $header $netlist \
        [list {^\.param vscale0=1.2 period=2.56u tstart=2u n_periods=\S+} \
              ".param vscale0=1.2 period=2.56u tstart=2u n_periods=$periods"]]
    set step [measure::parse [spice::run $deck]]
    if {[measure::get $step step_periods] != $periods} {
        error "the step run spans [measure::get $step step_periods] periods, not $periods"
    }
    if {abs([measure::get $step vscale_end] - 1.25) > 0.03} {
        error "VSCALE ended the step run at [measure::get $step vscale_end] V"
    }
    set tau_tr [three_point_tau [measure::get $step gap_0] [measure::get $step gap_half] \
        [measure::get $step gap_n] $periods]

    set figures [simulate $root $folder [dict create \
        ALPHA $alpha SETTLED [expr {$settled_mv * 1e-3}] DROOP $droop RATIO $ratio \
        LOOP_GAIN [expr {10 ** ($gain_db / 20.0)}] CROSSOVER [expr {$crossover_khz * 1e3}] \
        PERIOD $period VREF0 [setting VREF]] [file join $folder model_trace.txt]]
    set tau_model [expr {[measure::get $figures tau_model_us] * 1e-6}]

    puts [format "alpha = %.6g" $alpha]
    puts [format "settled_offset_mv = %.4f" $settled_mv]
    puts [format "droop_uv_per_ms = %.5f" [expr {$droop * 1e3}]]
    puts [format "c_hold_pf = %.3f" $c_hold_pf]
    puts [format "divider_ratio = %.6f" $ratio]
    puts [format "loop_gain_db = %.2f" $gain_db]
    puts [format "crossover_khz = %.1f" $crossover_khz]
    puts "step_periods = $periods"
    puts [format "tau_tr_us = %.2f" [expr {$tau_tr * 1e6}]]
    puts [format "tau_model_us = %.2f" [expr {$tau_model * 1e6}]]
    puts [format "tone_atten_db = %.3f" [measure::get $figures tone_atten_db]]
    puts [format "tau_error_pct = %.3f" [expr {100.0 * abs($tau_model - $tau_tr) / $tau_tr}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $project} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
