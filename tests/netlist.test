package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root lib sizes.tcl]

proc write_with {case} {
    set dir [scratch_dir netlist_$case]
    set sizes [file join $dir sizes.tcl]
    file copy [file join $::root design sizes.tcl] $sizes
    if {$case ne "clean"} {
        set fd [open $sizes a]
        puts $fd [string trimright [read [set in [open [file join $::root tests cases $case.tcl]]]]]
        close $in
        close $fd
    }
    set status [catch {exec [info nameofexecutable] [file join $::root design netlist.tcl] -sizes $sizes $dir 2>@1} output]
    list $status $output [file join $dir norma_yneg.spice]
}

# total width of the instances of one device whose names start with prefix
proc total_width {path prefix} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set widths {}
    foreach {-> leaf body} [regexp -all -inline {\.subckt (\S+)[^\n]*\n([^\n]*)\n\.ends} $text] {
        if {[regexp {\mw=([0-9.]+)} $body -> w]} {
            dict set widths $leaf $w
        }
    }
    set total 0.0
    foreach line [split $text \n] {
        if {[string match "X${prefix}_*" $line]} {
            set leaf [lindex $line end]
            set total [expr {$total + [dict get $widths $leaf]}]
        }
    }
    return $total
}

proc count_instances {path pattern} {
    set fd [open $path]
    set count [llength [lsearch -all -glob [split [read $fd] \n] $pattern]]
    close $fd
    return $count
}

test netlist-1 {M4 is 48 um a side and Cs is 8 units at the committed sizes} -body {
    lassign [write_with clean] status output path
    list $status [total_width $path M4a] [total_width $path M4b] [count_instances $path {XCs[ab]_*}]
} -result {0 48.0 48.0 8}

test netlist-3 {a garbled count fails and names its entry} -body {
    lassign [write_with sizes_garbled_m4] status output
    list $status [string match {*yneg.m4_units*twelve*} $output]
} -result {1 1}

test netlist-4 {a missing entry fails and names it} -body {
    lassign [write_with sizes_missing_cs] status output
    list $status [string match {*yneg.cs_units is missing*} $output]
} -result {1 1}

test netlist-5 {an odd pair count fails, since the pairs are common-centroid} -body {
    lassign [write_with sizes_odd_m4] status output
    list $status [string match {*yneg.m4_units*not even*} $output]
} -result {1 1}

test netlist-6 {a gate length under the kit's 0.15 um fails} -body {
    lassign [write_with sizes_short_gate] status output
    list $status [string match {*leaf_pfet.l*} $output]
} -result {1 1}

test netlist-7 {a sizes file that does not evaluate fails} -body {
    lassign [write_with sizes_unbalanced] status output
    list $status [string match {*does not evaluate*} $output]
} -result {1 1}

cleanupTests
