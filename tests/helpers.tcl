# Shared set-up of the test files

set ::root [file dirname [file dirname [file normalize [info script]]]]

proc scratch_dir {name} {
    set dir [file join $::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs norma.tcl and returns {exit-code output}
proc norma_run {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root norma.tcl] {*}$args 2>@1} output options]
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

# Runs a bench deck with a stub of the cell from tests/cases in place of the
# extracted one, as signoff would with the kit's models at tt and vdd = 1.8 V,
# and returns the printed figures as a dict
proc run_deck {deck stub} {
    set dir [scratch_dir deck_[file rootname $deck]]
    set fd [open [file join $::root benches $deck]]
    set text [read $fd]
    close $fd
    set body [join [lrange [split $text \n] 1 end] \n]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set path [file join $dir deck.sp]
    set fd [open $path w]
    puts $fd "* $deck on a stub of the cell\n.lib $models tt\n.include [file join $::root tests cases $stub]\n$body"
    close $fd
    catch {exec ngspice -b $path 2>@1} output
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $name $value
    }
    return $figures
}
