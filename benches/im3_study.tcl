# IM3 of the schematic top on benches/iip3.sp against the Yneg cell: an ideal
# linear Y_neg swept around (18) with the cell off, the cell's current swept,
# and each cell run against the ideal element that gives the same conversion
# gain. Outside CI.
# usage: tclsh benches/im3_study.tcl MODE CORNER TEMP VDD ?LIST? ?LIST? ?MA?
#   probe  AC probe of the study element at the (18) target
#   ideal  G_dm LIST and C_dm LIST, each as fractions of the (18) target, every
#          pair run; with MA, in the DC state of the cell run at MA a side
#   cell   LIST of cell currents (mA a side), and one run with the cell off
#   split  LIST of cell currents: each cell run against the ideal element
#   e.g. NORMA_JOBS=2 tclsh benches/im3_study.tcl ideal tt 27 1.8 {0 0.5 1 1.5} 0.5

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib leak.tcl]
source [file join $root benches iip3_post.tcl]

namespace eval study {
    variable iip3_deck [file join $norma::root benches iip3.sp]
    variable element [file join $norma::root benches im3_study_yneg_ideal.sp]
    variable build [file join $norma::root build im3_study]
    variable flo 0.9e9
    # gain match of split, and its cap on runs a current
    variable match_db 0.1
    variable match_runs 6
    # first move of G_dm when the probe's value misses the gain
    variable nudge 0.2e-3
    # roll-off of the element's negative C (Hz)
    variable pole 10e9
    # A tail below this (V) means the negative conductance won and the tails
    # latched, so the run's figures are not a mixer's
    variable latched 0.1
}

# (18) at the condition as yneg prints it, as {G_dm C_dm} in S and F
proc study::target {corner temp vdd} {
    set output [exec tclsh [file join $norma::root norma.tcl] yneg -goal im3 -extracted none \
        -corner $corner -temp $temp -vdd $vdd 2>@1]
    if {![regexp -line {^\s*G_neg\s+(\S+) mS$} $output -> g]
            || ![regexp -line {^\s*C_neg \(-C_tail/2\)\s+(\S+) fF$} $output -> c]} {
        norma::fail "yneg -goal im3 printed no G_neg and C_neg:\n$output"
    }
    list [expr {$g * 1e-3}] [expr {$c * 1e-15}]
}

# Cell current (A a side) to the stand-ins' reference per M5 unit
proc study::reference {current temp} {
    set sizes [norma::read_file [file join $norma::root netlist bench_sizes.spice]]
    if {![regexp -line {^\.param .*\mm5 = ([0-9]+)} $sizes -> m5]} {
        norma::fail "netlist/bench_sizes.spice gives no m5"
    }
    expr {$current * $leak::reference_kelvin / ($temp + 273.15) / $m5}
}

# Lines of the study element between the tails
proc study::element_lines {g c} {
    variable element
    variable pole
    format "* study element\n.include %s\nXideal xdut.ta xdut.tb im3_study_yneg_ideal g_dm=%.6e c_dm=%.6e f_pole=%g\n" \
        $element $g $c $pole
}

# The element's Y_dm at the LO frequency as {G C}: the roll-off turns a
# little of the capacitance into conductance
proc study::effective {g c} {
    variable pole
    variable flo
    set x [expr {$flo / $pole}]
    set omega [expr {2 * acos(-1) * $flo}]
    list [expr {$g + $c * $omega * $x / (1 + $x * $x)}] [expr {$c / (1 + $x * $x)}]
}

# Text inserted before the control block of a run deck
proc study::insert {text lines} {
    set start [string first "\n.control\n" $text]
    if {$start < 0} {
        norma::fail "the run deck has no .control block"
    }
    string replace $text $start $start "\n$lines"
}

# The iip3 run deck with the cell on or off at a reference
proc study::cell_deck {corner temp vdd reference state} {
    variable iip3_deck
    leak::deck $corner $temp $vdd $reference "" $iip3_deck [dict create en_state $state]
}

# The iip3 run deck with the cell off and the study element in its place
proc study::ideal_deck {corner temp vdd g c} {
    insert [cell_deck $corner $temp $vdd [leak::reference] 0] [element_lines $g $c]
}

# The iip3 run deck of split: the stand-ins on at the cell's reference, so the
# LO common mode follows the switches' cell-on current, and the cell itself
# off through an enable of its own. Ideal DC sources take the cell's current
# from the tails, so the switches keep their cell-on bias, and the study
# element carries the small-signal part.
proc study::split_deck {corner temp vdd reference share g c} {
    set text [cell_deck $corner $temp $vdd $reference 1]
    set pattern {(?n)^(Xdut vdd vss rfp rfn lop lon lo1a ifp ifn) yneg_en }
    if {[regsub -all $pattern $text {\1 cell_en } text] != 1} {
        norma::fail "benches/iip3.sp does not instantiate the top once with yneg_en in its place"
    }
    set lines "* cell off, its DC current from ideal sources\nVcell_en cell_en 0 0\n"
    append lines [format "Ishare_a vdd xdut.ta %.6e\nIshare_b vdd xdut.tb %.6e\n" $share $share]
    insert $text "$lines[element_lines $g $c]"
}

# The cell's Y_dm on and off, probed as benches/admittance.sp does, with the
# tails held at a given DC voltage and the M5 reference of the stand-ins
proc study::probe_deck {corner temp vdd reference vtail} {
    set standins [norma::read_file $leak::standins_path]
    if {![regexp -line {^\.param vgate4 = (\S+)$} $standins -> vgate4]} {
        norma::fail "benches/standins.sp does not set vgate4"
    }
    set text "* norma_yneg probe at $corner, $temp C, $vdd V, reference $reference A\n"
    foreach line [op::model_lines $corner] {
        append text $line\n
    }
    append text ".temp $temp\n.include [file join $norma::root netlist norma_mixer.spice]\n"
    append text "Vdd vdd 0 $vdd\nVss vss 0 0\nVen en 0 $vdd\nVg4 vg4 0 $vgate4\n"
    # reference as in the stand-ins
    append text "Byref vbp 0 I = 4 * $reference * (temper + 273.15) / 300.15\n"
    foreach unit {1 2 3 4} {
        append text "XMyref_$unit vbp vbp vdd vdd leaf_pfet_long\n"
    }
    append text "Vta ta 0 dc $vtail ac 0.5\nVtb tb 0 dc $vtail ac 0.5 180\n"
    append text "Xcell ta tb vdd vss vbp vg4 en norma_yneg\n"
    append text [string map [list FLO $study::flo] {.control
set num_threads=1
op
let probe_m4_ma = i(vta) * 1e3
print probe_m4_ma
ac lin 1 FLO FLO
let ydm = (i(vtb) - i(vta)) / 2 / (v(ta) - v(tb))
let g_on_ms = real(ydm) * 1e3
let c_on_ff = imag(ydm) / (2 * pi * FLO) * 1e15
print g_on_ms c_on_ff
alter ven dc = 0
ac lin 1 FLO FLO
let ydm = (i(vtb) - i(vta)) / 2 / (v(ta) - v(tb))
let g_off_ms = real(ydm) * 1e3
let c_off_ff = imag(ydm) / (2 * pi * FLO) * 1e15
print g_off_ms c_off_ff
.endc
.end
}]
}

# The study element alone, probed as benches/admittance.sp does
proc study::element_probe_deck {g c} {
    variable element
    format {* study element probe
.include %s
Vta ta 0 dc 0.3 ac 0.5
Vtb tb 0 dc 0.3 ac 0.5 180
Xideal ta tb im3_study_yneg_ideal g_dm=%.6e c_dm=%.6e f_pole=%g
.control
ac lin 1 %g %g
let ydm = (i(vtb) - i(vta)) / 2 / (v(ta) - v(tb))
let g_dm_ms = real(ydm) * 1e3
let c_dm_ff = imag(ydm) / (2 * pi * %g) * 1e15
print g_dm_ms c_dm_ff
alter @vtb[acphase] = 0
ac lin 1 %g %g
let ycm = -(i(vta) + i(vtb)) / 2 / v(ta)
let g_cm_ms = real(ycm) * 1e3
let c_cm_ff = imag(ycm) / (2 * pi * %g) * 1e15
print g_cm_ms c_cm_ff
.endc
.end
} $element $g $c $study::pole {*}[lrepeat 6 $study::flo]
}

# A run folder with its deck, as {name dir deck}, or empty when the folder
# holds a finished run of exactly this deck
proc study::prepare {name text} {
    variable build
    set dir [file join $build $name]
    set deck [file join $dir run.sp]
    if {[file exists [file join $dir output.txt]] && [file exists $deck]
            && [norma::read_file $deck] eq $text} {
        return {}
    }
    file delete -force $dir
    file mkdir $dir
    set fd [open $deck w]
    puts -nonewline $fd $text
    close $fd
    list $name $dir run.sp
}

# Runs the prepared folders side by side and keeps each output. A run that
# fails leaves failed.txt with its reason instead, so a sweep can go past an
# element that makes the tails unstable.
proc study::run {runs} {
    set runs [lsearch -all -inline -not -exact $runs {}]
    if {![llength $runs]} {
        return
    }
    set results [op::run_decks $runs [op::jobs]]
    foreach run $runs {
        lassign $run name dir
        lassign [dict get $results $name] status output errors
        if {[catch {leak::check_streams $status $output $errors "run $dir"} message]} {
            set reason [lindex [split [string trim $errors] \n] 0]
            set fd [open [file join $dir failed.txt] w]
            puts $fd "$message\n$reason"
            close $fd
            continue
        }
        set fd [open [file join $dir output.txt] w]
        puts -nonewline $fd $output
        close $fd
    }
}

# Why a run folder has no figures, or empty when it has them
proc study::failure {name} {
    variable build
    set path [file join $build $name failed.txt]
    if {![file exists $path]} {
        return ""
    }
    string trim [lindex [split [norma::read_file $path] \n] end-1]
}

# Figures of an iip3 run folder: the deck's printed M4 current and tail
# voltage, and the post step's figures
proc study::iip3_figures {name} {
    variable build
    set dir [file join $build $name]
    set output [norma::read_file [file join $dir output.txt]]
    set figures [leak::printed $output {i_m4_ma v_tail_v} "run $dir"]
    dict merge $figures [iip3::figures {*}[iip3::amplitudes $dir]]
}

# IM3 of each side as a phasor over its fundamental, {re im} in units of the
# fundamental, its phase referred to 2 phi1 - phi2 (low) or 2 phi2 - phi1
# (high), so that two runs of equal gain can be subtracted
proc study::im3_phasors {name} {
    variable build
    set path [file join $build $name iip3_if.txt]
    set samples [dft::last_window [dft::samples $path] $iip3::window $path]
    lassign [lmap frequency [iip3::if_frequencies] {dft::bin $samples $frequency}] f1 f2 low high
    list [relative $low $f1 $f2] [relative $high $f2 $f1]
}

proc study::relative {product near far} {
    lassign $product re im
    lassign $near near_re near_im
    lassign $far far_re far_im
    set phase [expr {atan2($im, $re) - 2 * atan2($near_im, $near_re) + atan2($far_im, $far_re)}]
    set size [expr {hypot($re, $im) / hypot($near_re, $near_im)}]
    list [expr {$size * cos($phase)}] [expr {$size * sin($phase)}]
}

proc study::dbc {phasor} {
    expr {20 * log10(hypot([lindex $phasor 0], [lindex $phasor 1]))}
}

# The cell's own IM3 as the difference of its run and the matched ideal run,
# and the angle between that and the ideal run's IM3, for each side
proc study::own_im3 {cell ideal} {
    set line ""
    foreach side {low high} cell_phasor [im3_phasors $cell] ideal_phasor [im3_phasors $ideal] {
        lassign $cell_phasor cell_re cell_im
        lassign $ideal_phasor ideal_re ideal_im
        set own [list [expr {$cell_re - $ideal_re}] [expr {$cell_im - $ideal_im}]]
        set angle [expr {(atan2([lindex $own 1], [lindex $own 0]) - atan2($ideal_im, $ideal_re)) * 180 / acos(-1)}]
        set angle [expr {$angle - 360 * round($angle / 360)}]
        append line [format "  %s: cell's own %.2f dBc, ideal %.2f dBc, angle %.0f deg;" \
            $side [dbc $own] [dbc $ideal_phasor] $angle]
    }
    string trimright $line ";"
}

proc study::probe_figures {name names} {
    variable build
    set dir [file join $build $name]
    leak::printed [norma::read_file [file join $dir output.txt]] $names "run $dir"
}

proc study::label {value} {
    string map {. p - m} [format %g $value]
}

proc study::condition {corner temp vdd} {
    string map {. p - m} ${corner}_${temp}_$vdd
}

# Table lines

proc study::header {first} {
    format "%-14s %9s %9s %8s %8s %9s %9s %9s %9s %9s %8s" $first G_dm_mS C_dm_fF i_m4_mA \
        gain_dB im3_lo_dBc im3_hi_dBc iip3_lo iip3_hi iip3 v_tail
}

proc study::row {first g c name} {
    set gtext -
    set ctext -
    if {$g ne ""} {
        lassign [effective $g $c] g c
        set gtext [format %.4f [expr {$g * 1e3}]]
        set ctext [format %.2f [expr {$c * 1e15}]]
    }
    set reason [failure $name]
    if {$reason ne ""} {
        return [format "%-14s %9s %9s  no result: %s" $first $gtext $ctext $reason]
    }
    set figures [iip3_figures $name]
    if {[dict get $figures v_tail_v] < $study::latched} {
        return [format "%-14s %9s %9s  no result: tails latched at %.3f V" $first $gtext $ctext \
            [dict get $figures v_tail_v]]
    }
    set values [lmap figure {i_m4_ma gain_db im3_low_dbc im3_high_dbc iip3_low_dbm iip3_high_dbm iip3_dbm v_tail_v} {
        dict get $figures $figure
    }]
    format "%-14s %9s %9s %8.4f %8.3f %9.2f %9.2f %9.3f %9.3f %9.3f %8.4f" $first $gtext $ctext {*}$values
}

# Modes

proc study::probe {corner temp vdd} {
    lassign [target $corner $temp $vdd] g c
    set name probe_element
    run [list [prepare $name [element_probe_deck $g $c]]]
    set figures [probe_figures $name {g_dm_ms c_dm_ff g_cm_ms c_cm_ff}]
    puts [format "study element at the (18) target: G_dm %.4f mS, C_dm %.2f fF" [expr {$g * 1e3}] [expr {$c * 1e15}]]
    dict for {figure value} $figures {
        puts [format "  %-8s %10.4f" $figure $value]
    }
}

# With a cell current, every run holds the DC state of the cell run at that
# current as split does, since (18) takes the switch current that the cell
# leaves and not the whole M3 current
proc study::ideal {corner temp vdd g_fractions c_fractions {current ""}} {
    lassign [target $corner $temp $vdd] g0 c0
    set tag [condition $corner $temp $vdd]
    set suffix ""
    if {$current ne ""} {
        set cell [dict get [cell_runs $corner $temp $vdd [list $current]] $current]
        set share [expr {[dict get [iip3_figures $cell] i_m4_ma] * 1e-3}]
        set reference [reference [expr {$current * 1e-3}] $temp]
        set suffix _dc[label $current]
    }
    set runs {}
    set points {}
    foreach c_fraction $c_fractions {
        foreach g_fraction $g_fractions {
            set g [expr {$g0 * $g_fraction}]
            set c [expr {$c0 * $c_fraction}]
            set name ideal_${tag}_g[label $g_fraction]_c[label $c_fraction]$suffix
            if {$current eq ""} {
                set deck [ideal_deck $corner $temp $vdd $g $c]
            } else {
                set deck [split_deck $corner $temp $vdd $reference $share $g $c]
            }
            lappend runs [prepare $name $deck]
            lappend points "$g_fraction $c_fraction" $name $g $c
        }
    }
    run $runs
    puts [format "ideal Y_neg at %s, %s C, %s V; (18) gives G_dm %.4f mS, C_dm %.2f fF" \
        $corner $temp $vdd [expr {$g0 * 1e3}] [expr {$c0 * 1e15}]]
    if {$current eq ""} {
        puts "cell off"
    } else {
        puts [format "cell off, DC state of the cell run at %s mA (%.4f mA from each tail)" $current [expr {$share * 1e3}]]
    }
    puts [header "G, C fraction"]
    foreach {fractions name g c} $points {
        puts [row $fractions $g $c $name]
    }
}

# Names of the cell runs, as a dict from current (mA, "off" for the cell off)
proc study::cell_runs {corner temp vdd currents} {
    set tag [condition $corner $temp $vdd]
    set runs {}
    set names [dict create off cell_${tag}_off]
    lappend runs [prepare cell_${tag}_off [cell_deck $corner $temp $vdd [leak::reference] 0]]
    foreach current $currents {
        set name cell_${tag}_[label $current]
        dict set names $current $name
        set reference [reference [expr {$current * 1e-3}] $temp]
        lappend runs [prepare $name [cell_deck $corner $temp $vdd $reference 1]]
    }
    run $runs
    return $names
}

proc study::cell {corner temp vdd currents} {
    set names [cell_runs $corner $temp $vdd $currents]
    puts "Yneg cell at $corner, $temp C, $vdd V; first column the asked current (mA a side)"
    puts [header current]
    dict for {current name} $names {
        puts [row $current "" "" $name]
    }
}

# Each cell run against the study element with the cell's DC current from
# ideal sources. C_dm is the cell's own, on less off, from the probe at the
# run's tail voltage, and G_dm is moved by secant steps until the gain is
# within match_db of the cell run's.
proc study::against {corner temp vdd currents} {
    variable match_db
    variable match_runs
    variable nudge
    set tag [condition $corner $temp $vdd]
    set names [cell_runs $corner $temp $vdd $currents]

    # the cell's Y_dm at each current
    set runs {}
    foreach current $currents {
        set figures [iip3_figures [dict get $names $current]]
        set reference [reference [expr {$current * 1e-3}] $temp]
        lappend runs [prepare probe_${tag}_[label $current] \
            [probe_deck $corner $temp $vdd $reference [dict get $figures v_tail_v]]]
    }
    run $runs
    set state {}
    foreach current $currents {
        set cell [iip3_figures [dict get $names $current]]
        set probe [probe_figures probe_${tag}_[label $current] {probe_m4_ma g_on_ms c_on_ff g_off_ms c_off_ff}]
        set g [expr {([dict get $probe g_on_ms] - [dict get $probe g_off_ms]) * 1e-3}]
        set c [expr {([dict get $probe c_on_ff] - [dict get $probe c_off_ff]) * 1e-15}]
        dict set state $current [dict create cell $cell probe $probe g_cell $g c $c \
            share [expr {[dict get $cell i_m4_ma] * 1e-3}] next $g tried {} done 0]
    }

    # secant rounds over the currents that still miss the gain
    for {set round 1} {$round <= $match_runs} {incr round} {
        set runs {}
        dict for {current point} $state {
            if {[dict get $point done] ne "0"} continue
            set name split_${tag}_[label $current]_$round
            lappend runs [prepare $name [split_deck $corner $temp $vdd \
                [reference [expr {$current * 1e-3}] $temp] \
                [dict get $point share] [dict get $point next] [dict get $point c]]]
            dict set state $current name $name
        }
        if {![llength $runs]} break
        run $runs
        dict for {current point} $state {
            if {[dict get $point done] ne "0"} continue
            set name [dict get $point name]
            set tried [dict get $point tried]
            if {[failure $name] ne ""} {
                lappend tried [list [dict get $point next] "" $name]
                dict set state $current tried $tried
                dict set state $current done failed
                continue
            }
            set figures [iip3_figures $name]
            set error [expr {[dict get $point cell gain_db] - [dict get $figures gain_db]}]
            lappend tried [list [dict get $point next] $error $name]
            dict set state $current tried $tried
            if {abs($error) <= $match_db} {
                dict set state $current done 1
                continue
            }
            # more negative G_dm raises the gain
            if {[llength $tried] == 1} {
                set next [expr {[dict get $point next] - ($error > 0 ? $nudge : -$nudge)}]
            } else {
                lassign [lindex $tried end-1] g1 e1
                lassign [lindex $tried end] g2 e2
                set next [expr {$e1 == $e2 ? $g2 - $nudge : $g2 - $e2 * ($g2 - $g1) / ($e2 - $e1)}]
            }
            dict set state $current next $next
        }
    }

    puts "Yneg cell against the study element at $corner, $temp C, $vdd V"
    puts "C_dm of the element is the cell's on less off from the probe; G_dm is matched on gain"
    puts [header run]
    dict for {current point} $state {
        set probe [dict get $point probe]
        puts [format "probe at %s mA: M4 %.4f mA, cell on %.4f mS %.2f fF, off %.4f mS %.2f fF" $current \
            [dict get $probe probe_m4_ma] [dict get $probe g_on_ms] [dict get $probe c_on_ff] \
            [dict get $probe g_off_ms] [dict get $probe c_off_ff]]
        puts [row "$current cell" "" "" [dict get $names $current]]
        set index 0
        foreach try [dict get $point tried] {
            lassign $try g error name
            puts [row "$current ideal[incr index]" $g [dict get $point c] $name]
        }
        if {[dict get $point done] eq "1"} {
            puts "$current own IM3 at equal gain:[own_im3 [dict get $names $current] [lindex [dict get $point tried] end 2]]"
        } else {
            puts "$current: the gain was not matched within $match_db dB in $match_runs runs"
        }
    }
}

proc study::main {argv} {
    set argv [norma::rejoin $argv]
    lassign $argv mode corner temp vdd list second
    set counts {probe 4 ideal {6 7} cell 5 split 5}
    if {![dict exists $counts $mode] || [llength $argv] ni [dict get $counts $mode]} {
        norma::fail "usage: tclsh benches/im3_study.tcl probe|ideal|cell|split CORNER TEMP VDD ?LIST? ?LIST? ?MA?"
    }
    norma::check_corners $corner
    norma::check_temps $temp
    norma::check_vdds $vdd
    norma::need ngspice
    switch -- $mode {
        probe {probe $corner $temp $vdd}
        ideal {
            set current [lindex $argv 6]
            if {$current ne ""} {
                set current [norma::check_numbers MA "cell current" $current 0.01 3 mA]
            }
            ideal $corner $temp $vdd [norma::check_numbers LIST "G_dm fraction" $list -1 5 ""] \
                [norma::check_numbers LIST "C_dm fraction" $second -1 5 ""] $current
        }
        cell - split {
            set currents [norma::check_numbers LIST "cell current" $list 0.01 3 mA]
            [dict get {cell cell split against} $mode] $corner $temp $vdd $currents
        }
    }
}

if {[catch {study::main $argv} message]} {
    puts stderr "im3 study: $message"
    exit 1
}
