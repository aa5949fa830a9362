# Reader of design/sizes.tcl with checked access

namespace eval sizes {
    variable table
    array set table {}
}

# The file is evaluated in a child interpreter so that a stray command in it
# can't reach the tool.
proc sizes::load {path} {
    variable table
    if {![file readable $path]} {
        error "sizes: can't read $path"
    }
    set child [interp create -safe]
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "sizes: $path does not evaluate: $message"
    }
    array unset table
    if {[$child eval {info exists size}]} {
        array set table [$child eval {array get size}]
    }
    interp delete $child
    return [array size table]
}

proc sizes::raw {name} {
    variable table
    if {![info exists table($name)]} {
        error "sizes: entry $name is missing"
    }
    return $table($name)
}

# Whole unit count, at least minimum. Counts and lengths are read as decimal
# numbers, since Tcl takes 010 as octal 8 and 0x10 as 16.
proc sizes::count {name {minimum 1}} {
    set value [raw $name]
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $minimum} {
        error "sizes: entry $name is '$value', not a whole number of at least $minimum"
    }
    scan $value %d
}

# Length in um, within the range the kit and the layout support
proc sizes::length {name {minimum 0.0} {maximum 1000.0}} {
    set value [raw $name]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g] < $minimum || [scan $value %g] > $maximum} {
        error "sizes: entry $name is '$value', not a length from $minimum to $maximum um"
    }
    scan $value %g
}

proc sizes::even {name} {
    set value [count $name 2]
    if {$value % 2} {
        error "sizes: entry $name is $value, which is not even"
    }
    return $value
}

# Width and length limits of each leaf unit, in um: {wmin wmax lmin lmax}
set sizes::leaf_limits {
    leaf_nfet      {0.42 100 0.15 0.15}
    leaf_pfet      {0.42 100 0.15 0.15}
    leaf_pfet_long {0.42 100 0.35 20}
    leaf_nfet_long {0.42 100 0.35 20}
    leaf_mim       {1 30 1 30}
    leaf_rbias     {0.35 0.35 0.5 100}
    leaf_rload     {0.35 5.73 0.5 100}
}

# The kit models res_high_po at these widths only, one subcircuit each
set sizes::rload_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

# {w l} of one leaf unit
proc sizes::leaf {name} {
    variable leaf_limits
    if {![dict exists $leaf_limits $name]} {
        error "sizes: no leaf named $name"
    }
    lassign [dict get $leaf_limits $name] wmin wmax lmin lmax
    set size [list [length $name.w $wmin $wmax] [length $name.l $lmin $lmax]]
    if {$name eq "leaf_rload"} {
        rload_model [lindex $size 0]
    }
    return $size
}

# Kit subcircuit of a res_high_po segment of the given width
proc sizes::rload_model {width} {
    variable rload_widths
    foreach {kit suffix} $rload_widths {
        if {abs($width - $kit) < 1e-6} {
            return sky130_fd_pr__res_high_po_$suffix
        }
    }
    error "sizes: leaf_rload.w is $width um; res_high_po comes in [join [dict keys $rload_widths] {, }] um"
}

# Unit counts of norma_yneg, as the netlist writer and the tiler both read them.
# The pairs are common-centroid, so their counts and Cs's halves are even.
proc sizes::yneg {} {
    dict create \
        m4 [even yneg.m4_units] \
        m5 [even yneg.m5_units] \
        cs [even yneg.cs_units] \
        cc [count yneg.cc_units] \
        rg [count yneg.rg_segments] \
        dummies [count yneg.dummies] \
        m4_rows [count yneg.m4_rows] \
        m5_rows [count yneg.m5_rows]
}

# Unit counts of norma_core. M3a/M3b are common-centroid over two rows, so
# their count is even; the switch quad shares one centroid at any count.
proc sizes::core {} {
    dict create \
        sw [count core.sw_units] \
        m3 [even core.m3_units] \
        loads [count core.load_segments] \
        dummies [count core.dummies] \
        sw_rows [count core.sw_rows] \
        m3_rows [count core.m3_rows]
}

# Unit counts of the top cell norma_mixer
proc sizes::mixer {} {
    dict create bias [count mixer.bias_segments]
}
