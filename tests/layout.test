package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Builds the layout in a copy of the project whose design/sizes.tcl has 10 M4
# units a side, with NORMA_SIZES pointing at the committed 12-unit file, and
# counts the leaf_pfet instances of norma_yneg: 2 x 10 M4 and 2 x 2 dummies
test layout-1 {the layout follows design/sizes.tcl and nothing in the environment} -body {
    set dir [scratch_dir layout_sizes]
    foreach item {Makefile lib layout design} {
        file copy [file join $::root $item] [file join $dir $item]
    }
    set fd [open [file join $dir design sizes.tcl] a]
    puts $fd "set size(yneg.m4_units) 10"
    close $fd
    set ::env(NORMA_SIZES) [file join $::root design sizes.tcl]
    try {
        exec make -C $dir layout 2>@1
    } finally {
        unset ::env(NORMA_SIZES)
    }
    set fd [open [file join $dir build mag norma_yneg.mag]]
    set units [regexp -all -line {^use leaf_pfet } [read $fd]]
    close $fd
    set units
} -result 24

cleanupTests
