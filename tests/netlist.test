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

# One value just past each limit of lib/sizes.tcl, and the entry it must name
test netlist-8 {a value just past each count and length limit fails and names its entry} -body {
    lmap {case entry} {
        sizes_gate_0p149 leaf_pfet.l
        sizes_gate_0p16 leaf_pfet.l
        sizes_cc_zero yneg.cc_units
        sizes_m4_zero yneg.m4_units
        sizes_pfet_too_wide leaf_pfet.w
        sizes_pfet_too_narrow leaf_pfet.w
        sizes_mim_too_wide leaf_mim.w
        sizes_rbias_too_long leaf_rbias.l
        sizes_long_gate_too_short leaf_pfet_long.l
    } {
        lassign [write_with $case] status output
        list $case $status [string match "*entry $entry is*" $output]
    }
} -result {{sizes_gate_0p149 1 1} {sizes_gate_0p16 1 1} {sizes_cc_zero 1 1} {sizes_m4_zero 1 1} {sizes_pfet_too_wide 1 1} {sizes_pfet_too_narrow 1 1} {sizes_mim_too_wide 1 1} {sizes_rbias_too_long 1 1} {sizes_long_gate_too_short 1 1}}

test netlist-9 {values at each limit pass and reach the netlist} -body {
    lassign [write_with sizes_at_limits] status output path
    list $status [total_width $path M4a] [count_instances $path {XCca_*}]
} -result {0 200.0 1}

test netlist-10 {a count with a leading zero is read as a decimal number, not as octal} -body {
    lassign [write_with sizes_m4_leading_zero] status output path
    list $status [total_width $path M4a]
} -result {0 40.0}

test netlist-11 {a hexadecimal count fails} -body {
    lassign [write_with sizes_cs_hex] status output
    list $status [string match {*yneg.cs_units is '0x8'*} $output]
} -result {1 1}

proc core_lines {path pattern} {
    set fd [open [file join [file dirname $path] norma_core.spice]]
    set lines [lsearch -all -inline -glob [split [read $fd] \n] $pattern]
    close $fd
    return $lines
}

test netlist-12 {the core at the committed sizes: widths, cross-connected drains, lo1a on M1a alone, the loads} -body {
    lassign [write_with clean] status output path
    set core [file join [file dirname $path] norma_core.spice]
    list $status [lmap device {M1a M2a M1b M2b M3a M3b} {total_width $core $device}] \
        [lsort -unique [lmap line [core_lines $path {XM[12][ab]_*}] {string cat [string range [lindex $line 0] 0 3] ":" [lindex $line 1]}]] \
        [llength [core_lines $path {X* lo1a *}]] [llength [core_lines $path {XM1a_* ifp lo1a ta vss leaf_nfet}]] \
        [llength [core_lines $path {XRl[ab]_* vdd if[pn] vss leaf_rload}]] [llength [core_lines $path {*res_high_po_1p41 l=5.75}]]
} -result {0 {32.0 32.0 32.0 32.0 72.0 72.0} {XM1a:ifp XM1b:ifn XM2a:ifn XM2b:ifp} 16 16 12 1}

test netlist-13 {a core size just past a limit or off the kit's resistor widths fails and names its entry} -body {
    lmap {case entry} {
        sizes_odd_m3 core.m3_units
        sizes_rload_width_1p0 leaf_rload.w
        sizes_rload_too_wide leaf_rload.w
        sizes_nfet_gate_0p16 leaf_nfet.l
    } {
        lassign [write_with $case] status output
        list $case $status [string match "*$entry is*" $output]
    }
} -result {{sizes_odd_m3 1 1} {sizes_rload_width_1p0 1 1} {sizes_rload_too_wide 1 1} {sizes_nfet_gate_0p16 1 1}}

cleanupTests
