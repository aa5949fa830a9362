# Wiring of the extracted norma_yneg, lumped for the nodal form

source [file join $norma::root lib op.tcl]

namespace eval wiring {
    variable nets {ta tb ga gb sa sb}
    variable runs 0
}

# Pins and elements of one subcircuit of a SPICE netlist, continuation lines
# joined, the elements as a list of {name nodes parameters}. A line that can't
# be read fails, and so does any subcircuit without its .ends, since a
# netlist cut short would give wrong figures.
proc wiring::read_subckt {path cell} {
    # each element with the number of its first line
    set lines {}
    set number 0
    foreach line [split [norma::read_file $path] \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set open ""
    set found 0
    set elements {}
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$open ne ""} {
                norma::fail "$path, line $number: subcircuit [lindex $words 1] opens before $open ends"
            }
            set open [lindex $words 1]
            if {$open eq $cell} {
                if {$found} {
                    norma::fail "$path, line $number: subcircuit $cell is defined twice"
                }
                set found 1
                set pins [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            set open ""
            continue
        }
        if {$head eq ".end"} {
            break
        }
        if {$open ne $cell} {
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
    if {$open ne ""} {
        norma::fail "$path: subcircuit $open has no .ends, so the netlist is cut short"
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

# Potentials and terminal conductances of resistor networks between groups
# of pieces (the hub, the M4 terminals, the Cc plates of a tail), all solved
# by one ngspice .op run. problems is a dict of name -> {edges groups}, edges
# a list of {piece piece ohm}. For each name the result is {matrix
# potentials}: matrix row j, column k is the current leaving group j with
# group k at 1 V and the others at 0, so -matrix(j,k) is the conductance
# between the two, and potentials holds a dict of pieces for each k. A piece
# that no resistor joins to a group is left out.
proc wiring::solve {problems source} {
    if {![dict size $problems]} {
        return {}
    }
    set lines {}
    set expected {}
    set copy 0
    set plans {}
    dict for {name problem} $problems {
        lassign $problem edges groups
        lassign [network $name $edges $groups] owner free reached
        set slot {}
        foreach piece $free {
            dict set slot $piece [dict size $slot]
        }

        # one copy of the network for each group at 1 V but the last, whose
        # column follows from the others
        set copies {}
        for {set k 0} {$k < [llength $groups] - 1} {incr k} {
            lappend copies $copy
            for {set j 0} {$j < [llength $groups]} {incr j} {
                lappend lines "vx${copy}g$j x${copy}g$j 0 [expr {$j == $k ? 1 : 0}]"
                lappend expected vx${copy}g$j#branch
            }
            foreach piece $free {
                lappend expected x${copy}p[dict get $slot $piece]
            }
            set number 0
            foreach edge $edges {
                lassign $edge a b ohm
                if {![dict exists $reached $a]} {
                    continue
                }
                set node_a [node $copy $a $owner $slot]
                set node_b [node $copy $b $owner $slot]
                if {$node_a ne $node_b} {
                    lappend lines "rx${copy}n$number $node_a $node_b [format %.17g $ohm]"
                    incr number
                }
            }
            incr copy
        }
        dict set plans $name [list $owner $free $copies]
    }

    set figures [run_deck $source [join $lines \n] $expected]

    set results {}
    dict for {name plan} $plans {
        lassign $plan owner free copies
        set groups [lindex [dict get $problems $name] 1]
        set matrix {}
        set potentials {}
        set k 0
        foreach copy $copies {
            set potential {}
            dict for {piece group} $owner {
                dict set potential $piece [expr {$group == $k ? 1.0 : 0.0}]
            }
            set index 0
            foreach piece $free {
                # rounding leaves a potential a hair outside 0 to 1
                set value [dict get $figures x${copy}p$index]
                dict set potential $piece [expr {min(1.0, max(0.0, $value))}]
                incr index
            }
            set currents {}
            for {set j 0} {$j < [llength $groups]} {incr j} {
                lappend currents [expr {-[dict get $figures vx${copy}g$j#branch]}]
            }
            lappend matrix $currents
            lappend potentials $potential
            incr k
        }

        # with every group at 1 V the potentials are 1 everywhere and no
        # current flows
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
        dict set results $name [list $transposed $potentials]
    }
    return $results
}

# A net's resistor network checked and trimmed to what the terminal groups
# reach: {owner free reached}, owner mapping each terminal piece to its
# group, free the other pieces reached
proc wiring::network {net edges groups} {
    set neighbours {}
    foreach edge $edges {
        lassign $edge a b ohm
        if {$ohm <= 0} {
            norma::fail "$net: resistor of $ohm ohm between $a and $b"
        }
        if {$a ne $b} {
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
        }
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

    # An island that no terminal reaches would leave ngspice a singular
    # matrix, so only the pieces reached from the terminals are kept.
    set reached $owner
    set queue [dict keys $owner]
    while {[llength $queue]} {
        set piece [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        if {![dict exists $neighbours $piece]} {
            continue
        }
        foreach next [dict get $neighbours $piece] {
            if {![dict exists $reached $next]} {
                dict set reached $next -1
                lappend queue $next
            }
        }
    }
    set free {}
    dict for {piece group} $reached {
        if {$group < 0} {
            lappend free $piece
        }
    }
    list $owner $free $reached
}

# The deck's node of a piece in one copy: a terminal group's node, or the
# piece's own
proc wiring::node {copy piece owner slot} {
    if {[dict exists $owner $piece]} {
        return x${copy}g[dict get $owner $piece]
    }
    return x${copy}p[dict get $slot $piece]
}

# Runs a deck of resistors and sources with one ngspice .op and returns its
# printed figures as a dict, each of expected being there once and finite.
# The run's folder goes under build/wiring, named by process so that runs
# side by side keep apart, and is kept only when the run fails.
proc wiring::run_deck {source body expected} {
    variable runs
    incr runs
    set dir [file join $norma::root build wiring [file rootname [file tail $source]]_[pid]_$runs]
    file delete -force $dir
    file mkdir $dir
    set fd [open [file join $dir wiring.sp] w]
    puts $fd "* wiring of $source\n.option klu\n$body"
    puts $fd ".control\nset num_threads=1\nset numdgt=15\nop\nprint all\n.endc\n.end"
    close $fd
    lassign [dict get [op::run_decks [list [list wiring $dir wiring.sp]] 1] wiring] status output errors
    set out [file join $dir ngspice.out]
    set fd [open $out w]
    puts -nonewline $fd $output
    close $fd
    set figures [parse $output $errors $status "ngspice on the wiring of $source ($out)" $expected]
    file delete -force $dir
    return $figures
}

# Lines that ngspice prints around the figures and that carry no result
set wiring::notice_patterns {
    {^\s*$}
    {^Note: }
    {^Circuit: }
    {^Doing analysis at TEMP}
    {^Using (KLU|SPARSE)}
    {^No\. of Data Rows}
}

# Figures of an ngspice run as a dict. A nonzero status, a line that names
# an error, a line that is neither a figure nor a known notice, an unknown,
# repeated or missing figure and one that is not a finite number each fail.
proc wiring::parse {output errors status source expected} {
    variable notice_patterns
    if {$status ne "0"} {
        norma::fail "$source: $status"
    }
    set figures {}
    foreach {stream text} [list "standard error line" $errors line $output] {
        set number 0
        foreach line [split $text \n] {
            incr number
            set where "$source, $stream $number"
            if {[regexp -nocase {error|abort|fatal|warning|can't|cannot|not found|no such|singular} $line]} {
                norma::fail "$where: [string trim $line]"
            }
            if {$stream eq "line" && [regexp {^(\S+) = (\S+)\s*$} $line -> name value]} {
                if {![regexp {^(x\d+p\d+|x\d+g\d+|vx\d+g\d+#branch)$} $name]} {
                    norma::fail "$where: unknown figure '$name'"
                }
                set figures [norma::add_figure $figures $where $name $value]
                continue
            }
            set known 0
            foreach pattern $notice_patterns {
                if {[regexp $pattern $line]} {
                    set known 1
                    break
                }
            }
            if {!$known} {
                norma::fail "$where: unparsed line '[string trim $line]'"
            }
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            norma::fail "$source: figure $name is missing"
        }
    }
    return $figures
}

# The wiring of the extracted norma_yneg as eq::yneg_nodal takes it: each
# signal net's resistance from its hub to its M4 terminals, where its other
# terminals sit along it, and every wiring capacitance, split between the two
# ends of each net by the potential of its piece. Supplies, bias nets and vg4
# are AC ground, and their own resistance is left out. subckt is the cell as
# read_subckt gives it, when the caller has read it already.
proc wiring::lump {path {subckt {}}} {
    variable nets
    norma::need ngspice
    if {![llength $subckt]} {
        set subckt [read_subckt $path norma_yneg]
    }
    lassign $subckt pins elements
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
    set problems {}
    set attached {}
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
            continue
        }
        if {$net in {ta tb} && [llength $other] && ![overlap $other [concat $hub $device]]} {
            dict set problems $net [list $net_edges [list $hub $device $other]]
            continue
        }
        dict set problems $net [list $net_edges [list $hub $device]]
        if {[llength $other]} {
            dict set attached $net [list $point $other]
        }
    }

    # The M5 sources sit above the vdd pin by the supply wiring, which lowers
    # the cell's current. Each unit's share is the resistance to all of them
    # times their count.
    if {[dict exists $edges vdd] && $m5_count && "vdd" in $pins} {
        set sources [lsort -unique [dict get $groups vdd.m5]]
        if {"vdd" ni $sources} {
            dict set problems vdd [list [dict get $edges vdd] [list [list vdd] $sources]]
        }
    }

    set solved [solve $problems $path]

    # lumped figures of each net
    set resistance {}
    set tails {}
    set at {}
    set layout {}
    foreach net $nets {
        if {![dict exists $solved $net]} {
            dict set resistance $net 0.0
            dict set layout $net [list [list $net] {}]
            continue
        }
        lassign [dict get $solved $net] matrix potentials
        if {[llength $matrix] == 3} {
            set conductances [list [expr {-[lindex $matrix 0 1]}] [expr {-[lindex $matrix 0 2]}] [expr {-[lindex $matrix 1 2]}]]
            # a branch that only rounding gives is no branch
            set largest [tcl::mathfunc::max {*}$conductances]
            dict set tails $net [lmap g $conductances {expr {$g > 1e-9 * $largest ? $g : 0.0}}]
            dict set layout $net [list [list $net $net.d $net.cc] $potentials]
            continue
        }
        set conductance [expr {-[lindex $matrix 0 1]}]
        if {$conductance <= 0} {
            norma::fail "$net: no current flows from the hub to the M4 terminals"
        }
        dict set resistance $net [expr {1.0 / $conductance}]
        dict set layout $net [list [list $net $net.d] $potentials]
        if {[dict exists $attached $net]} {
            lassign [dict get $attached $net] point other
            set sum 0.0
            foreach piece $other {
                set sum [expr {$sum + [piece_potential [lindex $potentials 0] $piece]}]
            }
            dict set at $point [expr {$sum / [llength $other]}]
        }
    }

    # supply share of each M5 unit
    set source_ohm 0.0
    if {[dict exists $solved vdd]} {
        set conductance [expr {-[lindex [dict get $solved vdd] 0 0 1]}]
        if {$conductance <= 0} {
            norma::fail "vdd: no current flows from the pin to the M5 sources"
        }
        set source_ohm [expr {$m5_count / $conductance}]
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
