package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib wiring.tcl]

proc refused {script} {
    set code [catch {uplevel 1 $script} message]
    list $code $message
}

# Lumped wiring

# ta's Cc plate sits on n1, apart from the pin and the M4 drains, so the tail
# keeps three nodes: pin to plate 10 ohm, plate to drains 20 || 20 ohm, no
# direct path from pin to drains, and C1 lands on the plate's node alone
test wiring-1 {the lumped wiring of a hand-made network} -body {
    set lumped [wiring::lump [file join $::root tests cases yneg_wiring.spice]]
    set r [dict get $lumped r]
    set at [dict get $lumped at]
    list [lmap g [dict get $lumped tails ta] {format %.6f $g}] [dict exists $lumped tails tb] [dict get $r tb] \
        [format %.6f [dict get $r ga]] [dict get $r gb] [format %.6f [dict get $r sa]] [dict get $r sb] \
        [format %.6f [dict get $at ga.rg]] [format %.6f [dict get $at sa.m5]] \
        [lsort [lmap cap [dict get $lumped caps] {format "%s %s %.3g" {*}$cap}]] [dict get $lumped m5_source_ohm]
} -result {{0.000000 0.100000 0.100000} 0 0.0 50.000000 0.0 4.000000 0.0 1.000000 0.000000 {{0 ta.cc 4e-15} {ga.d tb 1e-15}} 0.0}

proc wiring_variant {name map} {
    set dir [scratch_dir yneg_wiring]
    set path [file join $dir $name.spice]
    set fd [open $path w]
    puts -nonewline $fd [string map $map [norma::read_file [file join $::root tests cases yneg_wiring.spice]]]
    close $fd
    return $path
}

proc refused_as {pattern script} {
    lassign [uplevel 1 [list refused $script]] code message
    list $code [string match $pattern $message]
}

test wiring-2 {a garbled value, a resistor across two nets and a cell without M4 each fail} -body {
    list \
        [refused_as {*'1O' is not a SPICE value} {wiring::lump [wiring_variant garbled {"ta__n1 10" "ta__n1 1O"}]}] \
        [refused_as {*resistor R7 joins two nets, sa and sb} {wiring::lump [wiring_variant across {"R7 sa__c sa__s2 8" "R7 sa__c sb 8"}]}] \
        [refused_as {*holds no M4 device*} {wiring::lump [wiring_variant without {"l=0.15" "l=0.18"}]}] \
        [refused_as {can't read *} {wiring::lump [file join $::root tests cases missing.spice]}]
} -result {{1 1} {1 1} {1 1} {1 1}}

# Both M5 units moved 10 ohm above the vdd pin: the resistance to both
# together is 10 ohm, so each unit's share is 20 ohm
test wiring-3 {the supply wiring above the M5 sources} -body {
    set path [wiring_variant supply {"X4 sa__s1 g5 vdd vdd" "X4 sa__s1 g5 vdd__m vdd" "X5 sb g5 vdd vdd" "X5 sb g5 vdd__m vdd" "C3 vdd vss 10f" "R8 vdd vdd__m 10"}]
    format %.6f [dict get [wiring::lump $path] m5_source_ohm]
} -result 20.000000


test wiring-4 {SPICE values with their scale} -body {
    list [wiring::value 4f] [wiring::value 1.0e2] [wiring::value 2MEG] [wiring::value 3m] [lindex [refused {wiring::value 1x}] 0]
} -result {4e-15 100.0 2000000.0 0.003 1}

cleanupTests
