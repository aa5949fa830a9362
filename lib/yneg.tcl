# yneg: the cancellation targets of (9) and (18), and the Yneg cell sized for them

source [file join $norma::root lib equations.tcl]
source [file join $norma::root lib op.tcl]
source [file join $norma::root lib wiring.tcl]
source [file join $norma::root lib leak.tcl]

namespace eval yneg {
    variable steps 50
    variable tolerance 1e-9
    # the partial-cancellation range of (A3) is scanned in this many points
    # for the root of (18)
    variable scan 400
}

# The cell model from op figures

# Unit figures of one op row, in SI units
proc yneg::unit {row} {
    set matrix {}
    foreach pair {gg gd gs dg dd ds sg sd ss} {
        dict set matrix $pair [list \
            [expr {[dict get $row m4_g_${pair}_ms] * 1e-3}] \
            [expr {[dict get $row m4_c_${pair}_ff] * 1e-15}]]
    }
    set unit [dict create \
        i4 [expr {[dict get $row m4_id_ma] * 1e-3}] \
        gm4 [expr {[dict get $row m4_gm_ms] * 1e-3}] \
        ceiling [dict get $row m4_gm_id_wi] \
        matrix $matrix \
        i5 [expr {[dict get $row m5_id_ma] * 1e-3}] \
        gm5 [expr {[dict get $row m5_gm_ms] * 1e-3}] \
        gmb5 [expr {[dict get $row m5_gmb_ms] * 1e-3}] \
        gds5 [expr {[dict get $row m5_gds_ms] * 1e-3}] \
        cds5 [expr {[dict get $row m5_cds_ff] * 1e-15}] \
        mim [expr {[dict get $row mim_unit_ff] * 1e-15}] \
        rg [expr {[dict get $row rg_kohm] * 1e3}] \
        crg [expr {[dict get $row rg_c_ff] * 1e-15}]]
    foreach key {i4 gm4 ceiling i5 mim rg} {
        if {[dict get $unit $key] <= 0} {
            norma::fail "op gives the unit's $key as [dict get $unit $key]; it must be positive"
        }
    }
    if {[dict get $unit gm4] / [dict get $unit i4] >= [dict get $unit ceiling]} {
        norma::fail "op gives the M4 unit a g_m/I_D of [format %.2f [expr {[dict get $unit gm4] / [dict get $unit i4]}]] 1/V, at or above its weak-inversion ceiling of [format %.2f [dict get $unit ceiling]] 1/V"
    }
    return $unit
}

# The M4 unit at n4 units a side. Without a current, each unit keeps the
# current op gave it. With one, the unit's g_m follows its current density by
# the interpolation gm/I = ceiling * 2/(1 + sqrt(1 + 4 IC)), with IC
# calibrated at op's own point, and every conductance of the matrix scales
# with it while the capacitances stay.
proc yneg::scaled {unit n4 current} {
    set i0 [dict get $unit i4]
    set gm0 [dict get $unit gm4]
    set ceiling [dict get $unit ceiling]
    if {$current eq ""} {
        set current [expr {$n4 * $i0}]
        set factor 1.0
    } else {
        set ratio [expr {$ceiling * $i0 / $gm0}]
        set ic0 [expr {((2.0 * $ratio - 1.0) ** 2 - 1.0) / 4.0}]
        set i [expr {$current / $n4}]
        set ic [expr {$ic0 * $i / $i0}]
        set gm [expr {$i * $ceiling * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
        set factor [expr {$gm / $gm0}]
    }
    set matrix {}
    dict for {pair value} [dict get $unit matrix] {
        lassign $value g c
        dict set matrix $pair [list [expr {$g * $factor}] $c]
    }
    dict create current $current matrix $matrix gm [expr {$gm0 * $factor}]
}

# The cell at n4 M4 units and cs farad between the sources, with the M5 count
# that carries the current, as the plain form and the nodal form take it.
# source_ohm, the supply wiring above each M5 unit's source, degenerates M5 and
# lowers the current by g_m5 R/(1 + (g_m5 + g_mb5) R), and the M4 unit follows
# its lower current.
proc yneg::cell {unit n4 cs current counts {source_ohm 0.0}} {
    set nominal [expr {$current eq "" ? $n4 * [dict get $unit i4] : $current}]
    set actual $current
    if {$source_ohm > 0} {
        set gm5 [dict get $unit gm5]
        set loss [expr {$gm5 * $source_ohm / (1.0 + ($gm5 + [dict get $unit gmb5]) * $source_ohm)}]
        set actual [expr {$nominal * (1.0 - $loss)}]
    }
    set m4 [scaled $unit $n4 $actual]
    set n5 [expr {$nominal / [dict get $unit i5]}]
    dict create \
        gm4 [expr {$n4 * [dict get $m4 gm]}] \
        m4 [eq::scale_matrix [dict get $m4 matrix] $n4] \
        gds5 [expr {$n5 * [dict get $unit gds5]}] \
        cds5 [expr {$n5 * [dict get $unit cds5]}] \
        cs $cs \
        cc [expr {[dict get $counts cc] * [dict get $unit mim]}] \
        rg [expr {[dict get $counts rg] * [dict get $unit rg]}] \
        crg [dict get $unit crg] \
        n5 $n5 \
        current [dict get $m4 current]
}

# The cell as design/sizes.tcl has it, with or without its supply wiring
proc yneg::present_cell {unit present {source_ohm 0.0}} {
    set counts [dict create cc [dict get $present cc] rg [dict get $present rg]]
    cell $unit [dict get $present m4] [expr {[dict get $present cs] * [dict get $unit mim]}] "" $counts $source_ohm
}

proc yneg::source_of {wiring} {
    expr {[dict exists $wiring m5_source_ohm] ? [dict get $wiring m5_source_ohm] : 0.0}
}

proc yneg::plain {cell omega} {
    eq::yneg_plain [dict get $cell gm4] [dict get $cell gds5] [dict get $cell cds5] [dict get $cell cs] $omega
}

proc yneg::nodal {cell wiring omega} {
    eq::yneg_nodal [dict filter $cell key m4 gds5 cds5 cs cc rg crg] [dict remove $wiring m5_source_ohm] $omega
}

# Inversion

# Closed-form start from the plain form with g_ds5 = 0: x = G/(wC) = w/w_t,
# C = -2 C_neg (1 + x^2), g_m4 = w C / x. Returns {g_m4 C}.
proc yneg::closed_form {target omega} {
    lassign $target gneg cneg
    if {$gneg >= 0 || $cneg >= 0} {
        norma::fail "no physical solution: the target G_neg = [format %.4g [expr {$gneg * 1e3}]] mS, C_neg = [format %.4g [expr {$cneg * 1e15}]] fF needs both negative"
    }
    set x [expr {$gneg / ($omega * $cneg)}]
    set c [expr {-2.0 * $cneg * (1.0 + $x * $x)}]
    list [expr {$omega * $c / $x}] $c
}

# Damped Newton iteration on {n4 cs} until the model meets the target; form
# is plain or nodal. Each step is halved until the error falls. Returns the
# converged {n4 cs steps}; a run that has not converged in its step count fails.
proc yneg::newton {form target start unit current counts wiring omega} {
    variable steps
    variable tolerance
    lassign $start n4 cs
    set error [mismatch $form $target $n4 $cs $unit $current $counts $wiring $omega]
    for {set step 1} {$step <= $steps} {incr step} {
        if {[lindex $error 0] < $tolerance} {
            return [list $n4 $cs [expr {$step - 1}]]
        }
        lassign $error size rg rc
        # Jacobian by differences, relative to each unknown
        set dn [expr {1e-6 * $n4}]
        set dc [expr {1e-6 * abs($cs) + 1e-18}]
        lassign [mismatch $form $target [expr {$n4 + $dn}] $cs $unit $current $counts $wiring $omega] - rg_n rc_n
        lassign [mismatch $form $target $n4 [expr {$cs + $dc}] $unit $current $counts $wiring $omega] - rg_c rc_c
        set a [expr {($rg_n - $rg) / $dn}]
        set b [expr {($rg_c - $rg) / $dc}]
        set c [expr {($rc_n - $rc) / $dn}]
        set d [expr {($rc_c - $rc) / $dc}]
        set det [expr {$a * $d - $b * $c}]
        if {$det == 0} {
            norma::fail "the $form-form Newton iteration met a singular Jacobian at step $step"
        }
        set step_n [expr {-($d * $rg - $b * $rc) / $det}]
        set step_c [expr {-($a * $rc - $c * $rg) / $det}]
        set damping 1.0
        while 1 {
            set n_next [expr {$n4 + $damping * $step_n}]
            set c_next [expr {$cs + $damping * $step_c}]
            if {$n_next > 0} {
                set next [mismatch $form $target $n_next $c_next $unit $current $counts $wiring $omega]
                if {[lindex $next 0] < $size} {
                    break
                }
            }
            set damping [expr {$damping / 2.0}]
            if {$damping < 1e-6} {
                norma::fail "the $form-form Newton iteration stalled at step $step with an error of [format %.3g $size]"
            }
        }
        set n4 $n_next
        set cs $c_next
        set error $next
    }
    if {[lindex $error 0] < $tolerance} {
        return [list $n4 $cs $steps]
    }
    norma::fail "the $form-form Newton iteration has not converged in $steps steps (error [format %.3g [lindex $error 0]])"
}

# Error of the model against the target, each part relative to its target,
# as {largest g_part c_part}
proc yneg::mismatch {form target n4 cs unit current counts wiring omega} {
    lassign $target gt ct
    set cell [cell $unit $n4 $cs $current $counts [expr {$form eq "nodal" ? [source_of $wiring] : 0.0}]]
    if {$form eq "plain"} {
        lassign [plain $cell $omega] g c
    } else {
        lassign [nodal $cell $wiring $omega] g c
    }
    set rg [expr {($g - $gt) / abs($gt)}]
    set rc [expr {($c - $ct) / abs($ct)}]
    list [expr {max(abs($rg), abs($rc))}] $rg $rc
}

# Both forms inverted for a target. Returns a dict with the plain and nodal
# solutions, each {n4 cs steps}; a solution with C_s at or below zero, or
# with g_m4/I above the unit's weak-inversion ceiling, fails.
proc yneg::invert {target unit current counts wiring omega} {
    lassign [closed_form $target $omega] gm4 c
    if {$current ne ""} {
        set need [expr {$gm4 / $current}]
        if {$need >= [dict get $unit ceiling]} {
            norma::fail "no physical solution: g_m4/I of [format %.2f $need] 1/V is above the M4 unit's weak-inversion ceiling of [format %.2f [dict get $unit ceiling]] 1/V"
        }
        # the unit count whose interpolated g_m gives gm4 at this current
        set n4 [count_for $unit $gm4 $current]
    } else {
        set n4 [expr {$gm4 / [dict get $unit gm4]}]
    }
    set start_cell [cell $unit $n4 0.0 $current $counts]
    set cs [expr {($c - [dict get $start_cell cds5]) / 2.0}]
    set plain [newton plain $target [list $n4 $cs] $unit $current $counts $wiring $omega]
    physical plain $plain $unit $current $counts
    set nodal [newton nodal $target [lrange $plain 0 1] $unit $current $counts $wiring $omega]
    physical nodal $nodal $unit $current $counts
    dict create plain $plain nodal $nodal
}

# The even counts on either side of a count, at least 2
proc yneg::even_neighbours {count} {
    set low [expr {max(2, 2 * int(floor($count / 2.0)))}]
    lsort -unique -integer [list $low [expr {max(2, 2 * int(ceil($count / 2.0)))}]]
}

proc yneg::count_for {unit gm4 current} {
    # gm4 = current * ceiling * 2/(1 + sqrt(1 + 4 IC)); IC = IC0 i/i0
    set ceiling [dict get $unit ceiling]
    set i0 [dict get $unit i4]
    set ratio [expr {$ceiling * $i0 / [dict get $unit gm4]}]
    set ic0 [expr {((2.0 * $ratio - 1.0) ** 2 - 1.0) / 4.0}]
    set root [expr {2.0 * $current * $ceiling / $gm4 - 1.0}]
    set ic [expr {($root * $root - 1.0) / 4.0}]
    expr {$ic0 * $current / ($i0 * $ic)}
}

proc yneg::physical {form solution unit current counts} {
    lassign $solution n4 cs
    if {$cs <= 0} {
        norma::fail "no physical solution: the $form form needs C_s of [format %.4g [expr {$cs * 1e15}]] fF, at or below zero"
    }
    set m4 [scaled $unit $n4 $current]
    set ratio [expr {[dict get $m4 gm] * $n4 / [dict get $m4 current]}]
    if {$ratio >= [dict get $unit ceiling]} {
        norma::fail "no physical solution: the $form form needs g_m4/I of [format %.2f $ratio] 1/V, at or above the unit's weak-inversion ceiling of [format %.2f [dict get $unit ceiling]] 1/V"
    }
}

# Targets

# The op row of a condition, from the CSV. A missing column, a short row, a
# figure that is not a finite decimal number and a figure of exactly 0 (op
# never measures one) each fail.
proc yneg::op_row {csv corner temp vdd lo} {
    set missing [missing_columns $csv]
    if {[llength $missing]} {
        norma::fail "$csv has no column '[lindex $missing 0]'"
    }
    set row [find_row $csv $corner $temp $vdd $lo]
    if {![dict size $row]} {
        norma::fail "$csv has no row at $corner, $temp C, $vdd V, LO at the $lo"
    }
    foreach name [op::figure_names] {
        if {![norma::decimal [dict get $row $name]]} {
            norma::fail "$csv: $name is '[dict get $row $name]' at $corner, $temp C, $vdd V, not a finite decimal number"
        }
        if {[dict get $row $name] == 0} {
            norma::fail "$csv: $name is exactly 0 at $corner, $temp C, $vdd V"
        }
    }
    return $row
}

# The crossing and peak rows of a condition
proc yneg::op_rows {csv corner temp vdd} {
    list [op_row $csv $corner $temp $vdd cross] [op_row $csv $corner $temp $vdd peak]
}

# Columns of op's figures that the CSV's header lacks
proc yneg::missing_columns {csv} {
    set header [split [lindex [split [norma::read_file $csv] \n] 0] ,]
    lmap name [concat {corner vdd temp lo} [op::figure_names]] {
        if {$name in $header} continue
        set name
    }
}

# The CSV's row of a condition as a dict, or an empty dict
proc yneg::find_row {csv corner temp vdd lo} {
    foreach row [norma::csv_rows $csv] {
        if {[dict get $row corner] eq $corner && [dict get $row lo] eq $lo
                && [norma::decimal [dict get $row temp]] && [dict get $row temp] == $temp
                && [norma::decimal [dict get $row vdd]] && [dict get $row vdd] == $vdd} {
            return $row
        }
    }
    return {}
}

# (18): complete IM3 cancellation at the LO peak. With D = g_m1 + g_ds3 +
# 2G_neg and C_neg = -C_tail/2, (15) is zero where
#   g_m1 P3(-g_m3/D) + (D - g_m1) (g_m3/D)^3 P1 = 0,
# P3 and P1 being the third-order Taylor polynomials of M3 and M1 along the
# ratio of drain to gate swing that (16) and (17) give. The root is searched
# in the partial-cancellation range 0 < D <= g_m1. Returns {G_neg C_neg}.
proc yneg::im3_target {row steps} {
    set gm1 [expr {[dict get $row m1_gm_ms] * 1e-3}]
    set gm3 [expr {[dict get $row m3_gm_ms] * 1e-3}]
    set gds3 [expr {[dict get $row m3_gds_ms] * 1e-3}]
    set ctail [expr {[dict get $row c_tail_ff] * 1e-15}]
    # R_L of one output from its drop and half the loads' current
    set rl [expr {([dict get $row vdd] - [dict get $row v_if_v]) / ([dict get $row i_loads_ma] * 1e-3 / 2.0)}]
    set m3 [lmap k {k30 k21 k12 k03} {dict get $row m3_$k}]
    set m1 [lmap k {k30 k21 k12 k03} {dict get $row m1_$k}]
    set d [eq::im3_root $gm1 $gm3 $rl $m3 $m1 $steps]
    list [expr {($d - $gm1 - $gds3) / 2.0}] [expr {-$ctail / 2.0}]
}

# The switch pair's own rise and fall fraction. Extrapolated from its slope
# at the crossing, the pair steers the whole side current once the
# differential LO passes 2 i_m1/g_m1, and a sine of 2 V_LO peak spends
# (2/pi) asin of that over 2 V_LO of its period inside that range.
proc yneg::steering_alpha {row} {
    set range [expr {2.0 * [dict get $row i_m1_ma] / [dict get $row m1_gm_ms]}]
    set swing [expr {2.0 * $op::lo_peak}]
    if {$range >= $swing} {
        norma::fail [format "the switch pair steers fully only past %.3f V, more than the LO's %.3f V peak" $range $swing]
    }
    expr {2.0 / acos(-1) * asin($range / $swing)}
}

proc yneg::flicker_target {row alpha} {
    if {$alpha eq "steering"} {
        set alpha [steering_alpha $row]
    }
    eq::flicker_target \
        [expr {[dict get $row m1_gm_ms] * 1e-3}] \
        [expr {[dict get $row m3_gds_ms] * 1e-3}] \
        [expr {[dict get $row c_tail_ff] * 1e-15}] $alpha
}

# The command

proc yneg {args} {
    set default_extracted [file join $norma::root build extracted norma_yneg.spice]
    set options [norma::options $args [list goal "" flo 0.9e9 corner tt temp 27 vdd 1.8 alpha 0.2 \
        current "" extracted $default_extracted csv [file join $norma::root build op op.csv] \
        null "" null-cell sized null-rounds 2 null-cap 0.75]]
    set goal [dict get $options goal]
    if {$goal ni {im3 flicker}} {
        norma::fail "-goal must be im3 or flicker, not '$goal'"
    }
    set null [dict get $options null]
    if {$null eq ""} {
        set null [dict get {im3 none flicker search} $goal]
    }
    if {$null ni {search grid none}} {
        norma::fail "-null must be search, grid or none, not '$null'"
    }
    if {$goal eq "im3" && $null ne "none"} {
        norma::fail "-null $null searches the leakage null, which only -goal flicker aims at"
    }
    set null_cell [dict get $options null-cell]
    if {$null_cell ni {present sized}} {
        norma::fail "-null-cell must be present or sized, not '$null_cell'"
    }
    set rounds [dict get $options null-rounds]
    if {![regexp {^[1-9]$} $rounds]} {
        norma::fail "-null-rounds must be a whole number from 1 to 9, not '$rounds'"
    }
    set cap [lindex [norma::check_numbers -null-cap "cap of the null search over the M3 current" [list [dict get $options null-cap]] 0.1 1.0 ""] 0]
    set corner [dict get $options corner]
    if {[llength [norma::user_list -corner $corner]] != 1} {
        norma::fail "-corner takes one corner"
    }
    norma::check_corners $corner
    set temp [norma::check_temps [dict get $options temp]]
    set vdd [norma::check_vdds [dict get $options vdd]]
    if {[llength $temp] != 1 || [llength $vdd] != 1} {
        norma::fail "-temp and -vdd take one value each"
    }
    set flo [dict get $options flo]
    norma::check_numbers -flo "LO frequency" [list $flo] 1e6 100e9 Hz
    set alpha [dict get $options alpha]
    if {$alpha ne "steering"} {
        norma::check_numbers -alpha "rise and fall fraction" [list $alpha] 0.001 0.333 ""
    }
    set current [dict get $options current]
    if {$current ne ""} {
        norma::check_numbers -current "Yneg current" [list $current] 0.01 5 mA
        set current [expr {$current * 1e-3}]
    }
    set omega [expr {2.0 * acos(-1) * $flo}]

    # Every input is read before anything is simulated: the op CSV when one
    # serves the condition, and the extracted netlist
    set csv [dict get $options csv]
    if {$csv eq ""} {
        norma::fail "-csv needs a file name"
    }
    set csv [file normalize $csv]
    if {[file isdirectory $csv]} {
        norma::fail "-csv $csv is a folder, not a file"
    }
    lassign [yneg::usable_csv $csv $corner $temp $vdd] found reasons
    if {$found ne ""} {
        lassign [yneg::op_rows $found $corner $temp $vdd] row_cross row_peak
    }
    set extracted [dict get $options extracted]
    if {$extracted ni {"" none}} {
        if {[file isdirectory $extracted]} {
            norma::fail "-extracted $extracted is a folder, not a netlist"
        }
        if {$extracted eq $default_extracted} {
            yneg::extract $extracted
        }
        set subckt [wiring::read_subckt $extracted norma_yneg]
    }
    norma::need ngspice

    # op figures, run again when missing or older than the sizes
    if {$found eq ""} {
        set found [yneg::run_op $csv $corner $temp $vdd $reasons]
        lassign [yneg::op_rows $found $corner $temp $vdd] row_cross row_peak
    }

    # wiring of the extracted cell, or none
    if {$extracted in {"" none}} {
        set wiring {}
        set wiring_from "none (schematic)"
    } else {
        set wiring [wiring::lump $extracted $subckt]
        set wiring_from $extracted
    }

    # target
    if {$goal eq "flicker"} {
        set row $row_cross
        set target [yneg::flicker_target $row $alpha]
        set equation "(9), alpha = $alpha, LO at the crossing"
        if {$alpha eq "steering"} {
            set equation "(9), alpha = [format %.3f [yneg::steering_alpha $row]] from the switch pair's steering range, LO at the crossing"
        }
    } else {
        set row $row_peak
        set target [yneg::im3_target $row $yneg::scan]
        set equation "(18), LO at the peak"
    }
    set unit [yneg::unit $row_cross]
    if {[catch {sizes::load [file join $norma::root design sizes.tcl]; sizes::yneg} present]} {
        norma::fail $present
    }
    set counts [dict create cc [dict get $present cc] rg [dict get $present rg]]
    set solution [yneg::invert $target $unit $current $counts $wiring $omega]
    puts [yneg::report $goal $equation $corner $temp $vdd $flo $row_cross $target $unit $current $counts $wiring $wiring_from $solution $present $omega]
    if {$null eq "none"} {
        return
    }

    lassign [yneg::null_cell $null_cell $present $solution $target $unit $current $counts $wiring $omega $row_cross] cell netlist_dir
    if {$null eq "search"} {
        set found [yneg::null_search $corner $temp $vdd $row_cross $alpha $cell $netlist_dir $rounds $omega $cap]
        puts [yneg::null_report $corner $temp $vdd $cell $found]
    } else {
        yneg::null_grid $cell $netlist_dir $alpha $rounds $omega $cap
    }
}

# The extracted cell, extracted again by signoff when missing or older than
# its layout
proc yneg::extract {path} {
    set gds [file join $norma::root build gds norma_yneg.gds]
    if {![file exists $gds]} {
        norma::fail "$gds is missing; build the layout with make, or give -extracted none"
    }
    if {[file exists $path] && [file mtime $path] >= [file mtime $gds]} {
        return
    }
    norma::run signoff extract $norma::config_file norma_yneg
    if {![file exists $path]} {
        norma::fail "signoff extract did not write $path"
    }
}

# The op CSV that serves the condition, the given one or the one that an
# earlier run wrote beside it, as {path reasons}; path is empty when neither
# does, and reasons then says why
proc yneg::usable_csv {csv corner temp vdd} {
    set reasons {}
    foreach candidate [list $csv [file join [file dirname $csv] yneg op.csv]] {
        set reason [unusable $candidate $corner $temp $vdd]
        if {$reason eq ""} {
            return [list $candidate {}]
        }
        lappend reasons "$candidate $reason"
    }
    list "" $reasons
}

# op at the condition, into a folder beside the given CSV; the reason is printed
proc yneg::run_op {csv corner temp vdd reasons} {
    set top [file join [file dirname $csv] yneg]
    puts "running op at $corner, $temp C, $vdd V in $top, since [join $reasons {, and }]"
    set rows [op::grid [list $corner] [list $temp] [list $vdd] $top [op::jobs]]
    op::csv $rows [file join $top op.csv]
    return [file join $top op.csv]
}

# Why a CSV can't serve the condition, or "" when it can
proc yneg::unusable {csv corner temp vdd} {
    if {![file exists $csv]} {
        return "is missing"
    }
    foreach source [list [file join $norma::root design sizes.tcl] [file join $norma::root lib sizes.tcl] \
            [file join $norma::root lib op.tcl] [file join $norma::root benches standins.sp]] {
        if {[file mtime $source] > [file mtime $csv]} {
            return "is older than [file tail $source]"
        }
    }
    set missing [missing_columns $csv]
    if {[llength $missing]} {
        return "has a garbled header, without the column '[lindex $missing 0]'"
    }
    foreach lo {cross peak} {
        if {![dict size [find_row $csv $corner $temp $vdd $lo]]} {
            return "has no row at $corner, $temp C, $vdd V, LO at the $lo"
        }
    }
    return ""
}

# The nodal solution {n4 cs} rounded to even counts: of the four pairs of
# even neighbours, the one whose nodal form, with the supply wiring, lies
# nearest the target by the larger relative error of its two parts. Returns
# {n4 cs_units distance cell}.
proc yneg::rounded {solution target unit current counts wiring omega} {
    lassign $solution n4 cs
    lassign $target gt ct
    set mim [dict get $unit mim]
    set best {}
    foreach n4_even [even_neighbours $n4] {
        foreach cs_even [even_neighbours [expr {$cs / $mim}]] {
            set trial [cell $unit $n4_even [expr {$cs_even * $mim}] $current $counts [source_of $wiring]]
            lassign [nodal $trial $wiring $omega] g c
            set distance [expr {max(abs($g - $gt) / abs($gt), abs($c - $ct) / abs($ct))}]
            if {![llength $best] || $distance < [lindex $best 2]} {
                set best [list $n4_even $cs_even $distance $trial]
            }
        }
    }
    return $best
}

# Summary of the rounded cell: its M5 count (even, at least 2), its current
# and the present one (M5 units times the unit current), in mA, and the share
# of the M3 current of one side at the LO crossing, in percent. The crossing
# row is taken for both goals, since the cell's current is set there and the
# unit figures come from it.
proc yneg::sizes_summary {cell unit present row_cross} {
    if {[dict get $row_cross lo] ne "cross"} {
        error "yneg::sizes_summary: the share is taken at the LO crossing, not at [dict get $row_cross lo]"
    }
    set n5 [expr {max(2, 2 * round([dict get $cell n5] / 2.0))}]
    set current_ma [expr {$n5 * [dict get $unit i5] * 1e3}]
    dict create n5 $n5 current_ma $current_ma \
        present_ma [expr {[dict get $present m5] * [dict get $unit i5] * 1e3}] \
        share_pct [expr {100.0 * $current_ma / [dict get $row_cross i_m3_ma]}]
}

proc yneg::report {goal equation corner temp vdd flo row target unit current counts wiring wiring_from solution present omega} {
    lassign $target gt ct
    set text "yneg -goal $goal at $corner, $temp C, $vdd V, f_LO = [format %g $flo] Hz\n"
    append text "target from $equation\n"
    append text [format "  %-40s %10.4f mS\n" "G_neg" [expr {$gt * 1e3}]]
    append text [format "  %-40s %10.2f fF\n" "C_neg (-C_tail/2)" [expr {$ct * 1e15}]]
    append text "wiring: $wiring_from\n"
    if {[llength $wiring]} {
        append text [format "  %-6s %14s %14s %14s\n" net "R to M4 (ohm)" "C to supplies" "C to signals"]
        dict for {net figures} [wiring::summary $wiring] {
            lassign $figures ohm ground coupling
            set ohm [expr {[string is double -strict $ohm] ? [format %.1f $ohm] : $ohm}]
            append text [format "  %-6s %14s %11.2f fF %11.2f fF\n" $net $ohm [expr {$ground * 1e15}] [expr {$coupling * 1e15}]]
        }
        dict for {net conductances} [dict get $wiring tails] {
            lassign $conductances - pin device
            append text "  $net: Cc plates on a node of their own, pin to plates [wiring::resistance_text $pin], M4 end to plates [wiring::resistance_text $device]\n"
        }
    }
    append text "\n"
    set mim [dict get $unit mim]
    set header [format "%-36s %12s %12s %12s" "" "present" "plain form" "nodal form"]
    append text $header\n
    set cells {}
    set n5_present [dict get $present m5]
    lappend cells present [present_cell $unit $present]
    foreach form {plain nodal} {
        lassign [dict get $solution $form] n4 cs steps
        lappend cells $form [cell $unit $n4 $cs $current $counts]
    }
    # counts: continuous, then rounded (M4 and M5 even, Cs in even units)
    set columns {}
    foreach {name cell} $cells {
        if {$name eq "present"} {
            lappend columns [list [dict get $present m4] [dict get $present cs] [dict get $present m5] \
                [expr {[dict get $cell current] * 1e3}]]
        } else {
            lassign [dict get $solution $name] n4 cs
            lappend columns [list $n4 [expr {$cs / $mim}] [dict get $cell n5] [expr {[dict get $cell current] * 1e3}]]
        }
    }
    foreach {label index format} {
        "M4 units a side" 0 %12.2f "Cs units (leaf_mim)" 1 %12.2f "M5 units a side" 2 %12.2f "Yneg current a side (mA)" 3 %12.4f
    } {
        set line [format "%-36s" $label]
        foreach column $columns {
            append line " [format $format [lindex $column $index]]"
        }
        append text $line\n
    }
    set reference [expr {[dict get $unit i5] * 1e6}]
    append text [format "%-36s %12.2f uA a unit of M5 (the mirror's reference)\n" "M5 unit current" $reference]
    set line [format "%-36s" "Newton steps"]
    append line [format " %12s" -]
    foreach form {plain nodal} {
        append line [format " %12d" [lindex [dict get $solution $form] 2]]
    }
    append text $line\n\n

    lassign [rounded [dict get $solution nodal] $target $unit $current $counts $wiring $omega] n4_even cs_even - rounded
    set sizes [sizes_summary $rounded $unit $present $row]
    append text "sizes for norma_yneg (nodal form, rounded to even counts)\n"
    append text [format "  %-34s %6d   (now %d)\n" "M4 units a side" $n4_even [dict get $present m4]]
    append text [format "  %-34s %6d   (now %d)\n" "Cs units" $cs_even [dict get $present cs]]
    append text [format "  %-34s %6d   (now %d)\n" "M5 units a side" [dict get $sizes n5] $n5_present]
    append text [format "  %-34s %8.4f mA (now %.4f mA)\n" "Yneg current a side" [dict get $sizes current_ma] [dict get $sizes present_ma]]
    append text [format "  %-34s %8.1f %%\n" "share of the M3 current, LO crossing" [dict get $sizes share_pct]]
    append text "\n"
    set present_cell [present_cell $unit $present [source_of $wiring]]
    set rounded_plain [cell $unit $n4_even [expr {$cs_even * $mim}] $current $counts]
    append text [format "%-36s %12s %12s %12s %12s\n" "predicted at" "G_dm (mS)" "C_dm (fF)" "G_cm (mS)" "C_cm (fF)"]
    foreach {label cell} [list "present sizes, plain form" [lindex $cells 1] "present sizes, nodal form" $present_cell \
            "rounded sizes, plain form" $rounded_plain "rounded sizes, nodal form" $rounded] {
        if {[string match *plain* $label]} {
            lassign [plain $cell $omega] g c
            append text [format "%-36s %12.4f %12.2f %12s %12s\n" $label [expr {$g * 1e3}] [expr {$c * 1e15}] - -]
        } else {
            lassign [nodal $cell $wiring $omega] g c gcm ccm
            append text [format "%-36s %12.4f %12.2f %12.4f %12.2f\n" $label [expr {$g * 1e3}] [expr {$c * 1e15}] [expr {$gcm * 1e3}] [expr {$ccm * 1e15}]]
        }
    }
    return $text
}

# Null search

# The cell whose null is searched on the schematic top, the present one or
# the sized one rounded to even counts, as {cell netlist_dir}
proc yneg::null_cell {which present solution target unit current counts wiring omega row_cross} {
    if {$which eq "present"} {
        set cell [dict create m4 [dict get $present m4] m5 [dict get $present m5] cs [dict get $present cs]]
        set netlist_dir [file join $norma::root netlist]
    } else {
        lassign [rounded [dict get $solution nodal] $target $unit $current $counts $wiring $omega] n4 cs - sized
        set cell [dict create m4 $n4 m5 [dict get [sizes_summary $sized $unit $present $row_cross] n5] cs $cs]
        set netlist_dir [cell_netlist $cell]
    }
    dict set cell cc [dict get $present cc]
    dict set cell rg [dict get $present rg]
    list $cell $netlist_dir
}

# The schematic netlists of a cell other than the present one, written by the
# netlist writer from a copy of the sizes with the cell's counts
proc yneg::cell_netlist {cell} {
    dict with cell {}
    set dir [file join $norma::root build leak cell_${m4}_${m5}_$cs]
    file mkdir $dir
    set text [norma::read_file [file join $norma::root design sizes.tcl]]
    foreach {entry value} [list m4_units $m4 m5_units $m5 cs_units $cs] {
        if {[regsub -line "^(set size\\(yneg\\.$entry\\)\\s+)\\S+\\s*$" $text "\\1$value" text] != 1} {
            norma::fail "design/sizes.tcl does not set yneg.$entry once"
        }
    }
    set sizes [file join $dir sizes.tcl]
    set fd [open $sizes w]
    puts -nonewline $fd $text
    close $fd
    norma::run [info nameofexecutable] [file join $norma::root design netlist.tcl] -sizes $sizes $dir
    return $dir
}

# The cell current (A a side) at which the cell's nodal G_dm, without wiring
# as on the schematic top, meets the G_neg target, by bisection below cap
proc yneg::equation_current {unit cell target cap omega} {
    set goal [lindex $target 0]
    set counts [dict create cc [dict get $cell cc] rg [dict get $cell rg]]
    set cs [expr {[dict get $cell cs] * [dict get $unit mim]}]
    set n4 [dict get $cell m4]
    set low [expr {0.02 * $cap}]
    set high $cap
    set g_low [lindex [nodal [cell $unit $n4 $cs $low $counts] {} $omega] 0]
    set g_high [lindex [nodal [cell $unit $n4 $cs $high $counts] {} $omega] 0]
    if {($g_low - $goal) * ($g_high - $goal) > 0} {
        norma::fail [format "the cell's G_dm runs from %.4g to %.4g mS between %.4g and %.4g mA, and never meets the target %.4g mS" \
            [expr {$g_low * 1e3}] [expr {$g_high * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}] [expr {$goal * 1e3}]]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set g [lindex [nodal [cell $unit $n4 $cs $middle $counts] {} $omega] 0]
        if {($g - $goal) * ($g_low - $goal) > 0} {
            set low $middle
            set g_low $g
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# The null at one condition from its op row: the start from (9), the cap at
# the M3 current of a side
# The search starts from the current of (9), or from the cell's current at
# the stand-ins' reference where the cell can't meet (9) below the cap. No
# run reaches the cap, a fraction of the M3 current, since switches starved
# by the cell give a second zero: at ss, -40 C, 2.0 V it lay near 0.76 of
# the M3 current, with the null at 0.32.
proc yneg::null_search {corner temp vdd row alpha cell netlist_dir rounds omega fraction} {
    set target [flicker_target $row $alpha]
    set cap [expr {$fraction * [dict get $row i_m3_ma] * 1e-3}]
    set unit [unit $row]
    set from "(9)"
    if {[catch {equation_current $unit $cell $target $cap $omega} start options]} {
        if {[dict get $options -errorcode] ne "NORMA"} {
            return -options $options $start
        }
        set from "the stand-ins' reference, since $start"
        set start [expr {[dict get $cell m5] * [leak::reference] * ($temp + 273.15) / $leak::reference_kelvin}]
    }
    set tag [string map {. p - m} null_${corner}_${temp}_$vdd]
    # a round is one run a worker, and at least four runs to bracket in
    set count [expr {max(4, [op::jobs])}]
    set found [leak::null_at $corner $temp $vdd $start $cap [dict get $cell m5] $netlist_dir $tag $count $rounds]
    dict set found m3_ma [dict get $row i_m3_ma]
    dict set found cap_ma [expr {$cap * 1e3}]
    dict set found equation_ma [expr {$start * 1e3}]
    dict set found from $from
    return $found
}

proc yneg::null_report {corner temp vdd cell found} {
    dict with found {}
    set text "leakage null of the cell ([dict get $cell m4], [dict get $cell m5], [dict get $cell cs] units of M4, M5, Cs) on the schematic top at $corner, $temp C, $vdd V\n"
    append text "  searched by the leak bench's projected output in $runs runs, below [format %.3f $cap_ma] mA, a cap on the M3 current of [format %.3f $m3_ma] mA\n"
    append text [format "  %-44s %8s %8s %10s\n" "" "mA" "share" "reduction"]
    append text "  start from $from\n"
    append text [format "  %-44s %8.3f %7.1f%% %7.2f dB\n" "start, measured" $start_ma [expr {100 * $start_ma / $m3_ma}] $reduction_start_db]
    append text [format "  %-44s %8.3f %7.1f%% %7.2f dB\n" "null" $null_ma [expr {100 * $null_ma / $m3_ma}] $reduction_null_db]
    append text [format "  %-44s %8.3f\n" "null over the start" [expr {$null_ma / $start_ma}]]
    append text "  projected output at the start and at the null: [format %.4f $projected_start], [format %.4f $projected_null]\n"
    append text "  points (mA, projected): [join [lmap point $points {format {%.3f %.4f} {*}$point}] {, }]\n"
    return $text
}

# The search at the four supply and temperature vertices and at nominal of
# every corner, into build/yneg/null_table.csv
proc yneg::null_grid {cell netlist_dir alpha rounds omega fraction {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $norma::root build yneg]
    }
    set corners [norma::spec_corners]
    set top [file join $folder grid]
    puts "running op at every corner, -40, 27 and 125 C, 1.6, 1.8 and 2.0 V in $top"
    set rows [op::grid $corners {-40 27 125} {1.6 1.8 2.0} $top [op::jobs]]
    set csv [file join $top op.csv]
    op::csv $rows $csv
    set path [file join $folder null_table.csv]
    set fd [open $path w]
    puts $fd "corner,temp,vdd,i_m3_ma,cap_ma,alpha,start,start_ma,null_ma,null_over_start,share_pct,reduction_start_db,reduction_null_db,runs,alpha_steering,equation_steering_ma,failure"
    set failed {}
    foreach corner $corners {
        foreach {temp vdd} {27 1.8 -40 1.6 -40 2.0 125 1.6 125 2.0} {
            set row [op_row $csv $corner $temp $vdd cross]
            # a point that fails is written with its reason, and the grid goes on
            if {[catch {null_search $corner $temp $vdd $row $alpha $cell $netlist_dir $rounds $omega $fraction} found options]} {
                if {[dict get $options -errorcode] ne "NORMA"} {
                    close $fd
                    return -options $options $found
                }
                puts "null search at $corner, $temp C, $vdd V failed: $found"
                lappend failed "$corner, $temp C, $vdd V"
                puts $fd [join [list $corner $temp $vdd [format %.4f [dict get $row i_m3_ma]] \
                    [format %.4f [expr {$fraction * [dict get $row i_m3_ma]}]] {*}[lrepeat 11 none] \
                    [string map {, ;} $found]] ,]
                flush $fd
                continue
            }
            puts [null_report $corner $temp $vdd $cell $found]
            dict with found {}
            # (9) again with the pair's own steering fraction, where it has one
            if {[catch {
                set steering [format %.3f [steering_alpha $row]]
                format %.4f [expr {1e3 * [equation_current [unit $row] $cell [flicker_target $row $steering] [expr {$cap_ma * 1e-3}] $omega]}]
            } steering_ma]} {
                set steering_ma none
            }
            if {![info exists steering]} {
                set steering none
            }
            puts $fd [join [list $corner $temp $vdd [format %.4f $m3_ma] [format %.4f $cap_ma] \
                [expr {$alpha eq "steering" ? [format %.3f [steering_alpha $row]] : $alpha}] \
                [expr {$from eq "(9)" ? "equation" : "reference"}] [format %.4f $start_ma] \
                [format %.4f $null_ma] [format %.3f [expr {$null_ma / $start_ma}]] \
                [format %.1f [expr {100 * $null_ma / $m3_ma}]] [format %.2f $reduction_start_db] \
                [format %.2f $reduction_null_db] $runs $steering $steering_ma ""] ,]
            flush $fd
            unset -nocomplain steering
        }
    }
    close $fd
    puts "null table: $path"
    if {[llength $failed]} {
        norma::fail "the null search failed at [llength $failed] of 25 points: [join $failed {; }]"
    }
}
