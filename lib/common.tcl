# Shared helpers of the sizing tool

namespace eval norma {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable commands {op yneg tile bench mc views}
    variable limits_file signoff/norma_mixer.limits.toml
    variable config_file signoff/norma_mixer.toml
}

# Errors the user should see plainly carry the NORMA code; the dispatcher prints
# them without a stack and exits 1.
proc norma::fail {message} {
    return -code error -errorcode NORMA $message
}

proc norma::read_file {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Kit and corner names of the specification
proc norma::spec_kit {} {
    variable root
    variable limits_file
    set text [read_file [file join $root $limits_file]]
    if {![regexp -line {^kit\s*=\s*"([^"]+)"} $text -> kit]} {
        fail "$limits_file names no kit"
    }
    return $kit
}

proc norma::spec_corners {} {
    variable root
    variable limits_file
    set text [read_file [file join $root $limits_file]]
    set corners {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set tail [string range $text [lindex $block 1] end]
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $tail -> name]} {
            lappend corners $name
        }
    }
    if {![llength $corners]} {
        fail "$limits_file has no corners"
    }
    return $corners
}

proc norma::check_kit {kit} {
    set known [spec_kit]
    if {$kit ne $known} {
        fail "unknown kit '$kit'; this project is on $known"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ${kit}A]]} {
        fail "kit $kit not found: PDK_ROOT must hold ${kit}A"
    }
    return $kit
}

proc norma::check_corners {corners} {
    set known [spec_corners]
    if {![llength $corners]} {
        fail "no corner given"
    }
    foreach corner $corners {
        if {$corner ni $known} {
            fail "unknown corner '$corner'; the specification has [join $known {, }]"
        }
    }
    return $corners
}

proc norma::check_temps {temps} {
    if {![llength $temps]} {
        fail "no temperature given"
    }
    foreach temp $temps {
        if {![string is double -strict $temp] || $temp < -40 || $temp > 125} {
            fail "temperature '$temp' is outside -40 to 125 C"
        }
    }
    return $temps
}

# Options as -name value pairs against a dict of defaults
proc norma::options {arguments defaults} {
    set result $defaults
    if {[llength $arguments] % 2} {
        fail "options come in -name value pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![string match -* $name] || ![dict exists $defaults $key]} {
            fail "unknown option '$name'; options are [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]"
        }
        dict set result $key $value
    }
    return $result
}

# Run a program from the project root, echoing its output; a non-zero exit fails
proc norma::run {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec {*}$args >@ stdout 2>@ stderr} message]
    cd $here
    if {$status} {
        fail "[lindex $args 0] failed: $message"
    }
}
