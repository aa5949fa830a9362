package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib equations.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Nodal form against a linear ngspice deck

# One side's M4 as its lumped small-signal elements, with large wiring so
# that every term moves Y by more than a percent
set omega 1e9
set device {gm 2e-3 gds 0.2e-3 gmb 0.3e-3 cgs 0.3e-12 cgd 0.05e-12 cdb 0.1e-12 csb 0.15e-12 cgb 0.02e-12}
set cell [dict create \
    m4 [eq::mos_matrix {*}[lmap name {gm gds gmb cgs cgd cdb csb cgb} {dict get $device $name}]] \
    gds5 0.3e-3 cds5 0.2e-12 cs 0.4e-12 cc 0.5e-12 rg 20e3 crg 0.1e-12]

# ta has its Cc plates on a node of their own (pin to M4 50 ohm, pin to
# plates 10 ohm, M4 to plates 125 ohm); tb's plates sit at 0.3 of its
# resistance, the M5 drains at 0.6 and 0.8 of the sources', Rg at 0.7 of ga's
set wiring {
    r {tb 40 ga 150 gb 0 sa 120 sb 60}
    tails {ta {0.02 0.1 0.008}}
    at {tb.cc 0.3 sa.m5 0.6 sb.m5 0.8 ga.rg 0.7}
    caps {{ta 0 5e-15} {ta.cc 0 20e-15} {tb.d 0 30e-15} {ga.d sa 25e-15} {gb tb 15e-15}
        {sa.d 0 100e-15} {sb 0 80e-15} {sa.d sb.d 10e-15}}
}

# The deck's node of a lumped node: NET.d is NET itself when the net has no
# resistance and no Cc node
proc deck_node {wiring name} {
    lassign [split $name .] net end
    if {$end eq "d" && ![dict exists $wiring tails $net]
            && !([dict exists $wiring r $net] && [dict get $wiring r $net] > 0)} {
        return $net
    }
    string map {. _} $name
}

proc attachment {wiring point} {
    expr {[dict exists $wiring at $point] ? [dict get $wiring at $point] : 1.0}
}

# The cell as elements: M4 from its lumped figures rather than its matrix,
# and each of M5, Cc and Rg split between the two ends of its net by its
# attachment, as the nodal form takes them
proc nodal_deck {device cell wiring omega} {
    set lines {}
    foreach {side other} {a b b a} {
        set g [deck_node $wiring g$side.d]
        set d [deck_node $wiring t$side.d]
        set s [deck_node $wiring s$side.d]
        dict with device {
            lappend lines "Cgs_$side $g $s $cgs" "Cgd_$side $g $d $cgd" "Cgb_$side $g 0 $cgb" \
                "Cdb_$side $d 0 $cdb" "Csb_$side $s 0 $csb" "Rds_$side $d $s [expr {1.0 / $gds}]" \
                "Gm_$side $d $s $g $s $gm" "Gmb_$side $d $s 0 $s $gmb"
        }
        set phi [attachment $wiring s$side.m5]
        foreach {node weight end} [list s$side $phi h [deck_node $wiring s$side.d] [expr {1.0 - $phi}] d] {
            if {$weight > 0} {
                lappend lines "R5$side$end $node 0 [expr {1.0 / ($weight * [dict get $cell gds5])}]" \
                    "C5$side$end $node 0 [expr {$weight * [dict get $cell cds5]}]"
            }
        }
        if {[dict exists $wiring tails t$other]} {
            lappend lines "Cc$side [deck_node $wiring t$other.cc] g$side [dict get $cell cc]"
        } else {
            set phi [attachment $wiring t$other.cc]
            foreach {node weight end} [list t$other $phi h [deck_node $wiring t$other.d] [expr {1.0 - $phi}] d] {
                if {$weight > 0} {
                    lappend lines "Cc$side$end $node g$side [expr {$weight * [dict get $cell cc]}]"
                }
            }
        }
        set phi [attachment $wiring g$side.rg]
        foreach {node weight end} [list g$side $phi h [deck_node $wiring g$side.d] [expr {1.0 - $phi}] d] {
            if {$weight > 0} {
                lappend lines "Rg$side$end $node 0 [expr {[dict get $cell rg] / $weight}]" \
                    "Crg$side$end $node 0 [expr {$weight * [dict get $cell crg]}]"
            }
        }
    }
    lappend lines "Cs sa sb [dict get $cell cs]"
    dict for {net ohm} [dict get $wiring r] {
        if {$ohm > 0} {
            lappend lines "Rw$net $net ${net}_d $ohm"
        }
    }
    dict for {net conductances} [dict get $wiring tails] {
        foreach conductance $conductances {from to} [list $net ${net}_d $net ${net}_cc ${net}_d ${net}_cc] {
            if {$conductance > 0} {
                lappend lines "Rw$from$to $from $to [expr {1.0 / $conductance}]"
            }
        }
    }
    set number 0
    foreach cap [dict get $wiring caps] {
        lassign $cap a b farad
        lappend lines "Cw[incr number] [deck_node $wiring $a] [deck_node $wiring $b] $farad"
    }

    # one copy driven in antiphase, one in phase
    set frequency [format %.17g [expr {$omega / (2.0 * acos(-1))}]]
    return "* nodal form's cell as elements
.subckt cell ta tb
[join $lines \n]
.ends cell
Xdm pa pb cell
Va pa 0 dc 0 ac 1
Vb pb 0 dc 0 ac -1
Xcm qa qb cell
Vc qa 0 dc 0 ac 1
Vd qb 0 dc 0 ac 1
.ac lin 1 $frequency $frequency
.control
set num_threads=1
set numdgt=15
run
let y_dm = 0.25 * (i(vb) - i(va))
let y_cm = -0.5 * (i(vc) + i(vd))
let w = 2 * pi * real(frequency)
let g_dm = real(y_dm)
let c_dm = imag(y_dm) / w
let g_cm = real(y_cm)
let c_cm = imag(y_cm) / w
print g_dm c_dm g_cm c_cm
.endc
.end"
}

# {G_dm C_dm G_cm C_cm} of the deck
proc deck_admittance {device cell wiring omega} {
    set dir [scratch_dir nodal]
    set deck [file join $dir nodal.sp]
    set fd [open $deck w]
    puts $fd [nodal_deck $device $cell $wiring $omega]
    close $fd
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    if {[regexp -nocase -line {^.*(error|warning).*$} $output line]} {
        error "ngspice on $deck: $line"
    }
    lmap name {g_dm c_dm g_cm c_cm} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![norma::decimal $value]} {
            error "ngspice on $deck printed no $name"
        }
        set value
    }
}

# Y_dm is 0.25 (i_a - i_b) under a drive of +1 and -1 V, which is the current
# of one side over the tail-to-tail voltage when the halves are equal, and
# Y_cm is 0.5 (i_a + i_b) under +1 and +1 V. At these figures, putting both
# M5 drains at the hub moves G_dm by 1.3%, and the two agreed within 1e-12
# when this test was written, so the bound is 1e-6.
test nodal-1 {the nodal form with a Cc node, attachments inside nets and crg against a linear ngspice deck} -body {
    set model [eq::yneg_nodal $cell $wiring $omega]
    set deck [deck_admittance $device $cell $wiring $omega]
    set misses {}
    foreach name {G_dm C_dm G_cm C_cm} value $model expected $deck {
        if {![near $value $expected 1e-6]} {
            lappend misses [format "%s %.6g against %.6g" $name $value $expected]
        }
    }
    set misses
} -result {}

cleanupTests
