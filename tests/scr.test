# SCR model and sizing tests

source [file join [file dirname [info script]] common.tcl]

set period 125e-9
set ceff [expr {125e-9 / 300e3}]

# Return a settling entry whose gamma at the design phase is the one given
proc entry_for {gamma {share_gamma 80}} {
    set phase [expr {125e-9 - 1e-9}]
    return [dict create \
        charge [dict create delay 0.0 tau [expr {$phase / $gamma}]] \
        share [dict create delay 0.0 tau [expr {$phase / $share_gamma}]] \
        ceff $::ceff cmim $::ceff leak {1e-12 1e-13}]
}

proc design_with {changes} {
    set design [::dancap::design::read [file join $::root design tco.tcl]]
    return [dict merge $design $changes]
}

test scr-equal-phases {equal phases at gamma 5 give coth(2.5) = 1.01357} -body {
    format %.5f [expr {[::dancap::cell::tco_scr::resistance $period $ceff 5.0 5.0] * $ceff / $period}]
} -result 1.01357

test scr-two-phase {charge gamma 4 and share gamma 8 against the hand value 305.698 kohm} -body {
    format %.3f [expr {[::dancap::cell::tco_scr::resistance $period $ceff 4.0 8.0] / 1e3}]
} -result 305.698

test scr-hand-rscr {R_SCR at T = 125 ns and C_R = T/(3 R_REF) is 3 R_REF = 300 kohm} -body {
    set r [::dancap::cell::tco_scr::resistance 125e-9 [expr {125e-9 / 300e3}] 60.0 60.0]
    expr {abs($r / 300e3 - 1.0) < 1e-4}
} -result 1

test scr-nonpositive {a gamma of zero is an error} -body {
    ::dancap::cell::tco_scr::resistance $period $ceff 0.0 5.0
} -returnCodes error -match glob -result {*positive settling exponents*}

test scr-worst-first {the least value wins when it comes last} -body {
    ::dancap::cell::tco_scr::worst {tt {-40 30.0 125 25.0} ss {-40 20.0}}
} -result {ss -40 20.0}

test scr-worst-last {the least value wins when it comes first} -body {
    ::dancap::cell::tco_scr::worst {ss {-40 20.0} tt {-40 30.0 125 25.0}}
} -result {ss -40 20.0}

test scr-worst-within {the least value wins inside a corner, in either order} -body {
    list [::dancap::cell::tco_scr::worst {tt {-40 30.0 125 25.0}}] [::dancap::cell::tco_scr::worst {tt {125 25.0 -40 30.0}}]
} -result {{tt 125 25.0} {tt 125 25.0}}

test scr-worst-garbled {a value that is no number is an error} -body {
    ::dancap::cell::tco_scr::worst {tt {-40 30.0 125 abc}}
} -returnCodes error -match glob -result {*has no number*}

test scr-worst-empty {no values is an error} -body {
    ::dancap::cell::tco_scr::worst {}
} -returnCodes error -result {worst-case pick: no values}

test scr-gamma-just-below {gamma 15.99 at the worst corner fails the limit of 16} -body {
    ::dancap::cell::tco_scr::check_gamma 16 {tt {27 30.0} ss {-40 15.99}}
} -returnCodes error -match glob -result {gamma 15.99 at ss, -40 C is below 16}

test scr-gamma-just-above {gamma 16.01 at the worst corner passes} -body {
    ::dancap::cell::tco_scr::check_gamma 16 {tt {27 30.0} ss {-40 16.01}}
} -result {ss -40 16.01}

test scr-pick-width-past {the narrowest width that reaches the target is picked, one just short is passed over} -body {
    set design [design_with {switch_w {1.0 2.0} gamma_target 16 gamma_min 16}]
    set tables [dict create \
        tt [dict create 27 [dict create 1.0 [entry_for 15.99] 2.0 [entry_for 16.01]]] \
        ss [dict create -40 [dict create 1.0 [entry_for 30.0] 2.0 [entry_for 32.0]]]]
    ::dancap::cell::tco_scr::pick_width $design $tables
} -result 2.0

test scr-pick-width-none {no width reaching the target is an error} -body {
    set design [design_with {switch_w {1.0} gamma_target 16 gamma_min 16}]
    set tables [dict create tt [dict create 27 [dict create 1.0 [entry_for 15.99]]]]
    ::dancap::cell::tco_scr::pick_width $design $tables
} -returnCodes error -match glob -result {no switch width*}

test scr-pick-steer-orders {the worst corner's leakage decides, in either order} -body {
    set design [design_with {steer_w {0.42 0.84} temp_max 125}]
    set low [dict create 125 [dict create leak {1e-12 1e-13}]]
    set high [dict create 125 [dict create leak {5e-10 2e-10}]]
    list [::dancap::cell::tco_scr::pick_steer $design [dict create tt $low ff $high] 4.5e-10] \
        [::dancap::cell::tco_scr::pick_steer $design [dict create ff $high tt $low] 4.5e-10]
} -result {0.84 0.84}

test scr-pick-steer-none {a leakage past the budget on every width is an error} -body {
    set design [design_with {steer_w {0.42} temp_max 125}]
    ::dancap::cell::tco_scr::pick_steer $design [dict create ff [dict create 125 [dict create leak {4.6e-10}]]] 4.5e-10
} -returnCodes error -match glob -result {no steering width*}

test scr-pick-steer-missing {a missing leakage figure is an error} -body {
    set design [design_with {steer_w {0.42} temp_max 125}]
    ::dancap::cell::tco_scr::pick_steer $design [dict create ff [dict create 27 [dict create leak {1e-12}]]] 4.5e-10
} -returnCodes error -match glob -result {no leakage figure*}

test scr-short-period {the short period brings the coth-tanh term just to its target} -body {
    set entry [dict create charge {delay 2e-9 tau 3e-9} share {delay 2e-9 tau 1e-9} ceff $ceff]
    set short [::dancap::cell::tco_scr::short_period $entry 1e-9 125e-9 3.0]
    set term [dict get [::dancap::cell::tco_scr::point $entry $short 1e-9] term_pct]
    list [expr {$term >= 3.0}] [expr {$term < 3.001}] [expr {$short < 125e-9}]
} -result {1 1 1}

test scr-point-gamma {the fitted delay comes off the phase before dividing by the tail} -body {
    set entry [dict create charge {delay 4e-9 tau 4e-9} share {delay 0 tau 1e-9} ceff $ceff]
    format %.3f [dict get [::dancap::cell::tco_scr::point $entry 125e-9 1e-9] gamma_charge]
} -result 30.000

test scr-settling-term {the coth-tanh term at gammas 4 and 8 against the hand value 3.7314 %} -body {
    format %.4f [expr {100 * [::dancap::cell::tco_scr::settling_term 4.0 8.0]}]
} -result 3.7314

test scr-measured-hand {4.5 uA into V_FB at 1.8 V is 300 kohm} -body {
    format %.1f [::dancap::cell::tco_scr::measured 1.8 4.5e-6]
} -result 300000.0

test scr-measured-zero {no current into V_FB is an error, never an infinite resistance} -body {
    ::dancap::cell::tco_scr::measured 1.8 0.0
} -returnCodes error -match glob -result {the SCR delivered no current*}

test scr-measured-reversed {current out of V_FB is an error} -body {
    ::dancap::cell::tco_scr::measured 1.8 -4.5e-6
} -returnCodes error -match glob -result {the SCR delivered no current*}

test scr-measured-garbled {a current that is no number is an error} -body {
    list [catch {::dancap::cell::tco_scr::measured 1.8 nan}] [catch {::dancap::cell::tco_scr::measured 1.8 abc}]
} -result {1 1}

test scr-report-small-signal {the report's small-signal gammas are T_p/(2 R_on C_R), hand values 37.17 and 99.12} -body {
    set entry [dict merge [entry_for 30.0 40.0] {ron_p 4000.0 ron_n 1500.0 ceff 4.17e-13 gamma_charge 30.0 gamma_share 40.0 settling_pct 0.0 r_scr 3e5}]
    set sizing [dict create period 125e-9 dead_time 1e-9 corners [dict create tt [dict create 27 $entry]]]
    set row [lindex [split [::dancap::cell::tco_scr::report $sizing] \n] 1]
    lrange $row 2 5
} -result {30.00 40.00 37.17 99.12}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
