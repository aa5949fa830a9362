package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib op.tcl]

# Operating points of the schematic top on the stand-ins, with the LO pins at
# their bias, yneg_en low and then high; per state the tail, M3's Vdsat and
# the M1a current. The LO common mode must follow the switch current in both
# states, or with the cell off the tail falls under M3's Vdsat.
proc standin_states {corner temp vdd} {
    set dir [scratch_dir standins_${corner}_$temp]
    set text "* stand-ins at $corner\n"
    foreach line [op::model_lines $corner] {
        append text $line\n
    }
    set m3 "@m.xdut.xcore.xm3a_1.x0.msky130_fd_pr__nfet_01v8"
    set m1 "@m.xdut.xcore.xm1a_1.x0.msky130_fd_pr__nfet_01v8"
    append text ".temp $temp\n.param vdd = $vdd\n.param en_state = 0\n"
    append text ".include [file join $::root netlist norma_mixer.spice]\n"
    append text ".include [file join $::root netlist bench_sizes.spice]\n"
    append text ".include [file join $::root benches standins.sp]\n"
    append text "Vdd vdd 0 {vdd}\nVen yneg_en 0 {en_state * vdd}\n"
    append text "Xdut vdd 0 rfp rfn lop lon lo1a ifp ifn yneg_en g3 locm vbp vg4 norma_mixer\n"
    append text ".nodeset v(g3)=0.88 v(locm)=1.2 v(xdut.ta)=0.3 v(xdut.tb)=0.3\n"
    append text ".control\nset num_threads=1\n"
    foreach state {off on} {
        if {$state eq "on"} {
            append text "alterparam en_state = 1\nreset\n"
        }
        append text "op\nprint v(xdut.ta) $m3\[vdsat\] $m1\[id\] i(vm5r)\n"
    }
    append text ".endc\n.end\n"
    set path [file join $dir deck.sp]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    # ngspice writes bsim4v5.out into its working folder on a model warning
    set previous [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path 2>@1} output]
    cd $previous
    if {$status} {
        error "ngspice failed on the stand-in deck: [string range $output end-2000 end]"
    }
    if {[regexp -nocase -line {^.*(error|gmin stepping).*$} $output line]} {
        error "ngspice did not solve the stand-in deck cleanly: $line"
    }
    set values [regexp -all -inline -line {^\S+ = (\S+)$} $output]
    if {[llength $values] != 16} {
        error "the stand-in deck printed [expr {[llength $values] / 2}] figures, not 8"
    }
    lassign [lmap {- value} $values {set value}] tail_off vdsat_off i1_off share_off tail_on vdsat_on i1_on share_on
    dict create tail_off $tail_off vdsat_off $vdsat_off i1_off $i1_off share_off $share_off \
        tail_on $tail_on vdsat_on $vdsat_on i1_on $i1_on share_on $share_on
}

# With the Yneg share subtracted in both states, as the stand-in did before,
# the cell-off tail fell 47 mV under the cell-on tail here; with the M5 copy
# they are 17 mV apart.
test standins-1 {at ff, 125 C, 2.0 V the cell-off tail is within 20 mV of the cell-on tail and above M3's Vdsat} -body {
    set states [standin_states ff 125 2.0]
    dict with states {}
    list [expr {abs($tail_off - $tail_on) < 0.02}] \
        [expr {$tail_off - $vdsat_off > 0.05}] [expr {$tail_on - $vdsat_on > 0.05}] \
        [expr {$i1_off > $i1_on}]
} -result {1 1 1 1}

test standins-5 {the M5 copy behind the enable copy carries the share with yneg_en high and none with it low} -body {
    set states [standin_states tt 27 1.8]
    dict with states {}
    list [expr {abs($share_off) < 1e-3 * abs($share_on)}] [expr {abs($share_on) > 40e-6}]
} -result {1 1}

# op gives 0.313 V at the LO crossing at tt, 27 C, 1.8 V for the committed core
test standins-2 {at tt, 27 C, 1.8 V the tail sits within 10 mV of op's crossing figure in both states} -body {
    set states [standin_states tt 27 1.8]
    dict with states {}
    list [expr {abs($tail_off - 0.313) < 0.01}] [expr {abs($tail_on - 0.313) < 0.01}]
} -result {1 1}

test standins-3 {op's deck and the leak bench include the same stand-in file} -body {
    set leak [norma::read_file [file join $::root benches leak.sp]]
    sizes::load [file join $::root design sizes.tcl]
    set cells [file join $::root build tests standins_cells.spice]
    set deck [op::deck tt 27 1.8 $cells]
    list [regexp -line {^\.include \$ROOT/benches/standins\.sp$} $leak] \
        [regexp -line "^\\.include [file join $::root benches standins.sp]$" $deck]
} -result {1 1}

test standins-4 {the admittance and enable benches take the stand-ins' Yneg reference} -body {
    regexp -line {^\.param iyneg = (\S+)$} [norma::read_file [file join $::root benches standins.sp]] -> reference
    lmap bench {admittance yneg_enable} {
        regexp -line {^\.param itail_ref = (\S+)$} [norma::read_file [file join $::root benches $bench.sp]] -> value
        expr {$value eq $reference}
    }
} -result {1 1}

cleanupTests
