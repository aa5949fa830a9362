# dft: bins of linearized ngspice samples over a coherent window, shared by
# the post steps of the leak, gain and iip3 benches. Every frequency asked
# for must be a whole multiple of the window's bin (1/window), so no window
# function is used.

namespace eval dft {}

# Samples of one wrdata file as a flat list {t0 v0 t1 v1 ...}. Each line
# holds a time and a value; anything else fails.
proc dft::samples {path} {
    set text [norma::read_file $path]
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
                || ![norma::decimal [lindex $fields 0]] || ![norma::decimal [lindex $fields 1]]} {
            norma::fail "$path: line $number is '[string trim $line]', not a time and a value"
        }
        lappend samples {*}$fields
    }
    if {![llength $samples]} {
        norma::fail "$path holds no samples"
    }
    return $samples
}

# The samples of the last window (s) of the run, without its closing sample,
# so that they cover exactly one window. The step must be uniform, as
# linearize leaves it, and the run must be at least one window long.
proc dft::last_window {samples window {where samples}} {
    set count [expr {[llength $samples] / 2}]
    if {$count < 3} {
        norma::fail "$where: $count samples, too few for a window"
    }
    set first [lindex $samples 0]
    set last [lindex $samples end-1]
    set step [expr {[lindex $samples 2] - $first}]
    if {$step <= 0} {
        norma::fail "$where: time does not rise at the start"
    }
    set per_window [expr {$window / $step}]
    set points [expr {round($per_window)}]
    if {abs($per_window - $points) > 1e-6 * $points} {
        norma::fail "$where: a step of $step s does not divide the ${window} s window"
    }
    set previous {}
    foreach {t v} $samples {
        if {$previous ne "" && abs(($t - $previous) - $step) > 1e-6 * $step} {
            norma::fail "$where: the step is not uniform at t = $t s; the deck must linearize"
        }
        set previous $t
    }
    if {$count < $points + 1} {
        norma::fail "$where: the run ends at $last s, shorter than one window of $window s"
    }
    lrange $samples [expr {2 * ($count - $points - 1)}] end-2
}

# A frequency that is a whole multiple of the bin of a window, else a failure:
# off the grid, a bin leaks into its neighbours and its figure is wrong
proc dft::on_grid {frequency window} {
    if {![norma::decimal $frequency] || $frequency <= 0} {
        norma::fail "frequency '$frequency' is not a positive number"
    }
    set cycles [expr {$frequency * $window}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
        norma::fail [format "%g Hz is %.6g cycles of the %g s window, not a whole number, so its bin is off the grid" \
            $frequency $cycles $window]
    }
}

# Bin of one frequency over the window's samples, as {re im} of the amplitude,
# with the phase referred to t = 0 of the run, so that two runs with the same
# sources compare in phase whatever their settle
proc dft::bin {samples frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set re 0.0
    set im 0.0
    set count 0
    foreach {t v} $samples {
        set re [expr {$re + $v * cos($omega * $t)}]
        set im [expr {$im - $v * sin($omega * $t)}]
        incr count
    }
    list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]
}

# Amplitudes (peak) of several frequencies over the last window of a file,
# as a dict by frequency; each frequency must lie on the window's grid
proc dft::amplitudes {path window frequencies} {
    foreach frequency $frequencies {
        on_grid $frequency $window
    }
    set samples [last_window [samples $path] $window $path]
    set amplitudes {}
    foreach frequency $frequencies {
        lassign [bin $samples $frequency] re im
        dict set amplitudes $frequency [expr {hypot($re, $im)}]
    }
    return $amplitudes
}

# Power in dBm of a differential peak voltage referred to 50 ohm
proc dft::dbm {peak} {
    if {$peak <= 0} {
        norma::fail "an amplitude of $peak V has no power in dBm"
    }
    expr {10 * log10($peak * $peak / (2 * 50.0) / 1e-3)}
}

# The run folder of a post step: its one argument, or $SIGNOFF_DIR under signoff
proc dft::post_dir {argv bench} {
    if {[llength $argv] > 1} {
        norma::fail "usage: tclsh benches/${bench}_post.tcl ?DIR?"
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    norma::fail "SIGNOFF_DIR is not set; this script runs under signoff as the $bench bench's post step"
}

# Prints a post step's figures as "name = number", as the sign-off reads them
proc dft::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6e" $name $value]
    }
}
