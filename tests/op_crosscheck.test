package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root lib sizes.tcl]
source [file join $::root lib equations.tcl]

sizes::load [file join $::root design sizes.tcl]
set counts [sizes::core]
set frequency 0.9e9

source [file join $::root tests op_grid.tcl]
set scratch [scratch_dir op_crosscheck]

# The row of op at tt, 27 C and 1.8 V with the LO at its crossing
proc crossing {} {
    grid_row tt 27 cross
}

# Runs a deck of our own with the tt models and the leaf cells of the core
# netlist, and returns its printed figures as a dict. ngspice runs in the
# scratch folder, since a model warning leaves bsim4v5.out in its working folder.
proc spice {name body} {
    set path [file join $::scratch $name.sp]
    set fd [open $path w]
    puts $fd "* $name\n[tt_models].include [file join $::root netlist norma_core.spice]\n$body\n.end"
    close $fd
    set here [pwd]
    cd $::scratch
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $path 2>@1} output]
    cd $here
    if {$status || [regexp -nocase -line {^.*error.*$} $output line]} {
        error "ngspice failed on $name: [string range $output end-2000 end]"
    }
    set figures {}
    foreach {-> figure value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $output] {
        dict set figures $figure $value
    }
    return $figures
}

# Empty when value lies within tolerance of second, else both numbers
proc agree {name value second tolerance} {
    if {abs($value - $second) <= $tolerance * abs($second)} {
        return {}
    }
    format "%s %.4g against %.4g (%+.1f %%)" $name $value $second [expr {100.0 * ($value / $second - 1)}]
}

# M3 gm

# The .op gm belongs to the device's internal nodes. The kit's 34 ohm source
# and drain resistances (rsh * nrs) take about 2 % off gm at the terminals,
# so the tolerance is 3 %.
test op_crosscheck-1 {M3 gm from .op agrees with a finite difference of a gate sweep} -body {
    set row [crossing]
    set step 1e-3
    set figures [spice gm [format {Vd d 0 %s
Vg g gstep %s
Vstep gstep 0 0
Xm3 d g 0 0 leaf_nfet
.control
set num_threads=1
dc vstep %g %g %g
let gm_ms = %d * (i(vd)[0] - i(vd)[2]) / (2 * %g) * 1e3
print gm_ms
.endc} [dict get $row v_tail_v] [dict get $row v_g3_v] -$step $step $step [dict get $::counts m3] $step]]
    agree m3_gm_ms [dict get $row m3_gm_ms] [dict get $figures gm_ms] 0.03
} -result {}

# Tail capacitance

# One M3 unit and two switch units at the crossing's voltages. A terminal's own
# capacitance is its intrinsic term, its gate overlap (cgdo or cgso, fringe
# included) and its junction (capbd or capbs). Note that ngspice's cgd and cgs
# hold the intrinsic part alone. The .ac columns drive the M3 drain, one switch's
# source and the other switch's drain, every other pin held at AC ground.
proc unit_capacitances {} {
    if {[info exists ::unit]} {
        return $::unit
    }
    set row [crossing]
    set omega [expr {2 * acos(-1) * $::frequency}]
    set ::unit [spice capacitance [format {Vd3 d3 0 dc %1$s ac 1
Vg3 g3 0 %2$s
Xm3 d3 g3 0 0 leaf_nfet
Vdsw dsw 0 %3$s
Vgsw gsw 0 %4$s
Vssw ssw 0 dc %1$s ac 1
Xsw dsw gsw ssw 0 leaf_nfet
Vddr ddr 0 dc %3$s ac 1
Vsdr sdr 0 %1$s
Xdr ddr gsw sdr 0 leaf_nfet
.control
set num_threads=1
op
let m3_op_ff = (%5$s[cdd] + %5$s[capbd] + %5$s[cgdo]) * 1e15
let sw_op_ff = (%6$s[css] + %6$s[capbs] + %6$s[cgso]) * 1e15
print m3_op_ff sw_op_ff
ac lin 1 %7$g %7$g
let m3_ac_ff = imag(-i(vd3)) / %8$g * 1e15
let sw_ac_ff = imag(-i(vssw)) / %8$g * 1e15
let drain_ac_ff = imag(-i(vddr)) / %8$g * 1e15
print m3_ac_ff sw_ac_ff drain_ac_ff
.endc} [dict get $row v_tail_v] [dict get $row v_g3_v] [dict get $row v_if_v] \
        [dict get $row v_lo_cm_v] @m.xm3.x0.msky130_fd_pr__nfet_01v8 @m.xsw.x0.msky130_fd_pr__nfet_01v8 \
        $::frequency $omega]]
}

# At the crossing the balanced drive leaves no net signal on the IF nodes, so
# a tail sees M3's drain and the sources of both switches of its side.
test op_crosscheck-2 {tail capacitance at the crossing is M3's drain and both switch sources from .op} -body {
    set unit [unit_capacitances]
    set sum [expr {[dict get $::counts m3] * [dict get $unit m3_op_ff]
        + 2 * [dict get $::counts sw] * [dict get $unit sw_op_ff]}]
    agree c_tail_ff [dict get [crossing] c_tail_ff] $sum 0.1
} -result {}

# The switch's source admittance also passes through its 34 ohm source
# resistance into gm + gmbs, which takes about 4 % off the susceptance that
# .op's capacitances give.
test op_crosscheck-3 {M3 drain and switch source capacitances agree with single-unit .ac} -body {
    set row [crossing]
    set unit [unit_capacitances]
    concat \
        [agree m3_cd_ff [dict get $row m3_cd_ff] [expr {[dict get $::counts m3] * [dict get $unit m3_ac_ff]}] 0.1] \
        [agree m1_cs_ff [dict get $row m1_cs_ff] [expr {[dict get $::counts sw] * [dict get $unit sw_ac_ff]}] 0.1]
} -result {}

# At the crossing M1 and M2 share their bias. The gate overlap is about a
# third of the drain's capacitance there, so 5 % tells a drain without it.
test op_crosscheck-15 {M1 and M2 drain capacitances at the crossing agree with single-unit .ac} -body {
    set row [crossing]
    set single [expr {[dict get $::counts sw] * [dict get [unit_capacitances] drain_ac_ff]}]
    concat [agree m1_cd_ff [dict get $row m1_cd_ff] $single 0.05] [agree m2_cd_ff [dict get $row m2_cd_ff] $single 0.05]
} -result {}

# M3 Taylor terms

proc dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Gaussian elimination. The normal equations are symmetric and positive
# definite, so no pivoting is needed.
proc solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / [lindex $matrix $k $k]}]
            for {set c $k} {$c < $size} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $k $c]}]
            }
            lset vector $r [expr {[lindex $vector $r] - $factor * [lindex $vector $k]}]
        }
    }
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set rest [dot [lrange [lindex $matrix $r] [expr {$r + 1}] end] [lrange $vector [expr {$r + 1}] end]]
        lset vector $r [expr {([lindex $vector $r] - $rest) / [lindex $matrix $r $r]}]
    }
    return $vector
}

# A 9 x 9 grid of +/- 40 mV in vgs and vds, fitted with every term up to the
# fourth order so that the fourth-order ones do not leak into k20 and k11. The
# offsets are divided by span to keep the normal equations well conditioned.
test op_crosscheck-4 {M3 Taylor terms agree with a polynomial fit of a DC grid} -body {
    set row [crossing]
    set span 0.04
    set vg [dict get $row v_g3_v]
    set vd [dict get $row v_tail_v]
    set grid [file join $::scratch grid.txt]
    spice grid [format {Vd d dstep %1$s
Vdstep dstep 0 0
Vg g gstep %2$s
Vgstep gstep 0 0
Xm3 d g 0 0 leaf_nfet
.control
set num_threads=1
set wr_singlescale
dc vgstep %3$g %4$g 0.01 vdstep %3$g %4$g 0.01
wrdata %5$s v(g) v(d) i(vd)
.endc} $vd $vg -$span $span $grid]

    set points {}
    set currents {}
    set fd [open $grid]
    foreach line [split [read $fd] \n] {
        if {[llength $line] == 4} {
            lassign $line -> gate drain current
            lappend points [list [expr {($gate - $vg) / $span}] [expr {($drain - $vd) / $span}]]
            lappend currents [expr {-$current}]
        }
    }
    close $fd
    if {[llength $points] != 81} {
        error "the grid has [llength $points] points, not 81"
    }

    set terms [concat {*}[lmap order {0 1 2 3 4} {lmap j [lrange {0 1 2 3 4} 0 $order] {list [expr {$order - $j}] $j}}]]
    set columns [lmap term $terms {
        lassign $term i j
        lmap point $points {expr {[lindex $point 0] ** $i * [lindex $point 1] ** $j}}
    }]
    set matrix [lmap first $columns {lmap second $columns {dot $first $second}}]
    set vector [lmap column $columns {dot $column $currents}]
    foreach term $terms coefficient [solve $matrix $vector] {
        lassign $term i j
        set fit(k$i$j) [expr {[dict get $::counts m3] * $coefficient / $span ** ($i + $j)}]
    }
    concat {*}[lmap name {k20 k11 k30} {agree m3_$name [dict get $row m3_$name] $fit($name) 0.1}]
} -result {}

# Tail conductance

# At the crossing a tail sees g_ds3 and, at each switch source, gm + gmbs + gds
test op_crosscheck-5 {tail conductance at the crossing is M3's gds and both switches' source conductances} -body {
    set row [crossing]
    dict with row {}
    agree g_tail_ms $g_tail_ms [expr {$m3_gds_ms + $m1_gm_ms + $m1_gmb_ms + $m1_gds_ms + $m2_gm_ms + $m2_gmb_ms + $m2_gds_ms}] 0.05
} -result {}

# Yneg cell in place

# The admittance bench holds the tails at 0.3 V with the same 12.5 uA
# reference at 27 C; op's tail sits a few mV off it
test op_crosscheck-6 {the Yneg cell's Y_dm and Y_cm in place agree with the admittance bench on the schematic} -body {
    set row [crossing]
    set probe [run_deck benches/admittance.sp netlist/norma_yneg.spice]
    concat {*}[lmap name {g_neg_ms c_neg_ff g_cm_ms c_cm_ff} {agree $name [dict get $row $name] [dict get $probe $name] 0.03}]
} -result {}

# Hand calculation of the core

# The density table of the design document against one leaf_nfet unit at tt
test op_crosscheck-7 {the design document's leaf_nfet density table is what the unit gives at tt} -body {
    set figures [run_deck benches/leaf_nfet_density.sp netlist/norma_core.spice]
    set fd [open [file join $::root doc design.md]]
    set text [read $fd]
    close $fd
    set misses {}
    set rows 0
    foreach {-> vgs density gm_id vdsat} [regexp -all -inline -line {^\| (0\.[89][05]) \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} $text] {
        set tag [string map {. p} $vgs]
        lappend misses {*}[agree density_$vgs $density [dict get $figures id_ua_um_$tag] 0.03] \
            {*}[agree gm_id_$vgs $gm_id [dict get $figures gm_id_$tag] 0.03] \
            {*}[agree vdsat_$vgs $vdsat [dict get $figures vdsat_$tag] 0.1]
        incr rows
    }
    list $rows $misses
} -result {4 {}}

# M4 unit

# One leaf_pfet at the M4 bias that op reports: gate at V_G4 (Rg carries no
# current), source at the Yneg source node, drain at the tail, well at vdd.
# g_m4 and g_ds4 from finite differences, C_gs4 and C_gd4 from the gate
# current when the source or the drain is driven.
test op_crosscheck-8 {the M4 unit figures agree with finite differences and single-unit .ac} -body {
    set row [crossing]
    set omega [expr {2 * acos(-1) * $::frequency}]
    set step 1e-3
    set figures [spice m4 [format {.include %1$s
Vd d dstep %2$s
Vdstep dstep 0 0
Vg g gstep 0.1
Vgstep gstep 0 0
Vs s 0 dc %3$s ac 0
Vb b 0 1.8
Xm4 d g s b leaf_pfet
.control
set num_threads=1
op
let id_ma = i(vd) * 1e3
print id_ma
dc vgstep %4$g %5$g %5$g
let gm_ms = (i(vd)[0] - i(vd)[2]) / (2 * %5$g) * 1e3
print gm_ms
dc vdstep %4$g %5$g %5$g
let gds_ms = (i(vd)[0] - i(vd)[2]) / (2 * %5$g) * 1e3
print gds_ms
alter vs ac = 1
ac lin 1 %6$g %6$g
let cgs_ff = imag(i(vg)) / %7$g * 1e15
print cgs_ff
alter vs ac = 0
alter vd ac = 1
ac lin 1 %6$g %6$g
let cgd_ff = imag(i(vg)) / %7$g * 1e15
print cgd_ff
.endc} [file join $::root netlist norma_yneg.spice] [dict get $row v_tail_v] [dict get $row v_sa_v] \
        -$step $step $::frequency $omega]]
    concat [agree m4_id_ma [dict get $row m4_id_ma] [dict get $figures id_ma] 0.01] \
        [agree m4_gm_ms [dict get $row m4_gm_ms] [dict get $figures gm_ms] 0.05] \
        [agree m4_gds_ms [dict get $row m4_gds_ms] [dict get $figures gds_ms] 0.05] \
        [agree m4_cgs_ff [dict get $row m4_cgs_ff] [dict get $figures cgs_ff] 0.1] \
        [agree m4_cgd_ff [dict get $row m4_cgd_ff] [dict get $figures cgd_ff] 0.3]
} -result {}

# M4 junctions

# A leaf_pfet has equal drain and source areas and perimeters, so a unit with
# its drain at op's source node and its source at the tail has op's drain
# junction on its source pin and op's source junction on its drain pin. The
# drain, reverse biased by vdd - v_tail against vdd - v_sa, must be the smaller.
test op_crosscheck-16 {the M4 unit's drain and source junctions agree with a unit whose drain and source are swapped} -body {
    set row [crossing]
    set device @m.xm4.x0.msky130_fd_pr__pfet_01v8
    set swapped [spice junctions [format {.include %s
Vd d 0 %s
Vg g 0 0.1
Vs s 0 %s
Vb b 0 1.8
Xm4 d g s b leaf_pfet
.control
set num_threads=1
op
let drain_ff = %s[capbs] * 1e15
let source_ff = %s[capbd] * 1e15
print drain_ff source_ff
.endc} [file join $::root netlist norma_yneg.spice] [dict get $row v_sa_v] [dict get $row v_tail_v] $device $device]]
    concat [agree m4_cdb_ff [dict get $row m4_cdb_ff] [dict get $swapped drain_ff] 0.01] \
        [agree m4_csb_ff [dict get $row m4_csb_ff] [dict get $swapped source_ff] 0.01] \
        [expr {[dict get $row m4_cdb_ff] < 0.95 * [dict get $row m4_csb_ff] ? {} : "the drain junction is not the smaller"}]
} -result {}

# M4 unit admittance matrix

# Empty when value lies within tolerance of second, or within floor of it for
# the entries near zero, else both numbers
proc near {name value second tolerance floor} {
    if {abs($value - $second) <= max($tolerance * abs($second), $floor)} {
        return {}
    }
    format "%s %.4g against %.4g" $name $value $second
}

# One leaf_pfet at op's M4 bias, each terminal driven in turn with the other
# two at AC ground. Entry XY is the current into X from the drive on Y.
proc unit_matrix {} {
    if {[info exists ::admittance]} {
        return $::admittance
    }
    set row [crossing]
    set omega [expr {2 * acos(-1) * $::frequency}]
    set control {}
    foreach driven {g d s} {
        foreach terminal {g d s} {
            lappend control "alter v$terminal ac = [expr {$terminal eq $driven}]"
        }
        lappend control "ac lin 1 $::frequency $::frequency"
        foreach terminal {g d s} {
            lappend control \
                "let g_$terminal${driven}_ms = real(-i(v$terminal)) * 1e3" \
                "let c_$terminal${driven}_ff = imag(-i(v$terminal)) / $omega * 1e15" \
                "print g_$terminal${driven}_ms c_$terminal${driven}_ff"
        }
    }
    set ::admittance [spice matrix [format {.include %s
Vg g 0 dc 0.1 ac 0
Vd d 0 dc %s ac 0
Vs s 0 dc %s ac 0
Vb b 0 1.8
Xm4 d g s b leaf_pfet
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
%s
.endc} [file join $::root netlist norma_yneg.spice] [dict get $row v_tail_v] [dict get $row v_sa_v] \
        [join $control \n]]]
}

# 1 % on the large entries, with floors of 1e-4 mS and 0.02 fF for those near
# zero. The gate row's conductances, about 1e-5 mS, fall under their floor, so
# they are not really checked.
test op_crosscheck-9 {the M4 unit admittance matrix agrees with single-unit .ac} -body {
    set row [crossing]
    set single [unit_matrix]
    set misses {}
    foreach pair {gg gd gs dg dd ds sg sd ss} {
        lappend misses {*}[near m4_g_${pair}_ms [dict get $row m4_g_${pair}_ms] [dict get $single g_${pair}_ms] 0.01 1e-4] \
            {*}[near m4_c_${pair}_ff [dict get $row m4_c_${pair}_ff] [dict get $single c_${pair}_ff] 0.01 0.02]
    }
    set misses
} -result {}

# Every off-diagonal entry of op's matrix must miss its mirror in the unit's,
# or test 9 could not tell a row from a column
test op_crosscheck-10 {the M4 unit matrix is far from symmetric, so a swap of rows and columns fails} -body {
    set row [crossing]
    set single [unit_matrix]
    set matches {}
    foreach {pair mirror} {gd dg gs sg ds sd dg gd sg gs sd ds} {
        if {[near g [dict get $row m4_g_${pair}_ms] [dict get $single g_${mirror}_ms] 0.01 1e-4] eq ""} {
            lappend matches m4_g_${pair}_ms
        }
        if {[near c [dict get $row m4_c_${pair}_ff] [dict get $single c_${mirror}_ff] 0.01 0.02] eq ""} {
            lappend matches m4_c_${pair}_ff
        }
    }
    set matches
} -result {}

# M4 weak-inversion g_m/I_D

# The same window as op, 0.05 to 1.0 V, at 1 mV steps and one step beyond each
# end, with central differences of ln I_D; returns the peak and whether it
# lies inside the window, where leakage bends g_m/I_D down at the low end
proc unit_gm_id {} {
    set row [crossing]
    set path [file join $::scratch gm_id.txt]
    spice gm_id [format {.include %s
Vs s 0 %s
Vsg s g 0.5
Vd d 0 %s
Vb b 0 1.8
Xm4 d g s b leaf_pfet
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
set wr_singlescale
dc vsg 0.049 1.001 0.001
wrdata %s i(vd)
.endc} [file join $::root netlist norma_yneg.spice] [dict get $row v_sa_v] [dict get $row v_tail_v] $path]

    set points {}
    set fd [open $path]
    foreach line [split [read $fd] \n] {
        if {[llength $line] == 2} {
            lappend points [list [lindex $line 0] [expr {log(abs([lindex $line 1]))}]]
        }
    }
    close $fd
    if {[llength $points] < 952} {
        error "the sweep has only [llength $points] points"
    }
    set best 0.0
    set at 0.0
    for {set k 1} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] vsg
        if {$vsg < 0.05 - 1e-6 || $vsg > 1.0 + 1e-6} {
            continue
        }
        lassign [lindex $points [expr {$k - 1}]] below low
        lassign [lindex $points [expr {$k + 1}]] above high
        set slope [expr {($high - $low) / ($above - $below)}]
        if {$slope > $best} {
            set best $slope
            set at $vsg
        }
    }
    list $best [expr {$at > 0.06 && $at < 0.99}]
}

test op_crosscheck-11 {the M4 g_m/I_D ceiling agrees with a finer sweep of one unit, whose peak lies inside the window} -body {
    lassign [unit_gm_id] best inside
    list [agree m4_gm_id_wi [dict get [crossing] m4_gm_id_wi] $best 0.03] $inside
} -result {{} 1}

test op_crosscheck-12 {the M4 g_m/I_D ceiling lies between g_m/I_D at the bias and q/kT} -body {
    set row [crossing]
    set bias [expr {[dict get $row m4_gm_ms] / [dict get $row m4_id_ma]}]
    set thermal [expr {1.602176634e-19 / (1.380649e-23 * ([dict get $row temp] + 273.15))}]
    set ceiling [dict get $row m4_gm_id_wi]
    if {$bias < $ceiling && $ceiling < $thermal} {
        return {}
    }
    format "m4_gm_id_wi %.4g outside %.4g to %.4g" $ceiling $bias $thermal
} -result {}

# MIM unit and Rg segment

# The kit's cap_mim_m3_1 widens each side by sw_cap_mim_dw and charges
# sw_cap_mim_ca per um^2 of the widened plate. parameters_cap_nom.spice, which
# the tt section includes, sets them to 0.15 um and 2 fF/um^2, so an 8 um
# square unit is 2 fF/um^2 x (8 + 0.15 um)^2 = 132.845 fF.
test op_crosscheck-13 {the leaf_mim unit capacitance is the kit's hand calculation} -body {
    lassign [sizes::leaf leaf_mim] width length
    agree mim_unit_ff [dict get [crossing] mim_unit_ff] [expr {2.0 * ($width + 0.15) * ($length + 0.15)}] 0.005
} -result {}

# The kit gives the body a tc1 of -2.47e-3/K from 25 C, but ngspice ignores a
# model's tc1 on a resistor whose value is an expression of a node voltage, as
# the body's is. Only the heads move, by 0.2 ohm at 27 C.
test op_crosscheck-14 {the Rg segment resistance agrees with eq::xhigh_po_resistance} -body {
    set hand [expr {[eq::xhigh_po_resistance {*}[sizes::leaf leaf_rbias]] * 1e-3}]
    agree rg_kohm [dict get [crossing] rg_kohm] $hand 0.005
} -result {}

cleanupTests
