package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root lib sizes.tcl]
source [file join $::root benches gain_post.tcl]
source [file join $::root lib leak.tcl]
set gain_post [file join $::root benches gain_post.tcl]

# Made-up outputs

# Samples {t v ...} of a sum of cosines {frequency amplitude phase ...}
# from 0 to run_end at step, on a DC offset, as wrdata text
proc gain_text {tones run_end {offset 0.0} {step 20e-12}} {
    set pi [expr {acos(-1)}]
    set text ""
    for {set k 0} {$k <= round($run_end / $step)} {incr k} {
        set t [expr {$k * $step}]
        set v $offset
        foreach {frequency amplitude phase} $tones {
            set v [expr {$v + $amplitude * cos(2 * $pi * $frequency * $t + $phase * $pi / 180)}]
        }
        append text [format " %.10e  %.10e \n" $t $v]
    }
    return $text
}

proc gain_folder {name files} {
    set dir [scratch_dir gain_$name]
    foreach {file text} $files {
        set fd [open [file join $dir $file] w]
        puts -nonewline $fd $text
        close $fd
    }
    return $dir
}

# 31.62 mV at 20 MHz over 3.162 mV at 0.92 GHz is 20 dB, with LO
# feedthrough, its harmonic and DC on the output; -40 dBm is 3.162 mV
set gain_if [gain_text {20e6 31.6227766e-3 40 0.9e9 5e-3 0 1.8e9 2e-3 10 40e6 1e-3 0} 250e-9 1.3]
set gain_in [gain_text {0.92e9 3.16227766e-3 0} 250e-9]

test gain-1 {the gain and input power of known tones} -body {
    lassign [tclsh_run $gain_post [gain_folder known [list gain_if.txt $gain_if gain_in.txt $gain_in]]] code output
    list $code $output
} -result {0 {p_in_dbm = -4.000000e+01
conversion_gain_db = 2.000000e+01}}

# {code matched} of the post step on a folder with the given files
proc gain_refusal {name files pattern} {
    lassign [tclsh_run $::gain_post [gain_folder $name $files]] code output
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [string match $pattern $output]
}

test gain-2 {a missing output file fails} -body {
    gain_refusal missing [list gain_in.txt $gain_in] "gain post: can't read */gain_if.txt"
} -result {1 1}

test gain-3 {a garbled line fails} -body {
    set lines [lreplace [split $gain_if \n] 3 3 "6.0e-11"]
    gain_refusal garbled [list gain_if.txt [join $lines \n] gain_in.txt $gain_in] \
        "gain post: */gain_if.txt: line 4 is '6.0e-11', not a time and a value"
} -result {1 1}

test gain-4 {a run shorter than the 50 ns window fails} -body {
    gain_refusal short [list gain_if.txt [gain_text {20e6 1e-2 0} 40e-9] gain_in.txt $gain_in] \
        "gain post: *shorter than one window*"
} -result {1 1}

test gain-5 {no IF output fails, since the gain has no value} -body {
    list [catch {gain::figures 0 3e-3} message] $message
} -result {1 {the IF output amplitude is '0', not a positive number}}

# ngspice at tt, cell off

# The gain deck at tt, 27 C, 1.8 V with the cell off, with an operating
# point first that prints g_m of the M3 pair's side and the load of a side.
# A copy of one load segment sits across the same drop as the real ones, so
# its current gives R_L.
proc gain_hand_run {} {
    sizes::load [file join $::root design sizes.tcl]
    set core [sizes::core]
    set text [leak::deck tt 27 1.8 [leak::reference] "" [file join $::root benches gain.sp] \
        [dict create en_state 0]]
    set probe "op\nlet gm3 = @m.xdut.xcore.xm3a_1.x0.msky130_fd_pr__nfet_01v8\[gm\] * [dict get $core m3]\n"
    append probe "let rl = (v(vdd) - v(ifp)) / ([dict get $core loads] * i(vrcopy))\nprint gm3 rl\nsetplot const\n"
    set count [regsub {\nsave } $text "\n${probe}save " text]
    set copy "Ercopy rc1 0 vdd ifp 1\nXRcopy rc1 rc2 0 leaf_rload\nVrcopy rc2 0 0\n"
    incr count [regsub {\nXdut } $text "\n${copy}Xdut " text]
    if {$count != 2} {
        error "the gain deck has no save or no Xdut line"
    }
    set dir [scratch_dir gain_hand]
    set fd [open [file join $dir run.sp] w]
    puts -nonewline $fd $text
    close $fd
    set results [op::run_decks [list [list hand $dir run.sp]] 1]
    lassign [dict get $results hand] status output errors
    leak::check_streams $status $output $errors "gain hand run"
    list $dir $output
}

# Our bin against fourier's harmonic 1 over the same 50 ns: a factor of 2 in
# the bin, or a swapped IF and input, shows at once. The hand figure
# (2/pi) g_m3 R_L leaves out the tail capacitance and the switches' finite
# LO swing, which take 1 to 3 dB off at tt, so the simulated gain must sit
# at most 0.5 dB over it and at most 3 dB under it.
test gain-6 {the gain's DFT equals fourier and sits under the hand figure (2/pi) g_m3 R_L} -body {
    lassign [gain_hand_run] dir output
    set out [dict get [dft::amplitudes [file join $dir gain_if.txt] 50e-9 {20e6}] 20e6]
    set figures [gain::figures {*}[gain::amplitudes $dir]]
    if {![regexp -line {^\s*1\s+2e\+07\s+(\S+)\s} $output -> fourier]} {
        error "the run printed no fourier harmonic 1 at 20 MHz"
    }
    if {![regexp -line {^gm3 = (\S+)} $output -> gm3] || ![regexp -line {^rl = (\S+)} $output -> rl]} {
        error "the run printed no gm3 or rl"
    }
    set hand_db [expr {20 * log10(2 / acos(-1) * $gm3 * $rl)}]
    set simulated [dict get $figures conversion_gain_db]
    puts [format "gain-6: fourier %.4g V, bin %.4g V; g_m3 %.2f mS, R_L %.0f ohm, hand %.2f dB, simulated %.2f dB" \
        $fourier $out [expr {$gm3 * 1e3}] $rl $hand_db $simulated]
    list [expr {abs($out - $fourier) < 0.01 * $fourier}] \
        [expr {$simulated <= $hand_db + 0.5 && $simulated >= $hand_db - 3}]
} -result {1 1}

cleanupTests
