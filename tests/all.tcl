# Runs every tests/*.test in one interpreter and ends on a count line
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]

set total {Passed 0 Failed 0 Skipped 0}
# In one interpreter the counters add up over the files, so the last call holds the totals
proc tcltest::cleanupTestsHook {} {
    foreach key {Passed Failed Skipped} {
        dict set ::total $key $tcltest::numTests($key)
    }
}

tcltest::configure -testdir $here -singleproc 1 -verbose e
if {[llength $argv]} {
    tcltest::configure -file $argv
}
tcltest::runAllTests

puts "tests: [dict get $total Passed] passed, [dict get $total Failed] failed, [dict get $total Skipped] skipped"
exit [expr {[dict get $total Failed] > 0}]
