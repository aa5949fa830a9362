package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

source [file join $::root lib common.tcl]
source [file join $::root benches iip3_post.tcl]
set iip3_post [file join $::root benches iip3_post.tcl]

# Made-up outputs

# Samples {t v ...} from 0 to run_end at step of a sum of cosines, given as
# {frequency amplitude phase-in-degrees ...}, on a DC offset
proc iip3_sum {tones run_end {step 20e-12} {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set k 0} {$k <= round($run_end / $step)} {incr k} {
        set t [expr {$k * $step}]
        set v $offset
        foreach {frequency amplitude phase} $tones {
            set v [expr {$v + $amplitude * cos(2 * $pi * $frequency * $t + $phase * $pi / 180)}]
        }
        lappend samples $t $v
    }
    return $samples
}

proc iip3_text {samples} {
    set text ""
    foreach {t v} $samples {
        append text [format " %.10e  %.10e \n" $t $v]
    }
    return $text
}

# A run folder with the two files of the deck: IF tones at 20 and 25 MHz of
# a1 and a2, products at 15 and 30 MHz of low and high, LO feedthrough and a
# DC offset; at the input two tones of in1 and in2 (differential peak, V)
proc iip3_folder {name a1 a2 low high in1 in2} {
    set dir [scratch_dir iip3_$name]
    set out [iip3_sum [list 20e6 $a1 10 25e6 $a2 -50 15e6 $low 70 30e6 $high 200 \
        0.9e9 4e-3 0 1.8e9 1e-3 30] 600e-9 20e-12 0.05]
    set in [iip3_sum [list 0.92e9 $in1 0 0.925e9 $in2 0] 600e-9]
    foreach {file samples} [list iip3_if.txt $out iip3_in.txt $in] {
        set fd [open [file join $dir $file] w]
        puts -nonewline $fd [iip3_text $samples]
        close $fd
    }
    return $dir
}

proc iip3_rounded {figures} {
    dict map {name value} $figures {
        string map {-0.000 0.000} [format %.3f $value]
    }
}

# 10 mV a tone is -30 dBm; products 60 dB under a 20 mV fundamental put
# that side at 0 dBm, and 66.02 dB under it at +3.01 dBm
set iip3_low_worse [iip3_folder low_worse 20e-3 20e-3 20e-6 10e-6 10e-3 10e-3]

test iip3-1 {IIP3 of each side from known tones, and the worse of the two} -body {
    iip3_rounded [iip3::figures {*}[iip3::amplitudes $iip3_low_worse]]
} -result {p_in_dbm -30.000 gain_db 6.021 im3_low_dbc -60.000 im3_high_dbc -66.021 iip3_low_dbm 0.000 iip3_high_dbm 3.010 iip3_dbm 0.000}

test iip3-2 {the worse side is picked when the high product is the larger} -body {
    set dir [iip3_folder high_worse 20e-3 20e-3 10e-6 20e-6 10e-3 10e-3]
    iip3_rounded [iip3::figures {*}[iip3::amplitudes $dir]]
} -result {p_in_dbm -30.000 gain_db 6.021 im3_low_dbc -66.021 im3_high_dbc -60.000 iip3_low_dbm 3.010 iip3_high_dbm 0.000 iip3_dbm 0.000}

# Each side takes its own tone's input power and fundamental: with the
# second tone 6.02 dB lower at the input and the output, the high side is
# -36.02 dBm less half of its -53.98 dBc, -9.03 dBm
test iip3-3 {each side takes its own tone's power and fundamental} -body {
    set dir [iip3_folder unequal 20e-3 10e-3 20e-6 20e-6 10e-3 5e-3]
    iip3_rounded [iip3::figures {*}[iip3::amplitudes $dir]]
} -result {p_in_dbm -30.000 gain_db 6.021 im3_low_dbc -60.000 im3_high_dbc -53.979 iip3_low_dbm 0.000 iip3_high_dbm -9.031 iip3_dbm -9.031}

test iip3-4 {the script prints every figure of a written run} -body {
    lassign [tclsh_run $iip3_post $iip3_low_worse] code output
    set figures {}
    foreach line [split $output \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    list $code [llength [split $output \n]] [iip3_rounded $figures]
} -result {0 7 {p_in_dbm -30.000 gain_db 6.021 im3_low_dbc -60.000 im3_high_dbc -66.021 iip3_low_dbm 0.000 iip3_high_dbm 3.010 iip3_dbm 0.000}}

# The grid

test iip3-5 {a bin on the 2.5 MHz grid passes and one just off it fails} -body {
    list [catch {dft::on_grid 22.5e6 400e-9}] [catch {dft::on_grid 20.01e6 400e-9} message] $message
} -result {0 1 {2.001e+07 Hz is 8.004 cycles of the 4e-07 s window, not a whole number, so its bin is off the grid}}

# The grid's tolerance is 1e-6 of the cycles in the window, 8e-6 at 20 MHz
test iip3-5b {a frequency 0.5e-6 off the grid passes and one 2e-6 off fails} -body {
    list [catch {dft::on_grid [expr {20e6 * (1 + 0.5e-6)}] 400e-9}] \
        [catch {dft::on_grid [expr {20e6 * (1 + 2e-6)}] 400e-9}]
} -result {0 1}

# A tone off the grid leaks out of its bin, which is why the deck's
# frequencies sit on it: 21.25 MHz, half a bin off, reads 3.7 dB low at 20 MHz
test iip3-6 {a tone half a bin off the grid reads low in the nearest bin} -body {
    set samples [dft::last_window [iip3_sum {21.25e6 1.0 0} 600e-9 1e-9] 400e-9]
    lassign [dft::bin $samples 20e6] re im
    expr {20 * log10(hypot($re, $im)) < -3}
} -result 1

# Bad inputs

# {code matched} of the post step on a folder with the given file texts
proc iip3_refusal {name files pattern} {
    set dir [scratch_dir iip3_bad_$name]
    foreach {file text} $files {
        set fd [open [file join $dir $file] w]
        puts -nonewline $fd $text
        close $fd
    }
    lassign [tclsh_run $::iip3_post $dir] code output
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [string match $pattern $output]
}

proc iip3_file {name} {
    norma::read_file [file join $::iip3_low_worse $name]
}

test iip3-7 {a missing input file fails} -body {
    iip3_refusal missing [list iip3_if.txt [iip3_file iip3_if.txt]] "iip3 post: can't read */iip3_in.txt"
} -result {1 1}

test iip3-8 {an empty output file fails} -body {
    iip3_refusal empty [list iip3_if.txt "" iip3_in.txt [iip3_file iip3_in.txt]] "iip3 post: */iip3_if.txt holds no samples"
} -result {1 1}

test iip3-9 {a garbled line fails and names its line} -body {
    set lines [split [iip3_file iip3_if.txt] \n]
    set lines [lreplace $lines 9 9 " 1.8e-10  nan(0x8000) "]
    iip3_refusal garbled [list iip3_if.txt [join $lines \n] iip3_in.txt [iip3_file iip3_in.txt]] \
        "iip3 post: */iip3_if.txt: line 10 is '1.8e-10  nan(0x8000)', not a time and a value"
} -result {1 1}

test iip3-10 {a run shorter than the 400 ns window fails} -body {
    set short [iip3_text [iip3_sum {20e6 1e-2 0} 300e-9]]
    iip3_refusal short [list iip3_if.txt $short iip3_in.txt [iip3_file iip3_in.txt]] "iip3 post: *shorter than one window*"
} -result {1 1}

test iip3-11 {an output without products fails, since IIP3 has no value} -body {
    list [catch {iip3::figures 20e-3 20e-3 0.0 1e-6 10e-3 10e-3} message] $message
} -result {1 {the low product amplitude is '0.0', not a positive number}}

test iip3-12 {an amplitude that is not a number fails} -body {
    list [catch {iip3::figures 20e-3 20e-3 1e-6 NaN 10e-3 10e-3} message] $message
} -result {1 {the high product amplitude is 'NaN', not a positive number}}

# The power sweep of bench iip3

source [file join $::root lib bench.tcl]

# The made-up run above at -30 dBm and one 10 dB lower, whose products fell
# 30 dB: rows give the fundamental and the larger product in dBm (50 ohm)
test iip3-14 {sweep rows take the fundamental and the larger product of each level} -body {
    set lower [iip3_folder lower 6.32456e-3 6.32456e-3 0.632456e-6 0.316228e-6 3.16228e-3 3.16228e-3]
    set higher [iip3_folder higher 20e-3 20e-3 10e-6 20e-6 10e-3 10e-3]
    lmap row [sweep::rows {-30 -40 -30} [list $iip3_low_worse $lower $higher]] {
        lmap value $row {string map {-0.00 0.00} [format %.2f $value]}
    }
} -result {{-30.00 -30.00 -23.98 -83.98 0.00} {-40.00 -40.00 -33.98 -113.98 0.00} {-30.00 -30.00 -23.98 -83.98 0.00}}

test iip3-15 {the plot writes its table and a PNG} -body {
    set dir [scratch_dir iip3_plot]
    set rows {{-40 -40 -34 -114 0} {-30 -30 -24 -84 0} {-20 -20 -14 -55 0.5}}
    set png [sweep::plot $rows [file join $dir sweep.csv] [file join $dir sweep.png] "made-up rows"]
    set fd [open $png rb]
    set magic [read $fd 4]
    close $fd
    list [string range $magic 1 3] [llength [split [string trim [norma::read_file [file join $dir sweep.csv]]] \n]]
} -result {PNG 4}

test iip3-16 {a sweep without its reference level fails} -body {
    set dir [scratch_dir iip3_plot_no_reference]
    list [catch {sweep::plot {{-40 -40 -34 -114 0} {-20 -20 -14 -55 0.5}} \
        [file join $dir sweep.csv] [file join $dir sweep.png] none} message] $message
} -result {1 {the sweep has no row at the reference level of -30 dBm}}

test iip3-17 {a garbled sweep row fails} -body {
    set dir [scratch_dir iip3_plot_garbled]
    list [catch {sweep::plot {{-40 -40 -34 -114 0} {-30 -30 -24 nan 0}} \
        [file join $dir sweep.csv] [file join $dir sweep.png] none} message] $message
} -result {1 {sweep row '-30 -30 -24 nan 0' holds 'nan', not a number}}

test iip3-18 {bench iip3 refuses a tone power that is not a number or out of range} -body {
    lassign [norma_run bench iip3 -levels {-30 x}] code_word word
    lassign [norma_run bench iip3 -levels {-30 0.5}] code_high high
    list $code_word [string match "*tone power 'x' is not a decimal number*" $word] \
        $code_high [string match "*tone power '0.5' is outside -60 to 0 dBm*" $high]
} -result {1 1 1 1}

# The floor: ngspice at tt

source [file join $::root lib leak.tcl]

# The iip3 deck at tt, 27 C, 1.8 V with two tones and with the second tone
# at zero, side by side, as {dir output} of each run
proc iip3_floor_runs {} {
    set runs {}
    foreach {name tone2} {two 1 one 0} {
        set dir [scratch_dir iip3_floor_$name]
        set fd [open [file join $dir run.sp] w]
        puts -nonewline $fd [leak::deck tt 27 1.8 [leak::reference] "" \
            [file join $::root benches iip3.sp] [dict create tone2 $tone2]]
        close $fd
        lappend runs [list $name $dir run.sp]
    }
    set results [op::run_decks $runs 2]
    lmap run $runs {
        lassign $run name dir
        lassign [dict get $results $name] status output errors
        leak::check_streams $status $output $errors "iip3 floor run $name"
        list $dir $output
    }
}

# With one tone the 15 and 30 MHz bins hold only what the simulator and the
# DFT leave there; they must sit 30 dB under the two-tone products, or the
# products that the bench reads are partly that floor. The input is read
# back from the source at -30 dBm as the deck sets it.
test iip3-13 {a one-tone run leaves the product bins 30 dB under the two-tone products} -body {
    lassign [iip3_floor_runs] two one
    set two_bins [dft::amplitudes [file join [lindex $two 0] iip3_if.txt] 400e-9 {15e6 30e6}]
    set one_bins [dft::amplitudes [file join [lindex $one 0] iip3_if.txt] 400e-9 {15e6 30e6}]
    set figures [iip3::figures {*}[iip3::amplitudes [lindex $two 0]]]
    set margins [lmap f {15e6 30e6} {
        expr {20 * log10([dict get $two_bins $f] / [dict get $one_bins $f])}
    }]
    puts "iip3-13: one-tone floor under the two-tone products: [format {%.1f and %.1f dB} {*}$margins]"
    list [expr {[tcl::mathfunc::min {*}$margins] >= 30}] [expr {abs([dict get $figures p_in_dbm] + 30) < 0.05}]
} -result {1 1}

cleanupTests
