package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib yneg.tcl]

proc outcome {script} {
    set code [catch {uplevel 1 $script} message]
    list $code $message
}

# Run deck

test leak_search-1 {the run deck carries the corner's models, the condition and the reference once} -body {
    set deck [leak::deck tt 125 2.0 21.5u]
    list [regexp -line {^\.include .*/continuous/parameters_fet_tt\.spice$} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^\.param vdd = 2\.0$} $deck] \
        [llength [regexp -all -inline -line {^\.param iyneg = 21\.5u$} $deck]] \
        [string match {*$ROOT*} $deck] \
        [regexp -line "^\\.include [file join $::root netlist norma_mixer.spice]$" $deck] \
        [regexp -line "^\\.include [file join $::root netlist bench_sizes.spice]$" $deck]
} -result {1 1 1 1 0 1 1}

test leak_search-2 {a cell's own netlist folder replaces both netlist includes} -body {
    set deck [leak::deck tt 27 1.8 12.5u /tmp/cell]
    list [regexp -line {^\.include /tmp/cell/norma_mixer\.spice$} $deck] \
        [regexp -line {^\.include /tmp/cell/bench_sizes\.spice$} $deck] \
        [string match "*[file join $::root netlist]*" $deck]
} -result {1 1 0}

test leak_search-3 {stand-ins that set the reference twice, or a deck without them, fail} -body {
    set saved $leak::standins_path
    set leak::standins_path [file join $::root tests cases leak_standins_twice.sp]
    set twice [outcome {leak::standins 20u}]
    set leak::standins_path [file join $::root tests cases leak_fourier.sp]
    set missing [outcome {leak::standins 20u}]
    set leak::standins_path $saved
    set saved_deck $leak::deck_path
    set leak::deck_path [file join $::root tests cases leak_fourier.sp]
    set none [outcome {leak::deck tt 27 1.8 12.5u}]
    set leak::deck_path $saved_deck
    list $twice $missing $none
} -match glob -result {{1 {*sets .param iyneg 2 times, not once}} {1 {*sets .param iyneg 0 times, not once}} {1 {*includes the stand-ins 0 times, not once}}}

test leak_search-8 {the stand-ins' reference is read once, in A} -body {
    set saved $leak::standins_path
    set leak::standins_path [file join $::root tests cases leak_standins_twice.sp]
    set twice [outcome {leak::reference}]
    set leak::standins_path $saved
    list [expr {[leak::reference] > 1e-6 && [leak::reference] < 100e-6}] $twice
} -match glob -result {1 {1 {*does not set .param iyneg once*}}}

# Printed figures

test leak_search-4 {a printed figure missing, printed twice or not a number fails} -body {
    set good "i_m4_on_ma = 6.9e-01\nv_tail_on_v = 3.9e-01\n"
    list [outcome {leak::printed $good {i_m4_on_ma v_tail_on_v} run}] \
        [outcome {leak::printed $good {i_m4_on_ma i_m4_off_ma} run}] \
        [outcome {leak::printed "$good$good" {i_m4_on_ma} run}] \
        [outcome {leak::printed "i_m4_on_ma = nan\n" {i_m4_on_ma} run}]
} -result {{0 {i_m4_on_ma 6.9e-01 v_tail_on_v 3.9e-01}} {1 {run: 0 lines give i_m4_off_ma, one is needed}} {1 {run: 2 lines give i_m4_on_ma, one is needed}} {1 {run: figure i_m4_on_ma is 'nan', not a finite number}}}

test leak_search-12 {a run with an error line on either stream or a nonzero status fails} -body {
    list [outcome {leak::check_streams 0 "i_m4_on_ma = 0.5\n" "" run}] \
        [outcome {leak::check_streams 0 "Error: 5.6e+211, 2 out of range for ^\n" "" run}] \
        [outcome {leak::check_streams 0 "" "Error: singular matrix" run}] \
        [outcome {leak::check_streams "ngspice exited with 1" "" "" run}]
} -result {{0 {}} {1 {run, output: ngspice says 'Error: 5.6e+211, 2 out of range for ^'}} {1 {run, standard error: ngspice says 'Error: singular matrix'}} {1 {run: ngspice exited with 1}}}

# Start of the search

# A unit with the rounded tt figures of op, as in yneg_equations.test
set search_unit [dict create i4 32.03e-6 gm4 0.286e-3 ceiling 20.27 \
    matrix [eq::mos_matrix 0.286e-3 0.0369e-3 0.0255e-3 2.94e-15 0.03e-15 1.39e-15 1.70e-15] \
    i5 12.01e-6 gm5 0.105e-3 gmb5 0.026e-3 gds5 1.244e-6 cds5 1.99e-15 mim 132.8e-15 rg 99.4e3 crg 0.24e-15]
set search_cell {m4 12 m5 32 cs 8 cc 4 rg 1}
set search_omega [expr {2 * acos(-1) * 0.9e9}]

test leak_search-5 {the start current meets the G_neg target through the nodal form at f_LO} -body {
    set current [yneg::equation_current $search_unit $search_cell {-1.5e-3 -50e-15} 1.7e-3 $search_omega]
    set cell [yneg::cell $search_unit 12 [expr {8 * 132.8e-15}] $current {cc 4 rg 1}]
    set g [lindex [yneg::nodal $cell {} $search_omega] 0]
    list [expr {abs($g + 1.5e-3) < 1e-9}] [expr {$current > 0.384e-3}]
} -result {1 1}

test leak_search-6 {a target that the cell cannot reach below the cap fails and names the span} -body {
    outcome {yneg::equation_current $search_unit $search_cell {-20e-3 -50e-15} 1.7e-3 $search_omega}
} -match glob -result {1 {*never meets the target -20 mS}}

# The switch pair's own rise and fall fraction: 2 x 0.661 mA / 6.387 mS is a
# steering range of 0.20698 V from the crossing, and (2/pi) asin(0.20698 / 0.6) = 0.2242
test leak_search-10 {the steering fraction from the pair's current and g_m, and a range past the LO swing fails} -body {
    list [format %.4f [yneg::steering_alpha {i_m1_ma 0.661 m1_gm_ms 6.387}]] \
        [outcome {yneg::steering_alpha {i_m1_ma 1.9 m1_gm_ms 6.3}}]
} -match glob -result {0.2242 {1 {*steers fully only past 0.603 V, more than the LO's 0.600 V peak}}}

# The grid with op and the search replaced by stand-ins: a point whose search
# fails is written with its reason, the others go on, and the grid fails at
# the end naming the point
test leak_search-11 {a failed point of the null grid is written with its reason and fails the grid at the end} -setup {
    foreach name {op::grid op::csv yneg::op_row yneg::null_search} {
        rename $name ${name}_saved
    }
    proc op::grid {args} { return {} }
    proc op::csv {args} {}
    proc yneg::op_row {csv corner temp vdd lo} {
        dict create i_m3_ma 1.7 i_m1_ma 0.66 m1_gm_ms 6.4
    }
    proc yneg::null_search {corner temp vdd row alpha cell netlist_dir rounds omega fraction} {
        if {$corner eq "ss" && $temp == -40 && $vdd == 2.0} {
            norma::fail "the projected output changes sign 2 times between I=0.1 and I=1.0, at I=0.3, at I=0.8"
        }
        dict create m3_ma 1.7 cap_ma 1.275 equation_ma 0.5 from "(9)" start_ma 0.5 null_ma 0.9 \
            reduction_start_db 9.0 reduction_null_db 45.0 projected_start 0.35 projected_null 0.0 \
            runs 14 points {{0.5 0.35} {0.9 0.0}}
    }
} -body {
    set folder [scratch_dir null_grid]
    set outcome [outcome {yneg::null_grid {m4 12 m5 32 cs 8 cc 4 rg 1} /tmp 0.2 2 5.65e9 0.75 $folder}]
    set rows [norma::csv_rows [file join $folder null_table.csv]]
    list $outcome [llength $rows] \
        [lmap row $rows {expr {[dict get $row failure] eq "" ? "ok" : "[dict get $row corner] [dict get $row temp] [dict get $row vdd]"}}] \
        [dict get [lindex $rows 7] null_ma] [dict get [lindex $rows 7] failure]
} -cleanup {
    foreach name {op::grid op::csv yneg::op_row yneg::null_search} {
        rename $name {}
        rename ${name}_saved $name
    }
} -result {{1 {the null search failed at 1 of 25 points: ss, -40 C, 2.0 V}} 25 {ok ok ok ok ok ok ok {ss -40 2.0} ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok} none {the projected output changes sign 2 times between I=0.1 and I=1.0; at I=0.3; at I=0.8}}

# Netlists of a sized cell

test leak_search-7 {a sized cell gets its own top netlist and unit counts from a copy of the sizes} -body {
    set dir [yneg::cell_netlist {m4 28 m5 74 cs 16}]
    set top [norma::read_file [file join $dir norma_mixer.spice]]
    list [file tail $dir] [llength [regexp -all -inline -line {^XM4a_\d+ } $top]] \
        [llength [regexp -all -inline -line {^XM5b_\d+ } $top]] \
        [llength [regexp -all -inline -line {^XCs[ab]_\d+ } $top]] \
        [regexp -line {^\.param .* n4 = 28 m5 = 74$} [norma::read_file [file join $dir bench_sizes.spice]]]
} -result {cell_28_74_16 28 74 16 1}

test leak_search-9 {the search takes the present cell's netlist, or the sized cell's own at even counts} -body {
    set target {-2.25e-3 -57.7e-15}
    set solution [yneg::invert $target $search_unit "" {cc 4 rg 1} {} $search_omega]
    set row {lo cross i_m3_ma 1.71}
    lassign [yneg::null_cell present $search_cell $solution $target $search_unit "" {cc 4 rg 1} {} $search_omega $row] present present_dir
    lassign [yneg::null_cell sized $search_cell $solution $target $search_unit "" {cc 4 rg 1} {} $search_omega $row] sized sized_dir
    list $present [expr {$present_dir eq [file join $::root netlist]}] \
        [expr {[dict get $sized m4] % 2 == 0 && [dict get $sized m5] % 2 == 0 && [dict get $sized cs] % 2 == 0}] \
        [expr {[dict get $sized m4] > 12}] [dict get $sized cc] \
        [file exists [file join $sized_dir norma_mixer.spice]]
} -result {{m4 12 m5 32 cs 8 cc 4 rg 1} 1 1 1 4 1}

# The deck builder sets a bench deck's own .param lines; a parameter that the
# deck lacks, or sets twice, fails and names the deck
test leak_search-13 {a deck parameter is set once, and a missing or repeated one fails} -body {
    set deck [leak::deck tt 27 1.8 [leak::reference] "" [file join $::root benches iip3.sp] {p_tone -41.5}]
    set twice [file join [scratch_dir leak_deck_twice] twice.sp]
    set fd [open $twice w]
    puts -nonewline $fd "* twice\n.include \$ROOT/benches/standins.sp\n.param tone2 = 1\n.param tone2 = 1\n"
    close $fd
    list [llength [regexp -all -inline -line {^\.param p_tone = -41\.5$} $deck]] \
        [llength [regexp -all -inline -line {^\* iip3 at tt, 27 C, 1\.8 V} $deck]] \
        [catch {leak::deck tt 27 1.8 1e-5 "" [file join $::root benches iip3.sp] {p_rf -40}} missing] $missing \
        [catch {leak::deck tt 27 1.8 1e-5 "" $twice {tone2 0}} repeated] $repeated
} -result {1 1 1 {iip3.sp sets .param p_rf 0 times, not once} 1 {twice.sp sets .param tone2 2 times, not once}}

cleanupTests
