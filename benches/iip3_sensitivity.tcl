# Step, settle and level of the iip3 bench: benches/iip3.sp run at each
# maximum step (settle 300 ns, -30 dBm), each settle (20 ps) and each tone
# level (20 ps, 300 ns), plus a one-tone run for the IM3 floor. Outside CI.
# usage: tclsh benches/iip3_sensitivity.tcl CORNER TEMP VDD ?STEPS? ?SETTLES? ?LEVELS?
#   e.g. NORMA_JOBS=2 tclsh benches/iip3_sensitivity.tcl tt 27 1.8 {5p 10p 20p 40p} {50n 100n 200n 300n} {-40 -30 -20}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib leak.tcl]
source [file join $root lib dft.tcl]
source [file join $root benches iip3_post.tcl]

namespace eval sensitivity {
    variable step 20p
    variable settle 300n
    variable level -30
    variable started {}
    variable ended {}
}

# A fresh run folder under build/BENCH_sensitivity with its deck, as {name dir deck}
proc sensitivity::prepare {bench name text} {
    leak::prepare $name $text ${bench}_sensitivity
}

# Start and end of each run. op::run_decks keeps no times, so we watch its
# results variable, where each run turns running and then gets its status.
proc sensitivity::watch {args} {
    variable started
    variable ended
    set now [clock milliseconds]
    dict for {name result} $op::results {
        if {![dict exists $started $name]} {
            dict set started $name $now
        }
        if {[lindex $result 0] ne "running" && ![dict exists $ended $name]} {
            dict set ended $name $now
        }
    }
}
trace add variable ::op::results write sensitivity::watch

proc sensitivity::wall {name} {
    variable started
    variable ended
    expr {([dict get $ended $name] - [dict get $started $name]) / 1000.0}
}

# Runs {name text} pairs side by side; a run that fails or prints an error fails
proc sensitivity::run {bench decks} {
    norma::need ngspice
    set runs [lmap {name text} $decks {prepare $bench $name $text}]
    set results [op::run_decks $runs [op::jobs]]
    foreach run $runs {
        lassign $run name dir
        lassign [dict get $results $name] status output errors
        leak::check_streams $status $output $errors "$bench run $dir"
    }
}

proc sensitivity::folder {bench name} {
    file join $norma::root build ${bench}_sensitivity $name
}

proc sensitivity::tag {text} {
    string map {. p - m} $text
}

# Name and deck of one iip3 run
proc sensitivity::iip3_deck {corner temp vdd step settle level {tone2 1}} {
    set name [tag ${corner}_${temp}_${vdd}_${step}_${settle}_${level}]
    if {$tone2 != 1} {
        append name _one_tone
    }
    set params [dict create settle $settle step $step p_tone $level tone2 $tone2]
    list $name [leak::deck $corner $temp $vdd [leak::reference] "" \
        [file join $norma::root benches iip3.sp] $params]
}

proc sensitivity::db {amplitude} {
    expr {20 * log10($amplitude)}
}

proc sensitivity::main {argv} {
    variable step
    variable settle
    variable level
    set argv [norma::rejoin $argv]
    if {[llength $argv] < 3 || [llength $argv] > 6} {
        norma::fail "usage: tclsh benches/iip3_sensitivity.tcl CORNER TEMP VDD ?STEPS? ?SETTLES? ?LEVELS?"
    }
    lassign $argv corner temp vdd steps settles levels
    if {$steps eq ""} {
        set steps {5p 10p 20p 40p}
    }
    if {$settles eq ""} {
        set settles {50n 100n 200n 300n}
    }
    if {$levels eq ""} {
        set levels {-40 -30 -20}
    }
    norma::check_corners $corner
    norma::check_temps $temp
    norma::check_vdds $vdd

    # one folder a run, the shared point once
    set points {}
    foreach s $steps {
        lappend points [list $s $settle $level]
    }
    foreach t $settles {
        lappend points [list $step $t $level]
    }
    foreach p $levels {
        lappend points [list $step $settle $p]
    }
    set points [lsort -unique $points]
    set decks {}
    foreach point $points {
        lappend decks {*}[iip3_deck $corner $temp $vdd {*}$point]
    }
    set one_tone [iip3_deck $corner $temp $vdd $step $settle $level 0]
    lappend decks {*}$one_tone
    run iip3 $decks

    # figures of each run
    set rows {}
    foreach point $points {
        set name [lindex [iip3_deck $corner $temp $vdd {*}$point] 0]
        set amplitudes [iip3::amplitudes [folder iip3 $name]]
        set row [iip3::figures {*}$amplitudes]
        dict set row low_dbv [db [lindex $amplitudes 2]]
        dict set row high_dbv [db [lindex $amplitudes 3]]
        dict set row wall_s [wall $name]
        dict set rows $point $row
    }

    set header [format "  %-5s %-5s %5s %8s %8s %8s %8s %8s %7s" \
        step settle dBm gain_db low_dbc high_dbc iip3_low iip3_hi wall_s]
    set figures {gain_db im3_low_dbc im3_high_dbc iip3_low_dbm iip3_high_dbm}
    puts "iip3 bench at $corner, $temp C, $vdd V; two jobs share the wall time when NORMA_JOBS=2"
    foreach {title sweep} [list "maximum step" [lmap s $steps {list $s $settle $level}] \
            "settle" [lmap t $settles {list $step $t $level}] \
            "tone level" [lmap p $levels {list $step $settle $p}]] {
        puts "$title"
        puts $header
        foreach point $sweep {
            set row [dict get $rows $point]
            set line [format "  %-5s %-5s %5s" {*}$point]
            foreach figure $figures {
                append line [format " %8.2f" [dict get $row $figure]]
            }
            puts [append line [format " %7.1f" [dict get $row wall_s]]]
        }
    }

    # IM3 product rise, ideally 30 dB per 10 dB of tone level
    puts "IM3 product rise between tone levels (dB per 10 dB)"
    set previous {}
    foreach p $levels {
        set row [dict get $rows [list $step $settle $p]]
        if {$previous ne ""} {
            set span [expr {($p - [lindex $previous 0]) / 10.0}]
            puts [format "  %5s to %5s dBm: low %6.2f  high %6.2f" [lindex $previous 0] $p \
                [expr {([dict get $row low_dbv] - [lindex $previous 1]) / $span}] \
                [expr {([dict get $row high_dbv] - [lindex $previous 2]) / $span}]]
        }
        set previous [list $p [dict get $row low_dbv] [dict get $row high_dbv]]
    }

    # IM3 floor: IF bins of the one-tone run under the two-tone run
    set bins {15e6 30e6}
    set two [dft::amplitudes [file join [folder iip3 [lindex [iip3_deck $corner $temp $vdd $step $settle $level] 0]] iip3_if.txt] \
        $iip3::window $bins]
    set one [dft::amplitudes [file join [folder iip3 [lindex $one_tone 0]] iip3_if.txt] $iip3::window $bins]
    puts "IM3 floor at $step, $settle, $level dBm: differential IF bins"
    puts [format "  %-7s %12s %9s %12s %9s %9s" bin two_tone_v dBV one_tone_v dBV margin_db]
    foreach bin $bins {
        set a [dict get $two $bin]
        set b [dict get $one $bin]
        puts [format "  %-7s %12.4e %9.2f %12.4e %9.2f %9.2f" \
            "[expr {$bin / 1e6}] MHz" $a [db $a] $b [db $b] [expr {[db $a] - [db $b]}]]
    }
    puts [format "  one-tone run: wall %.1f s" [wall [lindex $one_tone 0]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensitivity::main $argv} message]} {
        puts stderr "iip3 sensitivity: $message"
        exit 1
    }
}
