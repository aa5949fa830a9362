# null: the leakage null of the Yneg cell, found where the projected output changes sign

namespace eval null {}

# A finite number as a double. Scanning avoids the octal reading of "0200".
proc null::number {name value} {
    if {![norma::decimal $value]} {
        norma::fail "$name '$value' is not a finite number"
    }
    scan $value %g
}

proc null::check_count {name count least} {
    if {![string is integer -strict $count] || $count < $least} {
        norma::fail "$name must be a whole number of at least $least, not '$count'"
    }
}

# The one sign change of p over the points, as {low high value_low value_high}.
# A value of exactly 0 is a root of its own and gives a zero-width bracket.
proc null::bracket {points} {
    if {[llength $points] < 2} {
        norma::fail "at least two points are needed to bracket the null, got [llength $points]"
    }
    set checked {}
    foreach point $points {
        lassign $point current value
        lappend checked [list [number current $current] [number "value at I=$current" $value]]
    }
    set checked [lsort -real -index 0 $checked]

    # sign changes and zeros
    set roots {}
    set places {}
    set figures {}
    set previous {}
    foreach point $checked {
        lassign $point current value
        lappend figures [format "I=%.6g p=%.6g" $current $value]
        if {[llength $previous]} {
            lassign $previous last_current last_value
            if {$current == $last_current} {
                norma::fail "current $current is given twice"
            }
            if {($value < 0 && $last_value > 0) || ($value > 0 && $last_value < 0)} {
                lappend roots [list $last_current $current $last_value $value]
                lappend places [format "between I=%.6g and I=%.6g" $last_current $current]
            }
        }
        if {$value == 0} {
            lappend roots [list $current $current $value $value]
            lappend places [format "at I=%.6g" $current]
        }
        set previous $point
    }

    set span [format "between I=%.6g and I=%.6g" [lindex $checked 0 0] [lindex $checked end 0]]
    if {![llength $roots]} {
        norma::fail "no sign change of the projected output $span: [join $figures {, }]"
    }
    if {[llength $roots] > 1} {
        norma::fail "the projected output changes sign [llength $roots] times $span,\
            [join $places {, }]: [join $figures {, }]"
    }
    lindex $roots 0
}

# Geometric from start/3 to 0.95 of the cap. It reaches the cap whatever the
# start, since at ff the null lay beyond three times the cell's current at
# its reference; the cap keeps it off the second zero near the M3 current.
proc null::first_grid {start cap count} {
    set start [number "start current" $start]
    set cap [number "cap current" $cap]
    if {$start <= 0 || $cap <= 0} {
        norma::fail "the start and cap currents must be positive, not $start and $cap"
    }
    check_count "the grid count" $count 3
    set low [expr {$start / 3.0}]
    set ceiling [expr {0.95 * $cap}]
    if {$low >= $ceiling} {
        norma::fail [format "the grid would start at I=%.6g, not below 0.95 of the cap %.6g" $low $cap]
    }
    set high $ceiling

    set grid {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lappend grid [expr {$low * ($high / $low) ** (double($index) / ($count - 1))}]
    }
    lappend grid $high
}

# Evenly spaced strictly inside the bracket
proc null::inner_grid {low high count} {
    check_count "the grid count" $count 1
    if {$low >= $high} {
        norma::fail "the bracket from I=$low to I=$high is empty"
    }
    set grid {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend grid [expr {$low + ($high - $low) * $index / ($count + 1.0)}]
    }
    return $grid
}

# One round's currents through the caller's evaluation, as {current value} pairs
proc null::run {evaluate currents} {
    set values [{*}$evaluate $currents]
    if {![string is list $values]} {
        norma::fail "the evaluation gave '$values', not a list of values"
    }
    if {[llength $values] != [llength $currents]} {
        norma::fail "the evaluation gave [llength $values] values for [llength $currents] currents"
    }
    lmap current $currents value $values {list $current $value}
}

# Rounds of bracketing, then the linear zero inside the last bracket
proc null::search {evaluate start cap count rounds} {
    check_count rounds $rounds 1
    set seen [run $evaluate [first_grid $start $cap $count]]
    set edges [bracket $seen]

    for {set round 2} {$round <= $rounds} {incr round} {
        lassign $edges low high low_value high_value
        if {$low == $high} {
            break
        }
        set points [run $evaluate [inner_grid $low $high $count]]
        lappend seen {*}$points
        set edges [bracket [list {*}$points [list $low $low_value] [list $high $high_value]]]
    }

    lassign $edges low high low_value high_value
    set null [expr {$low == $high ? $low : $low + ($high - $low) * $low_value / ($low_value - $high_value)}]
    dict create null $null bracket [list $low $high] runs [llength $seen] points [lsort -real -index 0 $seen]
}
