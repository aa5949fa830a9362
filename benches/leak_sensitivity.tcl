# Settle and step of the leak bench: each state of benches/leak.sp run for
# 500 ns at each maximum step, and the reduction taken over windows that
# start at each settle of the same runs. Outside CI.
# usage: tclsh benches/leak_sensitivity.tcl CORNER TEMP VDD ?STEPS? ?SETTLES?
#   e.g. tclsh benches/leak_sensitivity.tcl ss -40 1.6 {10p 20p 40p} {25 50 100 200 300}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib leak.tcl]

namespace eval sensitivity {
    variable length 500e-9
}

# The run deck of one state at one maximum step, from the bench's own deck
# with its control block replaced
proc sensitivity::deck {corner temp vdd state step} {
    variable length
    set text [leak::deck $corner $temp $vdd [leak::reference]]
    set start [string first ".control" $text]
    if {$start < 0} {
        norma::fail "benches/leak.sp has no .control block"
    }
    set text [string range $text 0 [expr {$start - 1}]]
    append text ".control\nset num_threads=1\n"
    if {$state eq "on"} {
        append text "alterparam en_state = 1\nreset\n"
    }
    append text "save v(ifp) v(ifn)\ntran $step [format %g $length] 0 $step\n"
    append text "let vif = v(ifp) - v(ifn)\nlinearize vif\nwrdata leak_$state.txt vif\n.endc\n.end\n"
}

# Samples of a run from settle for one window
proc sensitivity::window {samples settle} {
    set kept {}
    foreach {t v} $samples {
        if {$t >= $settle - 1e-15 && $t < $settle + $leak::window - 1e-15} {
            lappend kept $t $v
        }
    }
    return $kept
}

proc sensitivity::main {argv} {
    lassign $argv corner temp vdd steps settles
    if {[llength $argv] < 3 || [llength $argv] > 5} {
        norma::fail "usage: tclsh benches/leak_sensitivity.tcl CORNER TEMP VDD ?STEPS? ?SETTLES?"
    }
    if {$steps eq ""} {
        set steps {10p 20p 40p}
    }
    if {$settles eq ""} {
        set settles {25 50 100 200 300}
    }
    norma::check_corners $corner
    norma::check_temps $temp
    norma::check_vdds $vdd
    norma::need ngspice

    # one run folder a state and step
    set runs {}
    foreach step $steps {
        foreach state {off on} {
            set name [string map {. p - m} sensitivity_${corner}_${temp}_${vdd}_${step}_$state]
            lappend runs [leak::prepare $name [deck $corner $temp $vdd $state $step]]
        }
    }
    set results [op::run_decks $runs [op::jobs]]
    dict for {name result} $results {
        if {[lindex $result 0] ne "0"} {
            norma::fail "$name: [lindex $result 0]"
        }
    }

    # reduction at each step, cell-on settle (rows) and cell-off settle (columns)
    puts "leak reduction (dB) at $corner, $temp C, $vdd V, reference [leak::reference] A a unit"
    foreach step $steps {
        set samples {}
        foreach state {off on} {
            set name [string map {. p - m} sensitivity_${corner}_${temp}_${vdd}_${step}_$state]
            dict set samples $state [leak::samples [file join $norma::root build leak $name leak_$state.txt]]
        }
        puts "maximum step $step; columns: cell-off settle $settles ns"
        foreach settle_on $settles {
            set line [format "  cell-on settle %3s ns" $settle_on]
            set on [leak::bin [window [dict get $samples on] [expr {$settle_on * 1e-9}]] $leak::frequency]
            foreach settle_off $settles {
                set off [leak::bin [window [dict get $samples off] [expr {$settle_off * 1e-9}]] $leak::frequency]
                append line [format " %8.3f" [dict get [leak::figures $off $on] reduction_db]]
            }
            puts $line
        }
    }
}

if {[catch {sensitivity::main $argv} message]} {
    puts stderr "leak sensitivity: $message"
    exit 1
}
