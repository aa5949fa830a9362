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
