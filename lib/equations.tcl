# Equations of the design paper, as pure functions in SI units
# Complex values are two-element lists {re im}.

namespace eval eq {}

proc eq::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc eq::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc eq::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "equations: division by a zero admittance"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc eq::cabs2 {a} {
    lassign $a ar ai
    expr {$ar * $ar + $ai * $ai}
}

# Finite decimal numbers only, since Tcl takes NaN and Inf as doubles
proc eq::number {args} {
    foreach {name value} $args {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "equations: $name is '$value', not a finite number"
        }
    }
}

proc eq::positive {args} {
    foreach {name value} $args {
        number $name $value
        if {$value <= 0} {
            error "equations: $name is '$value', not a positive number"
        }
    }
}

# Derived (19): Y_neg = -(gm4/2) Ys/(gm4 + Ys), Ys = gds5 + jw(Cds5 + 2Cs).
# Returns {G_neg C_neg}.
proc eq::yneg_plain {gm4 gds5 cds5 cs omega} {
    positive gm4 $gm4 omega $omega
    number gds5 $gds5 cds5 $cds5 cs $cs
    set ys [list $gds5 [expr {$omega * ($cds5 + 2.0 * $cs)}]]
    set y [cmul [list [expr {-$gm4 / 2.0}] 0.0] [cdiv $ys [cadd [list $gm4 0.0] $ys]]]
    list [lindex $y 0] [expr {[lindex $y 1] / $omega}]
}

# C = Cds5 + 2Cs that gives C_neg with gds5 = 0, on the branch above omega_t.
# From (19): 2|C_neg| w^2 C^2 - gm4^2 C + 2|C_neg| gm4^2 = 0.
proc eq::degeneration_for {gm4 cneg omega} {
    positive gm4 $gm4 omega $omega
    number cneg $cneg
    if {$cneg >= 0} {
        error "equations: C_neg is $cneg, it must be negative"
    }
    set k [expr {-$cneg}]
    set disc [expr {$gm4 * $gm4 - 16.0 * $k * $k * $omega * $omega}]
    if {$disc < 0} {
        error "equations: gm4 of $gm4 S can't reach C_neg of $cneg F at this frequency"
    }
    expr {($gm4 * $gm4 + $gm4 * sqrt($disc)) / (4.0 * $k * $omega * $omega)}
}

# (9): complete flicker leakage cancellation. Returns {G_neg C_neg}.
proc eq::flicker_target {gm1 gds3 ctail alpha} {
    positive gm1 $gm1 alpha $alpha
    number gds3 $gds3 ctail $ctail
    if {$alpha >= 1.0 / 3.0} {
        error "equations: alpha is $alpha, (9) needs it under 1/3"
    }
    list [expr {-$gds3 / 2.0 - $alpha * $gm1 / (1.0 - $alpha)}] [expr {-$ctail / 2.0}]
}

# (5) with (6) and (7), normalised to gm1 R_L v_fl,in = 1.
# yneg is {G_neg C_neg}; {0 0} gives the mixer without the cell.
proc eq::flicker_leakage {gm1 gds3 ctail alpha omega yneg} {
    positive gm1 $gm1 omega $omega
    if {[llength $yneg] != 2} {
        error "equations: Y_neg is '$yneg', not a pair {G_neg C_neg}"
    }
    lassign $yneg gneg cneg
    number gds3 $gds3 ctail $ctail alpha $alpha G_neg $gneg C_neg $cneg
    set y [list [expr {$gds3 + 2.0 * $gneg}] [expr {$omega * ($ctail + 2.0 * $cneg)}]]
    set vt1 [cmul {-1.0 0.0} [cdiv $y [cadd [list $gm1 0.0] $y]]]
    set total [cadd [cmul [list [expr {1.0 - 3.0 * $alpha}] 0.0] $vt1] [list [expr {-2.0 * $alpha}] 0.0]]
    cabs2 $total
}

# res_xhigh_po body and heads at the typical corner, 27 C, from the kit's model
# equations with sheet resistance rs (ohm/sq); w and l in um.
proc eq::xhigh_po_resistance {w l {rs 2000.0}} {
    positive w $w l $l rs $rs
    set weff [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0.0)}]
    expr {$rs * ($l - 0.0592) / $weff + 2.0 * 188.2 / ($weff + 1.41)}
}

# Complex linear system a x = b by Gaussian elimination with partial pivoting;
# a is a list of rows, each a list of {re im}
proc eq::csolve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [cabs2 [lindex $a $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [cabs2 [lindex $a $i $k]]
            if {$size > $best} {
                set pivot $i
                set best $size
            }
        }
        if {$best == 0} {
            error "equations: the nodal matrix is singular at column $k"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
            set value [lindex $b $k]
            lset b $k [lindex $b $pivot]
            lset b $pivot $value
        }
        set head [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $a $i $k] $head]
            if {[cabs2 $factor] == 0} {
                continue
            }
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [csub [lindex $a $i $j] [cmul $factor [lindex $a $k $j]]]
            }
            lset b $i [csub [lindex $b $i] [cmul $factor [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $b $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $a $k $j] [lindex $x $j]]]
        }
        lset x $k [cdiv $sum [lindex $a $k $k]]
    }
    return $x
}

proc eq::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

# Second form of the Yneg model: the small-signal nodal solution of the whole
# cell, both halves, at one frequency.
#
# cell holds the totals of one side: m4, the admittance matrix of M4 as
# eq::mos_matrix gives it; gds5 and cds5 of M5; cs between the sources; cc
# from each tail to the opposite gate; rg from each gate to its bias, and crg,
# the kit's capacitance at Rg's gate end.
#
# wiring, which may be empty, holds what the extracted cell adds. r is a
# series resistance for each net from its hub (the tail pin, the Cc plates of
# a gate, the Cs plates of a source) to its M4 terminals, node NET.d. A tail
# whose Cc plates sit apart from both gets a node NET.cc in tails, with the
# conductances {pin-M4 pin-Cc M4-Cc} in place of r. at tells where along r
# the Cc plates of a tail (ta.cc), the M5 drains (sa.m5) and Rg (ga.rg) sit,
# 1 being the hub. caps are wiring capacitances as {node node farad}, node 0
# being every supply.
#
# Returns {G_dm C_dm G_cm C_cm}, the admittance of each tail under an
# antiphase and under an in-phase drive, as the admittance bench prints them.
proc eq::yneg_nodal {cell wiring omega} {
    positive omega $omega
    foreach key {m4 gds5 cds5 cs cc rg crg} {
        if {![dict exists $cell $key]} {
            error "equations: the cell has no '$key'"
        }
    }
    foreach key {gds5 cds5 cs cc rg crg} {
        number $key [dict get $cell $key]
    }
    set m4 [dict get $cell m4]
    foreach entry {gg gd gs dg dd ds sg sd ss} {
        if {![dict exists $m4 $entry] || [llength [dict get $m4 $entry]] != 2} {
            error "equations: M4 matrix entry '$entry' is missing or not {G C}"
        }
        number "M4 $entry" [lindex [dict get $m4 $entry] 0] "M4 $entry" [lindex [dict get $m4 $entry] 1]
    }
    positive rg [dict get $cell rg]
    foreach key [dict keys $wiring] {
        if {$key ni {r tails at caps}} {
            error "equations: unknown wiring entry '$key'"
        }
    }
    set resistance [expr {[dict exists $wiring r] ? [dict get $wiring r] : {}}]
    set tails [expr {[dict exists $wiring tails] ? [dict get $wiring tails] : {}}]
    set at [expr {[dict exists $wiring at] ? [dict get $wiring at] : {}}]
    dict for {net conductances} $tails {
        if {$net ni {ta tb}} {
            error "equations: '$net' is not a tail"
        }
        if {[dict exists $resistance $net]} {
            error "equations: tail $net has both a resistance and a Cc node"
        }
        if {[llength $conductances] != 3} {
            error "equations: tail $net needs the conductances {pin-M4 pin-Cc M4-Cc}, not '$conductances'"
        }
        foreach g $conductances {
            number "conductance of tail $net" $g
            if {$g < 0} {
                error "equations: tail $net has a conductance of $g, below zero"
            }
        }
    }
    dict for {net value} $resistance {
        if {$net ni {ta tb ga gb sa sb}} {
            error "equations: unknown net '$net' in the wiring resistance"
        }
        number "r($net)" $value
        if {$value < 0} {
            error "equations: r($net) is $value, below zero"
        }
    }
    dict for {point value} $at {
        if {$point ni {ta.cc tb.cc sa.m5 sb.m5 ga.rg gb.rg}} {
            error "equations: unknown attachment '$point'"
        }
        number "at($point)" $value
        if {$value < 0 || $value > 1} {
            error "equations: at($point) is $value, outside 0 to 1"
        }
    }

    # nodes, the device end of a net merged into its hub without resistance
    set alias {}
    foreach net {ta tb ga gb sa sb} {
        set r [expr {[dict exists $resistance $net] ? [dict get $resistance $net] : 0.0}]
        dict set alias $net $net
        dict set alias $net.d [expr {$r > 0 || [dict exists $tails $net] ? "$net.d" : $net}]
        if {[dict exists $tails $net]} {
            dict set alias $net.cc $net.cc
        }
    }
    dict set alias 0 0

    set stamps {}
    set w $omega
    foreach key {gds5 cds5 cs cc rg crg} {
        set $key [dict get $cell $key]
    }
    foreach {side other} {a b b a} {
        set t t$side
        set g g$side
        set s s$side
        # M4 as its admittance matrix over gate, drain and source, the bulk on
        # a supply: current into terminal i from the voltage on terminal j
        foreach {row node_i} [list g $g.d d $t.d s $s.d] {
            foreach {column node_j} [list g $g.d d $t.d s $s.d] {
                lassign [dict get $m4 $row$column] conductance capacitance
                lappend stamps [list vccs $node_i 0 $node_j 0 [list $conductance [expr {$w * $capacitance}]]]
            }
        }
        # M5, Cc and Rg, each where it sits along its net
        lappend stamps [list spread $s [point $at s$side.m5] 0 [list $gds5 [expr {$w * $cds5}]]]
        if {[dict exists $tails t$other]} {
            lappend stamps [list y t$other.cc $g [list 0.0 [expr {$w * $cc}]]]
        } else {
            lappend stamps [list spread t$other [point $at t$other.cc] $g [list 0.0 [expr {$w * $cc}]]]
        }
        lappend stamps [list spread $g [point $at g$side.rg] 0 [list [expr {1.0 / $rg}] [expr {$w * $crg}]]]
    }
    lappend stamps [list y sa sb [list 0.0 [expr {$w * $cs}]]]
    dict for {net r} $resistance {
        if {$r > 0} {
            lappend stamps [list y $net $net.d [list [expr {1.0 / $r}] 0.0]]
        }
    }
    dict for {net conductances} $tails {
        foreach g $conductances {n1 n2} [list $net $net.d $net $net.cc $net.d $net.cc] {
            if {$g > 0} {
                lappend stamps [list y $n1 $n2 [list $g 0.0]]
            }
        }
    }
    if {[dict exists $wiring caps]} {
        foreach cap [dict get $wiring caps] {
            if {[llength $cap] != 3} {
                error "equations: wiring capacitance '$cap' is not {node node farad}"
            }
            lassign $cap n1 n2 c
            foreach node [list $n1 $n2] {
                if {![dict exists $alias $node]} {
                    error "equations: unknown node '$node' in the wiring capacitance"
                }
            }
            number "wiring capacitance" $c
            lappend stamps [list y $n1 $n2 [list 0.0 [expr {$w * $c}]]]
        }
    }

    # admittance matrix over the nodes, the tails driven
    set nodes {ta tb}
    foreach node [dict values $alias] {
        if {$node ne "0" && $node ni $nodes} {
            lappend nodes $node
        }
    }
    set index {}
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    foreach stamp $stamps {
        foreach {n1 n2 n3 n4 y} [expand $stamp] {
            set n1 [dict get $alias $n1]
            set n2 [dict get $alias $n2]
            set n3 [dict get $alias $n3]
            set n4 [dict get $alias $n4]
            # current y (v(n3) - v(n4)) leaves n1 and enters n2
            foreach {row sign} [list $n1 1.0 $n2 -1.0] {
                if {$row eq "0"} {
                    continue
                }
                set i [dict get $index $row]
                foreach {column factor} [list $n3 $sign $n4 [expr {-$sign}]] {
                    if {$column eq "0"} {
                        continue
                    }
                    set j [dict get $index $column]
                    lset matrix $i $j [cadd [lindex $matrix $i $j] [cmul [list $factor 0.0] $y]]
                }
            }
        }
    }

    # inner nodes solved for each drive; pin currents from the tail rows
    set inner [lrange $nodes 2 end]
    set a {}
    foreach node $inner {
        lappend a [lrange [lindex $matrix [dict get $index $node]] 2 end]
    }
    set result {}
    foreach drive {{1.0 -1.0} {1.0 1.0}} {
        set b {}
        foreach node $inner {
            set row [lindex $matrix [dict get $index $node]]
            lappend b [cmul {-1.0 0.0} [cadd \
                [cmul [lindex $row 0] [list [lindex $drive 0] 0.0]] \
                [cmul [lindex $row 1] [list [lindex $drive 1] 0.0]]]]
        }
        set voltages [list [list [lindex $drive 0] 0.0] [list [lindex $drive 1] 0.0] {*}[csolve $a $b]]
        set currents {}
        foreach pin {0 1} {
            set sum {0.0 0.0}
            for {set j 0} {$j < $size} {incr j} {
                set sum [cadd $sum [cmul [lindex $matrix $pin $j] [lindex $voltages $j]]]
            }
            lappend currents $sum
        }
        lassign $currents ia ib
        if {[lindex $drive 1] < 0} {
            set y [cmul {0.25 0.0} [csub $ia $ib]]
        } else {
            set y [cmul {0.5 0.0} [cadd $ia $ib]]
        }
        lappend result [lindex $y 0] [expr {[lindex $y 1] / $omega}]
    }
    return $result
}

proc eq::point {at name} {
    expr {[dict exists $at $name] ? [dict get $at $name] : 1.0}
}

# A stamp as a flat list of {from to control+ control- admittance}
proc eq::expand {stamp} {
    set kind [lindex $stamp 0]
    switch -- $kind {
        y {
            lassign $stamp - n1 n2 y
            return [list $n1 $n2 $n1 $n2 $y]
        }
        vccs {
            lassign $stamp - n1 n2 n3 n4 y
            return [list $n1 $n2 $n3 $n4 $y]
        }
        spread {
            # an admittance from a point at fraction phi of a net's resistance
            # (1 at the hub) to a node, split between the net's two ends
            lassign $stamp - net phi other y
            set flat {}
            foreach {node weight} [list $net $phi $net.d [expr {1.0 - $phi}]] {
                if {$weight != 0} {
                    set part [cmul [list $weight 0.0] $y]
                    lappend flat $node $other $node $other $part
                }
            }
            return $flat
        }
    }
}

# Admittance matrix of a MOSFET with its bulk on a supply, from the lumped
# small-signal figures, as a dict of {G C} by terminal pair (gd is the current
# into the gate from the drain voltage). The capacitances are reciprocal here,
# where a measured matrix need not be.
proc eq::mos_matrix {gm gds gmb cgs cgd cdb csb {cgb 0.0}} {
    number gm $gm gds $gds gmb $gmb cgs $cgs cgd $cgd cdb $cdb csb $csb cgb $cgb
    set gss [expr {$gm + $gds + $gmb}]
    dict create \
        gg [list 0.0 [expr {$cgs + $cgd + $cgb}]] \
        gd [list 0.0 [expr {-$cgd}]] \
        gs [list 0.0 [expr {-$cgs}]] \
        dg [list $gm [expr {-$cgd}]] \
        dd [list $gds [expr {$cgd + $cdb}]] \
        ds [list [expr {-$gss}] 0.0] \
        sg [list [expr {-$gm}] [expr {-$cgs}]] \
        sd [list [expr {-$gds}] 0.0] \
        ss [list $gss [expr {$cgs + $csb}]]
}

# A matrix times a unit count
proc eq::scale_matrix {matrix factor} {
    number factor $factor
    set scaled {}
    dict for {entry value} $matrix {
        lassign $value g c
        dict set scaled $entry [list [expr {$g * $factor}] [expr {$c * $factor}]]
    }
    return $scaled
}

# Root of (15) for complete IM3 cancellation, as D = g_m1 + g_ds3 + 2G_neg
# with C_neg = -C_tail/2. (16) and (17) give M3 a drain swing of -g_m3/D times
# its gate swing, and M1 a gate swing of g_m3/D and a drain swing of
# (1 - g_m1 R_L) g_m3/D times the input's half, so (15) = 0 reads
#   g_m1 P3(-g_m3/D) + (D - g_m1) (g_m3/D)^3 P1(1 - g_m1 R_L) = 0
# with P(x) = k30 + k21 x + k12 x^2 + k03 x^3 of each device. The root is
# searched over 0 < D <= g_m1, the partial-cancellation range of (A3), in
# steps points and then halved 100 times.
proc eq::im3_root {gm1 gm3 rl m3 m1 steps} {
    positive gm1 $gm1 gm3 $gm3 rl $rl steps $steps
    foreach {name terms} [list M3 $m3 M1 $m1] {
        if {[llength $terms] != 4} {
            error "equations: $name needs four third-order terms, not '$terms'"
        }
        foreach term $terms {
            number "$name third-order term" $term
        }
    }
    set b [expr {1.0 - $gm1 * $rl}]
    set p1 [cubic $m1 $b]
    set previous {}
    for {set i 1} {$i <= $steps} {incr i} {
        set d [expr {$gm1 * $i / double($steps)}]
        set f [im3_balance $gm1 $gm3 $m3 $p1 $d]
        if {$previous ne "" && ($f == 0 || ($f > 0) != ($previous > 0))} {
            set low [expr {$gm1 * ($i - 1) / double($steps)}]
            set high $d
            set f_low $previous
            for {set k 0} {$k < 100} {incr k} {
                set middle [expr {($low + $high) / 2.0}]
                set f_middle [im3_balance $gm1 $gm3 $m3 $p1 $middle]
                if {($f_middle > 0) == ($f_low > 0)} {
                    set low $middle
                    set f_low $f_middle
                } else {
                    set high $middle
                }
            }
            return [expr {($low + $high) / 2.0}]
        }
        set previous $f
    }
    error "equations: (18) has no root with G_neg in the partial-cancellation range"
}

proc eq::cubic {terms x} {
    lassign $terms k30 k21 k12 k03
    expr {$k30 + $k21 * $x + $k12 * $x * $x + $k03 * $x * $x * $x}
}

proc eq::im3_balance {gm1 gm3 m3 p1 d} {
    set ratio [expr {$gm3 / $d}]
    expr {$gm1 * [cubic $m3 [expr {-$ratio}]] + ($d - $gm1) * $ratio * $ratio * $ratio * $p1}
}
