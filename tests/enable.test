package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

test enable-1 {the enable deck reads known on and off currents of the cell alone} -body {
    set figures [run_deck yneg_enable.sp yneg_enable_stub.sp]
    lmap name {i_on_ma i_tail_on_ma i_off_ua i_tail_off_ua} {format %.3f [dict get $figures $name]}
} -result {0.900 0.400 0.250 0.000}

cleanupTests
