# Runs every tests/*.test in one interpreter and ends on a count line
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set ::root [file dirname $here]

# In one interpreter the counters add up over the files, so the last call, from
# runAllTests itself, holds the totals. A file that errors while loading never
# reaches its own cleanupTests, so the files that did are counted too.
set total {Passed 0 Failed 0 Skipped 0}
set finished {}
set started 0
proc tcltest::cleanupTestsHook {} {
    if {[file tail [info script]] ne "all.tcl"} {
        lappend ::finished [file tail [info script]]
        return
    }
    foreach key {Passed Failed Skipped} {
        dict set ::total $key $tcltest::numTests($key)
    }
    set ::started $tcltest::numTestFiles
}

tcltest::configure -testdir $here -singleproc 1 -verbose e
if {[llength $argv]} {
    tcltest::configure -file $argv
}
set reported [tcltest::runAllTests]

set broken [expr {$started - [llength [lsort -unique $finished]]}]
set failed [expr {[dict get $total Failed] + $broken}]
if {$broken > 0} {
    puts "tests: test files stopped while loading: $broken"
}
if {$started == 0 || [dict get $total Passed] + $failed == 0} {
    puts "tests: no test ran"
    incr failed
}
puts "tests: [dict get $total Passed] passed, $failed failed, [dict get $total Skipped] skipped"
exit [expr {$reported || $failed > 0}]
