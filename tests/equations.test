package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root lib equations.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# gm4 = 2 mS, gds5 = 0.1 mS, C = Cds5 + 2Cs = 1 pF, w = 1e9 rad/s, worked out:
# D = 2.1e-3^2 + 1e-3^2 = 5.41e-6
# G = -1e-3 (1e-4 * 2.1e-3 + 1e-6) / D = -0.223660 mS
# C_neg = -4e-6 * 1e-12 / (2 D) = -369.686 fF
test equations-1 {derived (19) at one point} -body {
    lassign [eq::yneg_plain 2e-3 1e-4 0.2e-12 0.4e-12 1e9] g c
    list [near $g -0.223660e-3 1e-5] [near $c -369.686e-15 1e-5]
} -result {1 1}

test equations-2 {(20): G_neg tends to -gm4/2 far above omega_t} -body {
    lassign [eq::yneg_plain 1e-3 0 0 0.5e-12 1e11] g c
    near $g -0.5e-3 1e-3
} -result 1

test equations-3 {(20): C_neg tends to -(Cds5 + 2Cs)/2 far below omega_t} -body {
    lassign [eq::yneg_plain 1e-3 0 0 0.5e-12 1e7] g c
    near $c -0.5e-12 1e-3
} -result 1

test equations-4 {each limit of (20) is wrong in the other range} -body {
    lassign [eq::yneg_plain 1e-3 0 0 0.5e-12 1e7] g_low c_low
    lassign [eq::yneg_plain 1e-3 0 0 0.5e-12 1e11] g_high c_high
    list [near $g_low -0.5e-3 0.5] [near $c_high -0.5e-12 0.5]
} -result {0 0}

test equations-5 {the degeneration for a C_neg target returns that target through (19)} -body {
    set omega [expr {2 * acos(-1) * 0.9e9}]
    set c [eq::degeneration_for 3.576e-3 -90e-15 $omega]
    lassign [eq::yneg_plain 3.576e-3 0 $c 0 $omega] g cneg
    list [near $cneg -90e-15 1e-9] [expr {$omega * $c > 3.576e-3}]
} -result {1 1}

test equations-6 {a C_neg that the gm4 can't reach fails} -body {
    eq::degeneration_for 1e-3 -90e-15 [expr {2 * acos(-1) * 0.9e9}]
} -returnCodes error -match glob -result {*can't reach C_neg*}

test equations-7 {a positive C_neg target fails} -body {
    eq::degeneration_for 1e-3 90e-15 1e9
} -returnCodes error -match glob -result {*must be negative*}

# gm1 = 10 mS, gds3 = 1 mS, alpha = 0.1: G = -0.5 - 0.1 * 10 / 0.9 = -1.61111 mS
test equations-8 {(9) at one point} -body {
    lassign [eq::flicker_target 10e-3 1e-3 100e-15 0.1] g c
    list [near $g -1.611111e-3 1e-6] [near $c -50e-15 1e-9]
} -result {1 1}

test equations-9 {(9) refuses an alpha of a third or more} -body {
    eq::flicker_target 10e-3 1e-3 100e-15 0.34
} -returnCodes error -match glob -result {*under 1/3*}

# gm1 = gds3 = 1 mS, no tail capacitance, alpha = 0.2, cell off:
# v_t1 = -0.5, (5) = |0.4 * -0.5 - 0.4|^2 = 0.36
test equations-10 {(5) with (6) and (7) at one point} -body {
    near [eq::flicker_leakage 1e-3 1e-3 0 0.2 1e9 {0 0}] 0.36 1e-9
} -result 1

test equations-11 {(9) sets (5) to zero} -body {
    set omega 5e9
    set target [eq::flicker_target 10e-3 1.45e-3 180e-15 0.2]
    expr {[eq::flicker_leakage 10e-3 1.45e-3 180e-15 0.2 $omega $target] < 1e-20}
} -result 1

# w = 0.35 um, l = 13.5 um: weff = 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152
# body 2000 * 13.4408 / 0.271152 = 99138.6, heads 2 * 188.2 / 1.681152 = 223.9
test equations-12 {res_xhigh_po at one point} -body {
    near [eq::xhigh_po_resistance 0.35 13.5] 99362.5 1e-5
} -result 1

test equations-13 {a garbled input fails} -body {
    eq::yneg_plain abc 0 0 1e-12 1e9
} -returnCodes error -match glob -result {*gm4 is 'abc'*}

test equations-14 {(9) takes alpha just under 1/3 and refuses it just past and at 1/3} -body {
    list [catch {eq::flicker_target 10e-3 1e-3 100e-15 0.3333}] \
        [catch {eq::flicker_target 10e-3 1e-3 100e-15 0.3334}] \
        [catch {eq::flicker_target 10e-3 1e-3 100e-15 [expr {1.0 / 3.0}]}]
} -result {0 1 1}

test equations-15 {a C_neg target of exactly zero fails, and a tiny negative one is reached} -body {
    list [catch {eq::degeneration_for 1e-3 0 1e9} message] $message \
        [catch {eq::degeneration_for 1e-3 -1e-18 1e9}]
} -result {1 {equations: C_neg is 0, it must be negative} 0}

test equations-16 {a g_m4 of zero fails in (19) and in its inversion} -body {
    list [catch {eq::yneg_plain 0 0 0 1e-12 1e9} first] $first \
        [catch {eq::degeneration_for 0 -90e-15 1e9} second] $second
} -result {1 {equations: gm4 is '0', not a positive number} 1 {equations: gm4 is '0', not a positive number}}

# The reach limit of the inversion is g_m4 = 4 |C_neg| w, here 2.0358 mS
test equations-17 {the inversion reaches C_neg just above its g_m4 limit and fails just under it} -body {
    set omega [expr {2 * acos(-1) * 0.9e9}]
    set limit [expr {4 * 90e-15 * $omega}]
    list [catch {eq::degeneration_for [expr {$limit * 1.000001}] -90e-15 $omega}] \
        [catch {eq::degeneration_for [expr {$limit * 0.999999}] -90e-15 $omega}]
} -result {0 1}

test equations-18 {a gm1 of zero fails in (9)} -body {
    eq::flicker_target 0 1e-3 100e-15 0.2
} -returnCodes error -result {equations: gm1 is '0', not a positive number}

test equations-19 {NaN, Inf and a hexadecimal number are refused as inputs} -body {
    list [catch {eq::yneg_plain NaN 0 0 1e-12 1e9} first] $first \
        [catch {eq::flicker_target 10e-3 Inf 100e-15 0.2} second] $second \
        [catch {eq::xhigh_po_resistance 0x10 13.5} third] $third
} -result {1 {equations: gm4 is 'NaN', not a finite number} 1 {equations: gds3 is 'Inf', not a finite number} 1 {equations: w is '0x10', not a finite number}}

test equations-20 {a Y_neg that is not a pair fails in (5)} -body {
    eq::flicker_leakage 1e-3 1e-3 0 0.2 1e9 {0}
} -returnCodes error -match glob -result {*not a pair*}

cleanupTests
