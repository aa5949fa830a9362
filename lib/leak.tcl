# leak: runs of the leak bench on the schematic top outside the sign-off, at a
# chosen Yneg reference, for the null search of yneg -goal flicker

source [file join $norma::root lib op.tcl]
source [file join $norma::root benches leak_post.tcl]
source [file join $norma::root lib null.tcl]

namespace eval leak {
    variable deck_path [file join $norma::root benches leak.sp]
    variable standins_path [file join $norma::root benches standins.sp]
    # the stand-in's reference is given at this temperature and is PTAT
    variable reference_kelvin 300.15
}

# Stand-in text with the Yneg reference per M5 unit set to reference (A at
# 300.15 K). The line must be there exactly once.
proc leak::standins {reference} {
    variable standins_path
    set text [norma::read_file $standins_path]
    set count [regsub -all -line {^\.param iyneg = \S+$} $text ".param iyneg = $reference" text]
    if {$count != 1} {
        norma::fail "[file tail $standins_path] sets .param iyneg $count times, not once"
    }
    return $text
}

# The stand-ins' Yneg reference per M5 unit at 300.15 K, in A
proc leak::reference {} {
    variable standins_path
    set text [norma::read_file $standins_path]
    if {[llength [regexp -all -inline -line {^\.param iyneg = \S+$} $text]] != 1
            || ![regexp -line {^\.param iyneg = ([0-9.]+)(u|n)?$} $text -> value suffix]
            || ![norma::decimal $value]} {
        norma::fail "[file tail $standins_path] does not set .param iyneg once to a number in A, uA or nA"
    }
    expr {$value * [dict get {"" 1.0 u 1e-6 n 1e-9} $suffix]}
}

# One run deck as the sign-off builds it from benches/leak.sp (or another
# bench's deck): the corner's model files one by one, the temperature and
# supply, the schematic top, and the stand-ins inline with the given reference.
# params is a dict of the deck's own .param lines to set, each of which must
# be there exactly once.
proc leak::deck {corner temp vdd reference {netlist_dir ""} {deck ""} {params {}}} {
    variable deck_path
    if {$deck eq ""} {
        set deck $deck_path
    }
    if {$netlist_dir eq ""} {
        set netlist_dir [file join $norma::root netlist]
    }
    set netlist_path [file join $netlist_dir norma_mixer.spice]
    set body [norma::read_file $deck]
    dict for {name value} $params {
        set count [regsub -all -line "^\\.param $name = \\S+\$" $body ".param $name = $value" body]
        if {$count != 1} {
            norma::fail "[file tail $deck] sets .param $name $count times, not once"
        }
    }
    set lines [split $body \n]
    set text "* [file rootname [file tail $deck]] at $corner, $temp C, $vdd V, reference $reference A\n"
    foreach line [op::model_lines $corner] {
        append text $line\n
    }
    append text ".temp $temp\n.param vdd = $vdd\n.include $netlist_path\n"
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include \$ROOT/benches/standins\.sp$} $line]} {
            append text [standins $reference]\n
            incr found
        } else {
            append text [string map [list {$ROOT/netlist/} $netlist_dir/ {$ROOT} $norma::root] $line]\n
        }
    }
    if {$found != 1} {
        norma::fail "[file tail $deck] includes the stand-ins $found times, not once"
    }
    return $text
}

# A fresh run folder under build/FOLDER (build/leak unless given) with its
# deck, as {name dir deck}
proc leak::prepare {name text {folder leak}} {
    set dir [file join $norma::root build $folder $name]
    file delete -force $dir
    file mkdir $dir
    set fd [open [file join $dir run.sp] w]
    puts -nonewline $fd $text
    close $fd
    list $name $dir run.sp
}

# Figures that the deck prints, by name, each once and a number
proc leak::printed {output names where} {
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $found] != 2} {
            norma::fail "$where: [expr {[llength $found] / 2}] lines give $name, one is needed"
        }
        set figures [norma::add_figure $figures $where $name [lindex $found 1]]
    }
    return $figures
}

# A run fails on a nonzero status and on an error line in either stream:
# ngspice prints a model's evaluation error to its standard output, and the
# sign-off voids such a run.
proc leak::check_streams {status output errors where} {
    if {$status ne "0"} {
        norma::fail "$where: $status"
    }
    foreach {stream text} [list "standard error" $errors output $output] {
        foreach line [split $text \n] {
            if {[regexp -nocase $op::error_pattern $line]} {
                norma::fail "$where, $stream: ngspice says '[string trim $line]'"
            }
        }
    }
}

# Runs the deck at each reference side by side, one folder a run, and returns
# a list of figure dicts in the order of the references
proc leak::run {corner temp vdd references tag {netlist_dir ""}} {
    norma::need ngspice
    set runs {}
    set index 0
    foreach reference $references {
        lappend runs [prepare ${tag}_$index [deck $corner $temp $vdd $reference $netlist_dir]]
        incr index
    }
    set results [op::run_decks $runs [op::jobs]]
    set figures {}
    foreach run $runs {
        lassign $run name dir
        lassign [dict get $results $name] status output errors
        set where "leak run $dir"
        check_streams $status $output $errors $where
        set row [printed $output {i_m4_off_ma i_m4_on_ma v_tail_off_v v_tail_on_v} $where]
        lappend figures [dict merge $row [figures {*}[bins $dir]]]
    }
    return $figures
}

# Null search

# The projected output at each cell current (A a side), through the
# stand-in's reference: a PTAT current per M5 unit, set so that the cell's
# nominal current at this temperature is the one asked for. Every run's
# figures are kept by current.
proc leak::evaluate {condition currents} {
    variable seen
    dict with condition {}
    set per_ampere [expr {$leak::reference_kelvin / ($temp + 273.15) / $m5}]
    set references [lmap current $currents {expr {$current * $per_ampere}}]
    set figures [run $corner $temp $vdd $references $tag $netlist_dir]
    set values {}
    foreach current $currents row $figures {
        dict set seen $current $row
        lappend values [dict get $row on_projected]
    }
    return $values
}

# The null at one condition: the search from start (A a side) below cap (a
# fraction of the M3 current), then one run each at the start
# and at the null for their reductions. The currents printed are the
# measured M4 currents of those runs.
proc leak::null_at {corner temp vdd start cap m5 netlist_dir tag count rounds} {
    variable seen
    set seen {}
    set condition [dict create corner $corner temp $temp vdd $vdd m5 $m5 netlist_dir $netlist_dir tag $tag]
    set result [null::search [list leak::evaluate $condition] $start $cap $count $rounds]
    set null [dict get $result null]
    set searched [dict get $result runs]
    evaluate [dict replace $condition tag ${tag}_final] [list $start $null]
    set at_start [dict get $seen $start]
    set at_null [dict get $seen $null]
    dict create \
        start_ma [dict get $at_start i_m4_on_ma] \
        null_ma [dict get $at_null i_m4_on_ma] \
        reduction_start_db [dict get $at_start reduction_db] \
        reduction_null_db [dict get $at_null reduction_db] \
        projected_start [dict get $at_start on_projected] \
        projected_null [dict get $at_null on_projected] \
        runs [expr {$searched + 2}] \
        points [lmap point [dict get $result points] {
            list [dict get $seen [lindex $point 0] i_m4_on_ma] [lindex $point 1]
        }]
}
