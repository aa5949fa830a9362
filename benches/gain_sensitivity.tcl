# Settle and step of the gain bench: benches/gain.sp run with the cell on and
# off at each settle (20 ps) and at each maximum step (at SETTLE). Outside CI.
# usage: tclsh benches/gain_sensitivity.tcl CORNER TEMP VDD ?SETTLES? ?STEPS? ?SETTLE?
#   e.g. NORMA_JOBS=2 tclsh benches/gain_sensitivity.tcl tt 27 1.8 {25n 50n 100n 200n} {10p 20p} 100n

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches iip3_sensitivity.tcl]
source [file join $root benches gain_post.tcl]

# Name and deck of one gain run
proc sensitivity::gain_deck {corner temp vdd state step settle} {
    set name [tag ${corner}_${temp}_${vdd}_${step}_${settle}_[dict get {1 on 0 off} $state]]
    set params [dict create settle $settle step $step en_state $state]
    list $name [leak::deck $corner $temp $vdd [leak::reference] "" \
        [file join $norma::root benches gain.sp] $params]
}

proc sensitivity::gain_main {argv} {
    variable step
    set argv [norma::rejoin $argv]
    if {[llength $argv] < 3 || [llength $argv] > 6} {
        norma::fail "usage: tclsh benches/gain_sensitivity.tcl CORNER TEMP VDD ?SETTLES? ?STEPS? ?SETTLE?"
    }
    lassign $argv corner temp vdd settles steps settle
    if {$settles eq ""} {
        set settles {25n 50n 100n 200n}
    }
    if {$steps eq ""} {
        set steps {10p 20p}
    }
    if {$settle eq ""} {
        set settle 200n
    }
    norma::check_corners $corner
    norma::check_temps $temp
    norma::check_vdds $vdd

    # one folder a run, the shared points once
    set points {}
    foreach state {1 0} {
        foreach t $settles {
            lappend points [list $state $step $t]
        }
        foreach s $steps {
            lappend points [list $state $s $settle]
        }
    }
    set points [lsort -unique $points]
    set decks {}
    foreach point $points {
        lappend decks {*}[gain_deck $corner $temp $vdd {*}$point]
    }
    run gain $decks

    puts "gain bench at $corner, $temp C, $vdd V; two jobs share the wall time when NORMA_JOBS=2"
    puts [format "  %-4s %-5s %-6s %10s %12s %7s" cell step settle gain_db if_v wall_s]
    foreach state {1 0} {
        set shown {}
        foreach point [concat [lmap t $settles {list $state $step $t}] [lmap s $steps {list $state $s $settle}]] {
            if {$point in $shown} {
                continue
            }
            lappend shown $point
            set name [lindex [gain_deck $corner $temp $vdd {*}$point] 0]
            set amplitudes [gain::amplitudes [folder gain $name]]
            puts [format "  %-4s %-5s %-6s %10.3f %12.4e %7.1f" \
                [dict get {1 on 0 off} $state] {*}[lrange $point 1 2] \
                [dict get [gain::figures {*}$amplitudes] conversion_gain_db] \
                [lindex $amplitudes 0] [wall $name]]
        }
    }
}

if {[catch {sensitivity::gain_main $argv} message]} {
    puts stderr "gain sensitivity: $message"
    exit 1
}
