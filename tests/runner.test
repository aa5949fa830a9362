package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Runs tests/all.tcl in a copy of lib/ and tests/ on one test file, after an
# optional change to the copy, and returns {exit-code count-line}
proc run_copy {name file {change {}}} {
    set dir [scratch_dir runner_$name]
    foreach folder {lib tests} {
        file copy [file join $::root $folder] [file join $dir $folder]
    }
    if {$change ne ""} {
        apply [list {dir} $change] $dir
    }
    lassign [tclsh_run [file join $dir tests all.tcl] $file] code output
    set line [lindex [regexp -all -inline -line {^tests: \d+ passed.*$} $output] end]
    list $code $line
}

proc plant_syntax_error {path} {
    set fd [open $path a]
    puts $fd "proc broken \{"
    close $fd
}

test runner-1 {a clean copy passes} -body {
    run_copy clean equations.test
} -match glob -result {0 {tests: * passed, 0 failed, 0 skipped}}

test runner-2 {a syntax error in lib/equations.tcl fails the run} -body {
    run_copy equations equations.test {plant_syntax_error [file join $dir lib equations.tcl]}
} -result {1 {tests: 0 passed, 1 failed, 0 skipped}}

test runner-3 {a syntax error in lib/sizes.tcl fails the run} -body {
    run_copy sizes netlist.test {plant_syntax_error [file join $dir lib sizes.tcl]}
} -result {1 {tests: 0 passed, 1 failed, 0 skipped}}

test runner-4 {one failing test fails the run} -body {
    run_copy failing failing.test {
        file copy [file join $dir tests cases failing.test] [file join $dir tests failing.test]
    }
} -result {1 {tests: 0 passed, 1 failed, 0 skipped}}

test runner-5 {a run that matches no test file fails} -body {
    lindex [run_copy none nothing.test] 0
} -result 1

cleanupTests
