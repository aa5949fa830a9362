# Netlist writer: types the schematic SPICE of every cell from design/sizes.tcl
# usage: tclsh design/netlist.tcl ?-sizes FILE? OUTDIR

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib sizes.tcl]

namespace eval netlist {}

# Source and drain diffusion beyond the gate of a contacted single finger, in um.
# Only the schematic simulation reads it; the extracted netlists carry the drawn areas.
set netlist::sd_extension 0.29

proc netlist::mos {name model width length} {
    variable sd_extension
    set area [format %.4g [expr {$width * $sd_extension}]]
    set perimeter [format %.4g [expr {2.0 * ($width + $sd_extension)}]]
    return "X$name d g s b $model w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Subcircuit of every leaf unit, by name
proc netlist::leaves {} {
    lassign [sizes::leaf leaf_nfet] fw fl
    lassign [sizes::leaf leaf_pfet] pw pl
    lassign [sizes::leaf leaf_pfet_long] lw ll
    lassign [sizes::leaf leaf_nfet_long] nw nl
    lassign [sizes::leaf leaf_mim] cw cl
    lassign [sizes::leaf leaf_rbias] rw rl
    lassign [sizes::leaf leaf_rload] dw dl

    set leaves {}
    foreach {leaf model width length} [list \
            leaf_nfet sky130_fd_pr__nfet_01v8 $fw $fl \
            leaf_pfet sky130_fd_pr__pfet_01v8 $pw $pl \
            leaf_pfet_long sky130_fd_pr__pfet_01v8 $lw $ll \
            leaf_nfet_long sky130_fd_pr__nfet_01v8 $nw $nl] {
        dict set leaves $leaf ".subckt $leaf d g s b\n[mos 0 $model $width $length]\n.ends $leaf\n\n"
    }
    dict set leaves leaf_mim ".subckt leaf_mim top bottom\nX0 top bottom sky130_fd_pr__cap_mim_m3_1 w=$cw l=$cl\n.ends leaf_mim\n\n"
    dict set leaves leaf_rbias ".subckt leaf_rbias r0 r1 sub\nX0 r0 r1 sub sky130_fd_pr__res_xhigh_po_0p35 l=$rl\n.ends leaf_rbias\n\n"
    dict set leaves leaf_rload ".subckt leaf_rload r0 r1 sub\nX0 r0 r1 sub [sizes::rload_model $dw] l=$dl\n.ends leaf_rload\n\n"
    return $leaves
}

# Repeat an instance count times, since m= on our own subcircuits can be dropped
proc netlist::repeat {prefix count nodes leaf} {
    set text {}
    for {set index 1} {$index <= $count} {incr index} {
        append text "X${prefix}_$index $nodes $leaf\n"
    }
    return $text
}

proc netlist::yneg {} {
    set counts [sizes::yneg]
    dict with counts {}

    set text ".subckt norma_yneg ta tb vdd vss vbp vg4 en\n"
    append text "* cross-coupled pair\n"
    append text [repeat M4a $m4 "ta ga sa vdd" leaf_pfet]
    append text [repeat M4b $m4 "tb gb sb vdd" leaf_pfet]
    append text [repeat M4dummy [expr {2 * $dummies * $m4_rows}] "vdd vdd vdd vdd" leaf_pfet]
    append text "* current sources\n"
    append text [repeat M5a $m5 "sa g5 vdd vdd" leaf_pfet_long]
    append text [repeat M5b $m5 "sb g5 vdd vdd" leaf_pfet_long]
    append text [repeat M5dummy [expr {2 * $dummies * $m5_rows}] "vdd vdd vdd vdd" leaf_pfet_long]
    append text "* degeneration, anti-parallel halves\n"
    append text [repeat Csa [expr {$cs / 2}] "sa sb" leaf_mim]
    append text [repeat Csb [expr {$cs / 2}] "sb sa" leaf_mim]
    append text "* gate coupling, bottom plates on the gates to keep their parasitic off the tails\n"
    append text [repeat Cca $cc "tb ga" leaf_mim]
    append text [repeat Ccb $cc "ta gb" leaf_mim]
    append text "* gate bias\n"
    append text [chain Rga $rg ga vg4]
    append text [chain Rgb $rg gb vg4]
    append text "* enable: en low opens the gate bias and pulls the M5 gates to vdd\n"
    append text "XMinvp enb en vdd vdd leaf_pfet_long\n"
    append text "XMinvn enb en vss vss leaf_nfet_long\n"
    append text "XMpassn g5 en vbp vss leaf_nfet_long\n"
    append text "XMpassp g5 enb vbp vdd leaf_pfet_long\n"
    append text "XMpullup g5 en vdd vdd leaf_pfet_long\n"
    append text ".ends norma_yneg\n"
    return $text
}

proc netlist::core {} {
    set counts [sizes::core]
    dict with counts {}

    set text ".subckt norma_core ifp ifn rfp rfn lop lon lo1a ta tb vdd vss\n"
    append text "* switch quad, lo1a on M1a alone\n"
    append text [repeat M1a $sw "ifp lo1a ta vss" leaf_nfet]
    append text [repeat M2a $sw "ifn lon ta vss" leaf_nfet]
    append text [repeat M1b $sw "ifn lop tb vss" leaf_nfet]
    append text [repeat M2b $sw "ifp lon tb vss" leaf_nfet]
    append text [repeat Mswdummy [expr {2 * $dummies * $sw_rows}] "vss vss vss vss" leaf_nfet]
    append text "* transconductors, grounded sources\n"
    append text [repeat M3a $m3 "ta rfp vss vss" leaf_nfet]
    append text [repeat M3b $m3 "tb rfn vss vss" leaf_nfet]
    append text [repeat M3dummy [expr {2 * $dummies * $m3_rows}] "vss vss vss vss" leaf_nfet]
    append text "* IF loads, segments in parallel\n"
    append text [repeat Rla $loads "vdd ifp vss" leaf_rload]
    append text [repeat Rlb $loads "vdd ifn vss" leaf_rload]
    append text ".ends norma_core\n"
    return $text
}

# The top cell: the core and the Yneg cell, with the RF and LO gates biased
# through leaf_rbias segments from the bias pins vb3 (M3 gate bias) and vlo (LO
# common mode), so that the benches AC-couple their sources as the
# architecture's pin table says. Until norma_bias exists, vb3, vlo, vbp and
# vg4 are pins that the benches drive from the stand-ins.
proc netlist::mixer {} {
    set bias [dict get [sizes::mixer] bias]
    set text ".subckt norma_mixer vdd vss rfp rfn lop lon lo1a ifp ifn yneg_en vb3 vlo vbp vg4\n"
    append text "Xcore ifp ifn rfp rfn lop lon lo1a ta tb vdd vss norma_core\n"
    append text "Xyneg ta tb vdd vss vbp vg4 yneg_en norma_yneg\n"
    append text "* gate bias of the RF and LO inputs\n"
    foreach {prefix gate pin} {Rbrfp rfp vb3 Rbrfn rfn vb3 Rblop lop vlo Rblon lon vlo Rblo1a lo1a vlo} {
        append text [chain $prefix $bias $gate $pin]
    }
    append text ".ends norma_mixer\n"
    return $text
}

# Parameters that the bench stand-ins scale by: unit counts of the cells
proc netlist::bench_sizes {} {
    set core [sizes::core]
    set yneg [sizes::yneg]
    set text "* Unit counts that the bias stand-ins and the benches scale by\n"
    append text ".param n3 = [dict get $core m3] nsw = [dict get $core sw] n4 = [dict get $yneg m4] m5 = [dict get $yneg m5]\n"
    append text ".csparam n4 = {n4}\n"
    return $text
}

# Resistor segments in series from one node to another
proc netlist::chain {prefix count from to} {
    set text {}
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${prefix}_n$index"}]
        append text "X${prefix}_$index $node $next vss leaf_rbias\n"
        set node $next
    }
    return $text
}

# Each cell's file carries the leaves it uses, so that it can be read alone
proc netlist::write {sizes_path outdir} {
    sizes::load $sizes_path
    set leaves [leaves]
    set cells [list \
        norma_yneg {leaf_pfet leaf_pfet_long leaf_nfet_long leaf_mim leaf_rbias} [yneg] \
        norma_core {leaf_nfet leaf_rload} [core] \
        norma_mixer {leaf_nfet leaf_rload leaf_pfet leaf_pfet_long leaf_nfet_long leaf_mim leaf_rbias} \
            "[core]\n[yneg]\n[mixer]" \
        bench_sizes {} [bench_sizes]]
    file mkdir $outdir
    set paths {}
    foreach {cell used body} $cells {
        set path [file join $outdir $cell.spice]
        set fd [open $path w]
        puts $fd "* Generated by design/netlist.tcl from design/sizes.tcl; edit those, not this file"
        puts $fd ""
        foreach leaf $used {
            puts -nonewline $fd [dict get $leaves $leaf]
        }
        puts -nonewline $fd $body
        close $fd
        lappend paths $path
    }
    return $paths
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sizes_path [file join $here sizes.tcl]
    if {[lindex $argv 0] eq "-sizes"} {
        set sizes_path [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh design/netlist.tcl ?-sizes FILE? OUTDIR"
        exit 1
    }
    if {[catch {netlist::write $sizes_path [lindex $argv 0]} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
