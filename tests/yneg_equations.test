package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib yneg.tcl]
source [file join $::root benches admittance_model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc refused {script} {
    set code [catch {uplevel 1 $script} message]
    list $code $message
}

set omega [expr {2 * acos(-1) * 0.9e9}]

# A unit with the rounded tt figures of op, the matrix from the lumped ones
set unit [dict create i4 32.03e-6 gm4 0.286e-3 ceiling 20.27 \
    matrix [eq::mos_matrix 0.286e-3 0.0369e-3 0.0255e-3 2.94e-15 0.03e-15 1.39e-15 1.70e-15] \
    i5 12.01e-6 gm5 0.105e-3 gmb5 0.026e-3 gds5 1.244e-6 cds5 1.99e-15 mim 132.8e-15 rg 99.4e3 crg 0.24e-15]
set counts {cc 4 rg 1}

# Wiring of the size that the extracted cell has
set wiring {
    r {ta 15 tb 15 ga 70 gb 70 sa 7 sb 7}
    at {sa.m5 0.9 sb.m5 0.9}
    caps {{ta 0 5e-15} {tb 0 5e-15} {ga.d 0 13e-15} {gb.d 0 13e-15} {sa 0 100e-15} {sb 0 100e-15} {ga tb 22e-15} {gb ta 22e-15}}
}

# Nodal form

# gm4 = 2 mS, gds5 = 0.1 mS, C = Cds5 + 2Cs = 1 pF, w = 1e9 rad/s, worked out
# for the plain form: G = -0.223660 mS, C_neg = -369.686 fF. With every other
# term zero, Cc of 1 uF and Rg of 1 Tohm the nodal form must agree.
test yneg_equations-1 {the nodal form with the extra terms zero meets the hand calculation of the plain form} -body {
    set cell [dict create m4 [eq::mos_matrix 2e-3 0 0 0 0 0 0] gds5 1e-4 cds5 0.2e-12 cs 0.4e-12 cc 1e-6 rg 1e12 crg 0]
    lassign [eq::yneg_nodal $cell {} 1e9] g c gcm ccm
    list [near $g -0.223660e-3 1e-5] [near $c -369.686e-15 1e-5]
} -result {1 1}

# In phase the gate follows its own tail, so each side is gm4 Y5/(gm4 + Y5)
# with Y5 = gds5 + jw Cds5 = 0.1 mS + j0.2 mS: 2e-3 (1e-4 + 2e-4j)/(2.1e-3 + 2e-4j)
# = 0.112360 mS and 0.179775 mS, or 179.775 fF at w = 1e9
test yneg_equations-2 {the nodal form's common mode at the same point} -body {
    set cell [dict create m4 [eq::mos_matrix 2e-3 0 0 0 0 0 0] gds5 1e-4 cds5 0.2e-12 cs 0.4e-12 cc 1e-6 rg 1e12 crg 0]
    lassign [eq::yneg_nodal $cell {} 1e9] g c gcm ccm
    list [near $gcm 0.112360e-3 1e-4] [near $ccm 179.775e-15 1e-4]
} -result {1 1}

# A series resistance on the tail, with the Cc plates past it. Y_dm is the
# current of one side over the tail-to-tail voltage, so one side alone is
# 2 Y_dm, R adds in series with that, and Y = Y_cell/(1 + 2 R Y_cell). A
# linear ngspice deck of the same cell gave -0.202964 mS and -402.706 fF.
test yneg_equations-3 {a tail resistance adds in series with the cell} -body {
    set cell [dict create m4 [eq::mos_matrix 2e-3 0 0 0 0 0 0] gds5 1e-4 cds5 0.2e-12 cs 0.4e-12 cc 1e-6 rg 1e12 crg 0]
    set tails [eq::yneg_nodal $cell {r {ta 100 tb 100} at {ta.cc 0 tb.cc 0}} 1e9]
    # cell alone: -0.223660 mS - j 0.369686 mS at w = 1e9
    set y {-0.223660e-3 -0.369686e-3}
    set expected [eq::cdiv $y [eq::cadd {1.0 0.0} [eq::cmul {200.0 0.0} $y]]]
    list [near [lindex $tails 0] [lindex $expected 0] 1e-4] [near [lindex $tails 1] [expr {[lindex $expected 1] / 1e9}] 1e-4]
} -result {1 1}

test yneg_equations-4 {the nodal form refuses a missing matrix entry, an unknown net and a weight past 1} -body {
    set cell [dict create m4 [eq::mos_matrix 2e-3 0 0 0 0 0 0] gds5 1e-4 cds5 0.2e-12 cs 0.4e-12 cc 1e-6 rg 1e12 crg 0]
    set broken $cell
    dict unset broken m4 ds
    list [lindex [refused {eq::yneg_nodal $broken {} 1e9}] 0] \
        [lindex [refused {eq::yneg_nodal $cell {r {tx 10}} 1e9}] 0] \
        [lindex [refused {eq::yneg_nodal $cell {at {sa.m5 1.2}} 1e9}] 0] \
        [lindex [refused {eq::yneg_nodal $cell {caps {{ta nowhere 1e-15}}} 1e9}] 0]
} -result {1 1 1 1}

# [[1, j], [2, 1]] x = [1, 0]: det = 1 - 2j, x1 = 1/(1 - 2j) = 0.2 + 0.4j,
# x2 = -2/(1 - 2j) = -0.4 - 0.8j
test yneg_equations-5 {the complex solver at one point} -body {
    set x [eq::csolve {{{1.0 0.0} {0.0 1.0}} {{2.0 0.0} {1.0 0.0}}} {{1.0 0.0} {0.0 0.0}}]
    lmap part [concat {*}$x] {format %.6f $part}
} -result {0.200000 0.400000 -0.400000 -0.800000}

# Inversion

# G = -2 mS, C_neg = -50 fF at 0.9 GHz (w = 5.654867e9):
# x = G/(w C_neg) = 7.073553, C = -2 C_neg (1 + x^2) = 5.103515 pF,
# g_m4 = w C/x = 4.079944 mS
test yneg_equations-6 {the closed-form start at one point} -body {
    lassign [yneg::closed_form {-2e-3 -50e-15} $omega] gm4 c
    list [near $gm4 4.079944e-3 1e-6] [near $c 5.103515e-12 1e-6]
} -result {1 1}

test yneg_equations-7 {the closed form returns its target through the plain form with g_ds5 = 0} -body {
    lassign [yneg::closed_form {-2e-3 -50e-15} $omega] gm4 c
    lassign [eq::yneg_plain $gm4 0 $c 0 $omega] g cneg
    list [near $g -2e-3 1e-9] [near $cneg -50e-15 1e-9]
} -result {1 1}

test yneg_equations-8 {inversion round trip of the plain form} -body {
    set solution [yneg::invert {-1.5e-3 -60e-15} $unit "" $counts {} $omega]
    lassign [dict get $solution plain] n4 cs
    lassign [yneg::plain [yneg::cell $unit $n4 $cs "" $counts] $omega] g c
    list [near $g -1.5e-3 1e-3] [near $c -60e-15 1e-3]
} -result {1 1}

test yneg_equations-9 {inversion round trip of the nodal form with wiring} -body {
    set solution [yneg::invert {-1.5e-3 -60e-15} $unit "" $counts $wiring $omega]
    lassign [dict get $solution nodal] n4 cs
    lassign [yneg::nodal [yneg::cell $unit $n4 $cs "" $counts] $wiring $omega] g c
    list [near $g -1.5e-3 1e-3] [near $c -60e-15 1e-3]
} -result {1 1}

test yneg_equations-10 {inversion round trip of the nodal form at a held current} -body {
    set solution [yneg::invert {-1.5e-3 -60e-15} $unit 0.6e-3 $counts $wiring $omega]
    lassign [dict get $solution nodal] n4 cs
    set cell [yneg::cell $unit $n4 $cs 0.6e-3 $counts]
    lassign [yneg::nodal $cell $wiring $omega] g c
    list [near $g -1.5e-3 1e-3] [near $c -60e-15 1e-3] [near [dict get $cell current] 0.6e-3 1e-12]
} -result {1 1 1}

test yneg_equations-11 {a target with a positive part has no physical solution} -body {
    list [refused {yneg::invert {1e-3 -50e-15} $unit "" $counts {} $omega}] \
        [lindex [refused {yneg::invert {-1e-3 50e-15} $unit "" $counts {} $omega}] 0]
} -match glob -result {{1 {no physical solution: * needs both negative}} 1}

# G = -0.1 mS, C_neg = -15 fF: x = 1.18 and C = Cds5 + 2Cs of about 72 fF,
# less than the 100 fF that the wiring puts on each source
test yneg_equations-12 {a target that needs C_s at or below zero has no physical solution} -body {
    refused {yneg::invert {-0.1e-3 -15e-15} $unit "" $counts $wiring $omega}
} -match glob -result {1 {no physical solution: the nodal form needs C_s of -* fF, at or below zero}}

# 1.5 mS from 0.05 mA is 30/V, above the unit's ceiling of 20.27/V
test yneg_equations-13 {a g_m4/I above the weak-inversion ceiling has no physical solution} -body {
    refused {yneg::invert {-1.5e-3 -60e-15} $unit 0.05e-3 $counts {} $omega}
} -match glob -result {1 {no physical solution: g_m4/I of * 1/V is above the M4 unit's weak-inversion ceiling of 20.27 1/V}}

# The same target from a current 0.1% under g_m4/ceiling
test yneg_equations-27 {a g_m4/I just past the ceiling has no physical solution} -body {
    lassign [yneg::closed_form {-1.5e-3 -60e-15} $omega] gm4
    refused {yneg::invert {-1.5e-3 -60e-15} $unit [expr {$gm4 / 20.27 * 0.999}] $counts {} $omega}
} -match glob -result {1 {no physical solution: g_m4/I of 20.29 1/V is above the M4 unit's weak-inversion ceiling of 20.27 1/V}}

test yneg_equations-14 {a Newton run that has not converged in its step count fails} -body {
    set saved $yneg::steps
    set yneg::steps 1
    set result [refused {yneg::invert {-1.5e-3 -60e-15} $unit "" $counts $wiring $omega}]
    set yneg::steps $saved
    set result
} -match glob -result {1 {the *-form Newton iteration has not converged in 1 steps*}}

test yneg_equations-15 {an op unit with g_m/I_D at its ceiling is refused} -body {
    set row {m4_id_ma 0.01 m4_gm_ms 0.3 m4_gm_id_wi 20 m5_id_ma 0.012 m5_gm_ms 0.1 m5_gmb_ms 0.02 m5_gds_ms 0.001
        m5_cds_ff 2 mim_unit_ff 132 rg_kohm 99 rg_c_ff 0.24}
    foreach pair {gg gd gs dg dd ds sg sd ss} {
        dict set row m4_g_${pair}_ms 0.1
        dict set row m4_c_${pair}_ff 1
    }
    refused {yneg::unit $row}
} -match glob -result {1 {op gives the M4 unit a g_m/I_D of 30.00 1/V, at or above its weak-inversion ceiling of 20.00 1/V}}

# Targets

# gm1 = gm3 = 1 mS, R_L = 1 kohm so that M1's drain ratio 1 - g_m1 R_L is 0,
# M3 with k30 = 1 alone and M1 with k30 = 0.25 alone:
# g_m1 k30 + (D - g_m1)(g_m3/D)^3 k30' = 0 holds at D = 0.5 mS,
# since 1e-3 - 0.5e-3 * 8 * 0.25 = 0
test yneg_equations-16 {the root of (15) at one point} -body {
    near [eq::im3_root 1e-3 1e-3 1000 {1 0 0 0} {0.25 0 0 0} 400] 0.5e-3 1e-9
} -result 1

test yneg_equations-17 {(15) without a root in the partial-cancellation range fails} -body {
    refused {eq::im3_root 1e-3 1e-3 1000 {1 0 0 0} {0 0 0 0} 400}
} -match glob -result {1 {*(18) has no root*}}

# The same point from an op row: R_L = (1.8 - 1.3) V / 0.5 mA = 1 kohm,
# G_neg = (D - g_m1 - g_ds3)/2 = (0.5 - 1 - 0.2)/2 = -0.35 mS, C_neg = -50 fF
test yneg_equations-18 {(18) from an op row} -body {
    set row {m1_gm_ms 1 m3_gm_ms 1 m3_gds_ms 0.2 c_tail_ff 100 vdd 1.8 v_if_v 1.3 i_loads_ma 1.0
        m3_k30 1 m3_k21 0 m3_k12 0 m3_k03 0 m1_k30 0.25 m1_k21 0 m1_k12 0 m1_k03 0}
    lassign [yneg::im3_target $row 400] g c
    list [near $g -0.35e-3 1e-6] [near $c -50e-15 1e-9]
} -result {1 1}

# loss = g_m5 R/(1 + (g_m5 + g_mb5) R) = 0.105e-3 * 70/(1 + 0.131e-3 * 70)
# = 0.0072834, so 12 units at 32.03 uA carry 0.38156 mA in place of 0.38436
test yneg_equations-26 {the M5 source wiring lowers the cell's current} -body {
    set cell [yneg::cell $unit 12 1e-12 "" $counts 70.0]
    list [format %.5f [expr {[dict get $cell current] * 1e3}]] [format %.3f [dict get $cell n5]]
} -result {0.38156 32.003}

# Every Taylor term at work. g_m1 = g_m3 = 1 mS and R_L = 2 kohm, so M1's
# drain ratio 1 - g_m1 R_L is -1. M3 {k30 k21 k12 k03} = {2 0.5 0.5 0.125} and
# M1 = {0.2 -0.2 0.1 0}. At D = 0.5 mS the ratio g_m3/D is 2, so
#   P3(-2) = 2 - 1 + 2 - 1 = 2,  P1(-1) = 0.2 + 0.2 + 0.1 = 0.5,
#   g_m1 P3 + (D - g_m1) 8 P1 = 1e-3 * 2 - 0.5e-3 * 8 * 0.5 = 0.
# Below 0.5 mS the balance is negative throughout (-0.0117 at 0.3 mS), so this
# is the first root. With either drain ratio's sign flipped, P1(+1) = 0.1 or
# P3(+2) = 6, and the root moves.
test yneg_equations-28 {the root of (15) with every third-order term, both devices} -body {
    near [eq::im3_root 1e-3 1e-3 2000 {2 0.5 0.5 0.125} {0.2 -0.2 0.1 0} 333] 0.5e-3 1e-9
} -result 1

# The same point from an op row, R_L = (1.8 - 0.8) V / (1.0 mA / 2) = 2 kohm:
# G_neg = (0.5 - 1 - 0.2)/2 = -0.35 mS
test yneg_equations-29 {(18) from an op row with every third-order term} -body {
    set row {m1_gm_ms 1 m3_gm_ms 1 m3_gds_ms 0.2 c_tail_ff 100 vdd 1.8 v_if_v 0.8 i_loads_ma 1.0
        m3_k30 2 m3_k21 0.5 m3_k12 0.5 m3_k03 0.125 m1_k30 0.2 m1_k21 -0.2 m1_k12 0.1 m1_k03 0}
    lassign [yneg::im3_target $row 400] g c
    list [near $g -0.35e-3 1e-6] [near $c -50e-15 1e-9]
} -result {1 1}

# Rounding and the supply wiring

set supplied [dict merge $wiring {m5_source_ohm 70.0}]

proc distance_of {n4 cs_units target wiring} {
    lassign $target gt ct
    set cell [yneg::cell $::unit $n4 [expr {$cs_units * [dict get $::unit mim]}] "" $::counts 70.0]
    lassign [yneg::nodal $cell $wiring $::omega] g c
    expr {max(abs($g - $gt) / abs($gt), abs($c - $ct) / abs($ct))}
}

test yneg_equations-30 {inversion round trip of the nodal form with the M5 supply wiring} -body {
    set solution [yneg::invert {-1.5e-3 -60e-15} $unit "" $counts $supplied $omega]
    lassign [dict get $solution nodal] n4 cs
    set cell [yneg::cell $unit $n4 $cs "" $counts 70.0]
    lassign [yneg::nodal $cell $supplied $omega] g c
    list [near $g -1.5e-3 1e-4] [near $c -60e-15 1e-4]
} -result {1 1}

# The four even pairs around the solution are scored here with the supply
# wiring, apart from yneg::rounded; it must return the nearest with its score.
# Targets on both sides of a pair's midpoint, so that the nearest neighbour
# lies below the solution in one and above it in the other.
test yneg_equations-31 {the rounded pair is the nearest of its four even neighbours} -body {
    set results {}
    foreach target {{-1.5e-3 -60e-15} {-1.9e-3 -75e-15}} {
        set solution [dict get [yneg::invert $target $unit "" $counts $supplied $omega] nodal]
        lassign $solution n4 cs
        set scores {}
        foreach n4_even [yneg::even_neighbours $n4] {
            foreach cs_even [yneg::even_neighbours [expr {$cs / [dict get $unit mim]}]] {
                lappend scores [list $n4_even $cs_even [distance_of $n4_even $cs_even $target $supplied]]
            }
        }
        set best [lindex [lsort -real -index 2 $scores] 0]
        set worst [lindex [lsort -real -index 2 $scores] end]
        lassign [yneg::rounded $solution $target $unit "" $counts $supplied $omega] n4_round cs_round distance
        lappend results [expr {[llength $scores] == 4}] \
            [expr {[list $n4_round $cs_round] eq [lrange $best 0 1]}] \
            [near $distance [lindex $best 2] 1e-9] [expr {[lindex $worst 2] > [lindex $best 2]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# 10 uA a unit of M5 here, so that M5 units times the unit current (32 units,
# 0.32 mA now; 70 units, 0.70 mA rounded) stands apart from M4 units times
# theirs (12 x 32.03 uA = 0.384 mA). The share is over the crossing row's M3
# current, 1.75 mA: 40%.
test yneg_equations-32 {the sizes summary from the M5 units, in mA, over the M3 current at the crossing} -body {
    set ten [dict merge $unit {i5 10e-6}]
    set present {m4 12 m5 32 cs 8 cc 4 rg 1}
    set cross {lo cross i_m3_ma 1.75 i_m1_ma 0.7}
    set summary [yneg::sizes_summary {n5 69.2} $ten $present $cross]
    list [dict get $summary n5] [format %.4f [dict get $summary current_ma]] [format %.4f [dict get $summary present_ma]] \
        [format %.2f [dict get $summary share_pct]] \
        [lindex [refused {yneg::sizes_summary {n5 69.2} $ten $present {lo peak i_m3_ma 1.9}}] 0]
} -result {70 0.7000 0.3200 40.00 1}

proc refused_as {pattern script} {
    lassign [uplevel 1 [list refused $script]] code message
    list $code [string match $pattern $message]
}

# The admittance bench's post step

proc log_case {text} {
    set dir [scratch_dir admittance_log]
    set path [file join $dir run.log]
    set fd [open $path w]
    puts $fd $text
    close $fd
    return $path
}

set good_log "g_neg_ms = -1.14580e+00\nc_neg_ff = 7.351200e+00\ng_cm_ms = 3.718400e-01\nc_cm_ff = 1.903300e+02"

test yneg_equations-22 {the probe figures are read from the run's log} -body {
    admittance_model::probe [log_case $good_log] {g_neg_ms c_neg_ff g_cm_ms c_cm_ff}
} -result {g_neg_ms -1.14580e+00 c_neg_ff 7.351200e+00 g_cm_ms 3.718400e-01 c_cm_ff 1.903300e+02}

test yneg_equations-23 {a missing, a repeated and a garbled probe figure each fail} -body {
    set names {g_neg_ms c_neg_ff g_cm_ms c_cm_ff}
    list \
        [refused_as {*0 lines give c_cm_ff, one is needed} {admittance_model::probe [log_case [string map {"c_cm_ff" "c_xx_ff"} $good_log]] $names}] \
        [refused_as {*2 lines give g_neg_ms, one is needed} {admittance_model::probe [log_case "$good_log\ng_neg_ms = -1.2"] $names}] \
        [refused_as {*c_neg_ff is '7.35x', not a number} {admittance_model::probe [log_case [string map {"7.351200e+00" "7.35x"} $good_log]] $names}]
} -result {{1 1} {1 1} {1 1}}

test yneg_equations-24 {the error is the distance over the probe, above and below it, and a zero probe fails} -body {
    list [format %.6f [admittance_model::error_pct 1.1 1.0]] [format %.6f [admittance_model::error_pct 0.9 1.0]] \
        [format %.6f [admittance_model::error_pct -1.1 -1.0]] [lindex [refused {admittance_model::error_pct 1.0 0}] 0]
} -result {10.000000 10.000000 10.000000 1}

cleanupTests
