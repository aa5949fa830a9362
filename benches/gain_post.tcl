# Post step of the gain bench, run by signoff after each run of
# benches/gain.sp: the 20 MHz bin of the differential IF output over the
# differential source's 0.92 GHz bin, over the last 50 ns.
# usage: tclsh benches/gain_post.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib dft.tcl]

namespace eval gain {
    variable window 50e-9
    variable rf 0.92e9
    variable if 20e6
}

# Figures from the IF and input amplitudes (peak volts, differential)
proc gain::figures {out in} {
    foreach {name value} [list "IF output" $out input $in] {
        if {![norma::decimal $value] || $value <= 0} {
            norma::fail "the $name amplitude is '$value', not a positive number"
        }
    }
    dict create \
        p_in_dbm [dft::dbm $in] \
        conversion_gain_db [expr {20 * log10($out / $in)}]
}

# Amplitudes {out in} of the run in dir
proc gain::amplitudes {dir} {
    variable window
    variable rf
    variable if
    set out [dft::amplitudes [file join $dir gain_if.txt] $window [list $if]]
    set in [dft::amplitudes [file join $dir gain_in.txt] $window [list $rf]]
    list [dict get $out $if] [dict get $in $rf]
}

proc gain::main {argv} {
    dft::print [figures {*}[amplitudes [dft::post_dir $argv gain]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gain::main $argv} message]} {
        puts stderr "gain post: $message"
        exit 1
    }
}
