#!/usr/bin/env tclsh
# norma-sizer: sizing tool of the norma mixer

source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc norma::usage {} {
    variable commands
    return "usage: tclsh norma.tcl ?-kit KIT? COMMAND ?options?; commands: [join $commands {, }]"
}

proc norma::main {arguments} {
    variable root
    variable commands
    set kit [spec_kit]
    while {[string match -* [lindex $arguments 0]]} {
        switch -- [lindex $arguments 0] {
            -kit {
                set kit [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            default {
                fail "unknown option '[lindex $arguments 0]'; [usage]"
            }
        }
    }
    check_kit $kit
    if {![llength $arguments]} {
        fail [usage]
    }
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        fail "unknown command '$command'; [usage]"
    }
    set file [file join $root lib $command.tcl]
    if {![file exists $file]} {
        fail "command '$command' is not built yet; signoff/pending lists it"
    }
    uplevel #0 [list source $file]
    ::$command {*}[lrange $arguments 1 end]
}

if {[catch {norma::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "NORMA"} {
        puts stderr "norma: $message"
    } else {
        puts stderr "norma: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
