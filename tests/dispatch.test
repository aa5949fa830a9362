package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Runs norma.tcl and returns {exit-code pattern-found internal-error-found};
# every refusal must be a plain norma error, never a Tcl stack
proc refusal {pattern args} {
    lassign [norma_run {*}$args] code output
    list $code [string match $pattern $output] [string match {*internal error*} $output]
}

test dispatch-1 {an unknown command fails with its name} -body {
    refusal {*unknown command 'frobnicate'*} frobnicate
} -result {1 1 0}

test dispatch-2 {no command at all fails with the usage} -body {
    refusal {*usage:*}
} -result {1 1 0}

test dispatch-3 {a made-up kit fails} -body {
    refusal {*unknown kit 'nokit'*} -kit nokit bench admittance
} -result {1 1 0}

test dispatch-4 {a made-up corner fails before anything runs} -body {
    refusal {*unknown corner 'nokit'*} bench admittance -corners {tt nokit}
} -result {1 1 0}

test dispatch-5 {a temperature just past 125 C fails} -body {
    refusal {*'125.01' is outside -40 to 125 C*} bench admittance -temps 125.01
} -result {1 1 0}

test dispatch-6 {a temperature just under -40 C fails} -body {
    refusal {*'-40.01' is outside*} bench admittance -temps {27 -40.01}
} -result {1 1 0}

test dispatch-7 {a command of the plan that is not built yet fails plainly} -body {
    refusal {*'mc' is not built yet*} mc
} -result {1 1 0}

test dispatch-8 {an unknown option of a command fails} -body {
    refusal {*unknown option '-corner'*} bench admittance -corner tt
} -result {1 1 0}

test dispatch-9 {tile of the undrawn top cell fails} -body {
    refusal {*not drawn yet*} tile mixer
} -result {1 1 0}

test dispatch-10 {every corner and both ends of the temperature range of the specification pass} -body {
    source [file join $::root lib common.tcl]
    list [norma::check_corners {tt ss ff sf fs}] [norma::check_temps {-40 125}] [norma::check_kit sky130]
} -result {{tt ss ff sf fs} {-40 125} sky130}

test dispatch-11 {a temperature that is not a finite decimal number fails} -body {
    lmap temp {NaN 0x10 Inf 1e-2x 27C} {refusal "*'$temp' is not a decimal number*" bench admittance -temps $temp}
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test dispatch-12 {bad list syntax in -temps and -corners is a norma error} -body {
    list [refusal "*'\{27' opens a brace that is never closed*" bench admittance -temps "\{27"] \
        [refusal "*'\{tt' opens a brace that is never closed*" bench admittance -corners "\{tt"] \
        [refusal "*-corners 'tt \{ss' is not a list*" bench admittance -corners "tt \{ss"]
} -result {{1 1 0} {1 1 0} {1 1 0}}

test dispatch-13 {a leading zero does not make a temperature pass the range as a string} -body {
    refusal {*'0200' is outside*} bench admittance -temps 0200
} -result {1 1 0}

test dispatch-14 {decimal forms within the range are read as numbers} -body {
    source [file join $::root lib common.tcl]
    norma::check_temps {+27 -40.0 1.25e2 .5 08}
} -result {27 -40 125 0.5 8}

# The documented command as bash passes it, each word apart. The -csv path
# can't be written, so the command stops after reading its options.
test dispatch-15 {the documented op command, typed in bash, reads its braced lists} -body {
    list [refusal "*-csv /proc/norma.csv can't be written*" op -corners "\{tt" ss ff sf "fs\}" -temps "\{-40" 27 "125\}" -csv /proc/norma.csv] \
        [refusal "*unknown corner 'nokit'*" op -corners "\{tt" "nokit\}" -temps "\{-40" "125\}"]
} -result {{1 1 0} {1 1 0}}

test dispatch-16 {-h, --help and help print the usage and exit 0} -body {
    lmap arguments {{yneg -h} {op --help} {bench help} {help yneg} {help} {-h}} {
        lassign [norma_run {*}$arguments] code output
        set command [expr {[llength $arguments] > 1 ? [lsearch -inline -not -regexp $arguments {^(-h|--help|help)$}] : ""}]
        list $code [string match "usage: tclsh norma.tcl*$command*" $output]
    }
} -result {{0 1} {0 1} {0 1} {0 1} {0 1} {0 1}}

test dispatch-17 {option words: an odd count and a word without its dash fail} -body {
    list [refusal "*options come in -name value pairs*" op -corners tt -temps] \
        [refusal "*unknown option 'corners'*" op corners tt]
} -result {{1 1 0} {1 1 0}}

cleanupTests
