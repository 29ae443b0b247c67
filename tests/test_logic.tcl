# The logic bench's summary parsing
source [file join $::project benches logic.tcl]

proc logic_case {name} {
    file join $::project tests cases $name
}

test logic-good {a clean log has no failures} -body {
    dict get [read_summary [logic_case logic_good.log]] failures
} -result 0

test logic-one-failure {one failing check is counted} -body {
    dict get [read_summary [logic_case logic_one_failure.log]] failures
} -result 1

test logic-garbled {a garbled summary fails} -body {
    read_summary [logic_case logic_garbled.log]
} -returnCodes error -match glob -result {*summary*}

test logic-missing {a missing log fails} -body {
    read_summary [logic_case no_such.log]
} -returnCodes error -match glob -result {no log*}
