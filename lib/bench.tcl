# bench: runs one bench of the sign-off configuration through signoff sim

proc norma::bench_names {} {
    variable root
    variable config_file
    block_names [file join $root $config_file] bench
}

proc bench {args} {
    set name [lindex $args 0]
    if {$name eq "" || [string match -* $name]} {
        norma::fail "usage: bench NAME ?-corners LIST? ?-temps LIST? ?-schematic 0|1?"
    }
    set known [norma::bench_names]
    if {$name ni $known} {
        norma::fail "unknown bench '$name'; benches: [join $known {, }]"
    }
    set options [norma::options [lrange $args 1 end] {corners tt temps {} schematic 0}]
    set corners [norma::check_corners [dict get $options corners]]
    set extra {}
    if {[llength [norma::user_list -temps [dict get $options temps]]]} {
        lappend extra --at temp=[join [norma::check_temps [dict get $options temps]] ,]
    }
    if {[dict get $options schematic] ni {0 1}} {
        norma::fail "-schematic takes 0 or 1"
    }
    if {[dict get $options schematic]} {
        lappend extra --schematic
    }
    set failed {}
    foreach corner $corners {
        if {[catch {norma::run signoff sim $norma::config_file $name --corner $corner {*}$extra}]} {
            lappend failed $corner
        }
    }
    if {[llength $failed]} {
        norma::fail "signoff sim of $name failed at [join $failed {, }]"
    }
}
