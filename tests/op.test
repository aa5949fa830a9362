package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib op.tcl]
sizes::load [file join $::root design sizes.tcl]

proc case_text {name} {
    norma::read_file [file join $::root tests cases $name]
}

# {code message} of a script that must fail with a norma error
proc refused {script} {
    set code [catch {uplevel 1 $script} message options]
    list $code [expr {$code ? [dict get $options -errorcode] : ""}] $message
}

proc refusal {pattern args} {
    lassign [norma_run {*}$args] code output
    list $code [string match $pattern $output] [string match {*internal error*} $output]
}

# Parser

test op-1 {a whole block of ngspice output gives one row with every figure} -body {
    set rows [op::parse [case_text op_output_good.txt]]
    set row [lindex $rows 0]
    list [llength $rows] [dict size $row] [expr {[dict size $row] == [llength [op::figure_names]] + 4}] \
        [dict get $row corner] [dict get $row temp] [dict get $row lo] [dict get $row i_m3_ma]
} -result {1 93 1 tt 27 cross 1.705959e+00}

test op-2 {an ngspice error inside a block fails} -body {
    lassign [refused {op::parse [case_text op_output_error.txt]}] code kind message
    list $code $kind [string match {*line 35: Error: no such vector m3_gm_ms*} $message]
} -result {1 NORMA 1}

test op-3 {a figure missing from a block fails and is named} -body {
    lassign [refused {op::parse [case_text op_output_missing.txt]}] code kind message
    list $code $kind [string match {*figure m4_cgd_ff is missing at tt 1.8 V 27 C LO cross*} $message]
} -result {1 NORMA 1}

test op-4 {a line broken in two by interleaved output fails as unparsed} -body {
    lassign [refused {op::parse [case_text op_output_garbled.txt]}] code kind message
    list $code $kind [string match {*unparsed line '0'*} $message]
} -result {1 NORMA 1}

test op-5 {a figure that is not a finite number fails} -body {
    lassign [refused {op::parse [case_text op_output_nan.txt]}] code kind message
    list $code $kind [string match {*c_neg_ff is 'nan'*} $message]
} -result {1 NORMA 1}

test op-6 {a nonzero exit, an unknown warning on standard error and empty output each fail} -body {
    set good [case_text op_output_good.txt]
    list [lindex [refused {op::parse $good "ngspice exited with 1"}] 0] \
        [lindex [refused {op::parse $good 0 ngspice "Warning: singular matrix:  check node nba"}] 0] \
        [lindex [refused {op::parse ""}] 0] \
        [lindex [refused {op::parse [string map {"@op end" ""} $good]}] 0] \
        [llength [op::parse $good 0 ngspice "Note: Starting dynamic gmin stepping\n"]]
} -result {1 1 1 1 1}

test op-7 {ngspice itself: a deck with an undefined cell and a deck that never computes its figure both fail} -body {
    set dir [scratch_dir op_errors]
    set decks [list bad [case_text op_error_deck.sp] empty [case_text op_no_figure_deck.sp]]
    set results {}
    foreach {name text} $decks {
        lappend results [lindex [refused {op::run_all $dir [list $name $text] 1}] 0]
    }
    set results
} -result {1 1}

# A second value would silently replace the first
test op-18 {a figure printed twice in one block fails} -body {
    lassign [refused {op::parse [case_text op_output_twice.txt]}] code kind message
    list $code $kind [string match {*line 83: figure v_tail_v is printed twice*} $message]
} -result {1 NORMA 1}

# Worst pick and headroom

proc row {corner lo args} {
    dict create corner $corner vdd 1.8 temp 27 lo $lo {*}$args
}

test op-8 {the worst pick takes the least and the greatest in both orders} -body {
    set low [row ss cross v_tail_v 0.2900]
    set high [row ff cross v_tail_v 0.3100]
    set other [row tt peak v_tail_v 0.1000]
    lmap rows [list [list $low $high $other] [list $other $high $low]] {
        list [lrange [op::worst $rows v_tail_v cross min] 0 0] [dict get [lindex [op::worst $rows v_tail_v cross min] 1] corner] \
            [dict get [lindex [op::worst $rows v_tail_v cross max] 1] corner] \
            [dict get [lindex [op::worst $rows v_tail_v any min] 1] corner]
    }
} -result {{0.2900 ss ff tt} {0.2900 ss ff tt}}

test op-9 {the worst pick fails on no row of the state and on a value that is not a number} -body {
    list [lindex [refused {op::worst [list [row tt cross v_tail_v 0.3]] v_tail_v peak max}] 0] \
        [lindex [refused {op::worst [list [row tt cross v_tail_v 0.3] [row ss cross v_tail_v nan]] v_tail_v cross max}] 0] \
        [lindex [refused {op::worst [list [row tt cross v_tail_v 0.3] [row ss cross v_tail_v {}]] v_tail_v cross min}] 0]
} -result {1 1 1}

proc headroom_row {lo tail m3 m4 m5} {
    row tt $lo v_tail_v $tail m3_margin_v $m3 m4_margin_v $m4 m5_margin_v $m5
}

test op-10 {headroom fails just past each limit and holds just inside} -body {
    list [llength [op::headroom [list [headroom_row cross 0.3499 0.01 0.01 0.01] [headroom_row cross 0.2501 0.01 0.01 0.01]]]] \
        [llength [op::headroom [list [headroom_row cross 0.3501 0.01 0.01 0.01]]]] \
        [llength [op::headroom [list [headroom_row cross 0.2499 0.01 0.01 0.01]]]] \
        [llength [op::headroom [list [headroom_row peak 0.45 -0.001 0.01 0.01]]]] \
        [llength [op::headroom [list [headroom_row peak 0.45 0.01 -0.001 0.01]]]] \
        [llength [op::headroom [list [headroom_row cross 0.3 0.01 0.01 -0.001]]]] \
        [llength [op::headroom [list [headroom_row peak 0.45 0.01 0.01 0.01]]]]
} -result {0 1 1 1 1 1 0}

# Every figure differs, so a margin that takes another device's figure, or
# adds where it should subtract, gives a different value
test op-19 {each headroom margin is its own device's Vds or Vsd less its Vdsat} -body {
    set row [row tt cross m1_vds_v 0.9 m1_vdsat_v 0.2 v_tail_v 0.3 m3_vdsat_v 0.15 \
        m4_vsd_v 0.8 m4_vdsat_v 0.25 m5_vsd_v 0.7 m5_vdsat_v 0.35]
    set row [lindex [op::with_margins [list $row]] 0]
    lmap name {m1_margin_v m3_margin_v m4_margin_v m5_margin_v} {format %.4f [dict get $row $name]}
} -result {0.7000 0.1500 0.5500 0.3500}

test op-20 {a margin of exactly 0 fails and one of 0.1 mV holds, for M3, M4 and M5} -body {
    list [llength [op::headroom [list [headroom_row peak 0.45 0 0.01 0.01]]]] \
        [llength [op::headroom [list [headroom_row peak 0.45 0.01 0 0.01]]]] \
        [llength [op::headroom [list [headroom_row cross 0.3 0.01 0.01 0]]]] \
        [llength [op::headroom [list [headroom_row cross 0.3 0.0001 0.0001 0.0001] [headroom_row peak 0.45 0.0001 0.0001 0.0001]]]]
} -result {1 1 1 0}

# Models

# The fixture's paths were written with PDK_ROOT=/opt/pdk
proc fixture_models {corner} {
    set lines {}
    foreach line [split [norma::read_file [file join $::root tests fixtures signoff_models_$corner.sp]] \n] {
        if {[regexp {^\.(param|include)} $line]} {
            lappend lines [string map [list /opt/pdk $::env(PDK_ROOT)] $line]
        }
    }
    return $lines
}

test op-11 {the model lines at ss and ff are those of the sign-off's run decks, with its pairing} -body {
    list [expr {[op::model_lines ss] eq [fixture_models ss]}] [expr {[op::model_lines ff] eq [fixture_models ff]}] \
        [llength [lsearch -all [op::model_lines ss] *res_high__cap_high*]]
} -result {1 1 2}

test op-12 {a corner the kit lacks and a pairing the kit lacks both fail} -body {
    set limits [file join [scratch_dir op_pairing] limits.toml]
    set fd [open $limits w]
    puts $fd "kit = \"sky130\"\n\[\[corner\]\]\nname = \"ss\"\nres = \"nokit\"\n"
    close $fd
    list [lindex [refused {op::model_lines nokit}] 0] [lindex [refused {op::model_lines ss $limits}] 0]
} -result {1 1}

# Command line

test op-13 {a made-up corner, a temperature or supply just outside the range and a non-number each fail with exit 1} -body {
    list [refusal {*unknown corner 'nokit'*} op -corners {tt nokit}] \
        [refusal {*'125.01' is outside -40 to 125 C*} op -temps 125.01] \
        [refusal {*'-40.01' is outside*} op -temps {27 -40.01}] \
        [refusal {*'warm' is not a decimal number*} op -temps warm] \
        [refusal {*supply '2.01' is outside 1.6 to 2.0 V*} op -vdd 2.01] \
        [refusal {*supply '1.59' is outside*} op -vdd {1.8 1.59}] \
        [refusal {*supply '1.8V' is not a decimal number*} op -vdd 1.8V]
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test op-14 {a worker count that is not a positive whole number fails} -body {
    set saved [array get ::env NORMA_JOBS]
    set results {}
    foreach jobs {0 two -1} {
        set ::env(NORMA_JOBS) $jobs
        lappend results [refusal "*NORMA_JOBS '$jobs' is not a positive whole number*" op -corners tt -temps 27]
    }
    unset ::env(NORMA_JOBS)
    array set ::env $saved
    set results
} -result {{1 1 0} {1 1 0} {1 1 0}}

# The grid at tt and ff

source [file join $::root tests op_grid.tcl]

test op-15 {op prints a table a corner, the worst figures and a verdict, and writes every condition} -body {
    lassign [op_grid] code output csv
    list $code [string match "*op at tt*M3 drain current, one side (mA)*op at ff*worst over the grid*headroom*" $output] \
        [lmap row [csv_rows $csv] {list [dict get $row corner] [dict get $row temp] [dict get $row lo]}]
} -result {0 1 {{tt 27 cross} {tt 27 peak} {tt 125 cross} {tt 125 peak} {ff 27 cross} {ff 27 peak} {ff 125 cross} {ff 125 peak}}}

test op-16 {branch currents close: M3 carries the switches and the Yneg cell, the loads the switches} -body {
    set misses {}
    foreach row [grid_rows] {
        dict with row {}
        if {abs($i_m3_ma - $i_m1_ma - $i_m2_ma - $i_m4_ma) > 1e-4 * $i_m3_ma
                || abs($i_loads_ma - 2 * ($i_m1_ma + $i_m2_ma)) > 1e-4 * $i_loads_ma
                || abs($i_yneg_ma - 2 * $i_m4_ma) > 1e-4 * $i_yneg_ma} {
            lappend misses "$corner $temp $lo"
        }
    }
    set misses
} -result {}

test op-17 {the condensed cells give the operating point of the repeated units} -body {
    set dir [scratch_dir op_condense]
    set full [file join $dir full.spice]
    set fd [open $full w]
    foreach cell {norma_core norma_yneg} {
        puts $fd [norma::read_file [file join $::root netlist $cell.spice]]
    }
    close $fd
    set rows [op::run_all $dir [list full [op::deck tt 27 1.8 $full {} {cross 0}]] 1]
    set row [lindex $rows 0]
    set reference [grid_row tt 27 cross]
    lmap name {i_m3_ma i_m4_ma v_tail_v m3_gm_ms c_tail_ff c_neg_ff} {
        expr {abs([dict get $row $name] - [dict get $reference $name]) <= 1e-5 * abs([dict get $reference $name])}
    }
} -result {1 1 1 1 1 1}

# op::grid with ngspice's rows replaced by rows of our own, as {code kind
# message-or-row-count}
proc grid_with {rows} {
    rename op::run_all op::run_all_ngspice
    proc op::run_all {top decks jobs} [list return $rows]
    set code [catch {op::grid tt {27 125} 1.8 [scratch_dir op_stub] 1} result options]
    rename op::run_all {}
    rename op::run_all_ngspice op::run_all
    if {$code} {
        return [list $code [dict get $options -errorcode] $result]
    }
    list 0 {} [llength $result]
}

# The shared run's four rows at tt
proc tt_rows {} {
    lassign [op_grid] code output csv
    op::parse [norma::read_file [file join [file dirname $csv] tt ngspice.out]]
}

test op-21 {a grid with a condition missing fails, and the whole grid holds} -body {
    set rows [tt_rows]
    lassign [grid_with [lrange $rows 0 2]] code kind message
    list [grid_with $rows] $code $kind [string match {*printed 3 conditions of 4*} $message] \
        [lindex [grid_with [lrange $rows 1 end]] 0]
} -result {{0 {} 4} 1 NORMA 1 1}

# One condition printed twice in place of another that is missing
test op-22 {a grid with one condition missing and another printed twice fails} -body {
    set rows [tt_rows]
    lassign [grid_with [lreplace $rows 3 3 [lindex $rows 1]]] code kind message
    list $code $kind [string match {*printed the condition tt, 1.8, 27, peak twice*} $message]
} -result {1 NORMA 1}

# Each figure of the deck is read once from its own node or device, so these
# sums hold to the 7 digits that ngspice prints
test op-23 {at every condition i_block is the loads and the Yneg cell, and M1 Vds, M4 Vsd and M5 Vsd are their node differences} -body {
    set misses {}
    foreach row [grid_rows] {
        dict with row {}
        foreach {name value sum} [list \
                i_block_ma $i_block_ma [expr {$i_loads_ma + $i_yneg_ma}] \
                m1_vds_v $m1_vds_v [expr {$v_if_v - $v_tail_v}] \
                m4_vsd_v $m4_vsd_v [expr {$v_sa_v - $v_tail_v}] \
                m5_vsd_v $m5_vsd_v [expr {$vdd - $v_sa_v}]] {
            if {abs($value - $sum) > 1e-5 * max(abs($sum), 1.0)} {
                lappend misses "$name $value against $sum at $corner $temp C $lo"
            }
        }
    }
    set misses
} -result {}

test op-24 {at every condition each margin in the CSV is its device's figures, and every Vdsat is positive} -body {
    set misses {}
    foreach row [grid_rows] {
        dict with row {}
        foreach {name value difference} [list \
                m1_margin_v $m1_margin_v [expr {$m1_vds_v - $m1_vdsat_v}] \
                m3_margin_v $m3_margin_v [expr {$v_tail_v - $m3_vdsat_v}] \
                m4_margin_v $m4_margin_v [expr {$m4_vsd_v - $m4_vdsat_v}] \
                m5_margin_v $m5_margin_v [expr {$m5_vsd_v - $m5_vdsat_v}]] {
            if {abs($value - $difference) > 1e-9} {
                lappend misses "$name $value against $difference at $corner $temp C $lo"
            }
        }
        foreach name {m1_vdsat_v m3_vdsat_v m4_vdsat_v m5_vdsat_v} {
            if {[dict get $row $name] <= 0} {
                lappend misses "$name [dict get $row $name] at $corner $temp C $lo"
            }
        }
    }
    set misses
} -result {}

# The worst figures that op must print, as {label figure state sense}
set worst_expected {
    "tail at the LO crossing, lowest"  v_tail_v    cross min
    "tail at the LO crossing, highest" v_tail_v    cross max
    "tail at the LO peak, highest"     v_tail_v    peak  max
    "M3 Vds - Vdsat"                   m3_margin_v any   min
    "M1 Vds - Vdsat"                   m1_margin_v any   min
    "M4 Vsd - Vdsat"                   m4_margin_v any   min
    "M5 Vsd - Vdsat"                   m5_margin_v any   min
}

# The printed form {value corner vdd temp lo} of the row where figure is least
# or greatest among the rows of an LO state
proc pick {rows figure state sense} {
    set best {}
    foreach row $rows {
        if {$state ne "any" && [dict get $row lo] ne $state} {
            continue
        }
        set value [dict get $row $figure]
        if {$best eq "" || ($sense eq "min" && $value < $chosen) || ($sense eq "max" && $value > $chosen)} {
            set best $row
            set chosen $value
        }
    }
    list [format %.4f $chosen] [dict get $best corner] [dict get $best vdd] [dict get $best temp] [dict get $best lo]
}

# A pick of the other sense or of the other LO state must print a different
# value, or this grid could not tell the two apart. The test checks that too.
test op-25 {each printed worst figure is the least or greatest of the CSV rows of its LO state, at that row's condition} -body {
    lassign [op_grid] code output
    set rows [grid_rows]
    set misses {}
    set printed {}
    regexp {worst over the grid\n(.*?)\nheadroom} $output -> block
    foreach line [split $block \n] {
        if {[regexp {^  (.*\S) +(-?[0-9]+\.[0-9]{4}) V at ([^,]+), (\S+) V, (\S+) C, LO at (crossing|peak)$} $line \
                -> label value corner vdd temp lo]} {
            dict set printed $label [list $value $corner $vdd $temp [dict get {crossing cross peak peak} $lo]]
        } else {
            lappend misses "unparsed '$line'"
        }
    }
    foreach {label figure state sense} $::worst_expected {
        set expected [pick $rows $figure $state $sense]
        set others [list [pick $rows $figure $state [dict get {min max max min} $sense]]]
        if {$state ne "any"} {
            lappend others [pick $rows $figure [dict get {cross peak peak cross} $state] $sense]
        }
        foreach other $others {
            if {[lindex $other 0] eq [lindex $expected 0]} {
                lappend misses "$label: the grid gives [lindex $other 0] V for another pick too"
            }
        }
        if {![dict exists $printed $label]} {
            lappend misses "$label: not printed"
        } elseif {[dict get $printed $label] ne $expected} {
            lappend misses "$label: printed [dict get $printed $label], the CSV gives $expected"
        }
    }
    list [dict size $printed] $misses
} -result {7 {}}

test op-26 {the printed verdict agrees with the CSV: every tail at the crossing within 0.3 +/- 0.05 V and every M3, M4 and M5 margin above 0} -body {
    lassign [op_grid] code output
    set holds 1
    foreach row [grid_rows] {
        dict with row {}
        if {($lo eq "cross" && abs($v_tail_v - 0.3) > 0.05) || $m3_margin_v <= 0 || $m4_margin_v <= 0 || $m5_margin_v <= 0} {
            set holds 0
        }
    }
    set said_holds [string match "*headroom holds at every condition of the grid*" $output]
    set said_fails [string match "*headroom fails:*" $output]
    list [expr {$said_holds == $holds}] [expr {$said_fails != $said_holds}]
} -result {1 1}

cleanupTests
