# Runs every tests/test_*.tcl in one interpreter and closes with the count
package require tcltest 2
namespace import ::tcltest::*
configure -verbose {error}

set here [file dirname [file normalize [info script]]]
set ::project [file dirname $here]
foreach path [lsort [glob -directory $here test_*.tcl]] {
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
