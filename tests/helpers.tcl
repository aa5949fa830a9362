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
