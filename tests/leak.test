package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set post [file join $::root benches leak_post.tcl]
source $post

# ngspice on the stand-in deck

# Both runs of tests/cases/leak_fourier.sp, once a test run, as a list of
# {samples magnitude phase} with fourier's harmonic 1 of each run. The deck
# writes its files into the working directory, as under signoff.
proc fourier_runs {} {
    if {[info exists ::fourier_runs]} {
        return $::fourier_runs
    }
    set dir [scratch_dir leak_fourier]
    set previous [pwd]
    cd $dir
    set status [catch {exec ngspice -b [file join $::root tests cases leak_fourier.sp] 2>@1} output]
    cd $previous
    if {$status} {
        error "ngspice failed on leak_fourier.sp: [string range $output end-2000 end]"
    }
    set rows [regexp -all -inline -line {^\s*1\s+5e\+06\s+(\S+)\s+(\S+)} $output]
    if {[llength $rows] != 6} {
        error "leak_fourier.sp printed [expr {[llength $rows] / 3}] fourier tables, not 2"
    }
    set runs {}
    foreach state {off on} {-> magnitude phase} $rows {
        set path [file join $dir leak_$state.txt]
        lappend runs [list [leak::samples $path] $magnitude $phase]
    }
    set ::fourier_runs $runs
}

proc bin_of {samples} {
    leak::bin [leak::last_window $samples] 5e6
}

proc magnitude {bin} {
    expr {hypot([lindex $bin 0], [lindex $bin 1])}
}

proc degrees {bin} {
    expr {atan2([lindex $bin 1], [lindex $bin 0]) * 180 / acos(-1)}
}

# a - b wrapped into (-180, 180]
proc angle_gap {a b} {
    set gap [expr {fmod($a - $b, 360.0)}]
    if {$gap > 180} {
        set gap [expr {$gap - 360}]
    } elseif {$gap <= -180} {
        set gap [expr {$gap + 360}]
    }
    return $gap
}

# The tone at vif is 2 mV between the sides halved by the dividers: 1 mV.
# A factor of 2 in the bin's scale would show against both figures.
test leak-1 {the 5 MHz magnitude equals ngspice's fourier and the hand figure} -body {
    lmap run [fourier_runs] {
        lassign $run samples fourier_magnitude
        set ours [magnitude [bin_of $samples]]
        list [expr {abs($ours - $fourier_magnitude) < 0.005 * $fourier_magnitude}] \
            [expr {abs($ours - 1e-3) < 0.005e-3}]
    }
} -result {{1 1} {1 1}}

# Fourier gives the phase of a sine at the start of its last period, the bin
# that of a cosine at t = 0, so over a 250 ns run fourier = bin + 90 + 90.
# The source is sin(wt + 30) in the first run and sin(wt + 120) in the second,
# which is a cosine at -60 and +30. A flipped sign of the imaginary part would
# move the bin by -90 between the runs.
test leak-2 {the 5 MHz phase agrees with fourier and follows a 90 degree shift of the source} -body {
    set phases {}
    set agree {}
    foreach run [fourier_runs] {
        lassign $run samples -> fourier_phase
        set ours [degrees [bin_of $samples]]
        set run_end [lindex $samples end-1]
        set expected [expr {$ours + 90 + 360 * 5e6 * ($run_end - 200e-9)}]
        lappend agree [expr {abs([angle_gap $fourier_phase $expected]) < 0.5}]
        lappend phases $ours $fourier_phase
    }
    lassign $phases ours_off fourier_off ours_on fourier_on
    list $agree [format %.1f $ours_off] [format %.1f [angle_gap $ours_on $ours_off]] \
        [format %.1f [angle_gap $fourier_on $fourier_off]]
} -result {{1 1} -60.0 90.0 90.0}

# Made-up outputs

# Samples {t v ...} of a run from 0 to its end: a tone of the given amplitude
# and phase (a cosine at t = 0, in degrees) on a DC offset
proc tone {amplitude phase run_end {step 1e-9} {offset 0.025}} {
    set omega [expr {2 * acos(-1) * 5e6}]
    set radians [expr {$phase * acos(-1) / 180}]
    set samples {}
    for {set k 0} {$k <= round($run_end / $step)} {incr k} {
        set t [expr {$k * $step}]
        lappend samples $t [expr {$offset + $amplitude * cos($omega * $t + $radians)}]
    }
    return $samples
}

proc wrdata_text {samples} {
    set text ""
    foreach {t v} $samples {
        append text [format " %.8e  %.8e \n" $t $v]
    }
    return $text
}

# Figures rounded for comparison, with on_projected's sign kept only past 1e-9
proc rounded {figures} {
    dict map {name value} $figures {
        if {abs($value) < 1e-9} {
            set value 0
        }
        format %.4f $value
    }
}

# The off run is 250 ns long and the on run 300 ns, as in the deck, so a bin
# referred to the window's start instead of t = 0 flips the on phase by 180
test leak-3 {on_projected keeps the sign of the on output against the off phase} -body {
    set off [bin_of [tone 1e-3 40 250e-9]]
    lmap {amplitude phase} {0.5e-3 40 0.3e-3 220 0.2e-3 130} {
        rounded [leak::figures $off [bin_of [tone $amplitude $phase 300e-9]]]
    }
} -result {{leak_off_db 0.0000 leak_on_db -6.0206 reduction_db 6.0206 on_projected 0.5000} {leak_off_db 0.0000 leak_on_db -10.4576 reduction_db 10.4576 on_projected -0.3000} {leak_off_db 0.0000 leak_on_db -13.9794 reduction_db 13.9794 on_projected 0.0000}}

# Runs the post step on a scratch directory holding the given files, as a list
# {file text ...}, and returns {code output}
proc post_run {name files} {
    set dir [scratch_dir leak_$name]
    foreach {file text} $files {
        set fd [open [file join $dir $file] w]
        puts -nonewline $fd $text
        close $fd
    }
    tclsh_run $::post $dir
}

# 10 mV off at 20 dB over the tone, and 3 mV on in the opposite phase
set good_off [wrdata_text [tone 10e-3 -75 250e-9]]

test leak-4 {the script prints the four figures of written files} -body {
    post_run script [list leak_off.txt $good_off leak_on.txt [wrdata_text [tone 3e-3 105 300e-9]]]
} -result [list 0 "leak_off_db = 2.000000e+01\nleak_on_db = 9.542425e+00\nreduction_db = 1.045757e+01\non_projected = -3.000000e-01"]

# Bad inputs

# {code matched one-line} of the script on a good leak_off.txt and the given
# leak_on.txt, none if the text is "missing". Tcl's own line on a nonzero exit
# is dropped first.
proc refusal {name on_text pattern} {
    set files [list leak_off.txt $::good_off]
    if {$on_text ne "missing"} {
        lappend files leak_on.txt $on_text
    }
    lassign [post_run $name $files] code output
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [string match $pattern $output] [llength [split $output \n]]
}

set good_on [split [wrdata_text [tone 3e-3 105 300e-9]] \n]

test leak-5 {a missing leak_on.txt fails} -body {
    refusal missing missing "leak post: can't read */leak_on.txt"
} -result {1 1 1}

test leak-6 {an empty file fails} -body {
    refusal empty "" "leak post: */leak_on.txt holds no samples"
} -result {1 1 1}

test leak-7 {a word in place of a value fails and names its line} -body {
    set lines [lreplace $good_on 4 4 " 4.00000000e-09  volts "]
    refusal garbled [join $lines \n] "leak post: */leak_on.txt: line 5 is '4.00000000e-09  volts', not a time and a value"
} -result {1 1 1}

test leak-8 {a line with three fields fails} -body {
    set lines [lreplace $good_on 4 4 "[lindex $good_on 4] 0.0"]
    refusal three [join $lines \n] "leak post: */leak_on.txt: line 5 is *, not a time and a value"
} -result {1 1 1}

test leak-9 {a run shorter than one window fails} -body {
    refusal short [wrdata_text [tone 3e-3 105 150e-9]] "leak post: *shorter than one window*"
} -result {1 1 1}

test leak-10 {a step that is not uniform fails} -body {
    set lines [lreplace $good_on 100 100 " 1.00300000e-07  1.00000000e-03 "]
    refusal uneven [join $lines \n] "leak post: */leak_on.txt: the step is not uniform at t = 1.003*e-07 s*"
} -result {1 1 1}

test leak-11 {a step that does not divide 200 ns fails} -body {
    refusal thirds [wrdata_text [tone 3e-3 105 300e-9 3e-9]] "leak post: */leak_on.txt: a step of 3*e-*9 s does not divide*"
} -result {1 1 1}

test leak-12 {an output of exactly zero fails, having no level} -body {
    refusal zero [wrdata_text [tone 0 0 300e-9 1e-9 0]] "leak post: *output is exactly zero*"
} -result {1 1 1}

# Just past the limits

# {code message} of a script, with the length of its result in place of a
# message when it passes
proc outcome {script} {
    set code [catch {uplevel 1 $script} message]
    list $code [expr {$code ? $message : [llength $message]}]
}

proc refused_with {pattern script} {
    lassign [uplevel 1 [list outcome $script]] code message
    expr {$code == 1 && [string match $pattern $message]}
}

test leak-13 {one window with its closing sample passes, one sample fewer fails} -body {
    set exact [tone 1e-3 0 200e-9]
    list [outcome {leak::last_window $exact}] \
        [refused_with *shorter* {leak::last_window [lrange $exact 0 end-2]}]
} -result {{0 400} 1}

test leak-14 {a step off by 0.5 ppm of 200 ns passes, by 2 ppm fails} -body {
    list [lindex [outcome {leak::last_window [tone 1e-3 0 250e-9 [expr {1e-9 * (1 + 0.5e-6)}]]}] 0] \
        [refused_with {*does not divide*} {leak::last_window [tone 1e-3 0 250e-9 [expr {1e-9 * (1 + 2e-6)}]]}]
} -result {0 1}

test leak-15 {one step off by 0.5 ppm passes, by 2 ppm fails} -body {
    set samples [tone 1e-3 0 250e-9]
    set t [lindex $samples 200]
    list [lindex [outcome {leak::last_window [lreplace $samples 200 200 [expr {$t + 0.5e-6 * 1e-9}]]}] 0] \
        [refused_with {*not uniform*} {leak::last_window [lreplace $samples 200 200 [expr {$t + 2e-6 * 1e-9}]]}]
} -result {0 1}

test leak-16 {a 1 pV tone still has a level} -body {
    set off [bin_of [tone 1e-3 0 250e-9]]
    set faint [bin_of [tone 1e-12 0 300e-9 1e-9 0]]
    format %.1f [dict get [leak::figures $off $faint] leak_on_db]
} -result -180.0

test leak-17 {three samples make a window, two are too few} -body {
    list [outcome {leak::last_window {0 1 100e-9 2 200e-9 3}}] \
        [outcome {leak::last_window {0 1 200e-9 2}}]
} -result {{0 4} {1 {samples: 2 samples, too few for a window}}}

test leak-18 {a cell-off output 40.1 dB under the tone fails, 39.9 dB passes} -body {
    set on [bin_of [tone 1e-6 0 300e-9]]
    list [outcome {leak::figures [bin_of [tone [expr {1e-3 * 10 ** (-40.1 / 20)}] 0 250e-9]] $on}] \
        [lindex [outcome {leak::figures [bin_of [tone [expr {1e-3 * 10 ** (-39.9 / 20)}] 0 250e-9]] $on}] 0]
} -match glob -result {{1 {*40.1 dB under the tone*}} 0}

cleanupTests
