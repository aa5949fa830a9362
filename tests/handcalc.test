package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root lib sizes.tcl]

# The table of the first sizes in the design document, as symbol -> SI value
proc design_table {path} {
    set scale {GHz 1e9 MHz 1e6 mS 1e-3 fF 1e-15 pF 1e-12 mA 1e-3 uA 1e-6 um 1 dB 1 kOhm 1e3 {} 1}
    set fd [open $path]
    set text [read $fd]
    close $fd
    set start [string first "| Quantity | Symbol | Value | Unit |" $text]
    if {$start < 0} {
        error "no table of first sizes in $path"
    }
    set table {}
    foreach line [lrange [split [string range $text $start end] \n] 2 end] {
        if {![string match |* $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        lassign $cells quantity symbol value unit
        if {![string is double -strict $value] || ![dict exists $scale $unit]} {
            error "garbled row in the table of first sizes: $line"
        }
        dict set table $symbol [expr {$value * [dict get $scale $unit]}]
    }
    return $table
}

# Every result from the inputs, with the arithmetic written out here rather
# than taken from lib/equations.tcl
proc recompute {t} {
    dict with t {}
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $f_lo}]
    set r [dict create]
    dict set r g_full [expr {-$gds3 / 2 - $alpha * $gm1 / (1 - $alpha)}]
    dict set r c_target [expr {-$c_tail / 2}]
    dict set r n4 [expr {round($i4 / $i_unit4)}]
    set gm4 [expr {[dict get $r n4] * $gm_unit4}]
    dict set r gm4 $gm4
    set k [expr {$c_tail / 2}]
    set c [expr {($gm4 ** 2 + $gm4 * sqrt($gm4 ** 2 - 16 * $k ** 2 * $w ** 2)) / (4 * $k * $w ** 2)}]
    dict set r c_degen $c
    dict set r cs_needed [expr {($c - $c_ds5) / 2}]
    set unit [expr {2e-15 * ($mim_side + 0.15) ** 2}]
    dict set r c_mim_unit $unit
    set units [expr {2 * round(($c - $c_ds5) / 2 / $unit / 2)}]
    dict set r cs_units $units
    set cc [expr {$c_ds5 + 2 * $units * $unit}]
    set d [expr {$gm4 ** 2 + ($w * $cc) ** 2}]
    set g [expr {-$gm4 / 2 * ($w * $cc) ** 2 / $d}]
    set cn [expr {-($gm4 ** 2) * $cc / (2 * $d)}]
    dict set r g_neg $g
    dict set r c_neg $cn
    dict set r x [expr {$w * $cc / $gm4}]
    # (5) to (7), normalised, off and on
    set leak {}
    foreach {gn cneg} [list 0 0 $g $cn] {
        set yr [expr {$gds3 + 2 * $gn}]
        set yi [expr {$w * ($c_tail + 2 * $cneg)}]
        set den [expr {($gm1 + $yr) ** 2 + $yi ** 2}]
        set vr [expr {-($yr * ($gm1 + $yr) + $yi ** 2) / $den}]
        set vi [expr {-($yi * $gm1) / $den}]
        lappend leak [expr {((1 - 3 * $alpha) * $vr - 2 * $alpha) ** 2 + ((1 - 3 * $alpha) * $vi) ** 2}]
    }
    dict set r reduction [expr {10 * log10([lindex $leak 0] / [lindex $leak 1])}]
    set weff [expr {0.35 - 0.056 - 0.0672 * (0.69 - 0.35)}]
    set rg [expr {2000 * ($rg_l - 0.0592) / $weff + 2 * 188.2 / ($weff + 1.41)}]
    dict set r rg $rg
    dict set r f_rc [expr {1 / (2 * $pi * $rg * $cc_units * $unit)}]
    return $r
}

set design [file join $::root doc design.md]

test handcalc-1 {every result in the table follows from its inputs} -body {
    set table [design_table $design]
    set wrong {}
    dict for {symbol value} [recompute $table] {
        if {![dict exists $table $symbol]} {
            lappend wrong "$symbol missing"
        } elseif {abs($value - [dict get $table $symbol]) > 0.002 * abs($value)} {
            lappend wrong "$symbol [dict get $table $symbol] against $value"
        }
    }
    set wrong
} -result {}

test handcalc-2 {the sizes file holds the counts of the hand calculation} -body {
    set table [design_table $design]
    sizes::load [file join $::root design sizes.tcl]
    list [expr {[sizes::count yneg.m4_units] == [dict get $table n4]}] \
        [expr {[sizes::count yneg.cs_units] == [dict get $table cs_units]}] \
        [expr {[sizes::count yneg.cc_units] == [dict get $table cc_units]}] \
        [expr {[sizes::length leaf_mim.w] == [dict get $table mim_side]}] \
        [expr {[sizes::length leaf_rbias.l] == [dict get $table rg_l]}]
} -result {1 1 1 1 1}

test handcalc-3 {a garbled row of the table fails} -body {
    set dir [scratch_dir handcalc]
    set fd [open [file join $dir design.md] w]
    puts $fd "| Quantity | Symbol | Value | Unit |\n| --- | --- | --- | --- |\n| LO frequency | f_lo | nine | GHz |"
    close $fd
    design_table [file join $dir design.md]
} -returnCodes error -match glob -result {garbled row*}

test handcalc-4 {a design document without the table fails} -body {
    set dir [scratch_dir handcalc]
    set fd [open [file join $dir design.md] w]
    puts $fd "# nothing here"
    close $fd
    design_table [file join $dir design.md]
} -returnCodes error -match glob -result {no table*}

cleanupTests
