package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib null.tcl]

proc refused {script} {
    set code [catch {uplevel 1 $script} message]
    list $code $message
}

proc refused_as {pattern script} {
    lassign [uplevel 1 [list refused $script]] code message
    list $code [string match $pattern $message]
}

# Synthetic cells, each giving p for a list of currents

proc linear {null currents} {
    lmap current $currents {expr {1 - $current / $null}}
}

proc power {null currents} {
    lmap current $currents {expr {1 - ($current / $null) ** 1.5}}
}

# falls through zero at 0.5 mA and rises again through it at 1 mA
proc dip {currents} {
    lmap current $currents {expr {($current - 0.5e-3) * ($current - 1.0e-3) * 1e6}}
}

proc short {currents} {
    lrange [linear 0.9e-3 $currents] 1 end
}

# Every current given to the cell, kept to check the cap
proc logged {currents} {
    lappend ::asked {*}$currents
    linear 0.9e-3 $currents
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Bracket

test null-1 {the bracket is the same for points in either order and for p falling or rising} -body {
    set falling {{1e-4 0.8} {3e-4 0.4} {5e-4 -0.2} {7e-4 -0.6}}
    set rising [lmap point $falling {list [lindex $point 0] [expr {-[lindex $point 1]}]}]
    list [null::bracket $falling] [null::bracket [lreverse $falling]] \
        [null::bracket $rising] [null::bracket [lreverse $rising]]
} -result {{0.0003 0.0005 0.4 -0.2} {0.0003 0.0005 0.4 -0.2} {0.0003 0.0005 -0.4 0.2} {0.0003 0.0005 -0.4 0.2}}

test null-2 {a value of exactly 0 is the root, and two zeros or a zero and a change are two roots} -body {
    list [null::bracket {{3e-4 0.4} {1e-4 0.8} {5e-4 0} {7e-4 -0.6}}] \
        [refused_as {*changes sign 2 times*at I=0.0003, at I=0.0005:*} {null::bracket {{1e-4 0.8} {3e-4 0} {5e-4 0.0} {7e-4 -0.6}}}] \
        [refused_as {*changes sign 2 times*at I=0.0003, between I=0.0005 and I=0.0007:*} {null::bracket {{1e-4 -0.2} {3e-4 0} {5e-4 -0.2} {7e-4 0.6}}}]
} -result {{0.0005 0.0005 0.0 0.0} {1 1} {1 1}}

test null-3 {no sign change fails and lists every current and value} -body {
    refused {null::bracket {{3e-4 0.5} {1e-4 0.9} {5e-4 0.1}}}
} -result {1 {no sign change of the projected output between I=0.0001 and I=0.0005: I=0.0001 p=0.9, I=0.0003 p=0.5, I=0.0005 p=0.1}}

test null-4 {one point, a repeated current and a figure that is not a finite number each fail} -body {
    list \
        [refused_as {*two points*got 1} {null::bracket {{1e-4 0.5}}}] \
        [refused_as {current 0.0003 is given twice} {null::bracket {{3e-4 0.5} {1e-4 0.9} {0.0003 -0.1}}}] \
        [refused_as {value at I=3e-4 'x' is not a finite number} {null::bracket {{1e-4 0.9} {3e-4 x}}}] \
        [refused_as {*'NaN' is not a finite number} {null::bracket {{1e-4 0.9} {3e-4 NaN}}}] \
        [refused_as {current 'Inf' is not a finite number} {null::bracket {{1e-4 0.9} {Inf -0.3}}}] \
        [refused_as {value at I=3e-4 '' is not a finite number} {null::bracket {{1e-4 0.9} {3e-4}}}]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

# Grids

# From 0.4/3 mA to 0.95 x 1.7 = 1.615 mA in four equal ratios of
# (1.615 / 0.13333)^(1/4) = 1.865557
test null-5 {the first grid is geometric from a third of the start to 0.95 of the cap, both ends included} -body {
    set grid [null::first_grid 0.4e-3 1.7e-3 5]
    set ratios [lmap low [lrange $grid 0 end-1] high [lrange $grid 1 end] {format %.6f [expr {$high / $low}]}]
    list [llength $grid] [near [lindex $grid 0] [expr {0.4e-3 / 3}] 1e-12] [near [lindex $grid end] 1.615e-3 1e-12] \
        [llength [lsort -unique $ratios]] [lindex $ratios 0]
} -result {5 1 1 1 1.865557}

test null-6 {the first grid reaches 0.95 of the cap when three times the start is far below it} -body {
    set grid [null::first_grid 0.1e-3 2.0e-3 4]
    list [near [lindex $grid end] 1.9e-3 1e-12] [expr {[lindex $grid end] <= 0.95 * 2.0e-3}]
} -result {1 1}

# 0.95 x 20 and 57/3 are both exactly 19.0
test null-7 {the first grid needs start/3 below 0.95 of the cap: just below passes, at the limit fails} -body {
    list [llength [null::first_grid 56.999 20 3]] \
        [refused_as {the grid would start at I=19, not below 0.95 of the cap 20} {null::first_grid 57 20 3}]
} -result {3 {1 1}}

test null-8 {a start or cap at or below 0 and a count below 3 fail} -body {
    list \
        [refused_as {*must be positive*} {null::first_grid 0 1e-3 5}] \
        [refused_as {*must be positive*} {null::first_grid -1e-4 1e-3 5}] \
        [refused_as {*must be positive*} {null::first_grid 1e-4 0 5}] \
        [refused_as {the grid count must be a whole number of at least 3, not '2'} {null::first_grid 1e-4 1e-3 2}]
} -result {{1 1} {1 1} {1 1} {1 1}}

test null-9 {the inner grid splits the bracket into count + 1 equal parts} -body {
    list [lmap current [null::inner_grid 1.0 2.0 3] {format %.4f $current}] \
        [refused_as {*is empty} {null::inner_grid 2.0 2.0 3}]
} -result {{1.2500 1.5000 1.7500} {1 1}}

# Search

test null-10 {a straight-line p: the null within 0.1% in count x rounds runs} -body {
    set found [null::search {linear 0.9e-3} 0.4e-3 1.7e-3 5 3]
    list [near [dict get $found null] 0.9e-3 1e-3] [dict get $found runs] [llength [dict get $found points]] \
        [expr {[dict get $found points] eq [lsort -real -index 0 [dict get $found points]]}]
} -result {1 15 15 1}

test null-11 {on a curved p the interpolation error shrinks with every round} -body {
    set errors {}
    foreach rounds {1 2 3 4} {
        set found [null::search {power 0.7e-3} 0.4e-3 1.7e-3 4 $rounds]
        lappend errors [expr {abs([dict get $found null] - 0.7e-3)}]
    }
    list [expr {[lindex $errors 0] > [lindex $errors 1]}] [expr {[lindex $errors 1] > [lindex $errors 2]}] \
        [expr {[lindex $errors 2] > [lindex $errors 3]}] [expr {[lindex $errors 3] < 1e-5 * 0.7e-3}]
} -result {1 1 1 1}

test null-12 {two sign changes in range fail in round 1 and name both} -body {
    refused_as {*changes sign 2 times between I=0.000133333 and I=0.001615, between I=0.00046404 and I=0.000703225, between I=0.000703225 and I=0.0010657:*} {
        null::search dip 0.4e-3 1.7e-3 7 3
    }
} -result {1 1}

test null-13 {no sign change in range fails and lists the figures seen} -body {
    refused_as {no sign change of the projected output between I=0.000133333 and I=0.001615: I=0.000133333 p=0.933333, I=0.000306208 p=0.846896, I=0.000703225 p=0.648387, I=0.001615 p=0.1925} {
        null::search {linear 2.0e-3} 0.4e-3 1.7e-3 4 2
    }
} -result {1 1}

# Zero at the first current of a round and negative elsewhere
proc first_zero {currents} {
    lmap current $currents {expr {$current == [lindex $currents 0] ? 0.0 : -1.0}}
}

test null-14 {a grid current that hits the root stops the search there} -body {
    set found [null::search first_zero 0.4e-3 1.7e-3 3 3]
    set low [expr {0.4e-3 / 3.0}]
    list [expr {[dict get $found null] == $low}] [expr {[dict get $found bracket] eq [list $low $low]}] [dict get $found runs]
} -result {1 1 3}

test null-15 {no current reaches past 0.95 of the cap or the cap itself} -body {
    set ::asked {}
    set found [null::search logged 0.8e-3 1.0e-3 5 3]
    set top [lindex [lsort -real $::asked] end]
    list [llength $::asked] [expr {$top <= 0.95e-3}] [expr {$top < 1.0e-3}] [near [dict get $found null] 0.9e-3 1e-3]
} -result {15 1 1 1}

test null-16 {an evaluation with too few values, rounds of 0 and a start of 0 fail} -body {
    list \
        [refused_as {the evaluation gave 4 values for 5 currents} {null::search short 0.4e-3 1.7e-3 5 2}] \
        [refused_as {rounds must be a whole number of at least 1, not '0'} {null::search {linear 0.9e-3} 0.4e-3 1.7e-3 5 0}] \
        [refused_as {*must be positive*} {null::search {linear 0.9e-3} 0 1.7e-3 5 2}]
} -result {{1 1} {1 1} {1 1}}

cleanupTests
