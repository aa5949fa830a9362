package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::root lib common.tcl]

proc case {name} {
    file join $::root tests cases $name
}

test readers-1 {the specification's corners and kit} -body {
    list [norma::spec_corners] [norma::spec_kit]
} -result {{tt ss ff sf fs} sky130}

test readers-2 {the configuration's benches} -body {
    norma::block_names [file join $::root signoff norma_mixer.toml] bench
} -result {admittance gain iip3 leak yneg_enable}

test readers-3 {a corner block without a name fails and does not take the next block's} -body {
    norma::spec_corners [case limits_corner_without_name.toml]
} -returnCodes error -result {limits_corner_without_name.toml: [[corner]] block 2 has no name}

test readers-4 {a bench block without a name fails and does not take the next block's} -body {
    norma::block_names [case config_bench_without_name.toml] bench
} -returnCodes error -result {config_bench_without_name.toml: [[bench]] block 2 has no name}

test readers-5 {a name after other keys, and a table between blocks} -body {
    norma::block_names [case config_bench_name_later.toml] bench
} -result {admittance yneg_enable}

test readers-6 {a kit named only inside a block is no kit of the file} -body {
    norma::spec_kit [case limits_kit_in_block.toml]
} -returnCodes error -match glob -result {*names no kit*}

test readers-7 {a corner named twice fails} -body {
    norma::spec_corners [case limits_corner_twice.toml]
} -returnCodes error -match glob -result {*repeats the name 'tt'*}

test readers-8 {a missing file fails} -body {
    norma::spec_corners [case no_such_limits.toml]
} -returnCodes error -match glob -result {can't read *no_such_limits.toml}

test readers-9 {a table header with unpaired brackets fails, so its block is not dropped} -body {
    norma::spec_corners [case limits_garbled_header.toml]
} -returnCodes error -result {limits_garbled_header.toml: garbled table header '[[corner]'}

test readers-10 {a block with two names fails} -body {
    norma::spec_corners [case limits_corner_two_names.toml]
} -returnCodes error -result {limits_corner_two_names.toml: [[corner]] block 2 has more than one name}

# Option words

test readers-11 {option words: pairs against the defaults, an odd count and a word without its dash fail} -body {
    list [norma::options {-corners {tt ss} -vdd 1.6} {corners tt vdd 1.8 csv out.csv}] \
        [catch {norma::options {-corners tt -vdd} {corners tt vdd 1.8}} message] $message \
        [catch {norma::options {corners tt} {corners tt}} message] $message
} -result {{corners {tt ss} vdd 1.6 csv out.csv} 1 {options come in -name value pairs: -corners tt -vdd} 1 {unknown option 'corners'; options are -corners}}

# Braced lists typed in a shell reach the tool as separate words
test readers-12 {braced words are rejoined into one list each, and a brace left open fails} -body {
    set open "\{"
    set close "\}"
    list [norma::rejoin [list op -corners ${open}tt ss ff sf fs$close -temps $open-40 27 125$close]] \
        [norma::rejoin [list yneg -corner ${open}tt$close]] \
        [catch {norma::rejoin [list op -corners ${open}tt ss]} message] [string match "'?tt ss' opens a brace that is never closed" $message] \
        [catch {norma::rejoin [list op -corners ${open}tt${close}x]} message] [string match "'?tt?x' is not one braced list" $message]
} -result {{op -corners {tt ss ff sf fs} -temps {-40 27 125}} {yneg -corner tt} 1 1 1 1}

cleanupTests
