# Post step of the leak bench, run by signoff after each run of
# benches/leak.sp: the 5 MHz bin of the differential IF output in the window
# of each state, from the linearized samples that the deck wrote, and the
# figures of the cell-on output against the cell-off output.
# usage: tclsh benches/leak_post.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib dft.tcl]

namespace eval leak {
    # tone frequency and amplitude, as Vtone in benches/leak.sp
    variable frequency 5e6
    variable tone 1e-3
    # one period of the tone
    variable window 200e-9
    # least cell-off output, as a fraction of the tone (-40 dB)
    variable off_floor 0.01
}

# The shared DFT code: samples, the last window and the bin
proc leak::samples {path} {
    dft::samples $path
}

proc leak::last_window {samples {where samples}} {
    variable window
    dft::last_window $samples $window $where
}

proc leak::bin {samples frequency} {
    dft::bin $samples $frequency
}

# Figures of the two states from their bins: the levels over the tone, the
# reduction, and the cell-on output projected on the cell-off phase as a
# fraction of the cell-off output, which is negative past the null
proc leak::figures {off on} {
    variable tone
    variable off_floor
    lassign $off off_re off_im
    lassign $on on_re on_im
    set off_mag [expr {hypot($off_re, $off_im)}]
    set on_mag [expr {hypot($on_re, $on_im)}]
    if {$off_mag == 0 || $on_mag == 0} {
        norma::fail "a state's 5 MHz output is exactly zero, so its level has no value"
    }
    # the cell-off leakage sits within a few dB of the tone at every corner,
    # so an output far under it means the tone never reached the switch
    if {$off_mag < $off_floor * $tone} {
        norma::fail [format "the cell-off 5 MHz output is %.1f dB under the tone, below the %.0f dB that shows the tone reached the IF output" \
            [expr {-20 * log10($off_mag / $tone)}] [expr {-20 * log10($off_floor)}]]
    }
    dict create \
        leak_off_db [expr {20 * log10($off_mag / $tone)}] \
        leak_on_db [expr {20 * log10($on_mag / $tone)}] \
        reduction_db [expr {20 * log10($off_mag / $on_mag)}] \
        on_projected [expr {($on_re * $off_re + $on_im * $off_im) / ($off_mag * $off_mag)}]
}

# The 5 MHz bins of the cell-off and cell-on windows that a run wrote in dir
proc leak::bins {dir} {
    variable frequency
    lmap state {off on} {
        set path [file join $dir leak_$state.txt]
        bin [last_window [samples $path] $path] $frequency
    }
}

proc leak::main {argv} {
    if {[llength $argv] > 1} {
        norma::fail "usage: tclsh benches/leak_post.tcl ?DIR?"
    }
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        norma::fail "SIGNOFF_DIR is not set; this script runs under signoff as the leak bench's post step"
    }
    dict for {name value} [figures {*}[bins $dir]] {
        puts [format "%s = %.6e" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {leak::main $argv} message]} {
        puts stderr "leak post: $message"
        exit 1
    }
}
