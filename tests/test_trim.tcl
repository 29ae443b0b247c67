# Trim code search on a synthetic VOUT of known code
source [file join $::project scripts trim.tcl]

# VOUT(code) = 1.2 + (code - 21) * step + 0.4 mV: code 21 is best
set step 0.00196
proc synthetic {code} {
    expr {1.2 + ($code - 21) * $::step + 0.0004}
}

proc descending {} {
    set order {}
    for {set code 31} {$code >= 0} {incr code -1} {
        lappend order $code
    }
    return $order
}

test trim-known {the code of a synthetic VOUT} -body {
    trim::best_code [synthetic 16] 1.2 $step
} -result 21

test trim-known-below {a high untrimmed VOUT needs a low code} -body {
    trim::best_code [expr {1.2 + 6 * $step + 0.0003}] 1.2 $step
} -result 10

test trim-tie-up {a tie between 20 and 21 goes to 20 in both orders} -body {
    set untrimmed [expr {1.2 - 4.5 * $step}]
    list [trim::best_code $untrimmed 1.2 $step] [trim::best_code $untrimmed 1.2 $step [descending]]
} -result {20 20}

test trim-tie-down {a tie between 13 and 14 goes to 14 in both orders} -body {
    set untrimmed [expr {1.2 + 2.5 * $step}]
    list [trim::best_code $untrimmed 1.2 $step] [trim::best_code $untrimmed 1.2 $step [descending]]
} -result {14 14}

test trim-range {an output beyond reach takes the end code} -body {
    trim::best_code 1.1 1.2 $step
} -result 31

test trim-missing {a missing measurement fails} -body {
    trim::best_code {} 1.2 $step
} -returnCodes error -match glob -result {*untrimmed is not a number*}

test trim-garbled {a garbled measurement fails} -body {
    trim::best_code nan 1.2 $step
} -returnCodes error -match glob -result {*untrimmed is not a number*}

test trim-bits {code 21 is TRIM4..0 = 10101, least significant first} -body {
    trim::bits 21
} -result {1 0 1 0 1}

test trim-bits-range {code 32 is refused} -body {
    trim::bits 32
} -returnCodes error -match glob -result {*outside*}
