package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# The admittance deck on a known network in place of the cell. The probe must
# read the floating admittance plus half of each tail's admittance to ground,
# since that is what adds to g_ds3 + 2 Y_neg in the half circuit.
test admittance-1 {known conductance, capacitance and bias current read back with their signs} -body {
    set figures [run_deck admittance.sp admittance_stub.sp]
    list [format %.3f [dict get $figures g_neg_ms]] [format %.2f [dict get $figures c_neg_ff]] \
        [format %.3f [dict get $figures i4_ma]]
} -result {1.000 60.00 0.250}

# (20 fF + 40 fF) / 4 on top of the 50 fF between the pins
test admittance-2 {unequal tail capacitances count half each, so both pins are read} -body {
    set figures [run_deck admittance.sp admittance_stub_unequal.sp]
    format %.2f [dict get $figures c_neg_ff]
} -result 65.00

cleanupTests
