# Shared helpers of the sizing tool

namespace eval norma {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable commands {op yneg tile bench mc views}
    variable limits_file signoff/norma_mixer.limits.toml
    variable config_file signoff/norma_mixer.toml
    variable usages {
        op    "op ?-corners LIST? ?-temps LIST? ?-vdd LIST? ?-csv FILE?"
        yneg  "yneg -goal im3|flicker ?-flo HZ? ?-corner CORNER? ?-temp C? ?-vdd V? ?-alpha FRACTION|steering? ?-current MA? ?-extracted FILE|none? ?-csv FILE? ?-null search|grid|none? ?-null-cell sized|present? ?-null-rounds N? ?-null-cap FRACTION?"
        tile  "tile yneg|mixer"
        bench "bench NAME ?-corners LIST? ?-temps LIST? ?-schematic 0|1? ?-levels LIST|none?"
        mc    "mc (not built yet)"
        views "views (not built yet)"
    }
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

# Blocks of a TOML file as a list of {header body} pairs, the text before the
# first header under the header "". Each body ends at the next table header.
proc norma::toml_blocks {path} {
    set blocks {}
    set header ""
    set body {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open key close]} {
            if {[string length $open] != [string length $close]} {
                fail "[file tail $path]: garbled table header '[string trim $line]'"
            }
            lappend blocks $header [join $body \n]
            set header $open$key$close
            set body {}
        } else {
            lappend body $line
        }
    }
    lappend blocks $header [join $body \n]
    return $blocks
}

# Names of every [[kind]] block of a TOML file. A block without a name, with
# two or with an empty one fails, and so does a name used twice.
proc norma::block_names {path kind} {
    set names {}
    set index 0
    foreach {header body} [toml_blocks $path] {
        if {$header ne "\[\[$kind\]\]"} {
            continue
        }
        incr index
        set where "[file tail $path]: \[\[$kind\]\] block $index"
        set found [regexp -all -inline -line {^\s*name\s*=\s*"([^"]*)"} $body]
        if {![llength $found]} {
            fail "$where has no name"
        }
        if {[llength $found] > 2} {
            fail "$where has more than one name"
        }
        set name [lindex $found 1]
        if {$name eq ""} {
            fail "$where has an empty name"
        }
        if {$name in $names} {
            fail "$where repeats the name '$name'"
        }
        lappend names $name
    }
    return $names
}

# Kit and corner names of the specification
proc norma::spec_kit {{path {}}} {
    variable root
    variable limits_file
    if {$path eq ""} {
        set path [file join $root $limits_file]
    }
    set preamble [lindex [toml_blocks $path] 1]
    if {![regexp -line {^\s*kit\s*=\s*"([^"]+)"} $preamble -> kit]} {
        fail "[file tail $path] names no kit before its first table"
    }
    return $kit
}

proc norma::spec_corners {{path {}}} {
    variable root
    variable limits_file
    if {$path eq ""} {
        set path [file join $root $limits_file]
    }
    set corners [block_names $path corner]
    if {![llength $corners]} {
        fail "[file tail $path] has no corners"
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

# A list given on the command line; bad list syntax is the user's error
proc norma::user_list {option value} {
    if {![string is list $value]} {
        fail "$option '$value' is not a list"
    }
    return $value
}

proc norma::check_corners {corners} {
    set known [spec_corners]
    if {![llength [user_list -corners $corners]]} {
        fail "no corner given"
    }
    foreach corner $corners {
        if {$corner ni $known} {
            fail "unknown corner '$corner'; the specification has [join $known {, }]"
        }
    }
    return $corners
}

# Finite decimal numbers only, so that NaN, Inf and 0x10 are refused
proc norma::decimal {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# A figure read from a simulator's output added to a dict of figures; one
# printed twice or not a finite decimal number fails
proc norma::add_figure {figures where name value} {
    if {[dict exists $figures $name]} {
        fail "$where: figure $name is printed twice"
    }
    if {![decimal $value]} {
        fail "$where: figure $name is '$value', not a finite number"
    }
    dict set figures $name $value
}

# Numbers of an option within a range. The range is checked on the scanned
# value, since Tcl compares "0200" as a string.
proc norma::check_numbers {option noun values low high unit} {
    if {![llength [user_list $option $values]]} {
        fail "no $noun given"
    }
    set result {}
    foreach value $values {
        if {![decimal $value]} {
            fail "$noun '$value' is not a decimal number"
        }
        set number [scan $value %g]
        if {$number < $low || $number > $high} {
            fail "$noun '$value' is outside $low to $high $unit"
        }
        lappend result [format %g $number]
    }
    return $result
}

proc norma::check_temps {temps} {
    check_numbers -temps temperature $temps -40 125 C
}

proc norma::check_vdds {vdds} {
    check_numbers -vdd supply $vdds 1.6 2.0 V
}

# Command-line words with each braced list rejoined into one word. Typed in
# a shell, {tt ss ff} reaches us as the words "{tt", "ss" and "ff}".
proc norma::rejoin {words} {
    set result {}
    set open ""
    foreach word $words {
        if {$open eq "" && ![string match "\{*" $word]} {
            lappend result $word
            continue
        }
        set open [expr {$open eq "" ? $word : "$open $word"}]
        if {[info complete $open]} {
            if {![string is list $open] || [llength $open] != 1 || [string index $open end] ne "\}"} {
                fail "'$open' is not one braced list"
            }
            lappend result [lindex $open 0]
            set open ""
        }
    }
    if {$open ne ""} {
        fail "'$open' opens a brace that is never closed"
    }
    return $result
}

# A word asking for help
proc norma::help_word {word} {
    expr {$word in {-h -help --help help}}
}

# A program on PATH, or a plain error before anything runs
proc norma::need {program} {
    if {[auto_execok $program] eq ""} {
        fail "$program is not on PATH"
    }
}

# A file that a command will write, checked before any work: not a folder,
# in a folder that can be made, and open for writing there. A probe file is
# written, since file writable says yes to root for any path.
proc norma::output_file {option path} {
    if {$path eq ""} {
        fail "$option needs a file name"
    }
    set path [file normalize $path]
    if {[file isdirectory $path]} {
        fail "$option $path is a folder, not a file"
    }
    set folder [file dirname $path]
    if {[catch {file mkdir $folder}]} {
        fail "$option $path can't be written: the folder $folder can't be made"
    }
    set probe [expr {[file exists $path] ? $path : [file join $folder .norma_probe[pid]]}]
    if {[catch {open $probe a} channel]} {
        fail "$option $path can't be written"
    }
    close $channel
    if {$probe ne $path} {
        file delete $probe
    }
    return $path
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

# Rows of a CSV file with a header line, each as a dict by column name; a row
# with another count of fields fails
proc norma::csv_rows {path} {
    set lines [split [string trim [read_file $path]] \n]
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [split $line ,]
        if {[llength $values] != [llength $header]} {
            fail "$path: a row has [llength $values] fields for [llength $header] columns"
        }
        set row {}
        foreach name $header value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}
