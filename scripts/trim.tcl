# Trim code search for the 5-bit tap selector

namespace eval trim {
    variable codes 32
    variable untrimmed_code 16
}

# The code whose predicted output is nearest the target. Each code moves VOUT by one step from
# the untrimmed code. Equal distances go to the code nearer the untrimmed one, then to the lower
# code, so the answer does not depend on the order in which codes are tried.
proc trim::best_code {untrimmed target step {order {}}} {
    variable codes
    variable untrimmed_code
    foreach {name value} [list untrimmed $untrimmed target $target step $step] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "trim: $name is not a number: '$value'"
        }
    }
    if {$step <= 0} {
        error "trim: the step must be positive, not $step"
    }
    if {$order eq {}} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend order $code
        }
    }
    set best {}
    foreach code $order {
        set predicted [expr {$untrimmed + ($code - $untrimmed_code) * $step}]
        # distances in steps, rounded to 1 ppm so that ties are ties
        set distance [expr {round(abs($predicted - $target) / $step * 1e6)}]
        set key [list $distance [expr {abs($code - $untrimmed_code)}] $code]
        if {$best eq {} || [key_less $key $best]} {
            set best $key
        }
    }
    return [lindex $best 2]
}

proc trim::key_less {one other} {
    foreach a $one b $other {
        if {$a < $b} {
            return 1
        }
        if {$a > $b} {
            return 0
        }
    }
    return 0
}

# TRIM0 is the least significant bit
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim: code $code is outside 0 to 31"
    }
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}
