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

# The grid at tt

set tt_csv [file join [scratch_dir op_tt] op.csv]
set tt_run [norma_run op -corners tt -temps 27 -csv $tt_csv]

proc csv_rows {path} {
    set lines [split [string trim [norma::read_file $path]] \n]
    set header [split [lindex $lines 0] ,]
    lmap line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        set row
    }
}

test op-15 {op at tt prints its table, the worst figures and a verdict, and writes both LO states} -body {
    lassign $tt_run code output
    set rows [csv_rows $tt_csv]
    list $code [string match "*op at tt*M3 drain current, one side (mA)*worst over the grid*headroom*" $output] \
        [lmap row $rows {dict get $row lo}]
} -result {0 1 {cross peak}}

test op-16 {branch currents close: M3 carries the switches and the Yneg cell, the loads the switches} -body {
    lmap row [csv_rows $tt_csv] {
        dict with row {}
        list [expr {abs($i_m3_ma - $i_m1_ma - $i_m2_ma - $i_m4_ma) < 1e-4 * $i_m3_ma}] \
            [expr {abs($i_loads_ma - 2 * ($i_m1_ma + $i_m2_ma)) < 1e-4 * $i_loads_ma}] \
            [expr {abs($i_yneg_ma - 2 * $i_m4_ma) < 1e-4 * $i_yneg_ma}]
    }
} -result {{1 1 1} {1 1 1}}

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
    set reference [lindex [csv_rows $tt_csv] 0]
    lmap name {i_m3_ma i_m4_ma v_tail_v m3_gm_ms c_tail_ff c_neg_ff} {
        expr {abs([dict get $row $name] - [dict get $reference $name]) <= 1e-5 * abs([dict get $reference $name])}
    }
} -result {1 1 1 1 1 1}

cleanupTests
