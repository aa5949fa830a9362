# bench: runs one bench of the sign-off configuration through signoff sim;
# for iip3 it also sweeps the tone power on the schematic top and plots it

proc norma::bench_names {} {
    variable root
    variable config_file
    block_names [file join $root $config_file] bench
}

namespace eval sweep {
    # tone powers of the iip3 sweep, dBm a tone
    variable levels {-50 -45 -40 -35 -30 -25 -20}
}

# Rows {level p_in_dbm fundamental_dbm product_dbm iip3_dbm} of the iip3
# run folders, one a level. Output powers are those of the differential IF
# amplitude referred to 50 ohm; the product is the larger of the two.
proc sweep::rows {levels dirs} {
    set rows {}
    foreach level $levels dir $dirs {
        lassign [iip3::amplitudes $dir] a1 a2 low high in1 in2
        set figures [iip3::figures $a1 $a2 $low $high $in1 $in2]
        lappend rows [list $level [dict get $figures p_in_dbm] [dft::dbm $a1] \
            [dft::dbm [expr {max($low, $high)}]] [dict get $figures iip3_dbm]]
    }
    return $rows
}

# The iip3 deck at each level, side by side, on the schematic top
proc sweep::run {corner temp vdd levels dir} {
    norma::need ngspice
    set runs {}
    foreach level $levels {
        set name [format "level_%s" [string map {- m . p} $level]]
        set run_dir [file join $dir $name]
        file delete -force $run_dir
        file mkdir $run_dir
        set fd [open [file join $run_dir run.sp] w]
        puts -nonewline $fd [leak::deck $corner $temp $vdd [leak::reference] "" \
            [file join $norma::root benches iip3.sp] [dict create p_tone $level]]
        close $fd
        lappend runs [list $name $run_dir run.sp]
    }
    set results [op::run_decks $runs [op::jobs]]
    set dirs {}
    foreach run $runs {
        lassign $run name run_dir
        lassign [dict get $results $name] status output errors
        leak::check_streams $status $output $errors "iip3 sweep run $run_dir"
        lappend dirs $run_dir
    }
    rows $levels $dirs
}

# Writes the rows as CSV and a PNG of fundamental and product against input
# power, with lines of slope 1 and 3 through the row at the reference level
# (the sign-off's -30 dBm) that meet at its IIP3, as the design paper's Fig. 15
proc sweep::plot {rows csv png title {reference -30}} {
    norma::need gnuplot
    if {[llength $rows] < 2} {
        norma::fail "a plot needs at least two levels, not [llength $rows]"
    }
    set anchor {}
    foreach row $rows {
        if {[llength $row] != 5} {
            norma::fail "sweep row '$row' does not hold five figures"
        }
        foreach value $row {
            if {![norma::decimal $value]} {
                norma::fail "sweep row '$row' holds '$value', not a number"
            }
        }
        if {[lindex $row 0] == $reference} {
            set anchor $row
        }
    }
    if {![llength $anchor]} {
        norma::fail "the sweep has no row at the reference level of $reference dBm"
    }
    set fd [open $csv w]
    puts $fd "level_dbm,p_in_dbm,fundamental_dbm,product_dbm,iip3_dbm"
    foreach row $rows {
        puts $fd [join $row ,]
    }
    close $fd
    lassign $anchor -> p_in fundamental product iip3
    set script [file rootname $png].gp
    set fd [open $script w]
    puts $fd "set terminal pngcairo size 800,600 noenhanced"
    puts $fd "set output '$png'"
    puts $fd "set datafile separator ','"
    puts $fd "set title '$title'"
    puts $fd "set xlabel 'input power a tone (dBm, 50 ohm)'"
    puts $fd "set ylabel 'IF output power (dBm, 50 ohm)'"
    puts $fd "set key left top"
    puts $fd "set grid"
    puts $fd "set xrange \[*:[expr {ceil($iip3) + 5}]\]"
    puts $fd [format "set label 1 'IIP3 %.1f dBm' at %g,%g right offset -1,0 point pt 7" $iip3 $iip3 [expr {$fundamental + $iip3 - $p_in}]]
    puts $fd [format "plot '%s' using 2:3 skip 1 with linespoints pt 7 title 'fundamental', \\" $csv]
    puts $fd [format "     '%s' using 2:4 skip 1 with linespoints pt 5 title 'third-order product', \\" $csv]
    puts $fd [format "     %g + (x - %g) title 'slope 1' dashtype 2, \\" $fundamental $p_in]
    puts $fd [format "     %g + 3 * (x - %g) title 'slope 3' dashtype 2" $product $p_in]
    close $fd
    if {[catch {exec gnuplot $script 2>@1} message]} {
        norma::fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        norma::fail "gnuplot wrote no $png"
    }
    return $png
}

proc bench {args} {
    set name [lindex $args 0]
    if {$name eq "" || [string match -* $name]} {
        norma::fail "usage: bench NAME ?-corners LIST? ?-temps LIST? ?-schematic 0|1? ?-levels LIST|none?"
    }
    set known [norma::bench_names]
    if {$name ni $known} {
        norma::fail "unknown bench '$name'; benches: [join $known {, }]"
    }
    set options [norma::options [lrange $args 1 end] [list corners tt temps {} schematic 0 levels $sweep::levels]]
    set corners [norma::check_corners [dict get $options corners]]
    set temps [norma::user_list -temps [dict get $options temps]]
    if {[llength $temps]} {
        set temps [norma::check_temps $temps]
    }
    set extra {}
    if {[llength $temps]} {
        lappend extra --at temp=[join $temps ,]
    }
    if {[dict get $options schematic] ni {0 1}} {
        norma::fail "-schematic takes 0 or 1"
    }
    if {[dict get $options schematic]} {
        lappend extra --schematic
    }
    set levels [dict get $options levels]
    if {$levels eq "none" || $name ne "iip3"} {
        set levels {}
    } else {
        set levels [norma::check_numbers -levels "tone power" [norma::user_list -levels $levels] -60 0 dBm]
    }
    set failed {}
    foreach corner $corners {
        if {[catch {norma::run signoff sim $norma::config_file $name --corner $corner {*}$extra}]} {
            lappend failed $corner
        }
    }
    if {[llength $levels]} {
        uplevel #0 [list source [file join $norma::root lib leak.tcl]]
        uplevel #0 [list source [file join $norma::root benches iip3_post.tcl]]
        if {![llength $temps]} {
            set temps 27
        }
        set dir [file join $norma::root build bench iip3_sweep]
        file mkdir $dir
        foreach corner $corners {
            foreach temp $temps {
                set tag ${corner}_[string map {- m} $temp]
                if {[catch {
                    set rows [sweep::run $corner $temp 1.8 $levels [file join $dir $tag]]
                    set png [sweep::plot $rows [file join $dir $tag.csv] [file join $dir $tag.png] \
                        "norma_mixer iip3 at $corner, $temp C, 1.8 V (schematic)"]
                    puts "iip3 sweep at $corner, $temp C, 1.8 V: $png"
                } message]} {
                    puts stderr "iip3 sweep at $corner, $temp C: $message"
                    lappend failed "$corner $temp C (sweep)"
                }
            }
        }
    }
    if {[llength $failed]} {
        norma::fail "signoff sim of $name failed at [join $failed {, }]"
    }
}
