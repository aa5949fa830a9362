# Second Yneg model form against the admittance bench's AC probe, run by
# signoff after each admittance run: op at the run's corner, temperature and
# supply, the wiring lumped from the run's own netlist, the model at the
# present sizes, and the error of each part of Y_dm over the probe.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib common.tcl]
source [file join $root lib yneg.tcl]

namespace eval admittance_model {}

# Figures the deck printed, as a dict; each must be there once, a number
proc admittance_model::probe {log names} {
    set text [norma::read_file $log]
    set figures {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            norma::fail "$log: [expr {[llength $found] / 2}] lines give $name, one is needed"
        }
        set value [lindex $found 1]
        if {![norma::decimal $value]} {
            norma::fail "$log: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# |model - probe| over |probe|, in percent
proc admittance_model::error_pct {model probe} {
    if {$probe == 0} {
        norma::fail "the probe gives exactly zero, so the error has no scale"
    }
    expr {abs($model - $probe) / abs($probe) * 100.0}
}

proc admittance_model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        norma::fail "$name is not set; this script runs under signoff as the admittance bench's post step"
    }
    return $::env($name)
}

proc admittance_model::main {} {
    set dir [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set temp [norma::check_temps [environment SIGNOFF_TEMP]]
    set vdd [norma::check_vdds [environment SIGNOFF_VDD]]
    set netlist [environment SIGNOFF_NETLIST]
    norma::check_corners [list $corner]

    # the run's resistor and capacitor corner must be op's
    lassign [op::pairing $corner] res cap
    foreach {name value} [list SIGNOFF_RES $res SIGNOFF_CAP $cap] {
        set expected [dict get {nom typ high high low low} $value]
        if {[environment $name] ne $expected} {
            norma::fail "$name is [environment $name], but op pairs corner $corner with $expected"
        }
    }

    set probe [probe [file join $dir run.log] {g_neg_ms c_neg_ff g_cm_ms c_cm_ff}]
    set wiring [wiring::lump $netlist]
    set csv [file join $dir op op.csv]
    set rows [op::grid [list $corner] [list $temp] [list $vdd] [file dirname $csv] 1]
    op::csv $rows $csv
    set row [yneg::op_row $csv $corner $temp $vdd cross]
    set unit [yneg::unit $row]
    if {[catch {sizes::load [file join $norma::root design sizes.tcl]; sizes::yneg} present]} {
        norma::fail $present
    }
    set omega [expr {2.0 * acos(-1) * $op::frequency}]
    lassign [yneg::nodal [yneg::present_cell $unit $present [yneg::source_of $wiring]] $wiring $omega] g c gcm ccm
    lassign [yneg::plain [yneg::present_cell $unit $present] $omega] g_plain c_plain

    set model [dict create \
        model_g_neg_ms [expr {$g * 1e3}] model_c_neg_ff [expr {$c * 1e15}] \
        model_g_cm_ms [expr {$gcm * 1e3}] model_c_cm_ff [expr {$ccm * 1e15}] \
        plain_g_neg_ms [expr {$g_plain * 1e3}] plain_c_neg_ff [expr {$c_plain * 1e15}]]
    dict for {name value} $model {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "g_neg_error_pct = %.4g" [error_pct [dict get $model model_g_neg_ms] [dict get $probe g_neg_ms]]]
    puts [format "c_neg_error_pct = %.4g" [error_pct [dict get $model model_c_neg_ff] [dict get $probe c_neg_ff]]]
    puts [format "g_cm_error_pct = %.4g" [error_pct [dict get $model model_g_cm_ms] [dict get $probe g_cm_ms]]]
    puts [format "c_cm_error_pct = %.4g" [error_pct [dict get $model model_c_cm_ff] [dict get $probe c_cm_ff]]]
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[catch admittance_model::main message options]} {
    if {[dict get $options -errorcode] eq "NORMA"} {
        puts stderr "admittance model: $message"
    } else {
        puts stderr "admittance model: internal error: [dict get $options -errorinfo]"
    }
    exit 1
}
