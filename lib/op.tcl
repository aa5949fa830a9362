# op: operating point of the core and the Yneg cell at every corner, temperature and supply

source [file join $norma::root lib sizes.tcl]

namespace eval op {
    variable tail_target 0.3
    variable tail_window 0.05
    variable lo_peak 0.3
    variable frequency 0.9e9
    variable step 0.02
    variable states [list cross 0 peak $lo_peak]
    variable probes {n2 -2 n1 -1 0 0 p1 1 p2 2}
    variable stencil {
        {0 0} {p1 0} {n1 0} {p2 0} {n2 0} {0 p1} {0 n1} {0 p2} {0 n2}
        {p1 p1} {p1 n1} {n1 p1} {n1 n1}
    }
}

# Figures of one condition in the order of the CSV, as {name unit label}
set op::figures {
    i_m3_ma       mA   "M3 drain current, one side"
    i_m1_ma       mA   "M1 drain current, one side"
    i_m2_ma       mA   "M2 drain current, one side"
    i_m4_ma       mA   "Yneg current from one tail"
    i_loads_ma    mA   "IF loads, both"
    i_yneg_ma     mA   "Yneg cell supply"
    i_block_ma    mA   "core and Yneg cell supply"
    v_g3_v        V    "M3 gate bias (stand-in)"
    v_lo_cm_v     V    "LO common mode (stand-in)"
    v_tail_v      V    "tail"
    v_if_v        V    "IF output"
    v_sa_v        V    "Yneg source node"
    m1_gm_ms      mS   "M1 gm"
    m1_gmb_ms     mS   "M1 gmb"
    m1_gds_ms     mS   "M1 gds"
    m1_cd_ff      fF   "M1 drain capacitance"
    m1_cs_ff      fF   "M1 source capacitance"
    m2_gm_ms      mS   "M2 gm"
    m2_gmb_ms     mS   "M2 gmb"
    m2_gds_ms     mS   "M2 gds"
    m2_cd_ff      fF   "M2 drain capacitance"
    m2_cs_ff      fF   "M2 source capacitance"
    m3_gm_ms      mS   "M3 gm"
    m3_gds_ms     mS   "M3 gds"
    m3_cd_ff      fF   "M3 drain capacitance"
    c_tail_ff     fF   "tail capacitance, differential mode"
    g_tail_ms     mS   "tail conductance, differential mode"
    c_tail_cm_ff  fF   "tail capacitance, common mode"
    g_tail_cm_ms  mS   "tail conductance, common mode"
    g_neg_ms      mS   "Yneg G_dm in place"
    c_neg_ff      fF   "Yneg C_dm in place"
    g_cm_ms       mS   "Yneg G_cm in place"
    c_cm_ff       fF   "Yneg C_cm in place"
    m4_id_ma      mA   "M4 unit current"
    m4_gm_ms      mS   "M4 unit g_m4"
    m4_gds_ms     mS   "M4 unit g_ds4"
    m4_gmb_ms     mS   "M4 unit g_mb4"
    m4_cgs_ff     fF   "M4 unit C_gs4"
    m4_cgd_ff     fF   "M4 unit C_gd4"
    m4_cdb_ff     fF   "M4 unit drain junction"
    m4_csb_ff     fF   "M4 unit source junction"
    m5_id_ma      mA   "M5 unit current"
    m5_gm_ms      mS   "M5 unit g_m5"
    m5_gmb_ms     mS   "M5 unit g_mb5"
    m5_gds_ms     mS   "M5 unit g_ds5"
    m5_cds_ff     fF   "M5 unit C_ds5"
    m4_gm_id_wi   1/V  "M4 unit g_m/I_D ceiling, weak inversion"
    mim_unit_ff   fF   "leaf_mim unit capacitance"
    rg_kohm       kOhm "Rg segment resistance"
    rg_c_ff       fF   "Rg segment capacitance at one end"
    m1_k20        A/V2 "M1 Taylor vgs^2"
    m1_k11        A/V2 "M1 Taylor vgs*vds"
    m1_k02        A/V2 "M1 Taylor vds^2"
    m1_k30        A/V3 "M1 Taylor vgs^3"
    m1_k21        A/V3 "M1 Taylor vgs^2*vds"
    m1_k12        A/V3 "M1 Taylor vgs*vds^2"
    m1_k03        A/V3 "M1 Taylor vds^3"
    m3_k20        A/V2 "M3 Taylor vgs^2"
    m3_k11        A/V2 "M3 Taylor vgs*vds"
    m3_k02        A/V2 "M3 Taylor vds^2"
    m3_k30        A/V3 "M3 Taylor vgs^3"
    m3_k21        A/V3 "M3 Taylor vgs^2*vds"
    m3_k12        A/V3 "M3 Taylor vgs*vds^2"
    m3_k03        A/V3 "M3 Taylor vds^3"
    m1_vds_v      V    "M1 Vds"
    m1_vdsat_v    V    "M1 Vdsat"
    m3_vdsat_v    V    "M3 Vdsat"
    m4_vsd_v      V    "M4 Vsd"
    m4_vdsat_v    V    "M4 Vdsat"
    m5_vsd_v      V    "M5 Vsd"
    m5_vdsat_v    V    "M5 Vdsat"
}

# Admittance matrix of one M4 unit at its bias, from its terminals: the
# current into terminal i from the voltage on terminal j, as conductance and
# capacitance
foreach op::pair {gg gd gs dg dd ds sg sd ss} {
    lappend op::figures m4_g_${op::pair}_ms mS "M4 unit Y_$op::pair, real" \
        m4_c_${op::pair}_ff fF "M4 unit Y_$op::pair, imaginary over omega"
}
unset op::pair

# Headroom margins, worked out from the figures, as {name label expression}
set op::margins {
    m1_margin_v "M1 Vds - Vdsat"  {$m1_vds_v - $m1_vdsat_v}
    m3_margin_v "M3 Vds - Vdsat"  {$v_tail_v - $m3_vdsat_v}
    m4_margin_v "M4 Vsd - Vdsat"  {$m4_vsd_v - $m4_vdsat_v}
    m5_margin_v "M5 Vsd - Vdsat"  {$m5_vsd_v - $m5_vdsat_v}
}

# Worst of each headroom figure over the grid, as {figure state sense label}
set op::worst_list {
    v_tail_v    cross min "tail at the LO crossing, lowest"
    v_tail_v    cross max "tail at the LO crossing, highest"
    v_tail_v    peak  max "tail at the LO peak, highest"
    m3_margin_v any   min "M3 Vds - Vdsat"
    m1_margin_v any   min "M1 Vds - Vdsat"
    m4_margin_v any   min "M4 Vsd - Vdsat"
    m5_margin_v any   min "M5 Vsd - Vdsat"
}

proc op::figure_names {} {
    variable figures
    set names {}
    foreach {name unit label} $figures {
        lappend names $name
    }
    return $names
}

# Model files

# The .param and .include lines of the kit's section for a corner, with the
# resistor and capacitor pairing of the specification's corner
proc op::model_lines {corner {limits {}}} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [norma::read_file $library]
    set section {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        if {!$inside && [regexp {^\.lib\s+(\S+)\s*$} $line -> name] && $name eq $corner} {
            set inside 1
        } elseif {$inside && [regexp {^\.endl\M} $line]} {
            set closed 1
            break
        } elseif {$inside} {
            lappend section $line
        }
    }
    if {!$closed} {
        norma::fail "the kit's sky130.lib.spice has no section $corner"
    }
    lassign [pairing $corner $limits] res cap
    set res_file [dict get {nom typical high high low low} $res]
    set lines {}
    set includes 0
    foreach line $section {
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            regsub {parameters_res_nom} $file parameters_res_$res file
            regsub {parameters_cap_nom} $file parameters_cap_$cap file
            regsub {res_typical__cap_typical} $file res_${res_file}__cap_[dict get {nom typical high high low low} $cap] file
            set path [file join [file dirname $library] $file]
            if {![file readable $path]} {
                norma::fail "model file $path of corner $corner is missing"
            }
            lappend lines ".include $path"
            incr includes
        }
    }
    if {!$includes} {
        norma::fail "the kit's section $corner names no model file"
    }
    return $lines
}

# {res cap} of a corner of the specification: nom, high or low
proc op::pairing {corner {limits {}}} {
    if {$limits eq ""} {
        set limits [file join $norma::root $norma::limits_file]
    }
    foreach {header body} [norma::toml_blocks $limits] {
        if {$header ne {[[corner]]}
                || ![regexp -line {^\s*name\s*=\s*"([^"]*)"} $body -> name] || $name ne $corner} {
            continue
        }
        set result {}
        foreach key {res cap} {
            set value nom
            regexp -line "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $body -> value
            if {$value ni {nom high low}} {
                norma::fail "corner $corner has $key = \"$value\"; the kit pairs nom, high or low"
            }
            lappend result $value
        }
        return $result
    }
    norma::fail "the specification has no corner $corner"
}

# Netlist

# A cell netlist with every group of identical instances (same leaf, same
# nodes) replaced by one unit and current-controlled copies of its pin
# currents. In .op and .ac this equals the repeated units exactly, and the
# kit's subcircuit expansion, about 10 ms an instance, is paid once a group.
# Dummies, whose pins all sit on one node, carry no current and are left out.
proc op::condense {path} {
    set out {}
    set cell ""
    foreach line [split [norma::read_file $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name] && ![string match leaf_* $name]} {
            set cell $name
            set groups {}
            set order {}
            lappend out $line
        } elseif {$cell ne "" && [regexp {^\.ends} $line]} {
            foreach key $order {
                lassign [dict get $groups $key] first count
                lappend out {*}[condensed_group $first $count [lrange $key 0 end-1] [lindex $key end]]
            }
            set cell ""
            lappend out $line
        } elseif {$cell ne "" && [regexp {^X} $line]} {
            set key [lrange $line 1 end]
            if {![string match leaf_* [lindex $key end]]} {
                norma::fail "[file tail $path]: '$line' is not a leaf unit"
            }
            if {[dict exists $groups $key]} {
                dict set groups $key [list [lindex [dict get $groups $key] 0] [expr {[lindex [dict get $groups $key] 1] + 1}]]
            } else {
                dict set groups $key [list [lindex $line 0] 1]
                lappend order $key
            }
        } elseif {$cell eq "" || ![regexp {^\*} $line]} {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc op::condensed_group {first count nodes leaf} {
    if {[llength [lsort -unique $nodes]] == 1} {
        return {}
    }
    # A capacitor has no DC path, so a sense source in series with it leaves
    # a singular matrix. Its repeated units stay.
    if {$count == 1 || $leaf eq "leaf_mim"} {
        set lines {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "[regsub {_1$} $first {}]_$index $nodes $leaf"
        }
        return $lines
    }
    set lines {}
    set pins {}
    set index 0
    foreach node $nodes {
        incr index
        set pin ${first}_p$index
        lappend lines "V$pin $node $pin 0" "F$pin $node 0 V$pin [expr {$count - 1}]"
        lappend pins $pin
    }
    lappend lines "$first $pins $leaf"
    return $lines
}

# Deck

proc op::device {cell instance kind} {
    return "@m.x$cell.x${instance}_1.x0.msky130_fd_pr__${kind}_01v8"
}

# Probe units biased at a device's terminal voltages plus the stencil steps,
# for the Taylor terms
proc op::probe_lines {tag gate drain source bulk} {
    variable probes
    variable step
    variable stencil
    set lines [list \
        "Eprobe_${tag}_g probe_${tag}_g 0 $gate $source 1" \
        "Eprobe_${tag}_d probe_${tag}_d 0 $drain $source 1" \
        "Eprobe_${tag}_b probe_${tag}_b 0 $bulk $source 1"]
    foreach {label factor} $probes {
        lappend lines "Vprobe_${tag}_g$label probe_${tag}_g$label probe_${tag}_g [expr {$factor * $step}]"
        lappend lines "Vprobe_${tag}_d$label probe_${tag}_d$label probe_${tag}_d [expr {$factor * $step}]"
    }
    foreach point $stencil {
        lassign $point g d
        set name ${tag}_${g}_$d
        lappend lines "Vprobe_$name probe_${tag}_d$d probe_$name 0"
        lappend lines "Xprobe_$name probe_$name probe_${tag}_g$g 0 probe_${tag}_b leaf_nfet"
    }
    return $lines
}

# ngspice expressions of the Taylor terms of a device of count units
proc op::taylor_lines {tag count} {
    variable step
    set h $step
    variable stencil
    foreach point $stencil {
        lassign $point g d
        set i($g,$d) "i(vprobe_${tag}_${g}_$d)"
    }
    set n $count
    list \
        "let ${tag}_k20 = $n * ($i(p1,0) - 2 * $i(0,0) + $i(n1,0)) / (2 * $h^2)" \
        "let ${tag}_k11 = $n * ($i(p1,p1) - $i(p1,n1) - $i(n1,p1) + $i(n1,n1)) / (4 * $h^2)" \
        "let ${tag}_k02 = $n * ($i(0,p1) - 2 * $i(0,0) + $i(0,n1)) / (2 * $h^2)" \
        "let ${tag}_k30 = $n * ($i(p2,0) - 2 * $i(p1,0) + 2 * $i(n1,0) - $i(n2,0)) / (12 * $h^3)" \
        "let ${tag}_k21 = $n * (($i(p1,p1) - 2 * $i(0,p1) + $i(n1,p1)) - ($i(p1,n1) - 2 * $i(0,n1) + $i(n1,n1))) / (4 * $h^3)" \
        "let ${tag}_k12 = $n * (($i(p1,p1) - 2 * $i(p1,0) + $i(p1,n1)) - ($i(n1,p1) - 2 * $i(n1,0) + $i(n1,n1))) / (4 * $h^3)" \
        "let ${tag}_k03 = $n * ($i(0,p2) - 2 * $i(0,p1) + 2 * $i(0,n1) - $i(0,n2)) / (12 * $h^3)"
}

# ngspice's cgs, cgd, cdd and css are the intrinsic charge terms alone, so a
# terminal's own capacitance adds the overlap (cgso, cgdo) and the junction
# (capbs, capbd). Measured against one unit's .ac, tests/op_crosscheck.test.
proc op::op_lines {core yneg} {
    set m1 [device core m1a nfet]
    set m2 [device core m2a nfet]
    set m3 [device core m3a nfet]
    set m4 [device yneg m4a pfet]
    set m5 [device yneg m5a pfet]
    set sw [dict get $core sw]
    set n3 [dict get $core m3]
    set lines [list \
        "let i_m3_ma = $n3 * $m3\[id\] * 1e3" \
        "let i_m1_ma = $sw * $m1\[id\] * 1e3" \
        "let i_m2_ma = $sw * $m2\[id\] * 1e3" \
        "let i_m4_ma = -i(vya) * 1e3" \
        "let i_loads_ma = i(vcore_vdd) * 1e3" \
        "let i_yneg_ma = i(vyneg_vdd) * 1e3" \
        "let i_block_ma = i_loads_ma + i_yneg_ma" \
        "let v_g3_v = v(g3)" \
        "let v_lo_cm_v = v(locm)" \
        "let v_tail_v = v(ta)" \
        "let v_if_v = v(ifp)" \
        "let v_sa_v = v(xyneg.sa)"]
    foreach {tag path count} [list m1 $m1 $sw m2 $m2 $sw] {
        lappend lines \
            "let ${tag}_gm_ms = $count * $path\[gm\] * 1e3" \
            "let ${tag}_gmb_ms = $count * $path\[gmbs\] * 1e3" \
            "let ${tag}_gds_ms = $count * $path\[gds\] * 1e3" \
            "let ${tag}_cd_ff = $count * ($path\[cdd\] + $path\[capbd\] + $path\[cgdo\]) * 1e15" \
            "let ${tag}_cs_ff = $count * ($path\[css\] + $path\[capbs\] + $path\[cgso\]) * 1e15"
    }
    lappend lines \
        "let m3_gm_ms = $n3 * $m3\[gm\] * 1e3" \
        "let m3_gds_ms = $n3 * $m3\[gds\] * 1e3" \
        "let m3_cd_ff = $n3 * ($m3\[cdd\] + $m3\[capbd\] + $m3\[cgdo\]) * 1e15" \
        "let m4_id_ma = abs($m4\[id\]) * 1e3" \
        "let m4_gm_ms = $m4\[gm\] * 1e3" \
        "let m4_gds_ms = $m4\[gds\] * 1e3" \
        "let m4_gmb_ms = $m4\[gmbs\] * 1e3" \
        "let m4_cgs_ff = (-$m4\[cgs\] + $m4\[cgso\]) * 1e15" \
        "let m4_cgd_ff = (-$m4\[cgd\] + $m4\[cgdo\]) * 1e15" \
        "let m4_cdb_ff = $m4\[capbd\] * 1e15" \
        "let m4_csb_ff = $m4\[capbs\] * 1e15" \
        "let m5_id_ma = abs($m5\[id\]) * 1e3" \
        "let m5_gm_ms = $m5\[gm\] * 1e3" \
        "let m5_gmb_ms = $m5\[gmbs\] * 1e3" \
        "let m5_gds_ms = $m5\[gds\] * 1e3" \
        "let m5_cds_ff = ($m5\[cdd\] + $m5\[capbd\] + $m5\[cgdo\]) * 1e15" \
        "let mim_unit_ff = @c.xyneg.xcsa_1.x0.c1\[capacitance\] * 1e15" \
        "let rg_kohm = -0.01 / i(vrg) * 1e-3" \
        "alter vm4y_s dc = \$&v_sa_v"
    lappend lines {*}[taylor_lines m1 $sw] {*}[taylor_lines m3 $n3]
    lappend lines \
        "let m1_vds_v = v(ifp) - v(ta)" \
        "let m1_vdsat_v = $m1\[vdsat\]" \
        "let m3_vdsat_v = $m3\[vdsat\]" \
        "let m4_vsd_v = v(xyneg.sa) - v(ta)" \
        "let m4_vdsat_v = abs($m4\[vdsat\])" \
        "let m5_vsd_v = v(vdd) - v(xyneg.sa)" \
        "let m5_vdsat_v = abs($m5\[vdsat\])"
    return $lines
}

# Three copies of one M4 unit at the unit's bias, each driven at one terminal,
# for the unit's admittance matrix; the source follows the cell's source node
# through an alter after each .op. The copies hang off the cell through
# controlled sources, so they load nothing, and they are read in an .ac run of
# their own with the tail drive off. A fourth copy has its source-gate voltage
# swept, and the highest g_m/I_D of the sweep is the unit's weak-inversion
# ceiling. Last, one Rg segment at 10 mV, whose imaginary admittance in the
# same .ac run is the kit's capacitance at its driven end.
proc op::unit_probe_lines {} {
    set lines [list \
        "Em4y_g m4y_g 0 vg4 0 1" \
        "Em4y_d m4y_d 0 yta 0 1" \
        "Vm4y_s m4y_s 0 dc 1" \
        "Em4y_b m4y_b 0 vdd_yneg 0 1"]
    foreach driven {g d s} {
        foreach terminal {g d s} {
            set ac [expr {$terminal eq $driven ? 1 : 0}]
            lappend lines "Vm4y_$driven$terminal m4y_${driven}_$terminal m4y_$terminal dc 0 ac $ac"
        }
        lappend lines "Xm4y_$driven m4y_${driven}_d m4y_${driven}_g m4y_${driven}_s m4y_b leaf_pfet"
    }
    lappend lines "Vwi m4y_s m4wi_g dc 0.5" "Vwid m4wi_d m4y_d dc 0" \
        "Xm4wi m4wi_d m4wi_g m4y_s m4y_b leaf_pfet"
    lappend lines "Vrg rgp 0 dc 0.01 ac 1" "Xrg rgp 0 0 leaf_rbias"
    return $lines
}

proc op::unit_ac_lines {} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set lines [list "let rg_c_ff = imag(-i(vrg)) / $omega * 1e15"]
    foreach row {g d s} {
        foreach column {g d s} {
            lappend lines \
                "let y_unit = -i(vm4y_$column$row)" \
                "let m4_g_$row${column}_ms = real(y_unit) * 1e3" \
                "let m4_c_$row${column}_ff = imag(y_unit) / $omega * 1e15"
        }
    }
    return $lines
}

# Tail and Yneg admittances of one tail from the .ac run, under a balanced
# drive and then with both tails together. The injected 1 A splits between
# the core and the Yneg cell, whose share is read at its pin.
proc op::ac_lines {mode} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set suffix [dict get {dm {} cm _cm} $mode]
    set cell [dict get {dm {i(vya) / (v(ta) - v(tb))} cm {i(vya) / v(ta)}} $mode]
    set cell_names [dict get {dm {g_neg_ms c_neg_ff} cm {g_cm_ms c_cm_ff}} $mode]
    list \
        "let y_tail = (1 - i(vya)) / v(ta)" \
        "let g_tail${suffix}_ms = real(y_tail) * 1e3" \
        "let c_tail${suffix}_ff = imag(y_tail) / $omega * 1e15" \
        "let y_cell = $cell" \
        "let [lindex $cell_names 0] = real(y_cell) * 1e3" \
        "let [lindex $cell_names 1] = imag(y_cell) / $omega * 1e15"
}

# The deck of one corner: every supply, temperature and LO state in one
# ngspice process. models replaces the corner's model lines and states the
# LO states, as {name offset} pairs, for the benchmark's decks of one condition.
proc op::deck {corner temps vdds cells {models {}} {states {}}} {
    variable tail_target
    variable frequency
    if {![llength $states]} {
        set states $op::states
    }
    if {![llength $models]} {
        set models [model_lines $corner]
    }
    set core [sizes::core]
    set yneg [sizes::yneg]
    set text "* op at $corner\n"
    foreach line $models {
        append text $line\n
    }
    append text ".param vdd = [lindex $vdds 0]\n"
    append text ".param n3 = [dict get $core m3] nsw = [dict get $core sw] m5 = [dict get $yneg m5]\n"
    append text ".include $cells\n"
    append text ".include [file join $norma::root benches standins.sp]\n\n"
    append text "Vdd vdd 0 {vdd}\n"
    append text "Vyneg_en vdd yneg_en 0\n"
    append text "Vcore_vdd vdd vdd_core 0\n"
    append text "Vyneg_vdd vdd vdd_yneg 0\n"
    append text "* LO held at its common mode plus the state's offset\n"
    append text "Elop lop_cm 0 locm 0 1\nVlop lop lop_cm 0\n"
    append text "Elon lon_cm 0 locm 0 1\nVlon lon lon_cm 0\n"
    append text "* the M3 gates take a copy of the stand-in's bias, so that they sit at AC\n* ground as the LO gates do\n"
    append text "Eg3 g3c 0 g3 0 1\n"
    append text "Xcore ifp ifn g3c g3c lop lon lop ta tb vdd_core 0 norma_core\n"
    append text "Vya ta yta 0\nVyb tb ytb 0\n"
    append text "Xyneg yta ytb vdd_yneg 0 vbp vg4 yneg_en norma_yneg\n"
    append text "Cifp ifp 0 100f\nCifn ifn 0 100f\n"
    append text "Ita 0 ta dc 0 ac 1\nItb 0 tb dc 0 ac 1 180\n"
    append text "* Taylor probes of M1a and M3a\n"
    foreach line [concat [probe_lines m1 lop ifp ta 0] [probe_lines m3 g3 ta 0 0]] {
        append text $line\n
    }
    foreach line [unit_probe_lines] {
        append text $line\n
    }
    append text ".option reltol=1e-6 vntol=1e-9 abstol=1e-14\n"
    append text ".nodeset v(g3)=0.9 v(locm)=1.3 v(ta)=0.3 v(tb)=0.3\n"
    append text "\n.control\nset num_threads=1\n"
    set op_lines [op_lines $core $yneg]
    set ac_names {g_tail_ms c_tail_ff g_neg_ms c_neg_ff g_tail_cm_ms c_tail_cm_ff g_cm_ms c_cm_ff}
    set unit_names [lsearch -all -inline -regexp [figure_names] {^m4_[gc]_.._}]
    lappend unit_names rg_c_ff
    set sweep_names {m4_gm_id_wi}
    set op_names {}
    foreach name [figure_names] {
        if {$name ni [concat $ac_names $unit_names $sweep_names]} {
            lappend op_names $name
        }
    }
    foreach vdd $vdds {
        foreach temp $temps {
            foreach {state offset} $states {
                append text "echo \"@op begin $corner $vdd $temp $state\"\n"
                append text "alter vdd dc = $vdd\noption temp = $temp\n"
                append text "alter vlop dc = $offset\nalter vlon dc = [expr {-$offset}]\n"
                append text "op\n"
                append text [join $op_lines \n]\n
                foreach name $op_names {
                    append text "print $name\n"
                }
                append text "ac lin 1 $frequency $frequency\n"
                append text [join [ac_lines dm] \n]\n
                foreach name [lrange $ac_names 0 3] {
                    append text "print $name\n"
                }
                append text "alter @itb\[acphase\] = 0\n"
                append text "ac lin 1 $frequency $frequency\n"
                append text [join [ac_lines cm] \n]\n
                foreach name [lrange $ac_names 4 7] {
                    append text "print $name\n"
                }
                append text "alter @itb\[acphase\] = 180\n"
                append text "alter @ita\[acmag\] = 0\nalter @itb\[acmag\] = 0\n"
                append text "ac lin 1 $frequency $frequency\n"
                append text [join [unit_ac_lines] \n]\n
                foreach name $unit_names {
                    append text "print $name\n"
                }
                append text "alter @ita\[acmag\] = 1\nalter @itb\[acmag\] = 1\n"
                append text "dc vwi 0.05 1.0 0.01\n"
                append text "let m4_gm_id_wi = vecmax(deriv(ln(abs(i(vwid)))))\n"
                foreach name $sweep_names {
                    append text "print $name\n"
                }
                append text "echo \"@op end\"\n"
                append text "destroy all\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Run

# Cells of the deck: the committed schematic netlists of the core and the Yneg
# cell, condensed
proc op::cells_text {} {
    set text "* norma_core and norma_yneg from netlist/, condensed by lib/op.tcl\n"
    foreach cell {norma_core norma_yneg} {
        append text [condense [file join $norma::root netlist $cell.spice]]\n
    }
    return $text
}

# Number of ngspice processes run side by side: NORMA_JOBS, else the cores
proc op::jobs {} {
    if {[info exists ::env(NORMA_JOBS)]} {
        set jobs $::env(NORMA_JOBS)
        if {![regexp {^[1-9][0-9]{0,3}$} $jobs]} {
            norma::fail "NORMA_JOBS '$jobs' is not a positive whole number"
        }
        return $jobs
    }
    if {[catch {exec nproc} cores] || ![regexp {^[1-9][0-9]*$} $cores]} {
        return 1
    }
    return $cores
}

# Runs each {name dir deck} of a list with ngspice -b, at most jobs at once,
# one thread each, and returns a dict name -> {status output errors}: the
# standard output and error are kept apart, since their lines interleave. A
# status other than 0 is the exit code of ngspice or the reason it could not run.
proc op::run_decks {runs jobs} {
    variable pending
    variable results
    set pending $runs
    set results {}
    set running 0
    while {[llength $pending] || $running} {
        while {[llength $pending] && $running < $jobs} {
            lassign [lindex $pending 0] name dir deck
            set pending [lrange $pending 1 end]
            # ngspice writes bsim4v5.out into its working folder on a model warning
            set command [list | env OMP_NUM_THREADS=1 ngspice -b $deck 2> ngspice.err]
            set here [pwd]
            cd $dir
            set status [catch {open $command r} channel]
            cd $here
            if {$status} {
                dict set results $name [list "could not start ngspice: $channel" "" ""]
                continue
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list op::collect $name $dir $channel]
            dict set results $name [list running "" ""]
            incr running
        }
        if {$running} {
            vwait op::done
            incr running -1
        }
    }
    return $results
}

proc op::collect {name dir channel} {
    variable results
    set output [lindex [dict get $results $name] 1]
    append output [read $channel]
    if {![eof $channel]} {
        dict set results $name [list running $output ""]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "ngspice exited with [lindex $code 2]"
        } else {
            set status "ngspice failed: $message"
        }
    }
    if {[catch {norma::read_file [file join $dir ngspice.err]} text]} {
        set text "error: $text"
    }
    dict set results $name [list $status $output $text]
    set ::op::done $name
}

# Words of a line that reports a failure, in any case
set op::error_pattern {error|abort|fatal|can't|cannot|not found|no such}

# Lines that ngspice prints around the figures and that carry no result
set op::notice_patterns {
    {^\s*$}
    {^Note: }
    {^Doing analysis at TEMP}
    {^Using SPARSE}
    {^No. of Data Rows}
    {^\s*Reference value}
    {^Circuit: }
    {^Checking parameters for BSIM 4\.5 model \S+$}
    {^Warning: Pdibl[12] = \S+ is negative\.$}
}

# A line that is a known notice and names no error
proc op::notice {line} {
    variable notice_patterns
    variable error_pattern
    if {[regexp -nocase $error_pattern $line]} {
        return 0
    }
    foreach pattern $notice_patterns {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# Figures of ngspice output: a list of rows, each a dict with corner, vdd,
# temp, lo and every figure. Any line with 'error' fails, and so do a nonzero
# status, a block without an end, a figure missing, repeated or not a finite
# number, and a line inside a block that is neither a figure nor a known notice.
proc op::parse {output {status 0} {source ngspice} {errors {}}} {
    variable error_pattern
    if {$status ne "0"} {
        norma::fail "$source: $status"
    }
    set number 0
    foreach line [split $errors \n] {
        incr number
        if {![notice $line]} {
            norma::fail "$source, standard error line $number: [string trim $line]"
        }
    }
    set names [figure_names]
    set rows {}
    set row {}
    set number 0
    foreach line [split $output \n] {
        incr number
        set where "$source, line $number"
        if {[regexp -nocase $error_pattern $line]} {
            norma::fail "$where: [string trim $line]"
        }
        if {[regexp {^@op begin (\S+) (\S+) (\S+) (\S+)\s*$} $line -> corner vdd temp lo]} {
            if {[dict size $row]} {
                norma::fail "$where: a block begins before the last one ends"
            }
            set row [dict create corner $corner vdd $vdd temp $temp lo $lo]
            continue
        }
        if {[regexp {^@op end\s*$} $line]} {
            if {![dict size $row]} {
                norma::fail "$where: a block ends that never began"
            }
            foreach name $names {
                if {![dict exists $row $name]} {
                    norma::fail "$where: figure $name is missing at [dict get $row corner] [dict get $row vdd] V [dict get $row temp] C LO [dict get $row lo]"
                }
            }
            lappend rows $row
            set row {}
            continue
        }
        if {![dict size $row]} {
            continue
        }
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            if {$name ni $names} {
                norma::fail "$where: unknown figure '$name'"
            }
            set row [norma::add_figure $row $where $name $value]
            continue
        }
        if {![notice $line]} {
            norma::fail "$where: unparsed line '[string trim $line]'"
        }
    }
    if {[dict size $row]} {
        norma::fail "$source: the last block has no end"
    }
    if {![llength $rows]} {
        norma::fail "$source: no figures printed"
    }
    return $rows
}

# Each row with its headroom margins added
proc op::with_margins {rows} {
    variable margins
    set result {}
    foreach row $rows {
        dict with row {}
        foreach {name label expression} $margins {
            dict set row $name [expr $expression]
        }
        lappend result $row
    }
    return $result
}

# The row where figure is least (sense min) or greatest (sense max) among the
# rows of an LO state (or any), as {value row}. No row or a value that is not
# a number fails.
proc op::worst {rows figure state sense} {
    if {$sense ni {min max}} {
        error "op::worst: sense is min or max, not $sense"
    }
    set best {}
    set best_row {}
    foreach row $rows {
        if {$state ne "any" && [dict get $row lo] ne $state} {
            continue
        }
        if {![dict exists $row $figure]} {
            norma::fail "no figure $figure in a row of the grid"
        }
        set value [dict get $row $figure]
        if {![norma::decimal $value]} {
            norma::fail "$figure is '$value', not a finite number"
        }
        if {$best eq "" || ($sense eq "min" && $value < $best) || ($sense eq "max" && $value > $best)} {
            set best $value
            set best_row $row
        }
    }
    if {$best eq ""} {
        norma::fail "no row of LO state $state to take the worst $figure from"
    }
    list $best $best_row
}

proc op::vertex {row} {
    format "%s, %s V, %s C, LO at %s" [dict get $row corner] [dict get $row vdd] [dict get $row temp] \
        [dict get {cross crossing peak peak} [dict get $row lo]]
}

# Headroom of one condition, both LO states: a list of failures, empty if the
# plan holds there
proc op::headroom {rows} {
    variable tail_target
    variable tail_window
    set failures {}
    foreach row $rows {
        set at [vertex $row]
        if {[dict get $row lo] eq "cross"
                && abs([dict get $row v_tail_v] - $tail_target) > $tail_window + 1e-12} {
            lappend failures "tail [format %.3f [dict get $row v_tail_v]] V at $at, outside $tail_target +/- $tail_window V"
        }
        foreach {margin device} {m3_margin_v M3 m4_margin_v M4 m5_margin_v M5} {
            if {[dict get $row $margin] <= 0} {
                lappend failures "$device out of saturation at $at ([format %.3f [dict get $row $margin]] V)"
            }
        }
    }
    return $failures
}

# Output

proc op::format_value {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1e4 || $magnitude < 1e-3} {
        return [format %.3e $value]
    }
    return [format %.4g $value]
}

# One table a corner: every figure down, each vdd, temperature and LO state across
proc op::table {rows corner} {
    variable figures
    variable margins
    set columns {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            lappend columns $row
        }
    }
    set text "op at $corner\n"
    foreach {label key} {vdd vdd temp temp LO lo} {
        set line [format "%-44s" [dict get {vdd "vdd (V)" temp "temperature (C)" LO "LO"} $label]]
        foreach row $columns {
            append line [format %11s [dict get $row $key]]
        }
        append text $line\n
    }
    foreach {name unit label} [concat $figures {*}[lmap {name label expression} $margins {list $name V $label}]] {
        set line [format "%-44s" "$label ($unit)"]
        foreach row $columns {
            append line [format %11s [format_value [dict get $row $name]]]
        }
        append text $line\n
    }
    return $text
}

proc op::csv {rows path} {
    variable margins
    set header [concat {corner vdd temp lo} [figure_names] [lmap {name label expression} $margins {set name}]]
    set text [join $header ,]\n
    foreach row $rows {
        append text [join [lmap name $header {dict get $row $name}] ,]\n
    }
    file mkdir [file dirname $path]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# Loads the sizes and writes the condensed cells; returns the cells' path
proc op::prepare {top} {
    if {[catch {sizes::load [file join $norma::root design sizes.tcl]; sizes::core; sizes::yneg} message]} {
        norma::fail $message
    }
    file mkdir $top
    set cells [file join $top cells.spice]
    set fd [open $cells w]
    puts -nonewline $fd [cells_text]
    close $fd
    return $cells
}

# Runs each deck of {name deck-text} in its own folder under top, side by
# side up to jobs, keeps each output there and returns the rows of all
proc op::run_all {top decks jobs} {
    set top [file normalize $top]
    set runs {}
    foreach {name text} $decks {
        set dir [file join $top $name]
        file delete -force $dir
        file mkdir $dir
        set fd [open [file join $dir deck.sp] w]
        puts -nonewline $fd $text
        close $fd
        lappend runs [list $name $dir deck.sp]
    }
    set results [run_decks $runs $jobs]
    foreach {name text} $decks {
        set fd [open [file join $top $name ngspice.out] w]
        puts -nonewline $fd [lindex [dict get $results $name] 1]
        close $fd
    }
    set rows {}
    foreach {name text} $decks {
        lassign [dict get $results $name] status output errors
        lappend rows {*}[parse $output $status "ngspice at $name ([file join $top $name ngspice.out])" $errors]
    }
    return $rows
}

# Rows of the grid, one ngspice process a corner
proc op::grid {corners temps vdds top jobs} {
    norma::need ngspice
    set cells [prepare $top]
    set decks {}
    foreach corner $corners {
        lappend decks $corner [deck $corner $temps $vdds $cells]
    }
    set rows [run_all $top $decks $jobs]
    set expected [expr {[llength $corners] * [llength $temps] * [llength $vdds] * [llength $op::states] / 2}]
    if {[llength $rows] != $expected} {
        norma::fail "ngspice printed [llength $rows] conditions of $expected"
    }
    # each condition exactly once, so that one printed twice can't stand in
    # for one that is missing
    set seen {}
    foreach row $rows {
        set key [list [dict get $row corner] [format %g [dict get $row vdd]] [format %g [dict get $row temp]] [dict get $row lo]]
        if {[dict exists $seen $key]} {
            norma::fail "ngspice printed the condition [join $key {, }] twice"
        }
        dict set seen $key 1
    }
    foreach corner $corners {
        foreach vdd $vdds {
            foreach temp $temps {
                foreach {lo offset} $op::states {
                    set key [list $corner [format %g $vdd] [format %g $temp] $lo]
                    if {![dict exists $seen $key]} {
                        norma::fail "ngspice printed no condition [join $key {, }]"
                    }
                }
            }
        }
    }
    return [with_margins $rows]
}

proc op {args} {
    set options [norma::options $args [list corners {tt ss ff sf fs} temps {-40 27 125} vdd 1.8 \
        csv [file join $norma::root build op op.csv]]]
    set corners {}
    foreach corner [norma::check_corners [dict get $options corners]] {
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    set temps [norma::check_temps [dict get $options temps]]
    set vdds [norma::check_vdds [dict get $options vdd]]
    # run folders sit beside the CSV, one a corner
    set csv [norma::output_file -csv [dict get $options csv]]
    set rows [op::grid $corners $temps $vdds [file dirname $csv] [op::jobs]]
    op::csv $rows $csv
    foreach corner $corners {
        puts [op::table $rows $corner]
    }
    puts "worst over the grid"
    foreach {figure state sense label} $op::worst_list {
        lassign [op::worst $rows $figure $state $sense] value row
        puts [format "  %-36s %9.4f V at %s" $label $value [op::vertex $row]]
    }
    set failures [op::headroom $rows]
    if {[llength $failures]} {
        puts "headroom fails:"
        foreach failure $failures {
            puts "  $failure"
        }
    } else {
        puts "headroom holds at every condition of the grid"
    }
    puts "figures written to $csv"
}
