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

# A copy of a netlist, tests/cases/yneg_wiring.spice unless told, with
# the text changed by a string map
proc wiring_variant {name map {source ""}} {
    if {$source eq ""} {
        set source [file join $::root tests cases yneg_wiring.spice]
    }
    set dir [scratch_dir yneg_wiring]
    set path [file join $dir $name.spice]
    set fd [open $path w]
    puts -nonewline $fd [string map $map [norma::read_file $source]]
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

# Unequal wiring, each figure worked out from the resistor network
#   ta: pin to drain 8 + 12 = 20 ohm, pin to Cc plate 5 ohm, drain to plate
#       40 ohm, so tails ta = {0.05 0.2 0.025} S. ta__m sits at 12/20 = 0.6
#       with the pin at 1 V and at 0.4 with the drain at 1 V, so C1 (5 fF,
#       ta__m its second node) gives 3 fF on ta and 2 fF on ta.d.
#   tb: 12 ohm, Cc plate on the pin, at = 1.
#   ga: 30 + 60 = 90 ohm, Rg at 60/90 = 0.666667.
#   gb: plate on the gate, 0 ohm.
#   sa: 2 + 3 + 5 = 10 ohm, M5 drains at 8/10 and 5/10, at = 0.65. C2 (9 fF)
#       from ga__m (2/3 on ga, 1/3 on ga.d) to sa__p (0.8 on sa, 0.2 on sa.d):
#       4.8 fF ga-sa, 1.2 fF ga-sa.d, 2.4 fF ga.d-sa, 0.6 fF ga.d-sa.d.
#   sb: 8 ohm, M5 drain on the M4 source, at = 0. C3 (2 fF) on the plate and
#       C4 (1 fF) on the island, which sits with the hub: 3 fF on sb.
#   vdd: 10 || 20 || 20 = 5 ohm to the three M5 sources together (R16 joins
#       two of them and carries nothing), 15 ohm for each unit.
test wiring-5 {the lumped wiring of an unequal network} -body {
    set lumped [wiring::lump [file join $::root tests cases wiring_unequal.spice]]
    list [lmap g [dict get $lumped tails ta] {format %.6f $g}] \
        [lmap {net ohm} [dict get $lumped r] {format "%s %.6f" $net $ohm}] \
        [lmap {point value} [dict get $lumped at] {format "%s %.6f" $point $value}] \
        [lsort [lmap cap [dict get $lumped caps] {format "%s %s %.4g" {*}$cap}]] \
        [format %.6f [dict get $lumped m5_source_ohm]]
} -result {{0.050000 0.200000 0.025000} {{tb 12.000000} {ga 90.000000} {gb 0.000000} {sa 10.000000} {sb 8.000000}} {{tb.cc 1.000000} {ga.rg 0.666667} {sa.m5 0.650000} {sb.m5 0.000000}} {{0 sb 3e-15} {0 ta 3e-15} {0 ta.d 2e-15} {ga sa 4.8e-15} {ga sa.d 1.2e-15} {ga.d sa 2.4e-15} {ga.d sa.d 6e-16}} 15.000000}

# A hub cut from its M4 terminals (sb__c to sb__x, sb__s to sb__y) and a
# supply cut from the M5 sources each fail; 1e14 ohm in place of the cut
# passes
test wiring-6 {a net without a path between its terminals fails} -body {
    set path [file join $::root tests cases wiring_unequal.spice]
    list \
        [refused_as {*sb: no current flows from the hub to the M4 terminals} \
            {wiring::lump [wiring_variant cut_sb {"R11 sb__c sb__s" "R11 sb__c sb__x" "R12 sb__x" "R12 sb__s"} $path]}] \
        [format %.6g [dict get [wiring::lump [wiring_variant thin_sb {"R11 sb__c sb__s 8" "R11 sb__c sb__s 1e14"} $path]] r sb]] \
        [refused_as {*vdd: no current flows from the pin to the M5 sources} \
            {wiring::lump [wiring_variant cut_vdd {"R13 vdd vdd__1" "R13 vdd vdd__8" "R14 vdd vdd__2" "R14 vdd vdd__8" "R15 vdd vdd__3" "R15 vdd vdd__8"} $path]}]
} -result {{1 1} 1e+14 {1 1}}

# Netlists cut short

# The schematic netlist cut inside its first leaf cell holds no norma_yneg,
# but the cut is what the message must name
test wiring-7 {a cell without its .ends, opened twice or with another cell inside fails} -body {
    set whole [norma::read_file [file join $::root tests cases yneg_wiring.spice]]
    set cut [string range $whole 0 [string first "X6 " $whole]-1]
    set schematic [file join $::root netlist norma_yneg.spice]
    set leaf [string range [norma::read_file $schematic] 0 [string first ".ends" [norma::read_file $schematic]]-1]
    list \
        [refused {wiring::lump [wiring_variant no_ends {".ends norma_yneg" ""}]}] \
        [refused_as {*: subcircuit norma_yneg has no .ends, so the netlist is cut short} {wiring::lump [wiring_variant cut [list $whole $cut]]}] \
        [refused_as {*: subcircuit norma_yneg has no .ends, so the netlist is cut short} {wiring::lump [wiring_variant early_end {".ends norma_yneg" ".end"}]}] \
        [refused_as {*, line 25: subcircuit other opens before norma_yneg ends} {wiring::lump [wiring_variant nested {"C3 vdd vss 10f" ".subckt other a b\nC3 vdd vss 10f"}]}] \
        [refused_as {*, line 31: subcircuit norma_yneg is defined twice} {wiring::lump [wiring_variant twice [list $whole $whole$whole]]}] \
        [refused_as {*: subcircuit leaf_pfet has no .ends, so the netlist is cut short} {wiring::lump [wiring_variant leaf [list $whole $leaf]]}]
} -match glob -result {{1 {*yneg_wiring/no_ends.spice: subcircuit norma_yneg has no .ends, so the netlist is cut short}} {1 1} {1 1} {1 1} {1 1} {1 1}}

# R1 split over two lines gives the figures of wiring-1, and the lines after
# it keep their numbers
test wiring-8 {a continuation line joins its element and keeps the line count} -body {
    set continued {"R1 ta ta__n1 10" "R1 ta\n+ ta__n1 10"}
    list [lmap g [dict get [wiring::lump [wiring_variant continued $continued]] tails ta] {format %.6f $g}] \
        [refused_as {*, line 26: subcircuit other opens before norma_yneg ends} \
            {wiring::lump [wiring_variant continued_nested [concat $continued {"C3 vdd vss 10f" ".subckt other a b\nC3 vdd vss 10f"}]]}]
} -result {{0.000000 0.100000 0.100000} {1 1}}

# The ngspice run

set good_output {
Note: No compatibility mode selected!

Circuit: * wiring of norma_yneg.spice

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

No. of Data Rows : 1
vx0g0#branch = -5.000000000000000e-02
vx0g1#branch = 5.000000000000000e-02
x0g0 = 1.000000000000000e+00
x0g1 = 0.000000000000000e+00
x0p0 = 6.000000000000000e-01
Note: Simulation executed from .control section 
}
set expected {vx0g0#branch vx0g1#branch x0p0}

proc parsed {output {errors ""} {status 0}} {
    lassign [refused {wiring::parse $output $errors $status run $::expected}] code message
    list $code [lindex [split $message \n] 0]
}

test wiring-9 {ngspice output: the figures of a good run} -body {
    wiring::parse $good_output "" 0 run $expected
} -result {vx0g0#branch -5.000000000000000e-02 vx0g1#branch 5.000000000000000e-02 x0g0 1.000000000000000e+00 x0g1 0.000000000000000e+00 x0p0 6.000000000000000e-01}

test wiring-10 {ngspice output with a fault of any kind fails} -body {
    list \
        [parsed $good_output "" "ngspice exited with 1"] \
        [parsed [string map {"x0p0 = 6.000000000000000e-01\n" ""} $good_output]] \
        [parsed [string map {6.000000000000000e-01 nan} $good_output]] \
        [parsed [string map {6.000000000000000e-01 -inf} $good_output]] \
        [parsed [string map {"No. of" "Error: no. of"} $good_output]] \
        [parsed [string map {"No. of Data Rows : 1" "Rows : 1"} $good_output]] \
        [parsed [string map {x0p0 x0q0} $good_output]] \
        [parsed "$good_output\nx0p0 = 0.5\n"] \
        [parsed $good_output "Warning: singular matrix:  check node x0p0\n"] \
        [parsed $good_output "\n"]
} -result {{1 {run: ngspice exited with 1}} {1 {run: figure x0p0 is missing}} {1 {run, line 15: figure x0p0 is 'nan', not a finite number}} {1 {run, line 15: figure x0p0 is '-inf', not a finite number}} {1 {run, line 10: Error: no. of Data Rows : 1}} {1 {run, line 10: unparsed line 'Rows : 1'}} {1 {run, line 15: unknown figure 'x0q0'}} {1 {run, line 18: figure x0p0 is printed twice}} {1 {run, standard error line 1: Warning: singular matrix:  check node x0p0}} {0 {vx0g0#branch -5.000000000000000e-02 vx0g1#branch 5.000000000000000e-02 x0g0 1.000000000000000e+00 x0g1 0.000000000000000e+00 x0p0 6.000000000000000e-01}}}

# Lumps a netlist in a child tclsh, with PATH as given, and returns
# {exit-code first-line}
proc child_lump {path search} {
    set dir [scratch_dir wiring_child]
    set script [file join $dir lump.tcl]
    set fd [open $script w]
    puts $fd "source [list [file join $::root lib common.tcl]]\nsource [list [file join $::root lib wiring.tcl]]"
    puts $fd {if {[catch {wiring::lump [lindex $argv 0]} lumped options]} {
    puts "[dict get $options -errorcode]: $lumped"
    exit 1
}
puts [dict get $lumped r]}
    close $fd
    set saved $::env(PATH)
    set ::env(PATH) $search
    try {
        lassign [tclsh_run $script $path] code output
    } finally {
        set ::env(PATH) $saved
    }
    list $code [lindex [split $output \n] 0]
}

proc stub_ngspice {text} {
    set dir [file join [scratch_dir wiring_stub] bin]
    file mkdir $dir
    set fd [open [file join $dir ngspice] w]
    puts $fd "#!/bin/sh\n$text"
    close $fd
    file attributes [file join $dir ngspice] -permissions 0755
    return $dir
}

test wiring-11 {without ngspice on PATH the lump stops with one line before any run} -body {
    child_lump [file join $::root tests cases yneg_wiring.spice] [scratch_dir wiring_empty]
} -result {1 {NORMA: ngspice is not on PATH}}

# A failed run keeps its folder, whose ngspice.out the message names
test wiring-12 {an ngspice that exits with an error or prints nothing fails} -body {
    set path [file join $::root tests cases yneg_wiring.spice]
    set results {}
    foreach {stub pattern} {
        {echo "stub: broken" >&2; exit 3} {NORMA: ngspice on the wiring of * (*): ngspice exited with 3}
        {exit 0} {NORMA: ngspice on the wiring of * (*): figure vx0g0#branch is missing}
    } {
        lassign [child_lump $path [stub_ngspice $stub]:$::env(PATH)] code output
        set kept [expr {[regexp {\((\S+ngspice\.out)\)} $output -> out] && [file isdirectory [file dirname $out]]}]
        if {$kept} {
            file delete -force [file dirname $out]
        }
        lappend results [list $code [string match $pattern $output] $kept]
    }
    set results
} -result {{1 1 1} {1 1 1}}

# Two lumps at once, as tests and post steps may run, each in its own folder
test wiring-13 {lumps in two processes side by side agree and leave no folder} -body {
    set script [file join [scratch_dir wiring_side] lump.tcl]
    set fd [open $script w]
    puts $fd "source [list [file join $::root lib common.tcl]]\nsource [list [file join $::root lib wiring.tcl]]"
    puts $fd {for {set k 0} {$k < 4} {incr k} {
    puts [lmap {net ohm} [dict get [wiring::lump [lindex $argv 0]] r] {format "%s %.6f" $net $ohm}]
}}
    close $fd
    set path [file join $::root tests cases wiring_unequal.spice]
    set channels [lmap k {1 2} {open |[list [info nameofexecutable] $script $path 2>@1]}]
    set processes [lmap channel $channels {pid $channel}]
    set outputs [lmap channel $channels {string trim [read $channel]}]
    foreach channel $channels {
        close $channel
    }
    set left [llength [glob -nocomplain -directory [file join $::root build wiring] *_[lindex $processes 0]_* *_[lindex $processes 1]_*]]
    list [expr {[lindex $outputs 0] eq [lindex $outputs 1]}] [llength [split [lindex $outputs 0] \n]] [lindex [split [lindex $outputs 0] \n] 0] $left
} -result {1 4 {{tb 12.000000} {ga 90.000000} {gb 0.000000} {sa 10.000000} {sb 8.000000}} 0}

# The extracted cell

# The layout when missing, and its extraction when missing or older
proc extracted_cell {} {
    set gds [file join $::root build gds norma_yneg.gds]
    set netlist [file join $::root build extracted norma_yneg.spice]
    set here [pwd]
    cd $::root
    try {
        if {![file exists $gds]} {
            exec make layout 2>@1
        }
        if {![file exists $netlist] || [file mtime $netlist] < [file mtime $gds]} {
            exec signoff extract signoff/norma_mixer.toml norma_yneg 2>@1
        }
    } finally {
        cd $here
    }
    return $netlist
}

# The wiring table of doc/design.md, "Wiring from the extracted cell", to its
# printed precision. ta and tb keep their Cc plates on nodes of their own, so
# their R is 1/(pin-to-M4 conductance), as the yneg report prints it.
test wiring-14 {the extracted cell against the design document's wiring table} -body {
    set lumped [wiring::lump [extracted_cell]]
    set rows {}
    dict for {net figures} [wiring::summary $lumped] {
        lassign $figures ohm ground coupling
        lappend rows [format "%s %.1f %.1f %.1f" $net $ohm [expr {$ground * 1e15}] [expr {$coupling * 1e15}]]
    }
    set rows
} -result {{ta 15.0 5.5 29.6} {tb 13.5 5.4 29.1} {ga 73.1 13.4 29.6} {gb 74.8 13.3 29.3} {sa 7.4 111.1 75.9} {sb 7.3 99.6 75.3}}

cleanupTests
