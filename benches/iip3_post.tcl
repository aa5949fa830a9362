# Post step of the iip3 bench, run by signoff after each run of
# benches/iip3.sp: the bins of the differential IF output at the two tones'
# IF (20 and 25 MHz) and their third-order products (15 and 30 MHz), and of
# the differential source at 0.92 and 0.925 GHz, over the last 400 ns. Each
# side's IIP3 is the tone's input power plus half the distance from its IF
# fundamental to the product beside it, and iip3_dbm is the worse side.
# usage: tclsh benches/iip3_post.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib dft.tcl]

namespace eval iip3 {
    variable window 400e-9
    variable lo 0.9e9
    # RF tones
    variable f1 0.92e9
    variable f2 0.925e9
}

# The side figures from the amplitudes: fundamentals a1 and a2 at the IF of
# the tones, products low (2f1 - f2) and high (2f2 - f1), and the input tones
# in1 and in2 (differential peak volts). The low product sits beside the f1
# fundamental and the high one beside f2.
proc iip3::figures {a1 a2 low high in1 in2} {
    foreach {name value} [list fundamental $a1 fundamental $a2 "low product" $low \
            "high product" $high "input tone" $in1 "input tone" $in2] {
        if {![norma::decimal $value] || $value <= 0} {
            norma::fail "the $name amplitude is '$value', not a positive number"
        }
    }
    set p1 [dft::dbm $in1]
    set p2 [dft::dbm $in2]
    set low_dbc [expr {20 * log10($low / $a1)}]
    set high_dbc [expr {20 * log10($high / $a2)}]
    set iip3_low [expr {$p1 - $low_dbc / 2}]
    set iip3_high [expr {$p2 - $high_dbc / 2}]
    dict create \
        p_in_dbm $p1 \
        gain_db [expr {20 * log10($a1 / $in1)}] \
        im3_low_dbc $low_dbc \
        im3_high_dbc $high_dbc \
        iip3_low_dbm $iip3_low \
        iip3_high_dbm $iip3_high \
        iip3_dbm [expr {min($iip3_low, $iip3_high)}]
}

# IF and input frequencies of the bins
proc iip3::if_frequencies {} {
    variable lo
    variable f1
    variable f2
    set d1 [expr {$f1 - $lo}]
    set d2 [expr {$f2 - $lo}]
    list $d1 $d2 [expr {2 * $d1 - $d2}] [expr {2 * $d2 - $d1}]
}

# Amplitudes {a1 a2 low high in1 in2} of the run in dir
proc iip3::amplitudes {dir} {
    variable window
    variable f1
    variable f2
    set frequencies [if_frequencies]
    set out [dft::amplitudes [file join $dir iip3_if.txt] $window $frequencies]
    set in [dft::amplitudes [file join $dir iip3_in.txt] $window [list $f1 $f2]]
    concat [lmap f $frequencies {dict get $out $f}] [dict get $in $f1] [dict get $in $f2]
}

proc iip3::main {argv} {
    dft::print [figures {*}[amplitudes [dft::post_dir $argv iip3]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {iip3::main $argv} message]} {
        puts stderr "iip3 post: $message"
        exit 1
    }
}
