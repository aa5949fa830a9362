# The op run shared by op.test and op_crosscheck.test

# op at tt and ff, 27 and 125 C, run once a test run, as {exit-code output
# csv}. Two conditions of each LO state a corner give the worst picks a least
# and a greatest that differ, and the tt rows at 27 C come first in their deck,
# as in a run at tt and 27 C alone.
proc op_grid {} {
    if {![info exists ::op_grid]} {
        set csv [file join [scratch_dir op_grid] op.csv]
        set ::op_grid [concat [norma_run op -corners {tt ff} -temps {27 125} -csv $csv] [list $csv]]
    }
    return $::op_grid
}

# Rows of an op CSV as dicts keyed by its header
proc csv_rows {path} {
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set header [split [lindex $lines 0] ,]
    lmap line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        set row
    }
}

# Rows of the shared run; an op that failed fails here
proc grid_rows {} {
    lassign [op_grid] code output csv
    if {$code} {
        error "op failed: [string range $output end-2000 end]"
    }
    csv_rows $csv
}

# The row of one condition of the shared run
proc grid_row {corner temp lo} {
    foreach row [grid_rows] {
        if {[dict get $row corner] eq $corner && [dict get $row temp] == $temp
                && [dict get $row vdd] == 1.8 && [dict get $row lo] eq $lo} {
            return $row
        }
    }
    error "op wrote no row at $corner, $temp C, LO $lo"
}
