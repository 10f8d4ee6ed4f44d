# Design input tests

source [file join [file dirname [info script]] common.tcl]

set sizer [file join $root bin dancap_sizer]

test design-read {the design input reads and gives T} -body {
    set design [::dancap::design::read [file join $root design tco.tcl]]
    list [dict get $design kit] [::dancap::design::period $design] [::dancap::design::temps $design]
} -result {sky130A 1.25e-7 {-40 27 125}}

test design-nokit {a kit that is not installed is an error} -body {
    ::dancap::design::read [file join $cases design_nokit.tcl]
} -returnCodes error -match glob -result {process kit 'nokit' is not installed*}

test design-garbled {an unclosed brace is an error} -body {
    ::dancap::design::read [file join $cases design_garbled.tcl]
} -returnCodes error -match glob -result {*is garbled*}

test design-unknown-key {an unknown key is an error} -body {
    ::dancap::design::read [file join $cases design_unknown_key.tcl]
} -returnCodes error -match glob -result {*unknown key 'deadtime'*}

test design-bad-value {a word where a number belongs is an error} -body {
    ::dancap::design::read [file join $cases design_bad_value.tcl]
} -returnCodes error -match glob -result {*vdd = 'high' is not a positive number*}

test design-off-grid {a switch width off the 0.01 um grid is an error} -body {
    ::dancap::design::read [file join $cases design_off_grid.tcl]
} -returnCodes error -match glob -result {*switch_w = 0.845 um is off the 0.01 um grid}

test design-narrow-switch {a switch of 0.83 um, just under the 0.84 um that a dummy needs, is an error} -body {
    ::dancap::design::read [file join $cases design_narrow_switch.tcl]
} -returnCodes error -match glob -result {*switch_w below 0.84 um*}

test design-fine-fraction {a fine leg that is no power of two of the unit is an error} -body {
    ::dancap::design::read [file join $cases design_fine_fraction.tcl]
} -returnCodes error -match glob -result {*fine_fraction 0.1 is not*}

test design-missing-file {a missing design input is an error} -body {
    ::dancap::design::read [file join $cases no_such_design.tcl]
} -returnCodes error -match glob -result {*can't be read*}

foreach case {design_nokit design_garbled design_unknown_key design_bad_value design_off_grid} {
    test design-writes-nothing-$case "size on $case fails and writes nothing" -body {
        set build $::env(DANCAP_BUILD)
        file delete -force $build
        set code [catch {exec tclsh $sizer size --design [file join $cases $case.tcl] 2>@1} output]
        list $code [file exists $build] [string match *dancap_sizer:* $output]
    } -result {1 0 1}
}

test design-kit-not-ngspice {the nokit corner header is refused} -body {
    ::dancap::kit::models nokit tt
} -returnCodes error -match glob -result {process kit 'nokit' is not installed*}

test design-corner-map {a process and passive corner maps to a table corner} -body {
    list [::dancap::kit::corner_of ss high high] [::dancap::kit::corner_of ff low low] [::dancap::kit::corner_of tt nom nom]
} -result {ss ff tt}

test design-corner-unknown {a corner with no table is an error} -body {
    ::dancap::kit::corner_of tt high low
} -returnCodes error -match glob -result {no table corner*}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
