package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

test dispatch-1 {an unknown command fails with its name} -body {
    lassign [norma_run frobnicate] code output
    list $code [string match {*unknown command 'frobnicate'*} $output]
} -result {1 1}

test dispatch-2 {no command at all fails with the usage} -body {
    lassign [norma_run] code output
    list $code [string match {*usage:*} $output]
} -result {1 1}

test dispatch-3 {a made-up kit fails} -body {
    lassign [norma_run -kit nokit bench admittance] code output
    list $code [string match {*unknown kit 'nokit'*} $output]
} -result {1 1}

test dispatch-4 {a made-up corner fails before anything runs} -body {
    lassign [norma_run bench admittance -corners {tt nokit}] code output
    list $code [string match {*unknown corner 'nokit'*} $output]
} -result {1 1}

test dispatch-5 {a temperature just past 125 C fails} -body {
    lassign [norma_run bench admittance -temps 125.5] code output
    list $code [string match {*'125.5' is outside -40 to 125 C*} $output]
} -result {1 1}

test dispatch-6 {a temperature just under -40 C fails} -body {
    lassign [norma_run bench admittance -temps {27 -40.5}] code output
    list $code [string match {*'-40.5' is outside*} $output]
} -result {1 1}

test dispatch-7 {a command of the plan that is not built yet fails plainly} -body {
    lassign [norma_run op] code output
    list $code [string match {*'op' is not built yet*} $output]
} -result {1 1}

test dispatch-8 {an unknown option of a command fails} -body {
    lassign [norma_run bench admittance -corner tt] code output
    list $code [string match {*unknown option '-corner'*} $output]
} -result {1 1}

test dispatch-9 {tile of the undrawn top cell fails} -body {
    lassign [norma_run tile mixer] code output
    list $code [string match {*not drawn yet*} $output]
} -result {1 1}

test dispatch-10 {every corner and both ends of the temperature range of the specification pass} -body {
    source [file join $::root lib common.tcl]
    list [norma::check_corners {tt ss ff sf fs}] [norma::check_temps {-40 125}] [norma::check_kit sky130]
} -result {{tt ss ff sf fs} {-40 125} sky130}

cleanupTests
