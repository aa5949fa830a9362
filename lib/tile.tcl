# tile: builds the layouts with the Magic tiler, then DRC, LVS and extraction

proc tile {args} {
    set cells {yneg norma_yneg}
    set which [lindex $args 0]
    if {[llength $args] != 1} {
        norma::fail "usage: tile yneg|mixer"
    }
    if {$which eq "mixer"} {
        norma::fail "norma_mixer is not drawn yet; signoff/pending lists it"
    }
    if {![dict exists $cells $which]} {
        norma::fail "unknown cell '$which'; tile takes yneg or mixer"
    }
    norma::run make layout
    norma::run signoff run $norma::config_file --only drc,lvs,pex
}
