# Regulation figures from synthetic logs with known answers
source [file join $::project scripts measure.tcl]

proc figures_of {name} {
    measure::regulate [measure::parse [measure::read_file [file join $::project tests cases $name]]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test measure-known-1 {settled error adds the remaining hold drift, heavy load worst} -body {
    set figures [figures_of regulate_known.log]
    list [near [dict get $figures vout_err_mv] 4.0 0.01] \
        [near [dict get $figures alpha] 1.0e-3 1e-6] \
        [near [dict get $figures settle_remaining_mv] -2.5 0.01] \
        [near [dict get $figures hold_offset_mv] -0.5 0.001]
} -result {1 1 1 1}

test measure-known-2 {light load worst when the loads are swapped} -body {
    set figures [figures_of regulate_swapped.log]
    list [near [dict get $figures vout_err_mv] 4.0 0.01] [near [dict get $figures ripple_pp_mv] 0.3 1e-6]
} -result {1 1}

test measure-ripple-iq {ripple is the worse window, Iq is rail current less the light load} -body {
    set figures [figures_of regulate_known.log]
    list [near [dict get $figures ripple_pp_mv] 0.3 1e-6] [near [dict get $figures iq_ua] 90.0 1e-6]
} -result {1 1}

test measure-missing {a missing measure fails} -body {
    figures_of regulate_missing.log
} -returnCodes error -match glob -result {*gap_kick_1*missing*}

test measure-garbled {a failed measure fails} -body {
    figures_of regulate_garbled.log
} -returnCodes error -match glob -result {*vout_heavy*not a number*}

test measure-flat {a reference window that did not move VSCALE fails} -body {
    figures_of regulate_flat.log
} -returnCodes error -match glob -result {*drift reference window*}

test measure-no-log {a missing log fails} -body {
    figures_of no_such.log
} -returnCodes error -match glob -result {no ngspice log*}
