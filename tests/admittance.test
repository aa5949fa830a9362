package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# The admittance deck on a known network in place of the cell, with every
# element unequal between the sides so that a figure read from one pin only,
# or from the wrong one, shows.
#   Y_dm = Y_float + (Y_a + Y_b)/4: 1 + 0.6/4 = 1.15 mS, 50 + 60/4 = 65 fF
#   Y_cm = (Y_a + Y_b)/2: 0.3 mS, 30 fF
# The 1 uF in series with each ground conductance moves these by under 1e-7.
test admittance-1 {the M4 current of each side is read from its own pin} -body {
    set figures [run_deck benches/admittance.sp tests/cases/admittance_stub.sp]
    lmap name {i4a_ma i4b_ma} {format %.3f [dict get $figures $name]}
} -result {0.250 0.350}

test admittance-2 {the differential-mode admittance takes the floating element and a quarter of each tail's own} -body {
    set figures [run_deck benches/admittance.sp tests/cases/admittance_stub.sp]
    list [format %.4f [dict get $figures g_neg_ms]] [format %.3f [dict get $figures c_neg_ff]]
} -result {1.1500 65.000}

test admittance-3 {the common-mode admittance is the mean of the two tails' own, with no floating part} -body {
    set figures [run_deck benches/admittance.sp tests/cases/admittance_stub.sp]
    list [format %.4f [dict get $figures g_cm_ms]] [format %.3f [dict get $figures c_cm_ff]]
} -result {0.3000 30.000}

# A second simulation of the schematic cell at tt: its two-port matrix from one
# tail driven at a time. Under a balanced drive each tail sees
# Y_dm = (Y11 - Y12 - Y21 + Y22)/4, and with both tails together one tail sees
# Y_cm = (Y11 + Y12 + Y21 + Y22)/2.
proc two_port_figures {} {
    set y [run_deck tests/cases/admittance_two_port.sp netlist/norma_yneg.spice]
    foreach {part unit} {g ms c ff} {
        lassign [lmap index {11 12 21 22} {dict get $y $part${index}_$unit}] p11 p12 p21 p22
        dict set result ${part}_dm [expr {($p11 - $p12 - $p21 + $p22) / 4.0}]
        dict set result ${part}_cm [expr {($p11 + $p12 + $p21 + $p22) / 2.0}]
    }
    return $result
}

proc agree {probe second} {
    expr {abs($probe - $second) <= 0.01 * abs($second) + 1e-3}
}

test admittance-4 {on the schematic cell the probe's differential-mode figures equal the two-port ones} -body {
    set probe [run_deck benches/admittance.sp netlist/norma_yneg.spice]
    set second [two_port_figures]
    list [agree [dict get $probe g_neg_ms] [dict get $second g_dm]] \
        [agree [dict get $probe c_neg_ff] [dict get $second c_dm]]
} -result {1 1}

test admittance-5 {on the schematic cell the probe's common-mode figures equal the two-port ones} -body {
    set probe [run_deck benches/admittance.sp netlist/norma_yneg.spice]
    set second [two_port_figures]
    list [agree [dict get $probe g_cm_ms] [dict get $second g_cm]] \
        [agree [dict get $probe c_cm_ff] [dict get $second c_cm]]
} -result {1 1}

cleanupTests
