package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# The admittance deck on a known network in place of the cell. The probe must
# read the floating admittance plus half of each tail's admittance to ground,
# since that is what adds to g_ds3 + 2 Y_neg in the half circuit.
proc run_deck {stub} {
    set dir [scratch_dir admittance]
    set fd [open [file join $::root benches admittance.sp]]
    set deck [read $fd]
    close $fd
    set body [join [lrange [split $deck \n] 1 end] \n]
    set path [file join $dir deck.sp]
    set fd [open $path w]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    puts $fd "* admittance deck on a known network\n.lib $models tt\n.include [file join $::root tests cases $stub]\n$body"
    close $fd
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test admittance-1 {known conductance, capacitance and bias current read back with their signs} -body {
    set figures [run_deck admittance_stub.sp]
    list [format %.3f [dict get $figures g_neg_ms]] [format %.2f [dict get $figures c_neg_ff]] \
        [format %.3f [dict get $figures i4_ma]]
} -result {1.000 60.00 0.250}

cleanupTests
