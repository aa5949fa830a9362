# Tiler of norma_yneg from the leaf cells, parametric in the unit counts of design/sizes.tcl

namespace eval tile {
    # metal2 buses and the vias as Magic draws them
    variable track 0.7
    variable bus 0.4
    variable thin 0.14
    variable via1 0.26
    variable via2 0.28
    variable via3 0.32
    variable via_over 0.06
    variable via_end 0.1

    # rows
    variable bottom_clear 0.19
    variable top_clear 0.3
    variable row_space 0.3

    # taps and rings
    variable tap 0.41
    variable tap_cut 0.17
    variable tap_gap 0.4
    variable tap_end 0.3
    variable ring_clear 1.0
    variable well_over 0.3
    variable ring_space 1.5

    # tail buses over the M4 row
    variable tail_clear 0.3
    variable tail_pitch 2.4
    variable tail_ring 1.5
    variable underpass 0.7
    variable gate_gap 1.5

    # metal3 spines and the MiM columns
    variable spine 1.0
    variable mim_clear 1.4
    variable mim_space 0.84
    variable column_space 1.6
    variable tab 1.0
    variable plate_tab 0.6
    variable cs_stack 2
    variable cc_stack 2
    variable block_gap 3.5
    variable cc_land 1.2

    # Cs plate bars, and the sa and sb straps from them to the bars over the M4 source buses
    variable plate_bar 1.0
    variable plate_gap 0.6
    variable bar_gap 0.4
    variable tab_low 0.2
    variable strap 0.6
    variable strap_gap 0.6
    variable strap_sites 2
    variable source_gap 0.3

    # vdd feed: a metal2 bar on the n ring's bottom side reaching down over the Cs plate bars,
    # where metal2 is free, and metal3 straps from it to the M5 vdd buses
    variable vdd_strap 2.0
    variable vdd_pitch 2.8
    variable vdd_bar 0.9
    variable vdd_below 4.0
    variable pin_size 1.0

    # gate resistors
    variable res_clear 1.0
    variable res_pitch 1.35
    variable via_offset 0.3

    # enable devices {source drain gate}
    variable enable_n {{vss enb en} {vbp g5 en}}
    variable enable_p {{vdd enb en} {vbp g5 enb} {vdd g5 en}}

    # buses drawn so far as {net y x1 x2}, and the heights each net must reach
    variable buses {}
    variable reach
    array set reach {}
}

proc tile::place {leaf x y {orient {}}} {
    getcell $leaf {*}$orient child 0 0 parent [draw::snap $x]um [draw::snap $y]um
}

proc tile::mark {net y} {
    variable reach
    lappend reach($net) $y
}

proc tile::taps {kind} {
    if {$kind eq "n"} {
        return {nsd nsc}
    }
    return {psd psc}
}

# Square via of its drawn size centred on x, y
proc tile::via {layer x y} {
    variable $layer
    set half [expr {[set $layer] / 2.0}]
    draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 from x1 to x2 at y, registered so that a spine of the net can land on it
proc tile::wire {net y x1 x2} {
    variable bus
    variable buses
    draw::rect m2 $x1 [expr {$y - $bus / 2.0}] $x2 [expr {$y + $bus / 2.0}]
    lappend buses [list $net $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    mark $net $y
}

# Metal1 from a terminal to a bus, with the via1 on the bus. A narrow drop widens to the full
# strip around its via, so that the via keeps its metal1 enclosure.
proc tile::drop {x from to {width {}}} {
    variable via1
    variable via_over
    set strip $leaf::strip
    if {$width eq {}} {
        set width $strip
    }
    set half [expr {$via1 / 2.0}]
    set end [expr {$to > $from ? $to + $half + $via_over : $to - $half - $via_over}]
    set start [expr {$to > $from ? $to - $half - $via_over : $to + $half + $via_over}]
    draw::rect m1 [expr {$x - $width / 2.0}] $from [expr {$x + $width / 2.0}] $end
    draw::rect m1 [expr {$x - $strip / 2.0}] $start [expr {$x + $strip / 2.0}] $end
    via via1 $x $to
}

# A bus from ring side to ring side, reaching over both so that a via1 can tie it
proc tile::bus_line {net y left right} {
    variable tap
    set over [expr {$tap / 2.0}]
    wire $net $y [expr {$left - $over}] [expr {$right + $over}]
}

# Tap diffusion along a row from left to right
proc tile::tap_strip {kind left right y} {
    variable tap
    variable tap_cut
    variable tap_end
    lassign [taps $kind] diffusion contact
    draw::rect $diffusion $left $y $right [expr {$y + $tap}]
    draw::rect li $left $y $right [expr {$y + $tap}]
    set inset [expr {$tap / 2.0 + $tap_end}]
    set margin [expr {($tap - $tap_cut) / 2.0}]
    draw::rect $contact [expr {$left + $inset}] [expr {$y + $margin}] \
        [expr {$right - $inset}] [expr {$y + $tap - $margin}]
}

# Guard ring on the centre lines left, bottom, right, top, with metal1 over its contacts
proc tile::ring {kind left bottom right top} {
    variable tap
    variable tap_cut
    variable tap_end
    variable well_over
    lassign [taps $kind] diffusion contact
    set half [expr {$tap / 2.0}]
    set sides [list \
        [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}] \
        [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}] \
        [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}] \
        [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]]
    foreach {x1 y1 x2 y2} $sides {
        foreach layer [list $diffusion li m1] {
            draw::rect $layer $x1 $y1 $x2 $y2
        }
    }

    # contacts stop short of the corners
    set cut [expr {$tap_cut / 2.0}]
    set inset [expr {$half + $tap_end}]
    set lines [list \
        [expr {$left + $inset}] [expr {$bottom - $cut}] [expr {$right - $inset}] [expr {$bottom + $cut}] \
        [expr {$left + $inset}] [expr {$top - $cut}] [expr {$right - $inset}] [expr {$top + $cut}] \
        [expr {$left - $cut}] [expr {$bottom + $inset}] [expr {$left + $cut}] [expr {$top - $inset}] \
        [expr {$right - $cut}] [expr {$bottom + $inset}] [expr {$right + $cut}] [expr {$top - $inset}]]
    foreach {x1 y1 x2 y2} $lines {
        draw::rect $contact $x1 $y1 $x2 $y2
        draw::rect mcon $x1 $y1 $x2 $y2
    }

    if {$kind eq "n"} {
        set out [expr {$half + $well_over}]
        draw::rect nwell [expr {$left - $out}] [expr {$bottom - $out}] [expr {$right + $out}] [expr {$top + $out}]
    }
}

# Via1 from every bus of net between the ring sides down onto both sides
proc tile::tie_sides {net left right levels} {
    foreach {name y} $levels {
        if {$name eq $net} {
            via via1 $left $y
            via via1 $right $y
        }
    }
}

# One row of a leaf on its pitch, centred on x = centre, above y. Each unit is {source drain gate}.
# Gate buses lie below the row, source and drain buses above, the first named nearest.
# Buses and the row's tap strip span left to right. Returns the row's top edge, its bus heights
# and the height of its tap strip.
proc tile::row {leaf kind bottom top units y left right {centre 0.0}} {
    variable thin
    variable track
    variable bus
    variable bottom_clear
    variable top_clear
    variable tap
    variable tap_gap

    set width [leaf::get $leaf width]
    set pitch [leaf::get $leaf pitch]
    set gate_bottom [leaf::get $leaf gate_bottom]
    set gate_top [leaf::get $leaf gate_top]
    set device [expr {$y + $bus + ([llength $bottom] - 1) * $track + $bottom_clear - $gate_bottom}]

    # buses
    set levels {}
    set index 0
    foreach net $bottom {
        set at(bottom,$net) [expr {$device + $gate_bottom - $bottom_clear - $bus / 2.0 - $index * $track}]
        bus_line $net $at(bottom,$net) $left $right
        lappend levels $net $at(bottom,$net)
        incr index
    }
    set tap_y [expr {$device + $width + $tap_gap}]
    set first [expr {$tap_y + $tap + $top_clear + $bus / 2.0}]
    set index 0
    foreach net $top {
        set at(top,$net) [expr {$first + $index * $track}]
        bus_line $net $at(top,$net) $left $right
        lappend levels $net $at(top,$net)
        incr index
    }

    # units
    set count [llength $units]
    set index 0
    foreach unit $units {
        lassign $unit source drain gate
        set x [expr {$centre + ($index - ($count - 1) / 2.0) * $pitch}]
        place $leaf $x $device
        foreach terminal {s d} net [list $source $drain] {
            if {![info exists at(top,$net)]} {
                error "tile: row of $leaf has no bus for $net"
            }
            drop [expr {$x + [leaf::get $leaf $terminal]}] [expr {$device + $width / 2.0}] $at(top,$net)
        }

        # a source whose net also runs below the row leaves both ways, past the gate bus
        if {[info exists at(bottom,$source)] && $source ne $gate} {
            drop [expr {$x + [leaf::get $leaf s]}] [expr {$device + $width / 2.0}] $at(bottom,$source) $thin
        }
        if {![info exists at(bottom,$gate)]} {
            error "tile: row of $leaf has no gate bus for $gate"
        }
        drop $x [expr {$device + $gate_top}] $at(bottom,$gate)
        incr index
    }

    tap_strip $kind $left $right $tap_y
    return [list [expr {$first + ([llength $top] - 1) * $track + $bus / 2.0}] $levels $tap_y]
}

# Height from the bottom of its lowest bus to the top of its highest of a row with the given
# numbers of gate and terminal buses
proc tile::row_height {leaf bottom top} {
    variable track
    variable bus
    variable bottom_clear
    variable top_clear
    variable tap
    variable tap_gap
    set device [expr {$bus + ($bottom - 1) * $track + $bottom_clear - [leaf::get $leaf gate_bottom]}]
    return [expr {$device + [leaf::get $leaf width] + $tap_gap + $tap + $top_clear + $bus + ($top - 1) * $track}]
}

# Half the width a row of count units takes
proc tile::row_half {leaf count} {
    return [expr {$count * [leaf::get $leaf pitch] / 2.0}]
}

# Common-centroid order of a and b, count units each, over rows, with dummies d at both ends.
# A row that holds whole ABBA groups is its own centroid, and every other row is mirrored.
proc tile::centroid {count rows dummies} {
    set total [expr {2 * $count}]
    set ends [lrepeat $dummies d]
    set result {}
    if {$total % (4 * $rows) == 0} {
        set length [expr {$total / $rows}]
        for {set row 0} {$row < $rows} {incr row} {
            set order {}
            for {set index 0} {$index < $length} {incr index} {
                set outer [expr {$index % 4 == 0 || $index % 4 == 3}]
                lappend order [expr {$outer == ($row % 2 == 0) ? "a" : "b"}]
            }
            lappend result [concat $ends $order $ends]
        }
        return $result
    }

    # rows of uneven length take consecutive pieces of one ABBA sequence
    set sequence {}
    for {set index 0} {$index < $total} {incr index} {
        lappend sequence [expr {($index % 4 == 0 || $index % 4 == 3) ? "a" : "b"}]
    }
    set start 0
    for {set row 0} {$row < $rows} {incr row} {
        set length [expr {($total - $start) / ($rows - $row)}]
        lappend result [concat $ends [lrange $sequence $start [expr {$start + $length - 1}]] $ends]
        incr start $length
    }
    return $result
}

proc tile::nets_of {order map} {
    set units {}
    foreach tag $order {
        lappend units [dict get $map $tag]
    }
    return $units
}

# Metal3 spine of a net over the heights it must reach, with via2 onto each of its buses under x
proc tile::spine {net x {width {}}} {
    variable spine
    variable via2
    variable via_end
    variable buses
    variable reach
    if {$width eq {}} {
        set width $spine
    }
    if {![info exists reach($net)]} {
        error "tile: spine $net reaches nothing"
    }
    set margin [expr {$via2 / 2.0 + $via_end}]
    set bottom [expr {[tcl::mathfunc::min {*}$reach($net)] - $margin}]
    set top [expr {[tcl::mathfunc::max {*}$reach($net)] + $margin}]
    draw::rect m3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
    foreach entry $buses {
        lassign $entry name y x1 x2
        if {$name eq $net && $x >= $x1 && $x <= $x2} {
            via via2 $x $y
        }
    }
    return [list $bottom $top]
}

# A block of MiM units, columns by rows, with its mimcap corner at x, y, sharing one bottom plate
# and one top-plate metal4. Returns the right and top mimcap edges.
proc tile::block {x y columns rows} {
    variable mim_space
    set width [leaf::get leaf_mim width]
    set length [leaf::get leaf_mim length]
    set inset [leaf::get leaf_mim inset]
    set plate [leaf::get leaf_mim plate]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            place leaf_mim [expr {$x + $column * ($width + $mim_space)}] [expr {$y + $row * ($length + $mim_space)}]
        }
    }
    set right [expr {$x + $columns * $width + ($columns - 1) * $mim_space}]
    set top [expr {$y + [column_height $rows]}]
    draw::rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$right + $plate}] [expr {$top + $plate}]
    draw::rect m4 [expr {$x + $inset}] [expr {$y + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]
    return [list $right $top]
}

proc tile::column_height {count} {
    variable mim_space
    set length [leaf::get leaf_mim length]
    return [expr {$count * $length + ($count - 1) * $mim_space}]
}

# Terminals {x net} sorted by x, with neighbours of one net closer than pitch taken as a pair.
# Returns {x net x1 x2} for each pair or single, x being the middle.
proc tile::pairs {terminals pitch} {
    set terminals [lsort -real -index 0 $terminals]
    set groups {}
    for {set index 0} {$index < [llength $terminals]} {incr index} {
        lassign [lindex $terminals $index] x net
        set next [lindex $terminals [expr {$index + 1}]]
        if {$next ne {} && [lindex $next 1] eq $net && [lindex $next 0] - $x < $pitch} {
            set x2 [lindex $next 0]
            lappend groups [list [expr {($x + $x2) / 2.0}] $net $x $x2]
            incr index
        } else {
            lappend groups [list $x $net $x $x]
        }
    }
    return $groups
}

# Two buses that trade levels at x = cross: the first runs high left of cross and low right of
# it, jumping on metal3, and the second runs low then high, passing under the jump on metal2.
# Each bus is given by its left and right ends.
proc tile::swap {cross low high first_left first_right second_left second_right} {
    variable bus
    variable underpass
    variable via2
    variable via_over
    set half [expr {$bus / 2.0}]
    set end [expr {$via2 / 2.0 + $via_over}]
    set middle [expr {($low + $high) / 2.0}]

    # first: metal3 jump
    draw::rect m2 [expr {$first_left - $end}] [expr {$high - $half}] [expr {$cross + $end}] [expr {$high + $half}]
    draw::rect m2 [expr {$cross - $end}] [expr {$low - $half}] [expr {$first_right + $end}] [expr {$low + $half}]
    via via2 $cross $high
    via via2 $cross $low
    draw::rect m3 [expr {$cross - $end}] [expr {$low - $end}] [expr {$cross + $end}] [expr {$high + $end}]

    # second: metal2 underpass
    set left [expr {$cross - $underpass}]
    set right [expr {$cross + $underpass}]
    draw::rect m2 [expr {$second_left - $end}] [expr {$low - $half}] [expr {$left + $half}] [expr {$low + $half}]
    draw::rect m2 [expr {$left - $half}] [expr {$low - $half}] [expr {$left + $half}] [expr {$middle + $half}]
    draw::rect m2 [expr {$left - $half}] [expr {$middle - $half}] [expr {$right + $half}] [expr {$middle + $half}]
    draw::rect m2 [expr {$right - $half}] [expr {$middle - $half}] [expr {$right + $half}] [expr {$high + $half}]
    draw::rect m2 [expr {$right - $half}] [expr {$high - $half}] [expr {$second_right + $end}] [expr {$high + $half}]
}

# Drops of paired terminals {x net} from y to the level their net takes on their side of cross:
# first takes high on the left, second low. Returns the x of the drops on the low level.
proc tile::drops_to {groups cross from first low high {width {}}} {
    set lows {}
    foreach group $groups {
        lassign $group x net
        set target [expr {($net eq $first) == ($x < $cross) ? $high : $low}]
        drop $x $from $target $width
        if {$target == $low} {
            lappend lows $net $x
        }
    }
    return $lows
}

# M4 row with its own source, vdd and gate buses below and the tail buses above, on top of the
# buses that end at y, the lower buses spanning left to right. Units alternate in orientation,
# so that neighbours face source to source or drain to drain, and two facing drains (or the
# gates under them) share one drop. Sources and gates leave downward, drains upward.
# The tails, and likewise the gates, trade levels at a crossover near x = 0, so that each pair
# sees the same surroundings on both halves and leaves the row on the outer level.
proc tile::m4_band {order y left right ends} {
    variable track
    variable bus
    variable thin
    variable bottom_clear
    variable tail_clear
    variable tail_pitch
    variable underpass
    variable gate_gap

    set pitch [leaf::get leaf_pfet pitch]
    set strip $leaf::strip
    set nets {a {sa ta ga} b {sb tb gb}}

    # source buses with vdd between them, then the two gate levels kept apart
    set levels {}
    set at [expr {$y + $track - $bus / 2.0}]
    foreach net {sb vdd sa} {
        set level($net) $at
        bus_line $net $at $left $right
        lappend levels $net $at
        set at [expr {$at + $track}]
    }
    set gate_low [expr {$at + $gate_gap}]
    set gate_high [expr {$gate_low + $track + $gate_gap}]
    set device [expr {$gate_high + $bus / 2.0 + $bottom_clear - [leaf::get leaf_pfet gate_bottom]}]
    set source_from [expr {$device + [leaf::get leaf_pfet s_low]}]
    set drain_top [expr {$device + [leaf::get leaf_pfet d_high]}]
    set gate_bottom [expr {$device + [leaf::get leaf_pfet gate_bottom]}]
    set gate_top [expr {$device + [leaf::get leaf_pfet gate_top]}]

    # units with their sources down; dummies tie every terminal to the vdd bus. Both end units
    # of an ABBA row are a units, so they turn their sources to the dummies and face their b
    # neighbours drain to source, which keeps vdd off ta alone.
    set count [llength $order]
    set first [lsearch -not $order d]
    set last [expr {[llength $order] - 1 - [lsearch -not [lreverse $order] d]}]
    set drains {}
    set gates {}
    set index 0
    foreach tag $order {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        if {$tag eq "d"} {
            set flip [expr {$index < $first}]
        } elseif {$index == $first || $index == $last} {
            set flip [expr {$index == $last}]
        } else {
            set flip [expr {($index - $first) % 2 == 0}]
        }
        set sign [expr {$flip ? -1 : 1}]
        place leaf_pfet $x $device [expr {$flip ? "h" : ""}]
        set xs [expr {$x + $sign * [leaf::get leaf_pfet s]}]
        set xd [expr {$x + $sign * [leaf::get leaf_pfet d]}]
        set xg [expr {$x + $sign * [leaf::get leaf_pfet g]}]
        if {$tag eq "d"} {
            drop $xs $source_from $level(vdd)
            drop $xd [expr {$device + [leaf::get leaf_pfet d_low]}] $level(vdd)
        } else {
            lassign [dict get $nets $tag] source drain gate_net
            drop $xs $source_from $level($source) $thin
            lappend drains [list $xd $drain]
            lappend gates [list $xg $gate_net]
        }
        incr index
    }

    # pairs joined across their gate pads and across the top of their drain straps
    set gate_groups [pairs $gates $pitch]
    foreach group $gate_groups {
        lassign $group x net x1 x2
        draw::rect m1 [expr {$x1 - $strip / 2.0}] $gate_bottom [expr {$x2 + $strip / 2.0}] $gate_top
    }
    set drain_groups [pairs $drains $pitch]
    foreach group $drain_groups {
        lassign $group x net x1 x2
        draw::rect m1 [expr {$x1 - $strip / 2.0}] [expr {$drain_top - $strip}] [expr {$x2 + $strip / 2.0}] $drain_top
    }

    # crossover in a gap between drops near x = 0, chosen so that ta and tb take as many drops
    # on the far level each
    set best {}
    for {set index 1} {$index < [llength $drain_groups]} {incr index} {
        set low [lindex $drain_groups [expr {$index - 1}] 0]
        set high [lindex $drain_groups $index 0]
        if {$high - $low < 2.0 * $underpass + $bus} {
            continue
        }
        set at [expr {($low + $high) / 2.0}]
        set balance 0
        foreach group $drain_groups {
            lassign $group x net
            incr balance [expr {$net eq "ta" && $x < $at ? 1 : ($net eq "tb" && $x > $at ? -1 : 0)}]
        }
        set score [list [expr {abs($balance)}] [expr {abs($at)}]]
        if {$best eq {} || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best $score
            set cross $at
        }
    }
    if {$best eq {}} {
        error "tile: no gap between M4 drains leaves room for the crossover"
    }

    # tails: ta far on the left and near on the right, tb the other way
    set near [expr {$drain_top + $tail_clear + $bus / 2.0}]
    set far [expr {$near + $tail_pitch}]
    array set low_x {ta {} tb {} ga {} gb {}}
    foreach {net x} [drops_to $drain_groups $cross $drain_top ta $near $far $thin] {
        lappend low_x($net) $x
    }
    swap $cross $near $far [dict get $ends ta] [tcl::mathfunc::max {*}$low_x(ta)] \
        [tcl::mathfunc::min {*}$low_x(tb)] [dict get $ends tb]

    # gates: gb high on the left and low on the right, ga the other way
    foreach {net x} [drops_to $gate_groups $cross $gate_top gb $gate_low $gate_high $thin] {
        lappend low_x($net) $x
    }
    swap $cross $gate_low $gate_high [dict get $ends gb] [tcl::mathfunc::max {*}$low_x(gb)] \
        [tcl::mathfunc::min {*}$low_x(ga)] [dict get $ends ga]

    return [dict create far $far top [expr {$far + $bus / 2.0}] gate $gate_high levels $levels \
        buses [array get level]]
}

# Gate resistor chain of vertical segments hanging from y_top, the first at x and the others
# stepping by side. The top head of the first takes the gate. Returns the free head {x y} and
# the bottom of the chain.
proc tile::gate_chain {count x y_top side} {
    variable res_pitch
    variable bus
    variable via1
    variable via2
    variable via_over
    variable via_offset
    set width [leaf::get leaf_rbias width]
    set body [leaf::get leaf_rbias body]
    set head [leaf::get leaf_rbias head]
    set link [expr {[leaf::get leaf_rbias head_metal] / 2.0}]

    # rotated a quarter turn, a segment's origin is its top body edge and the cell lies right of x
    set origin_y [expr {$y_top - $head}]
    set top_head [expr {$origin_y + $head / 2.0}]
    set bottom_head [expr {$origin_y - $body - $head / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$x - $width / 2.0 + $side * $index * $res_pitch}]
        place leaf_rbias $left $origin_y 90
        if {$index > 0} {
            set head_y [expr {$index % 2 ? $bottom_head : $top_head}]
            set previous [expr {$left - $side * $res_pitch}]
            draw::rect m1 [expr {min($left, $previous)}] [expr {$head_y - $link}] \
                [expr {max($left, $previous) + $width}] [expr {$head_y + $link}]
        }
    }

    # via1 and via2 one above the other on the gate head
    via via1 $x [expr {$top_head - $via_offset}]
    draw::rect m2 [expr {$x - $bus / 2.0}] [expr {$top_head - $via_offset - $via1 / 2.0 - $via_over}] \
        [expr {$x + $bus / 2.0}] [expr {$top_head + $via_offset + $via2 / 2.0 + $via_over}]
    via via2 $x [expr {$top_head + $via_offset}]

    set last [expr {$count - 1}]
    return [list [expr {$x + $side * $last * $res_pitch}] [expr {$last % 2 ? $top_head : $bottom_head}] \
        [expr {$bottom_head - $head / 2.0}]]
}

proc tile::cs_width {half} {
    variable cs_stack
    variable column_space
    set columns [expr {($half + $cs_stack - 1) / $cs_stack}]
    set width [leaf::get leaf_mim width]
    return [expr {(2 * $columns - 1) * ($width + $column_space) + $width}]
}

# Cs columns left to right from x, mimcap tops at y_top, each half in columns of up to cs_stack
# units in ABBA order. Returns the right edge and the bottom of the array and the columns as
# {x top_net bottom_net}.
proc tile::cs_array {x y_top half} {
    variable cs_stack
    variable column_space
    set width [leaf::get leaf_mim width]

    set columns [expr {($half + $cs_stack - 1) / $cs_stack}]
    set nets {a {sa sb} b {sb sa}}
    set left_units(a) $half
    set left_units(b) $half
    set bottom $y_top
    set placed {}
    set step [expr {$width + $column_space}]
    for {set index 0} {$index < 2 * $columns} {incr index} {
        set tag [expr {($index % 4 == 0 || $index % 4 == 3) ? "a" : "b"}]
        set units [expr {min($cs_stack, $left_units($tag))}]
        incr left_units($tag) -$units
        set cx [expr {$x + $index * $step}]
        set cy [expr {$y_top - [column_height $units]}]
        block $cx $cy 1 $units
        set bottom [expr {min($bottom, $cy)}]
        lappend placed [concat $cx [dict get $nets $tag]]
    }
    set right [expr {$x + (2 * $columns - 1) * $step + $width}]
    return [list $right $bottom $placed]
}

# Contacts of layer filling a metal rectangle, kept in by the enclosure the metals need
proc tile::cuts {layer x1 y1 x2 y2} {
    variable via_over
    draw::rect $layer [expr {min($x1, $x2) + $via_over}] [expr {min($y1, $y2) + $via_over}] \
        [expr {max($x1, $x2) - $via_over}] [expr {max($y1, $y2) - $via_over}]
}

# Plate bars over the Cs array from left to right: sa on metal3 and, above it, sb on metal4.
# Each column takes its sa plate up its left part and its sb plate up its right part. A plate
# on the other layer than its bar changes layer through a via3 block: the sa top plate inside
# the sa bar, the sb bottom plate on a metal3 tab below the sa bar. Returns the bar bottoms.
proc tile::cs_bars {columns y_top left right} {
    variable mim_clear
    variable plate_bar
    variable plate_gap
    variable bar_gap
    variable tab_low
    set width [leaf::get leaf_mim width]
    set inset [leaf::get leaf_mim inset]
    set plate [leaf::get leaf_mim plate]
    set metal4_edge [expr {$y_top - $inset + $leaf::metal4_over}]

    set sa_bottom [expr {$y_top + $mim_clear}]
    set sa_top [expr {$sa_bottom + $plate_bar}]
    set sb_bottom [expr {$sa_top + $bar_gap}]
    set sb_top [expr {$sb_bottom + $plate_bar}]
    draw::rect m3 $left $sa_bottom $right $sa_top
    draw::rect m4 $left $sb_bottom $right $sb_top

    foreach column $columns {
        lassign $column cx top_net
        set middle [expr {$cx + $width / 2.0}]
        set sa_left [expr {$cx + $inset - $leaf::metal4_over}]
        set sa_right [expr {$middle - $plate_gap / 2.0}]
        set sb_left [expr {$middle + $plate_gap / 2.0}]
        set sb_right [expr {$cx + $width - $inset + $leaf::metal4_over}]
        if {$top_net eq "sa"} {
            # sa top plate up into the sa bar; sb bottom plate through a tab below it
            draw::rect m4 $sa_left $metal4_edge $sa_right $sa_top
            cuts via3 $sa_left $sa_bottom $sa_right $sa_top
            set tab_top [expr {$sa_bottom - $bar_gap}]
            draw::rect m3 $sb_left [expr {$y_top + $plate}] [expr {$cx + $width + $plate}] $tab_top
            draw::rect m4 $sb_left [expr {$y_top + $tab_low}] $sb_right $sb_bottom
            cuts via3 $sb_left [expr {$y_top + $tab_low}] $sb_right $tab_top
        } else {
            # sa bottom plate straight up into the sa bar, sb top plate up to the sb bar
            draw::rect m3 [expr {$cx - $plate}] [expr {$y_top + $plate}] $sa_right $sa_bottom
            draw::rect m4 $sb_left $metal4_edge $sb_right $sb_bottom
        }
    }
    return [list $sa_bottom $sb_bottom]
}

# Vertical strap of net on metal3 or metal4 from bottom to top, with contacts onto every metal2
# bus of the net that it crosses. A metal4 strap lands through metal3 pads of its own width, and
# pads of buses closer than the metal3 spacing merge into one.
proc tile::strap {net layer x1 x2 bottom top} {
    variable buses
    variable bus
    variable via_over
    variable source_gap
    draw::rect $layer $x1 $bottom $x2 $top
    set pads {}
    foreach entry $buses {
        lassign $entry name y b1 b2
        if {$name ne $net || $b1 > $x1 || $b2 < $x2 || $y < $bottom || $y > $top} {
            continue
        }
        cuts via2 $x1 [expr {$y - $bus / 2.0}] $x2 [expr {$y + $bus / 2.0}]
        set pad [expr {$bus / 2.0 + $via_over}]
        lappend pads [list [expr {$y - $pad}] [expr {$y + $pad}]]
    }
    if {$layer ne "m4"} {
        return
    }
    set merged {}
    foreach pad [lsort -real -index 0 $pads] {
        lassign $pad low high
        if {[llength $merged] && $low - [lindex $merged end 1] < $source_gap} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged $pad
        }
    }
    foreach pad $merged {
        lassign $pad low high
        draw::rect m3 $x1 $low $x2 $high
        cuts via3 $x1 $low $x2 $high
    }
}

# x range of the strap of net at a site, sa left of sb at even sites and right of it at odd ones
proc tile::strap_x {site index net} {
    variable strap
    variable strap_gap
    set left [expr {($net eq "sa") == ($index % 2 == 0)}]
    set x1 [expr {$left ? $site - $strap_gap / 2.0 - $strap : $site + $strap_gap / 2.0}]
    return [list $x1 [expr {$x1 + $strap}]]
}

# Straps of sa on metal3 and sb on metal4 from the plate bars up to top, side by side at each site
proc tile::straps {sites sa_bottom sb_bottom top} {
    set index 0
    foreach site $sites {
        strap sa m3 {*}[strap_x $site $index sa] $sa_bottom $top
        strap sb m4 {*}[strap_x $site $index sb] $sb_bottom $top
        incr index
    }
}

# Metal3 vdd straps from bottom to top on a pitch across left to right, in the gaps that the
# taken x ranges leave. In each gap, metal3 and metal4 over the feed bar from bottom to bar
# carry the current along the bar, from -bar to bar.
proc tile::vdd_straps {left right taken bottom bar top} {
    variable vdd_strap
    variable vdd_pitch
    variable strap_gap
    set taken [lsort -real -index 0 $taken]
    lappend taken [list $right $right]
    set from $left
    foreach range $taken {
        lassign $range low high
        set room [expr {$low - $strap_gap - $from}]
        if {$room > $vdd_strap} {
            draw::rect m3 $from -$bar [expr {$from + $room}] $bar
            draw::rect m4 $from -$bar [expr {$from + $room}] $bar
            cuts via2 $from -$bar [expr {$from + $room}] $bar
            cuts via3 $from -$bar [expr {$from + $room}] $bar
        }
        set count [expr {int(($room + $vdd_pitch - $vdd_strap) / $vdd_pitch)}]
        if {$count > 0} {
            set step [expr {$count > 1 ? ($room - $vdd_strap) / ($count - 1) : 0.0}]
            set start [expr {$count > 1 ? $from : $from + ($room - $vdd_strap) / 2.0}]
            for {set index 0} {$index < $count} {incr index} {
                set x1 [expr {$start + $index * $step}]
                strap vdd m3 $x1 [expr {$x1 + $vdd_strap}] $bottom $top
            }
        }
        set from [expr {max($from, $high + $strap_gap)}]
    }
}

# x plan of the enable devices from x0: nMOS row, then the pMOS row in its own n ring
proc tile::enable_plan {x0 count_n count_p} {
    variable tap
    variable ring_clear
    variable ring_space
    variable well_over
    set half_n [row_half leaf_nfet_long $count_n]
    set half_p [row_half leaf_pfet_long $count_p]
    set left_n $x0
    set centre_n [expr {$left_n + $ring_clear + $half_n}]
    set right_n [expr {$centre_n + $half_n + $ring_clear}]
    set left_p [expr {$right_n + $ring_space + $well_over + $tap / 2.0}]
    set centre_p [expr {$left_p + $tap / 2.0 + $ring_clear + $half_p}]
    set right_p [expr {$centre_p + $half_p + $ring_clear + $tap / 2.0}]
    set edge [expr {$right_p + $tap / 2.0 + $well_over}]
    return [list $left_n $centre_n $right_n $left_p $centre_p $right_p $edge]
}

# Enable devices at the bottom of the p ring: nMOS on the left, pMOS in its own n ring on the right,
# sharing the en, enb, g5 and vbp buses. Returns the right edge and the top of the n ring.
proc tile::enable {x0 y_bottom p_bottom} {
    variable tap
    variable tap_cut
    variable ring_clear
    variable spine
    variable bus
    variable via1
    variable via_over
    variable enable_n
    variable enable_p
    set strip $leaf::strip
    set cut $leaf::cut
    set bottom {en enb}
    lassign [enable_plan $x0 [llength $enable_n] [llength $enable_p]] left_n centre_n right_n left_p centre_p right_p edge

    # rows at one height, so that their shared buses line up
    set y [expr {$y_bottom + $tap / 2.0 + $ring_clear}]
    lassign [row leaf_nfet_long p $bottom {enb g5 vbp vss} $enable_n $y $left_n $right_n $centre_n] top levels_n tap_y
    lassign [row leaf_pfet_long n $bottom {enb g5 vbp vdd} $enable_p $y $left_p $right_p $centre_p] top levels_p
    set n_top [expr {$top + $ring_clear + $tap / 2.0}]
    ring n $left_p $y_bottom $right_p $n_top
    tie_sides vdd $left_p $right_p $levels_p

    # shared buses across the gap
    set gap_left [expr {$right_n + $tap / 2.0}]
    set gap_right [expr {$left_p - $tap / 2.0}]
    foreach {net y} $levels_n {
        if {$net ne "vss"} {
            wire $net $y $gap_left $gap_right
        }
    }
    spine enb [expr {($gap_left + $gap_right) / 2.0}]
    array set level_n $levels_n

    # vss bus and tap strip down to the p ring on a metal1 strap at the left end
    set strap_x [expr {$left_n + $strip / 2.0}]
    set margin [expr {($tap - $tap_cut) / 2.0}]
    draw::rect mcon [expr {$strap_x - $cut / 2.0}] [expr {$tap_y + $margin}] \
        [expr {$strap_x + $cut / 2.0}] [expr {$tap_y + $tap - $margin}]
    draw::rect m1 [expr {$strap_x - $strip / 2.0}] $p_bottom [expr {$strap_x + $strip / 2.0}] \
        [expr {$level_n(vss) + $via1 / 2.0 + $via_over}]
    via via1 $strap_x $level_n(vss)

    # pins on the en and vbp buses
    draw::pin en m2 [expr {$left_n - $tap / 2.0}] [expr {$level_n(en) - $bus / 2.0}] \
        [expr {$left_n + $spine}] [expr {$level_n(en) + $bus / 2.0}]
    draw::pin vbp m2 [expr {$left_n - $tap / 2.0}] [expr {$level_n(vbp) - $bus / 2.0}] \
        [expr {$left_n + $spine}] [expr {$level_n(vbp) + $bus / 2.0}]

    return [list $edge $n_top $centre_p]
}

proc tile::yneg {} {
    variable bus
    variable via1
    variable via2
    variable via3
    variable via_over
    variable via_end
    variable mim_space
    variable row_space
    variable tap
    variable ring_clear
    variable well_over
    variable ring_space
    variable spine
    variable mim_clear
    variable plate_tab
    variable tab
    variable tail_ring
    variable plate_bar
    variable strap
    variable strap_gap
    variable strap_sites
    variable source_gap
    variable vdd_bar
    variable vdd_below
    variable pin_size
    variable cc_stack
    variable block_gap
    variable cc_land
    variable track
    variable res_clear
    variable res_pitch
    variable enable_n
    variable enable_p
    variable buses
    variable reach
    set buses {}
    array unset reach

    set counts [sizes::yneg]
    dict with counts {}
    if {$m4_rows != 1} {
        error "tile: the tail routing takes one M4 row, not $m4_rows"
    }

    # unit orders and their nets {source drain gate}
    set m4_order [lindex [centroid $m4 $m4_rows $dummies] 0]
    set m5_order [centroid $m5 $m5_rows $dummies]
    set m5_nets {a {vdd sa g5} b {vdd sb g5} d {vdd vdd vdd}}

    # x plan: main n ring centred on x = 0, the Cc blocks just beyond the ends of the M4 row,
    # the gate resistors in p-ring slots beside the M5 rows under the blocks
    set m4_half [row_half leaf_pfet [llength $m4_order]]
    set half $m4_half
    foreach order $m5_order {
        set half [expr {max($half, [row_half leaf_pfet_long [llength $order]])}]
    }
    set ring_x [expr {$half + $ring_clear + $tap / 2.0}]
    set plate [leaf::get leaf_mim plate]
    set inset [leaf::get leaf_mim inset]
    set land [expr {$cc_land / 2.0}]

    # slots must leave room below for the Cs array and the enable devices between the vg4 drops
    set res_width [leaf::get leaf_rbias width]
    set enable_width [lindex [enable_plan 0.0 [llength $enable_n] [llength $enable_p]] end]
    set band_half [expr {($bus + 2.0 * $mim_clear + [cs_width [expr {$cs / 2}]] + $spine + $enable_width + $ring_clear) / 2.0}]
    set slot_left [expr {$ring_x + $tap + $well_over + $ring_space}]
    set res_x [expr {max($slot_left + $tap / 2.0 + $ring_clear + $res_width / 2.0, $band_half)}]
    set slot_left [expr {$res_x - $res_width / 2.0 - $ring_clear - $tap / 2.0}]
    set p_x [expr {$res_x + ($rg - 1) * $res_pitch + $res_width / 2.0 + $ring_clear + $tap / 2.0}]

    # blocks just beyond the M4 row, yet over the gate strips that rise from the slots
    set rows [expr {min($cc, $cc_stack)}]
    set columns [expr {($cc + $rows - 1) / $rows}]
    set width [expr {$columns * [leaf::get leaf_mim width] + ($columns - 1) * $mim_space}]
    set block_in [expr {max($m4_half + $block_gap, $res_x + $spine / 2.0 - $plate - $width)}]
    if {$res_x - $spine / 2.0 < $block_in - $plate} {
        error "tile: the M4 row is too wide for the Cc blocks to sit over the gate resistor slots"
    }
    set pad_x [expr {$block_in - $mim_clear}]
    set gate_tab_x [expr {$block_in - $plate - $plate_tab / 2.0}]
    set ends [dict create ta [expr {$land - $pad_x}] tb [expr {$pad_x - $land}] \
        gb [expr {-$gate_tab_x}] ga $gate_tab_x]

    # Cs array in the p ring under the main n ring, its plate bars reaching over the ring sides
    set p_top [expr {-$tap - $ring_space - $well_over}]
    set cs_top [expr {$p_top - $tap / 2.0 - $ring_clear - $mim_clear - $plate_bar}]
    set cs_x [expr {-$res_x + $bus / 2.0 + $mim_clear}]
    lassign [cs_array $cs_x $cs_top [expr {$cs / 2}]] cs_right cs_bottom cs_columns
    lassign [cs_bars $cs_columns $cs_top [expr {$cs_x - $plate}] [expr {$cs_right + $plate}]] sa_bar sb_bar

    # strap sites spread over the part of the M4 row above the array
    set site_half [expr {$strap + $strap_gap / 2.0}]
    set site_left [expr {max($cs_x, -$m4_half) + $site_half}]
    set site_right [expr {min($cs_right, $m4_half) - $site_half}]
    set sites {}
    for {set index 0} {$index < $strap_sites} {incr index} {
        lappend sites [expr {$site_left + $index * ($site_right - $site_left) / max(1, $strap_sites - 1)}]
    }
    set spine_x [expr {max(abs($site_left), abs($site_right)) + $site_half}]

    # M5 rows in the main n ring, sa and sb apart on either side of vdd and swapping from row to row
    set y [expr {$tap / 2.0 + $ring_clear}]
    set levels {}
    set index 0
    foreach order $m5_order {
        set top [expr {$index % 2 ? {sa vdd sb} : {sb vdd sa}}]
        lassign [row leaf_pfet_long n {g5 vdd} $top [nets_of $order $m5_nets] $y -$ring_x $ring_x] y row_levels tap_y
        lappend levels {*}$row_levels
        set y [expr {$y + $row_space}]
        incr index
    }

    # M4 row and tails
    set band [m4_band $m4_order [expr {$y - $row_space}] -$ring_x $ring_x $ends]
    set band_levels [dict get $band levels]
    lappend levels {*}$band_levels
    set far [dict get $band far]
    set gate [dict get $band gate]
    set n_top [expr {[dict get $band top] + $tail_ring + $tap / 2.0}]
    ring n -$ring_x 0 $ring_x $n_top
    tie_sides vdd -$ring_x $ring_x $levels

    # Cc blocks clear of the M4 source buses, tall enough to take the tail and gate tabs:
    # Ccb (ta over gb) on the left, Cca (tb over ga) on the right
    set height [column_height $rows]
    set top_bus [tcl::mathfunc::max {*}[dict values $band_levels]]
    set floor [expr {$top_bus + $bus / 2.0 + $row_space + $plate}]
    if {$spine_x + $mim_clear > $block_in} {
        set floor [expr {max($floor, $top_bus + $via2 / 2.0 + $via_end + $mim_clear)}]
    }
    set cc_bottom [expr {max($floor, $far + $land + $inset - $height)}]
    if {$gate - $land < $cc_bottom - $plate} {
        error "tile: a Cc block of $rows rows is too short to reach both the tail and the gate levels"
    }
    foreach side {-1 1} tail {ta tb} {
        set x [expr {$side < 0 ? -$block_in - $width : $block_in}]
        block $x $cc_bottom $columns $rows
        # tail end: metal2, metal3 and metal4 stacked with full via blocks, the metal4 running
        # on into the top plate
        set x3 [expr {$side * $pad_x}]
        set x4 [expr {$x3 - $side * $cc_land}]
        set reach_in [expr {$side * ($block_in + $inset + $tab)}]
        draw::rect m2 $x3 [expr {$far - $land}] $x4 [expr {$far + $land}]
        draw::rect m3 $x3 [expr {$far - $land}] $x4 [expr {$far + $land}]
        draw::rect m4 $x4 [expr {$far - $land}] $reach_in [expr {$far + $land}]
        cuts via2 $x3 [expr {$far - $land}] $x4 [expr {$far + $land}]
        cuts via3 $x3 [expr {$far - $land}] $x4 [expr {$far + $land}]
        draw::pin $tail m2 [expr {$x4 - $side * $tab}] [expr {$far - $bus / 2.0}] $x4 [expr {$far + $bus / 2.0}]

        # gate tab onto the bottom plate, with a metal2 landing as tall on the gate bus
        set edge [expr {$side * ($block_in - $plate)}]
        set tab_end [expr {$edge - $side * $plate_tab}]
        draw::rect m3 $edge [expr {$gate - $land}] $tab_end [expr {$gate + $land}]
        draw::rect m2 $edge [expr {$gate - $land}] $tab_end [expr {$gate + $land}]
        cuts via2 $edge [expr {$gate - $land}] $tab_end [expr {$gate + $land}]
    }

    # source bars over the M4 source buses: sa on metal3 over its own and the vdd bus, sb on
    # metal4 over its own bus and the sb bus of the M5 row below, landing through metal3 pads
    # clear of the sa straps. The sb bar stays off the sa bar to keep sa-sb coupling down.
    array set level [dict get $band buses]
    set pad [expr {$bus / 2.0 + $via_over}]
    set sa_low [expr {$level(sb) + $pad + $source_gap}]
    set bar_top [expr {$level(sa) + $pad}]
    draw::rect m3 -$m4_half $sa_low $m4_half $bar_top
    cuts via2 -$m4_half [expr {$level(sa) - $bus / 2.0}] $m4_half [expr {$level(sa) + $bus / 2.0}]
    draw::rect m4 -$m4_half [expr {$level(sb) - $track - $pad}] $m4_half [expr {$level(sb) + $pad}]
    set gaps {}
    set from -$m4_half
    set index 0
    foreach site $sites {
        lassign [strap_x $site $index sa] x1 x2
        lappend gaps $from [expr {$x1 - $source_gap}]
        set from [expr {$x2 + $source_gap}]
        incr index
    }
    lappend gaps $from $m4_half
    foreach {x1 x2} $gaps {
        if {$x2 - $x1 > 2.0 * $via_over + $via3} {
            draw::rect m3 $x1 [expr {$level(sb) - $pad}] $x2 [expr {$level(sb) + $pad}]
            cuts via3 $x1 [expr {$level(sb) - $pad}] $x2 [expr {$level(sb) + $pad}]
            cuts via2 $x1 [expr {$level(sb) - $bus / 2.0}] $x2 [expr {$level(sb) + $bus / 2.0}]
        }
    }

    # sa and sb straps from the Cs plate bars up to the source bars
    straps $sites $sa_bar $sb_bar $bar_top

    # gate resistors in their slots, hanging from metal3 strips off the bottom plates
    set res_top [expr {$cc_bottom - $plate - $res_clear}]
    set slot_top [expr {$res_top + $ring_clear + $tap / 2.0}]
    set free {}
    foreach side {-1 1} {
        set x [expr {$side * $res_x}]
        lassign [gate_chain $rg $x $res_top $side] free_x free_y res_bottom
        lappend free $free_x $free_y
        draw::rect m3 [expr {$x - $spine / 2.0}] [expr {$res_top - [leaf::get leaf_rbias head] / 2.0}] \
            [expr {$x + $spine / 2.0}] $cc_bottom
        if {$side < 0} {
            ring p -$p_x $p_top -$slot_left $slot_top
        } else {
            ring p $slot_left $p_top $p_x $slot_top
        }
    }
    if {$res_bottom < $p_top + $tap / 2.0 + $ring_clear} {
        error "tile: the gate resistors do not fit beside the M5 rows"
    }

    # vg4 drops from the free heads down the slots to a line under the array and the enable devices
    set enable_height [expr {[row_height leaf_pfet_long 2 4] + 2.0 * $ring_clear + $tap}]
    set enable_room [expr {$p_top - 1.5 * $tap - 2.0 * ($ring_space + $well_over) - $enable_height + $ring_clear + $bus / 2.0}]
    set vg4_y [expr {min($cs_bottom - $plate - $res_clear - $bus / 2.0, $enable_room)}]
    foreach {x y} $free {
        via via1 $x $y
        draw::rect m2 [expr {$x - $bus / 2.0}] [expr {$vg4_y - $bus / 2.0}] [expr {$x + $bus / 2.0}] \
            [expr {$y + $via1 / 2.0 + $via_over}]
    }
    draw::pin vg4 m2 [expr {[lindex $free 0] - $bus / 2.0}] [expr {$vg4_y - $bus / 2.0}] \
        [expr {[lindex $free 2] + $bus / 2.0}] [expr {$vg4_y + $bus / 2.0}]
    set p_bottom [expr {$vg4_y - $bus / 2.0 - $ring_clear - $tap / 2.0}]

    # enable devices right of the array
    set enable_bottom [expr {$p_bottom + $tap + $ring_space + $well_over}]
    lassign [enable [expr {$cs_right + $mim_clear + $spine}] $enable_bottom $p_bottom] enable_right enable_top g5_x
    if {$enable_right > $res_x - $bus / 2.0 - $ring_clear} {
        error "tile: the enable devices run into the right vg4 drop"
    }
    if {[draw::snap $enable_top] > [draw::snap [expr {$p_top - $tap - $well_over - $ring_space}]]} {
        error "tile: the enable devices do not fit under the n ring"
    }
    spine g5 $g5_x

    # vdd strap from the enable n ring up to the main one
    set strap_x [expr {$g5_x + $spine + $bus}]
    via via1 $strap_x $enable_top
    via via1 $strap_x 0
    set end [expr {$via1 / 2.0 + $via_over}]
    draw::rect m2 [expr {$strap_x - $bus / 2.0}] [expr {$enable_top - $end}] [expr {$strap_x + $bus / 2.0}] $end

    # vdd feed: a metal2 bar on the bottom side of the n ring with the pin in its middle, and
    # metal3 straps from it to the vdd buses of the M5 rows, clear of the sa straps and the g5
    # spine. The pin is small because the extracted port sits at its corner.
    set bar_left [expr {-$ring_x - $tap / 2.0}]
    set bar_right [expr {$ring_x + $tap / 2.0}]
    set bar_low [expr {-$vdd_below}]
    set bar_high [expr {$vdd_bar}]
    draw::rect m2 $bar_left $bar_low $bar_right $bar_high
    draw::pin vdd m2 [expr {-$pin_size / 2.0}] [expr {-$pin_size / 2.0}] [expr {$pin_size / 2.0}] [expr {$pin_size / 2.0}]
    cuts via1 $bar_left [expr {-$tap / 2.0}] $bar_right [expr {$tap / 2.0}]

    # the bar is registered as a bus, so that the straps land on it
    wire vdd 0.0 $bar_left $bar_right
    set taken {}
    foreach site $sites {
        lappend taken [list [expr {$site - $site_half}] [expr {$site + $site_half}]]
    }
    lappend taken [list [expr {$g5_x - $spine / 2.0}] [expr {$g5_x + $spine / 2.0}]]
    set feed_top [tcl::mathfunc::max {*}[lmap entry $buses {
        expr {[lindex $entry 0] eq "vdd" && [lindex $entry 1] < [dict get $band buses sb] ? [lindex $entry 1] : 0.0}}]]
    vdd_straps [expr {-$ring_x + $tap}] [expr {$ring_x - $tap}] $taken -$bar_high $bar_high \
        [expr {$feed_top + $bus / 2.0 + $via_over}]

    ring p -$p_x $p_bottom $p_x $p_top
    draw::pin vss m1 [expr {-$p_x - $tap / 2.0}] [expr {$p_bottom + $tap}] [expr {-$p_x + $tap / 2.0}] [expr {$p_top - $tap}]
}
