# Layout build: leaves and norma_yneg into build/mag and build/gds

# Magic drops to its prompt after an uncaught error, so every step runs under catch and exits on failure.
if {[catch {
    set root [pwd]
    source [file join $root lib sizes.tcl]
    source [file join $root layout leaf.tcl]
    source [file join $root layout tile.tcl]

    sizes::load [file join $root design sizes.tcl]

    set mag [file join $root build mag]
    set gds [file join $root build gds]
    file mkdir $mag $gds
    foreach old [glob -nocomplain -directory $mag *.mag] {
        file delete $old
    }

    # leaves
    drc off
    leaf::build $mag

    # norma_yneg
    load norma_yneg -silent
    tile::yneg
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "norma_yneg: %.3f x %.3f um" [expr {($x2 - $x1) * [cif scale out]}] [expr {($y2 - $y1) * [cif scale out]}]]
    cellname filepath norma_yneg $mag
    save

    set target [file join $gds norma_yneg.gds]
    file delete -force $target
    gds write $target
    if {![file exists $target] || [file size $target] == 0} {
        error "no GDS was written to $target"
    }
} message]} {
    puts stderr "layout build: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
