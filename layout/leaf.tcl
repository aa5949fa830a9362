# Leaf cells drawn from design/sizes.tcl, one proc per leaf

namespace eval draw {
    variable grid 0.005
}

namespace eval leaf {
    # contacts and local interconnect
    variable cut 0.17
    variable gate_space 0.055
    variable diff_margin 0.065
    variable end_margin 0.06
    variable li_over 0.08
    variable metal_over 0.06
    variable strip 0.26

    # gate and poly contact pad
    variable pad 0.33
    variable pad_gap 0.25
    variable mcon_gap 0.08
    variable poly_cap 0.13

    # two-contact M4 gate pad: contact pitch, metal1 tall enough for its minimum area, and the
    # neck's spacing to the diffusion
    variable cut_pitch 0.34
    variable landing 0.38
    variable neck_gap 0.075

    # wells and spacing on the unit pitch
    variable well_over 0.18
    variable diff_space 0.30

    # split straps: the share of its contact column that each metal1 strap covers, the source's
    # from the bottom and the drain's from the top. The drain strap is short because only the
    # source li carries current whose drop degenerates gm, and the source strap stops short of it
    # to keep ta-sa coupling down.
    variable source_share 0.75
    variable drain_share 0.2

    # MiM unit. The top-plate contact stays well inside the plate, so that the metal4 over it
    # fringes onto the bottom plate rather than onto the substrate or the next unit.
    variable plate_over 0.14
    variable mimcc_inset 1.0
    variable metal4_over 0.05

    # xhigh_po segment. Magic reports l as the body plus 0.08 into each contact head.
    variable head 2.16
    variable head_credit 0.16
    variable head_metal_inset 0.14

    # geometry of each leaf, filled as it is drawn
    variable geometry
    array set geometry {}
}

# 5 nm grid
proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A port label on a shape of the current cell
proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# One gate finger with contacted source (left) and drain (right), gate centred on x = 0.
# Terminal strips are metal1, the gate strip hangs below the diffusion.
# With split set, the gate contact sits under the drain column and the source and drain straps
# cover opposite ends of their columns, so that the source leaves downward and the drain upward
# without their metal1 running side by side.
proc leaf::mos {name kind width length {split 0}} {
    variable cut
    variable gate_space
    variable diff_margin
    variable end_margin
    variable li_over
    variable metal_over
    variable strip
    variable pad
    variable pad_gap
    variable mcon_gap
    variable poly_cap
    variable cut_pitch
    variable landing
    variable neck_gap
    variable well_over
    variable diff_space
    variable source_share
    variable drain_share
    variable geometry

    if {$kind eq "p"} {
        lassign {pdiff pdc} diffusion contact
    } else {
        lassign {ndiff ndc} diffusion contact
    }
    set half [expr {$length / 2.0}]
    set extension [expr {$gate_space + $cut + $diff_margin}]
    set edge [expr {$half + $extension}]
    set column [expr {$half + $gate_space + $cut / 2.0}]
    set gate_x [expr {$split ? $column : 0.0}]

    # diffusion and gate
    draw::rect $diffusion -$edge 0 $edge $width
    draw::rect poly -$half -$pad_gap $half [expr {$width + $poly_cap}]

    # Gate pad. A split finger takes two contacts stacked down the pad with the mcon between
    # them, and a neck as wide as the pad up to the diffusion spacing, because the gate
    # resistance matters on M4 and the pad there has room only along y.
    set cuts [expr {$split ? 2 : 1}]
    set pad_top [expr {-$pad_gap}]
    set pad_bottom [expr {$pad_top - $pad - ($cuts - 1) * $cut_pitch}]
    set pad_half [expr {max($pad / 2.0, $half)}]
    set pad_left [expr {min($gate_x - $pad_half, -$half)}]
    set pad_right [expr {max($gate_x + $pad_half, $half)}]
    draw::rect poly $pad_left $pad_bottom $pad_right $pad_top
    if {$split} {
        draw::rect poly $pad_left $pad_top $pad_right -$neck_gap
    }

    # gate contacts, li, mcon
    set x1 [expr {$gate_x - $cut / 2.0}]
    set x2 [expr {$gate_x + $cut / 2.0}]
    set pc_top [expr {$pad_top - ($pad - $cut) / 2.0}]
    for {set index 0} {$index < $cuts} {incr index} {
        set top [expr {$pc_top - $index * $cut_pitch}]
        draw::rect pc $x1 [expr {$top - $cut}] $x2 $top
    }
    set pc_bottom [expr {$pc_top - ($cuts - 1) * $cut_pitch - $cut}]
    if {$cuts > 1} {
        set mcon_top [expr {$pc_top - $cut}]
        set reach [expr {$landing / 2.0}]
    } else {
        set mcon_top [expr {$pc_bottom - $mcon_gap}]
        set reach [expr {$cut / 2.0 + $metal_over}]
    }
    set mcon_bottom [expr {$mcon_top - $cut}]
    draw::rect li $x1 [expr {min($mcon_bottom, $pc_bottom - $li_over)}] $x2 $pad_top
    draw::rect mcon $x1 $mcon_bottom $x2 $mcon_top
    set middle [expr {$mcon_top - $cut / 2.0}]
    set gate_bottom [expr {$middle - $reach}]
    set gate_top [expr {$middle + $reach}]
    draw::rect m1 [expr {$gate_x - $strip / 2.0}] $gate_bottom [expr {$gate_x + $strip / 2.0}] $gate_top

    # source and drain columns
    set contact_bottom $end_margin
    set contact_top [expr {$width - $end_margin}]
    set column_length [expr {$contact_top - $contact_bottom}]
    set source_reach $column_length
    set drain_reach $column_length
    if {$split} {
        set source_reach [expr {max($cut, $source_share * $column_length)}]
        set drain_reach [expr {max($cut, $drain_share * $column_length)}]
    }
    set straps [dict create \
        s [list $contact_bottom [expr {$contact_bottom + $source_reach}]] \
        d [list [expr {$contact_top - $drain_reach}] $contact_top]]
    foreach terminal {s d} x [list -$column $column] {
        set x1 [expr {$x - $cut / 2.0}]
        set x2 [expr {$x + $cut / 2.0}]
        draw::rect li $x1 [expr {$contact_bottom - $li_over}] $x2 [expr {$contact_top + $li_over}]
        draw::rect $contact $x1 $contact_bottom $x2 $contact_top
        lassign [dict get $straps $terminal] low high
        draw::rect mcon $x1 $low $x2 $high
        set low [expr {$low - $metal_over}]
        set high [expr {$high + $metal_over}]
        draw::rect m1 [expr {$x - $strip / 2.0}] $low [expr {$x + $strip / 2.0}] $high
        dict set straps $terminal [list $low $high]
    }

    # well
    if {$kind eq "p"} {
        draw::rect nwell [expr {-$edge - $well_over}] [expr {-$well_over}] \
            [expr {$edge + $well_over}] [expr {$width + $well_over}]
    }

    lassign [dict get $straps s] s_low s_high
    lassign [dict get $straps d] d_low d_high
    set geometry($name) [dict create \
        pitch [draw::snap [expr {2.0 * $edge + $diff_space}]] \
        s [expr {-$column}] d $column g $gate_x \
        s_low $s_low s_high $s_high d_low $d_low d_high $d_high \
        width $width gate_top $gate_top gate_bottom $gate_bottom]
}

# cap_mim_m3_1 unit: bottom plate metal3, top plate through mimcc to metal4, corner at the origin
proc leaf::mim {name width length} {
    variable plate_over
    variable mimcc_inset
    variable metal4_over
    variable geometry

    draw::rect m3 -$plate_over -$plate_over [expr {$width + $plate_over}] [expr {$length + $plate_over}]
    draw::rect mimcap 0 0 $width $length
    set edge [expr {$mimcc_inset - $metal4_over}]
    draw::rect m4 $edge $edge [expr {$width - $edge}] [expr {$length - $edge}]
    draw::rect mimcc $mimcc_inset $mimcc_inset [expr {$width - $mimcc_inset}] [expr {$length - $mimcc_inset}]

    set geometry($name) [dict create width $width length $length inset $mimcc_inset plate $plate_over]
}

# res_xhigh_po segment along x, body from x = 0, contact heads beyond both ends
proc leaf::rbias {name width length} {
    variable head
    variable head_credit
    variable head_metal_inset
    variable cut
    variable metal_over
    variable geometry

    set body [expr {$length - $head_credit}]
    draw::rect xres 0 0 $body $width
    set middle [expr {$width / 2.0}]
    set ends [list [expr {-$head}] 0 $body [expr {$body + $head}]]
    foreach {x1 x2} $ends {
        draw::rect xpc $x1 0 $x2 $width
        set m1 [expr {$x1 + $head_metal_inset}]
        set m2 [expr {$x2 - $head_metal_inset}]
        draw::rect mcon [expr {$m1 + $metal_over}] [expr {$middle - $cut / 2.0}] \
            [expr {$m2 - $metal_over}] [expr {$middle + $cut / 2.0}]
        draw::rect m1 $m1 0 $m2 $width
    }

    set geometry($name) [dict create body $body width $width head $head \
        head_metal [expr {$head - 2.0 * $head_metal_inset}] \
        r0 [expr {-$head / 2.0}] r1 [expr {$body + $head / 2.0}]]
}

proc leaf::leaf_pfet {} {
    mos leaf_pfet p {*}[sizes::leaf leaf_pfet] 1
}

proc leaf::leaf_pfet_long {} {
    mos leaf_pfet_long p {*}[sizes::leaf leaf_pfet_long]
}

proc leaf::leaf_nfet_long {} {
    mos leaf_nfet_long n {*}[sizes::leaf leaf_nfet_long]
}

proc leaf::leaf_mim {} {
    mim leaf_mim {*}[sizes::leaf leaf_mim]
}

proc leaf::leaf_rbias {} {
    rbias leaf_rbias {*}[sizes::leaf leaf_rbias]
}

# Draw every leaf into a cell of its own name and save it under folder
proc leaf::build {folder} {
    foreach name {leaf_pfet leaf_pfet_long leaf_nfet_long leaf_mim leaf_rbias} {
        load $name -silent
        $name
        cellname filepath $name $folder
        save
    }
}

proc leaf::get {name key} {
    variable geometry
    return [dict get $geometry($name) $key]
}
