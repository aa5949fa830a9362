# The null table against (9): at each point, the present cell's G_dm at its
# null current (nodal form, schematic) beside the G_neg that (9) asks with
# alpha = 0.2 and with the switch pair's own steering fraction. Outside CI,
# after tclsh norma.tcl yneg -goal flicker -null grid -null-cell present.
# usage: tclsh benches/null_law.tcl ?NULL_TABLE? ?OP_CSV?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib yneg.tcl]

namespace eval null_law {}

proc null_law::main {argv} {
    set table [file join $norma::root build yneg null_table.csv]
    set csv [file join $norma::root build yneg grid op.csv]
    if {[llength $argv] > 2} {
        norma::fail "usage: tclsh benches/null_law.tcl ?NULL_TABLE? ?OP_CSV?"
    }
    if {[llength $argv] >= 1} {
        set table [lindex $argv 0]
    }
    if {[llength $argv] == 2} {
        set csv [lindex $argv 1]
    }
    sizes::load [file join $norma::root design sizes.tcl]
    set present [sizes::yneg]
    set counts [dict create cc [dict get $present cc] rg [dict get $present rg]]
    set omega [expr {2 * acos(-1) * 0.9e9}]
    set rows [norma::csv_rows $table]
    if {![llength $rows]} {
        norma::fail "$table holds no row"
    }
    set reference {}
    puts [format "%-4s %5s %4s %8s %8s %9s %9s %8s %9s %7s %7s %7s" corner temp vdd "null mA" "share %" \
        "G_null mS" "(9) 0.2" alpha "(9) own" "/ref" "0.2/ref" "own/ref"]
    foreach row $rows {
        dict with row {}
        if {$failure ne ""} {
            puts [format "%-6s %5s %4s  no null: %s" $corner $temp $vdd $failure]
            continue
        }
        set op [yneg::op_row $csv $corner $temp $vdd cross]
        set unit [yneg::unit $op]
        set cs [expr {[dict get $present cs] * [dict get $unit mim]}]
        set cell [yneg::cell $unit [dict get $present m4] $cs [expr {$null_ma * 1e-3}] $counts]
        set g_null [lindex [yneg::nodal $cell {} $omega] 0]
        set own [yneg::steering_alpha $op]
        set fixed [lindex [yneg::flicker_target $op 0.2] 0]
        if {[catch {lindex [yneg::flicker_target $op $own] 0} steered]} {
            set steered ""
        }
        if {$reference eq ""} {
            set reference [list $g_null $fixed $steered]
        }
        lassign $reference g0 f0 s0
        set steered_text -
        set steered_ratio -
        if {$steered ne ""} {
            set steered_text [format %.3f [expr {$steered * 1e3}]]
            if {$s0 ne ""} {
                set steered_ratio [format %.2f [expr {$steered / $s0}]]
            }
        }
        puts [format "%-6s %5s %4s %8.3f %8.1f %9.3f %9.3f %8.3f %9s %7.2f %7.2f %7s" $corner $temp $vdd $null_ma $share_pct \
            [expr {$g_null * 1e3}] [expr {$fixed * 1e3}] $own $steered_text \
            [expr {$g_null / $g0}] [expr {$fixed / $f0}] $steered_ratio]
    }
}

if {[catch {null_law::main $argv} message]} {
    puts stderr "null law: $message"
    exit 1
}
