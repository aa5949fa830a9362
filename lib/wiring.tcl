# Wiring of the extracted norma_yneg, lumped for the nodal form

namespace eval wiring {
    variable nets {ta tb ga gb sa sb}
}

# Elements of one subcircuit of a SPICE netlist, continuation lines joined, as
# a list of {name nodes parameters}; a line that can't be read fails
proc wiring::read_subckt {path cell} {
    set text [norma::read_file $path]
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set elements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters]} {
                norma::fail "$path, line $number: '$word' after the parameters"
            } else {
                lappend nodes $word
            }
        }
        lappend elements [list [lindex $words 0] $nodes $parameters]
    }
    if {!$found} {
        norma::fail "$path holds no subcircuit $cell"
    }
    return [list $pins $elements]
}

# A SPICE value with its scale suffix, as a double
proc wiring::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        norma::fail "'$text' is not a SPICE value"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# The net of a node of an extracted netlist, whose pieces are NET__*
proc wiring::net_of {node} {
    regsub {__.*$} $node {} net
    return $net
}

# Potentials and terminal conductances of one net's resistor network between
# groups of pieces (the hub, the M4 terminals, the Cc plates of a tail): for
# each group in turn at 1 V and the others at 0, the potential of every piece
# by conjugate gradients with a diagonal preconditioner, and the current
# leaving each group. Returns {matrix potentials}: matrix row j, column k is
# the current leaving group j with group k at 1 V, so -matrix(j,k) is the
# conductance between the two; potentials holds a dict of pieces for each k.
# edges is a list of {piece piece ohm}.
proc wiring::solve_groups {net edges groups} {
    set neighbours {}
    foreach edge $edges {
        lassign $edge a b ohm
        if {$ohm <= 0} {
            norma::fail "$net: resistor of $ohm ohm between $a and $b"
        }
        if {$a eq $b} {
            continue
        }
        set g [expr {1.0 / $ohm}]
        dict lappend neighbours $a [list $b $g]
        dict lappend neighbours $b [list $a $g]
    }
    set owner {}
    set index 0
    foreach group $groups {
        if {![llength $group]} {
            norma::fail "$net: a terminal group is empty"
        }
        set touched 0
        foreach piece $group {
            dict set owner $piece $index
            if {[dict exists $neighbours $piece]} {
                set touched 1
            }
        }
        if {!$touched} {
            norma::fail "$net: no resistor reaches the pieces [join $group {, }]"
        }
        incr index
    }

    # pieces reached from the terminals; the rest carry no terminal
    set reached $owner
    set queue [dict keys $owner]
    while {[llength $queue]} {
        set piece [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        if {![dict exists $neighbours $piece]} {
            continue
        }
        foreach pair [dict get $neighbours $piece] {
            set next [lindex $pair 0]
            if {![dict exists $reached $next]} {
                dict set reached $next -1
                lappend queue $next
            }
        }
    }
    set free {}
    set slot {}
    foreach piece [dict keys $reached] {
        if {![dict exists $owner $piece]} {
            dict set slot $piece [llength $free]
            lappend free $piece
        }
    }
    set diagonal {}
    foreach piece $free {
        set sum 0.0
        foreach pair [dict get $neighbours $piece] {
            set sum [expr {$sum + [lindex $pair 1]}]
        }
        lappend diagonal $sum
    }

    # the last group's column follows from the others, since potentials with
    # every group at 1 V are 1 everywhere and no current flows
    set matrix {}
    set potentials {}
    for {set k 0} {$k < [llength $groups] - 1} {incr k} {
        set b {}
        foreach piece $free {
            set sum 0.0
            foreach pair [dict get $neighbours $piece] {
                lassign $pair next g
                if {[dict exists $owner $next] && [dict get $owner $next] == $k} {
                    set sum [expr {$sum + $g}]
                }
            }
            lappend b $sum
        }
        set x [expr {[llength $free] ? [cg $free $slot $neighbours $diagonal $b $net] : {}}]
        set potential {}
        dict for {piece group} $owner {
            dict set potential $piece [expr {$group == $k ? 1.0 : 0.0}]
        }
        # rounding leaves a potential a hair outside 0 to 1
        foreach piece $free value $x {
            dict set potential $piece [expr {min(1.0, max(0.0, $value))}]
        }
        set currents [lrepeat [llength $groups] 0.0]
        dict for {piece group} $owner {
            if {![dict exists $neighbours $piece]} {
                continue
            }
            foreach pair [dict get $neighbours $piece] {
                lassign $pair next g
                set current [expr {$g * ([dict get $potential $piece] - [dict get $potential $next])}]
                lset currents $group [expr {[lindex $currents $group] + $current}]
            }
        }
        lappend matrix $currents
        lappend potentials $potential
    }
    set last {}
    foreach piece [dict keys [lindex $potentials 0]] {
        set sum 1.0
        foreach potential $potentials {
            set sum [expr {$sum - [dict get $potential $piece]}]
        }
        dict set last $piece [expr {min(1.0, max(0.0, $sum))}]
    }
    lappend potentials $last
    set currents {}
    for {set j 0} {$j < [llength $groups]} {incr j} {
        set sum 0.0
        foreach column $matrix {
            set sum [expr {$sum - [lindex $column $j]}]
        }
        lappend currents $sum
    }
    lappend matrix $currents

    # the matrix was filled by columns
    set transposed {}
    for {set j 0} {$j < [llength $groups]} {incr j} {
        lappend transposed [lmap column $matrix {lindex $column $j}]
    }
    list $transposed $potentials
}

proc wiring::cg {free index neighbours diagonal b net} {
    set n [llength $free]
    set limit [expr {10 * $n + 100}]
    set x [lrepeat $n 0.0]
    set r $b
    set z [lmap ri $r di $diagonal {expr {$ri / $di}}]
    set p $z
    set rz 0.0
    set norm_b 0.0
    foreach ri $r zi $z {
        set rz [expr {$rz + $ri * $zi}]
        set norm_b [expr {$norm_b + $ri * $ri}]
    }
    if {$norm_b == 0} {
        return $x
    }
    for {set step 0} {$step < $limit} {incr step} {
        # q = A p
        set q {}
        foreach piece $free {
            set i [dict get $index $piece]
            set sum [expr {[lindex $diagonal $i] * [lindex $p $i]}]
            foreach pair [dict get $neighbours $piece] {
                lassign $pair next g
                if {[dict exists $index $next]} {
                    set sum [expr {$sum - $g * [lindex $p [dict get $index $next]]}]
                }
            }
            lappend q $sum
        }
        set pq 0.0
        foreach pi $p qi $q {
            set pq [expr {$pq + $pi * $qi}]
        }
        set alpha [expr {$rz / $pq}]
        set x [lmap xi $x pi $p {expr {$xi + $alpha * $pi}}]
        set r [lmap ri $r qi $q {expr {$ri - $alpha * $qi}}]
        set norm 0.0
        foreach ri $r {
            set norm [expr {$norm + $ri * $ri}]
        }
        if {$norm <= 1e-26 * $norm_b} {
            return $x
        }
        set z [lmap ri $r di $diagonal {expr {$ri / $di}}]
        set rz_next 0.0
        foreach ri $r zi $z {
            set rz_next [expr {$rz_next + $ri * $zi}]
        }
        set beta [expr {$rz_next / $rz}]
        set rz $rz_next
        set p [lmap zi $z pi $p {expr {$zi + $beta * $pi}}]
    }
    norma::fail "$net: the resistor network did not converge in $limit steps"
}

# The wiring of the extracted norma_yneg as eq::yneg_nodal takes it: each
# signal net's resistance from its hub to its M4 terminals, where its other
# terminals sit along it, and every wiring capacitance, split between the two
# ends of each net by the potential of its piece. Supplies, bias nets and vg4
# are AC ground, and their own resistance is left out.
proc wiring::lump {path} {
    variable nets
    lassign [read_subckt $path norma_yneg] pins elements
    foreach pin {ta tb} {
        if {$pin ni $pins} {
            norma::fail "$path: norma_yneg has no pin $pin"
        }
    }
    set edges {}
    set caps {}
    set groups {}
    set m4_count 0
    set m5_count 0
    foreach element $elements {
        lassign $element name nodes parameters
        switch -glob -- [string tolower $name] {
            r* {
                if {[llength $nodes] != 3} {
                    norma::fail "$path: resistor $name is not 'name node node value'"
                }
                lassign $nodes a b ohm
                set net [net_of $a]
                if {[net_of $b] ne $net} {
                    norma::fail "$path: resistor $name joins two nets, $net and [net_of $b]"
                }
                dict lappend edges $net [list $a $b [value $ohm]]
            }
            c* {
                if {[llength $nodes] != 3} {
                    norma::fail "$path: capacitor $name is not 'name node node value'"
                }
                lassign $nodes a b farad
                lappend caps [list $a $b [value $farad]]
            }
            x* {
                set model [lindex $nodes end]
                set terminals [lrange $nodes 0 end-1]
                # a schematic netlist holds the leaf cells, an extracted one the kit's devices
                set kind ""
                switch -glob -- $model {
                    *pfet_01v8 {
                        set length [expr {[dict exists $parameters l] ? [value [dict get $parameters l]] : 0}]
                        set kind [expr {abs($length - 0.15) < 1e-6 ? "short" : "long"}]
                    }
                    leaf_pfet {
                        set kind short
                    }
                    leaf_pfet_long {
                        set kind long
                    }
                    *cap_mim_m3_1 - leaf_mim {
                        set kind mim
                    }
                    *res_xhigh_po* - leaf_rbias {
                        set kind rg
                    }
                }
                switch -- $kind {
                    short - long {
                        # Magic names either diffusion the drain
                        lassign $terminals d g s
                        set ends [lsort [list [net_of $d] [net_of $s]]]
                        if {[net_of $s] in {ta tb}} {
                            lassign [list $s $d] d s
                        }
                        if {$kind eq "short" && $ends in {{sa ta} {sb tb}}} {
                            incr m4_count
                            foreach piece [list $d $g $s] {
                                dict lappend groups [net_of $piece].m4 $piece
                            }
                        } elseif {$kind eq "long" && [lsearch -regexp $ends {^s[ab]$}] >= 0} {
                            foreach piece [list $d $s] {
                                if {[net_of $piece] in {sa sb}} {
                                    dict lappend groups [net_of $piece].m5 $piece
                                } elseif {[net_of $piece] eq "vdd"} {
                                    dict lappend groups vdd.m5 $piece
                                    incr m5_count
                                }
                            }
                        }
                    }
                    mim {
                        foreach piece [lrange $terminals 0 1] {
                            dict lappend groups [net_of $piece].mim $piece
                        }
                    }
                    rg {
                        foreach piece [lrange $terminals 0 1] {
                            dict lappend groups [net_of $piece].rg $piece
                        }
                    }
                }
            }
        }
    }
    if {!$m4_count} {
        norma::fail "$path: norma_yneg holds no M4 device (pfet_01v8 of L = 0.15 um or leaf_pfet, between a tail and its source node)"
    }

    # terminal groups of each net: the hub, the M4 terminals and, on a tail,
    # the Cc plates when they sit apart from both
    set resistance {}
    set tails {}
    set at {}
    set layout {}
    foreach net $nets {
        if {![dict exists $groups $net.m4]} {
            norma::fail "$path: no M4 terminal on net $net"
        }
        set device [lsort -unique [dict get $groups $net.m4]]
        if {$net in {ta tb}} {
            set hub [list $net]
            set other [expr {[dict exists $groups $net.mim] ? [lsort -unique [dict get $groups $net.mim]] : {}}]
            set point $net.cc
        } else {
            if {![dict exists $groups $net.mim]} {
                norma::fail "$path: no MiM capacitor on net $net"
            }
            set hub [lsort -unique [dict get $groups $net.mim]]
            set kind [dict get {ga rg gb rg sa m5 sb m5} $net]
            set other [expr {[dict exists $groups $net.$kind] ? [dict get $groups $net.$kind] : {}}]
            set point $net.$kind
        }
        set net_edges [expr {[dict exists $edges $net] ? [dict get $edges $net] : {}}]
        if {![llength $net_edges] || [overlap $hub $device]} {
            dict set resistance $net 0.0
            dict set layout $net [list [list $net] {}]
            continue
        }
        if {$net in {ta tb} && [llength $other] && ![overlap $other [concat $hub $device]]} {
            lassign [solve_groups $net $net_edges [list $hub $device $other]] matrix potentials
            set conductances [list [expr {-[lindex $matrix 0 1]}] [expr {-[lindex $matrix 0 2]}] [expr {-[lindex $matrix 1 2]}]]
            # a branch that only rounding gives is no branch
            set largest [tcl::mathfunc::max {*}$conductances]
            dict set tails $net [lmap g $conductances {expr {$g > 1e-9 * $largest ? $g : 0.0}}]
            dict set layout $net [list [list $net $net.d $net.cc] $potentials]
            continue
        }
        lassign [solve_groups $net $net_edges [list $hub $device]] matrix potentials
        set conductance [expr {-[lindex $matrix 0 1]}]
        if {$conductance <= 0} {
            norma::fail "$net: no current flows from the hub to the M4 terminals"
        }
        dict set resistance $net [expr {1.0 / $conductance}]
        dict set layout $net [list [list $net $net.d] $potentials]
        if {[llength $other]} {
            set sum 0.0
            foreach piece $other {
                set sum [expr {$sum + [piece_potential [lindex $potentials 0] $piece]}]
            }
            dict set at $point [expr {$sum / [llength $other]}]
        }
    }

    # The M5 sources sit above the vdd pin by the supply wiring, which lowers
    # the cell's current. Each unit's share is the resistance to all of them
    # times their count.
    set source_ohm 0.0
    if {[dict exists $edges vdd] && $m5_count && "vdd" in $pins} {
        set sources [lsort -unique [dict get $groups vdd.m5]]
        if {"vdd" ni $sources} {
            lassign [solve_groups vdd [dict get $edges vdd] [list [list vdd] $sources]] matrix
            set conductance [expr {-[lindex $matrix 0 1]}]
            if {$conductance <= 0} {
                norma::fail "vdd: no current flows from the pin to the M5 sources"
            }
            set source_ohm [expr {$m5_count / $conductance}]
        }
    }

    # wiring capacitances on the lumped nodes
    set lumped {}
    foreach cap $caps {
        lassign $cap a b farad
        if {[net_of $a] eq [net_of $b]} {
            continue
        }
        foreach {node_a weight_a} [ends $a $layout] {
            foreach {node_b weight_b} [ends $b $layout] {
                if {$node_a eq $node_b} {
                    continue
                }
                set key [lsort [list $node_a $node_b]]
                set part [expr {$farad * $weight_a * $weight_b}]
                dict set lumped $key [expr {([dict exists $lumped $key] ? [dict get $lumped $key] : 0.0) + $part}]
            }
        }
    }
    set cap_list {}
    dict for {key farad} $lumped {
        if {$farad != 0} {
            lappend cap_list [list {*}$key $farad]
        }
    }
    dict create r $resistance tails $tails at $at caps $cap_list m5_source_ohm $source_ohm
}

proc wiring::overlap {first second} {
    foreach piece $first {
        if {$piece in $second} {
            return 1
        }
    }
    return 0
}

proc wiring::piece_potential {potential piece} {
    if {[dict exists $potential $piece]} {
        return [dict get $potential $piece]
    }
    # a piece that no resistor reaches sits with the hub's terminals
    return 1.0
}

# The lumped nodes a piece maps to, with weights: each terminal group's node
# by the piece's potential with that group at 1 V, or AC ground
proc wiring::ends {piece layout} {
    set net [net_of $piece]
    if {![dict exists $layout $net]} {
        return {0 1.0}
    }
    lassign [dict get $layout $net] nodes potentials
    if {[llength $nodes] == 1} {
        return [list $net 1.0]
    }
    if {![dict exists [lindex $potentials 0] $piece]} {
        return [list $net 1.0]
    }
    set ends {}
    foreach node $nodes potential $potentials {
        set weight [dict get $potential $piece]
        if {$weight != 0} {
            lappend ends $node $weight
        }
    }
    return $ends
}

proc wiring::resistance_text {conductance} {
    expr {$conductance > 0 ? "[format %.2f [expr {1.0 / $conductance}]] ohm" : "no direct path"}
}

# Total wiring capacitance of each signal net to the supplies and to the
# other signal nets, for the report
proc wiring::summary {wiring} {
    variable nets
    set summary {}
    foreach net $nets {
        if {[dict exists $wiring tails $net]} {
            set g [lindex [dict get $wiring tails $net] 0]
            set ohm [expr {$g > 0 ? 1.0 / $g : "-"}]
        } else {
            set ohm [dict get $wiring r $net]
        }
        dict set summary $net [list $ohm 0.0 0.0]
    }
    foreach cap [dict get $wiring caps] {
        lassign $cap a b farad
        set net_a [lindex [split $a .] 0]
        set net_b [lindex [split $b .] 0]
        foreach {net other} [list $net_a $net_b $net_b $net_a] {
            if {$net eq "0"} {
                continue
            }
            lassign [dict get $summary $net] ohm ground coupling
            if {$other eq "0"} {
                set ground [expr {$ground + $farad}]
            } else {
                set coupling [expr {$coupling + $farad}]
            }
            dict set summary $net [list $ohm $ground $coupling]
        }
    }
    return $summary
}
