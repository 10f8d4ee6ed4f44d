# ngspice runner tests

source [file join [file dirname [info script]] common.tcl]

proc output_of {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc deck_of {name} {
    return [output_of $name]
}

test runner-parse-clean {a clean log gives its figures} -body {
    ::dancap::runner::parse [output_of clean.out] {i_design i_short}
} -result {i_design 1.5e-05 i_short -2.25e-05}

test runner-parse-error {an ngspice error is an error, though a figure follows} -body {
    ::dancap::runner::parse [output_of ngspice_error.out] {i_design}
} -returnCodes error -match glob -result {*ngspice reported an error*}

test runner-parse-missing {a missing figure is an error, never a zero} -body {
    ::dancap::runner::parse [output_of missing_figure.out] {i_design i_short}
} -returnCodes error -match glob -result {*figure i_short is missing*}

test runner-parse-garbled {a garbled figure line is an error} -body {
    ::dancap::runner::parse [output_of garbled_line.out] {i_design i_short}
} -returnCodes error -match glob -result {*can't parse figure line 4*}

test runner-parse-failed-measure {a failed measure is an error} -body {
    ::dancap::runner::parse [output_of failed_measure.out] {i_design}
} -returnCodes error -match glob -result {*ngspice reported an error*}

test runner-parse-transient-op {an operating point found only by the transient fallback is an error} -body {
    ::dancap::runner::parse [output_of transient_op.out] {i_design}
} -returnCodes error -match glob -result {*ngspice reported an error at line 5*}

test runner-parse-cosim-behind {a d_cosim step that ngspice took back is an error} -body {
    ::dancap::runner::parse [output_of xspice_behind.out] {i_design}
} -returnCodes error -match glob -result {*ngspice reported an error at line 3*}

test runner-run-good {a deck runs in its own folder and gives its figure} -body {
    set figures [::dancap::runner::run good [deck_of good.sp] {v_b}]
    list [format %.4f [dict get $figures v_b]] [file exists [::dancap::build runs good run.log]]
} -result {0.7500 1}

test runner-run-broken {a deck with an unknown model fails the run} -body {
    ::dancap::runner::run broken [deck_of broken.sp] {v_a}
} -returnCodes error -match glob -result {broken: *}

test runner-run-missing {a figure the deck never prints fails the run} -body {
    ::dancap::runner::run missing [deck_of good.sp] {v_b v_c}
} -returnCodes error -match glob -result {*figure v_c is missing*}

test runner-cached {a cached deck runs once and is read back after} -body {
    set folder [::dancap::build cachetest]
    set jobs [list [list a [deck_of good.sp] {v_b}]]
    set fit [list apply {{tag raw} {format %.4f [dict get $raw v_b]}}]
    set first [::dancap::runner::cached cachetest $folder $jobs $fit]
    set files [llength [glob -directory $folder a-*.tcl]]
    set second [::dancap::runner::cached cachetest $folder $jobs [list apply {{tag raw} {error "ran again"}}]]
    list $first $files $second
} -result {{a 0.7500} 1 {a 0.7500}}

test runner-cached-fit-error {a fit that fails leaves no cache behind} -body {
    set folder [::dancap::build cachetest2]
    set jobs [list [list a [deck_of good.sp] {v_b}]]
    list [catch {::dancap::runner::cached cachetest $folder $jobs [list apply {{tag raw} {error "garbled"}}]} message] \
        $message [llength [glob -nocomplain -directory $folder a-*.tcl]]
} -result {1 garbled 0}

test runner-no-ngspice {a missing ngspice fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
} -body {
    ::dancap::runner::run good [deck_of good.sp] {v_b}
} -cleanup {
    set ::env(PATH) $saved
    auto_reset
} -returnCodes error -result {ngspice is not on PATH}

puts "runner.test: one cached run per corner and temperature"

# Return a deck that prints a value made of the corner's index and the temperature
proc point_deck {corner temp} {
    set value [expr {[lsearch {tt ss} $corner] * 1000 + $temp}]
    return [list "* point $corner $temp\nV1 a 0 $value\nR1 a 0 1k\n.control\nop\nlet x = v(a)\necho \"dancap x = \$&x\"\n.endc\n.end\n" {x}]
}

test runner-points {each corner gathers its temperatures, a minus sign kept, from four runs} -body {
    set folder [file join $::env(DANCAP_BUILD) points]
    ::dancap::runner::cached_points points $folder {tt ss} {-40 125} point_deck \
        {apply {{temp raw} {dict create $temp [expr {int([dict get $raw x])}]}}}
} -result {tt {-40 -40 125 125} ss {-40 960 125 1125}}

test runner-points-cached {a second call reads every run from its cache file} -body {
    set folder [file join $::env(DANCAP_BUILD) points]
    ::dancap::runner::cached_points points $folder {tt ss} {-40 125} point_deck \
        {apply {{temp raw} {dict create $temp [expr {int([dict get $raw x])}]}}}
    lsort [lmap path [glob -directory $folder *.tcl] {lindex [split [file tail $path] -] 0}]
} -result {ss_125 ss_m40 tt_125 tt_m40}

test runner-points-missing {a run that prints no figure fails} -body {
    ::dancap::runner::cached_points gone [file join $::env(DANCAP_BUILD) gone] {tt} {27} \
        {apply {{corner temp} {list "* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n" {x}}}} \
        {apply {{temp raw} {dict create $temp 0}}}
} -returnCodes error -match glob -result {*x*}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
