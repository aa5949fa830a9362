#!/usr/bin/env tclsh
# norma-sizer: sizing tool of the norma mixer

source [file join [file dirname [file normalize [info script]]] lib common.tcl]

proc norma::usage {} {
    variable commands
    return "usage: tclsh norma.tcl ?-kit KIT? COMMAND ?options?; commands: [join $commands {, }]"
}

proc norma::help_text {{command ""}} {
    variable usages
    if {$command ne ""} {
        return "usage: tclsh norma.tcl [dict get $usages $command]"
    }
    set text "[usage]\n"
    dict for {name line} $usages {
        append text "  $line\n"
    }
    string trimright $text
}

proc norma::main {arguments} {
    variable root
    variable commands
    set arguments [rejoin $arguments]
    if {[help_word [lindex $arguments 0]]} {
        set command [lindex $arguments 1]
        if {$command ne "" && $command ni $commands} {
            fail "unknown command '$command'; [usage]"
        }
        puts [help_text $command]
        return
    }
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
    if {[help_word [lindex $arguments 1]]} {
        puts [help_text $command]
        return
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
