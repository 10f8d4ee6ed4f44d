# Layout extraction tests

source [file join [file dirname [info script]] common.tcl]

proc wiring_text {} {
    set channel [open [file join $::cases wiring.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test layout-capacitance {capacitors on each net add up, one to itself and others' are left out} -body {
    set totals [::dancap::extract::capacitance [wiring_text] {a_1# a_2#}]
    lmap {net value} $totals {format "%s %.3f" $net [expr {$value * 1e15}]}
} -result {{a_1# 4.600} {a_2# 3.250}}

test layout-capacitance-none {a netlist without capacitors is an error} -body {
    ::dancap::extract::capacitance "X0 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n" {a}
} -returnCodes error -match glob -result {*holds no capacitor}

test layout-capacitance-garbled {a capacitance that is no number is an error} -body {
    ::dancap::extract::capacitance "C0 a b 4.1q\n" {a}
} -returnCodes error -match glob -result {*can't read the capacitance '4.1q'}

test layout-value-units {SPICE suffixes scale the value} -body {
    lmap word {4.1f 2p 3e-15 0.5F} {format %.3g [::dancap::extract::value $word]}
} -result {4.1e-15 2e-12 3e-15 5e-16}

test layout-top-plate-orders {the larger top plate is taken, in either order} -body {
    list [::dancap::extract::top_plate {a 5.1e-15 b 5.3e-15}] [::dancap::extract::top_plate {b 5.3e-15 a 5.1e-15}]
} -result {5.3e-15 5.3e-15}

test layout-top-plate-garbled {a top plate without a number is an error} -body {
    ::dancap::extract::top_plate {a 5.1e-15 b oops}
} -returnCodes error -match glob -result {*has no capacitance*}

test layout-top-plate-empty {no top plate is an error} -body {
    ::dancap::extract::top_plate {}
} -returnCodes error -match glob -result {*no top-plate capacitances*}

test layout-with-wiring {wiring adds to C_R and stretches the settling in proportion} -body {
    set entry [dict create charge {delay 1e-9 tau 2e-9} share {delay 1e-9 tau 1e-9} ceff 4e-13]
    set stretched [::dancap::cell::tco_scr::with_wiring $entry 4e-15]
    list [format %.4g [dict get $stretched ceff]] [format %.4g [dict get $stretched charge tau]] [format %.4g [dict get $stretched share delay]]
} -result {4.04e-13 2.02e-09 1.01e-09}

test layout-with-wiring-negative {a negative wiring capacitance is an error} -body {
    ::dancap::cell::tco_scr::with_wiring [dict create charge {delay 1e-9 tau 2e-9} share {delay 1e-9 tau 1e-9} ceff 4e-13] -1e-15
} -returnCodes error -match glob -result {wiring capacitance must be*}

test layout-no-magic {a missing Magic fails the layout} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    auto_reset
} -body {
    ::dancap::magic::run [::tcltest::temporaryDirectory] nothing.tcl nothing.log
} -cleanup {
    set ::env(PATH) $saved
    auto_reset
} -returnCodes error -result {layout: magic is not on PATH}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
