# Shared set-up of the test files

set ::root [file dirname [file dirname [file normalize [info script]]]]

proc scratch_dir {name} {
    set dir [file join $::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs a Tcl script in a child tclsh and returns {exit-code output}; a child
# that could not be run gives -1
proc tclsh_run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        } else {
            set code -1
        }
    }
    list $code $output
}

# Runs norma.tcl and returns {exit-code output}
proc norma_run {args} {
    tclsh_run [file join $::root norma.tcl] {*}$args
}

# The tt model files, included one by one as the sign-off's run decks do:
# 0.2 s to load against about 5 s for the .lib section of sky130.lib.spice
proc tt_models {} {
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice
        corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        set path [file join $combined $file]
        if {![file readable $path]} {
            error "model file $path is missing"
        }
        append text ".include $path\n"
    }
    return $text
}

# Runs a deck on a netlist of the cell, both paths from the project's root, as
# signoff would with the kit's models at tt and vdd = 1.8 V, and returns the
# printed figures as a dict. The deck's title line is replaced. Each deck and
# cell runs once a test run; an ngspice error or a run that prints no figure
# fails.
proc run_deck {deck cell} {
    if {[info exists ::deck_figures($deck,$cell)]} {
        return $::deck_figures($deck,$cell)
    }
    set dir [scratch_dir deck_[file rootname [file tail $deck]]_[file rootname [file tail $cell]]]
    set fd [open [file join $::root $deck]]
    set text [read $fd]
    close $fd
    set body [join [lrange [split $text \n] 1 end] \n]
    set path [file join $dir deck.sp]
    set fd [open $path w]
    puts $fd "* $deck on $cell\n[tt_models].param vdd = 1.8\n.include [file join $::root $cell]\n$body"
    close $fd
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $deck with $cell: [string range $output end-2000 end]"
    }
    if {[regexp -nocase -line {^.*error.*$} $output line]} {
        error "ngspice reported an error on $deck with $cell: $line"
    }
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "$deck with $cell printed no figure"
    }
    set ::deck_figures($deck,$cell) $figures
    return $figures
}
