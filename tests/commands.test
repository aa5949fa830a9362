package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Runs norma.tcl with stubs of signoff and make first on PATH. The stubs fail
# on the words in fail. Returns {exit-code output calls}.
proc with_stubs {fail args} {
    set dir [scratch_dir commands]
    file mkdir [file join $dir bin]
    foreach tool {signoff make} {
        file copy [file join $::root tests cases stub_tool.sh] [file join $dir bin $tool]
    }
    set log [file join $dir calls.log]
    close [open $log w]
    set settings [dict create PATH [file join $dir bin]:$::env(PATH) \
        NORMA_STUB_LOG $log NORMA_STUB_FAIL $fail]
    set saved [array get ::env PATH]
    array set ::env $settings
    try {
        lassign [norma_run {*}$args] code output
    } finally {
        unset ::env(NORMA_STUB_LOG) ::env(NORMA_STUB_FAIL)
        array set ::env $saved
    }
    set fd [open $log]
    set calls [split [string trimright [read $fd] \n] \n]
    close $fd
    list $code $output $calls
}

proc sim_call {corner {extra {}}} {
    string trimright "signoff sim signoff/norma_mixer.toml admittance --corner $corner $extra"
}

test commands-1 {bench calls signoff sim once for each corner, in order} -body {
    lassign [with_stubs {} bench admittance -corners {tt ss ff sf fs}] code output calls
    list $code $calls
} -result [list 0 [lmap corner {tt ss ff sf fs} {sim_call $corner}]]

test commands-2 {a corner that fails in the middle fails the bench, names that corner alone, and the rest still run} -body {
    lassign [with_stubs {--corner ss} bench admittance -corners {tt ss ff}] code output calls
    list $code [regexp -line {^norma: .* failed at ss$} $output] [string match {*internal error*} $output] $calls
} -result [list 1 1 0 [lmap corner {tt ss ff} {sim_call $corner}]]

test commands-3 {a failing first corner fails the bench and names it alone} -body {
    lassign [with_stubs {--corner tt} bench admittance -corners {tt ff}] code output calls
    list $code [regexp -line {^norma: .* failed at tt$} $output] [llength $calls]
} -result {1 1 2}

test commands-4 {a failing last corner fails the bench} -body {
    lassign [with_stubs {--corner fs} bench admittance -corners {tt fs}] code output calls
    list $code [regexp -line {^norma: .* failed at fs$} $output] [llength $calls]
} -result {1 1 2}

test commands-5 {an empty corner list is refused before signoff runs} -body {
    lassign [with_stubs {} bench admittance -corners {}] code output calls
    list $code [string match {*no corner given*} $output] $calls
} -result {1 1 {}}

test commands-6 {temperatures and the schematic switch reach signoff sim} -body {
    lassign [with_stubs {} bench admittance -corners ff -temps {-40 125} -schematic 1] code output calls
    list $code $calls
} -result [list 0 [list [sim_call ff {--at temp=-40,125 --schematic}]]]

test commands-7 {tile builds the layout with make, then runs DRC, LVS and extraction} -body {
    lassign [with_stubs {} tile yneg] code output calls
    list $code $calls
} -result {0 {{make layout} {signoff run signoff/norma_mixer.toml --only drc,lvs,pex}}}

test commands-8 {a failing make fails tile before signoff runs} -body {
    lassign [with_stubs layout tile yneg] code output calls
    list $code [string match {*make failed*} $output] $calls
} -result {1 1 {{make layout}}}

test commands-9 {a failing signoff fails tile} -body {
    lassign [with_stubs drc,lvs,pex tile yneg] code output calls
    list $code [string match {*signoff failed*} $output] [llength $calls]
} -result {1 1 2}

cleanupTests
