package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# The stub's tails carry unequal currents, so a sum that reads one pin twice
# shows. The cell's own supply carries the load and both tail currents; the
# reference diode's 12.5 uA on the other supply must not be counted.
#   on: 0.5 + 0.15 + 0.25 = 0.9 mA, tails 0.4 mA
#   off: 0.25 + 0.001 + 0.003 = 0.254 uA, tails 0.004 uA
test enable-1 {the enable deck reads the on and off currents of the cell alone, from both tails} -body {
    set figures [run_deck benches/yneg_enable.sp tests/cases/yneg_enable_stub.sp]
    lmap name {i_on_ma i_tail_on_ma i_off_ua i_tail_off_ua} {format %.3f [dict get $figures $name]}
} -result {0.900 0.400 0.254 0.004}

cleanupTests
