# op against one ngspice process a condition, same figures and workers

source [file join [file dirname [file dirname [file normalize [info script]]]] lib common.tcl]
source [file join $norma::root lib op.tcl]

proc relative {a b} {
    set scale [expr {max(abs($a), abs($b))}]
    expr {$scale == 0 ? 0.0 : abs($a - $b) / $scale}
}

proc benchmark {} {
    set corners {tt ss ff sf fs}
    set temps {-40 27 125}
    set vdd 1.8
    set jobs [op::jobs]
    set top [file join $norma::root build op_benchmark]

    # one process a corner
    set start [clock milliseconds]
    set grid [op::grid $corners $temps $vdd [file join $top op] $jobs]
    set grid_ms [expr {[clock milliseconds] - $start}]

    # one process a condition
    set start [clock milliseconds]
    set cells [op::prepare [file join $top per_condition]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set decks {}
    foreach corner $corners {
        foreach temp $temps {
            foreach {state offset} $op::states {
                lappend decks ${corner}_${temp}_$state [op::deck $corner [list $temp] $vdd $cells \
                    [list ".lib $library $corner"] [list $state $offset]]
            }
        }
    }
    set single [op::run_all [file join $top per_condition] $decks $jobs]
    set single_ms [expr {[clock milliseconds] - $start}]

    # one process a condition, models included one by one as op does
    set start [clock milliseconds]
    set cells [op::prepare [file join $top per_condition_included]]
    set decks {}
    foreach corner $corners {
        foreach temp $temps {
            foreach {state offset} $op::states {
                lappend decks ${corner}_${temp}_$state [op::deck $corner [list $temp] $vdd $cells {} [list $state $offset]]
            }
        }
    }
    set included [op::run_all [file join $top per_condition_included] $decks $jobs]
    set included_ms [expr {[clock milliseconds] - $start}]

    # same figures at tt
    set expected [expr {[llength $corners] * [llength $temps] * [llength $op::states] / 2}]
    foreach {label rows} [list op $grid "per condition" $single "per condition, included" $included] {
        if {[llength $rows] != $expected} {
            norma::fail "$label gave [llength $rows] rows, not $expected"
        }
    }
    set currents {}
    set gms {}
    foreach {name unit label} $op::figures {
        if {$unit eq "mA"} {
            lappend currents $name
        } elseif {[string match *_gm_ms $name]} {
            lappend gms $name
        }
    }
    set worst [dict create currents 0.0 gm 0.0 i_m3_ma 0.0]
    set compared 0
    foreach row $single {
        if {[dict get $row corner] ne "tt"} {
            continue
        }
        set match {}
        foreach candidate $grid {
            if {[dict get $candidate corner] eq "tt"
                    && [dict get $candidate temp] eq [dict get $row temp]
                    && [dict get $candidate lo] eq [dict get $row lo]} {
                set match $candidate
            }
        }
        if {$match eq ""} {
            norma::fail "op has no row at tt [dict get $row temp] C LO [dict get $row lo]"
        }
        foreach {key names} [list currents $currents gm $gms i_m3_ma i_m3_ma] {
            foreach name $names {
                set difference [relative [dict get $row $name] [dict get $match $name]]
                dict set worst $key [expr {max([dict get $worst $key], $difference)}]
            }
        }
        incr compared
    }
    if {$compared != [llength $temps] * [llength $op::states] / 2} {
        norma::fail "compared $compared rows at tt"
    }

    set worst_included 0.0
    foreach row $included {
        foreach candidate $grid {
            if {[dict get $candidate corner] eq [dict get $row corner]
                    && [dict get $candidate temp] eq [dict get $row temp]
                    && [dict get $candidate lo] eq [dict get $row lo]} {
                set worst_included [expr {max($worst_included, [relative [dict get $row i_m3_ma] [dict get $candidate i_m3_ma]])}]
            }
        }
    }

    set cores [exec nproc]
    puts [format "rows                       %d and %d" [llength $grid] [llength $single]]
    puts [format "largest difference at tt   currents %.2e, gm %.2e" [dict get $worst currents] [dict get $worst gm]]
    puts [format "op, one process a corner   %.1f s" [expr {$grid_ms / 1000.0}]]
    puts [format "one process a condition    %.1f s" [expr {$single_ms / 1000.0}]]
    puts [format "ratio                      %.2f" [expr {double($single_ms) / $grid_ms}]]
    puts [format "one process a condition, models included one by one  %.1f s, ratio %.2f" \
        [expr {$included_ms / 1000.0}] [expr {double($included_ms) / $grid_ms}]]
    puts "workers                    $jobs of $cores cores"
    puts [format "largest difference of i_m3_ma, models included, every corner  %.2e" $worst_included]
    if {[dict get $worst i_m3_ma] > 1e-4 || $worst_included > 1e-4} {
        norma::fail "i_m3_ma differs by more than 1e-4 relative between the runs"
    }
}

if {[catch benchmark message]} {
    puts stderr "op_benchmark: $message"
    exit 1
}
