# Reference path sizing tests

source [file join [file dirname [info script]] common.tcl]

test paths-interpolate {a value between two temperatures is linear, and clamped outside} -body {
    set points {-40 1.0 27 2.0 125 4.0}
    list [::dancap::model::paths::interpolate $points 76] [::dancap::model::paths::interpolate $points -50] \
        [::dancap::model::paths::interpolate $points 130]
} -result {3.0 1.0 4.0}

test paths-interpolate-empty {nothing to interpolate is an error} -body {
    ::dancap::model::paths::interpolate {} 27
} -returnCodes error -match glob -result {nothing to interpolate*}

test paths-width-hand {a 25 ohm budget at 2000 ohm um needs 80 um, one just past rounds up} -body {
    list [::dancap::model::paths::width_for 2000.0 25.0] [::dancap::model::paths::width_for 2000.0 24.99]
} -result {80.00 80.04}

test paths-width-least {a loose budget gives the kit's least width} -body {
    ::dancap::model::paths::width_for 100.0 1e6
} -result 0.42

test paths-width-zero {a zero budget is an error} -body {
    ::dancap::model::paths::width_for 100.0 0.0
} -returnCodes error -match glob -result {*must be positive*}

test paths-ron-worst {the worst on-resistance per um wins, in either order} -body {
    set low {tt {27 {1.0 {ron_n 1200.0 ron_p 3000.0}}}}
    set high {ff {125 {2.0 {ron_n 800.0 ron_p 1600.0}}}}
    list [::dancap::model::paths::ron_um [dict merge $low $high] n] [::dancap::model::paths::ron_um [dict merge $high $low] n] \
        [::dancap::model::paths::ron_um [dict merge $low $high] p]
} -result {1600.0 1600.0 3200.0}

test paths-ron-garbled {an on-resistance that is no number is an error} -body {
    ::dancap::model::paths::ron_um {tt {27 {1.0 {ron_n oops ron_p 3000.0}}}} n
} -returnCodes error -match glob -result {*has no on-resistance*}

test paths-legs-unit {a fine leg of 1/16 needs five legs to hold its unit leg} -body {
    ::dancap::model::paths::legs 0.0625 {1.0} {1.0} 1.2
} -result 5

test paths-legs-range {a share of 2.2 from 1.0 with k 1.2 needs the range past 2.44, so six legs} -body {
    # five legs reach 32/16 = 2.0, six reach 64/16 = 4.0
    list [::dancap::model::paths::legs 0.0625 {1.8} {1.0} 1.2] [::dancap::model::paths::legs 0.0625 {2.2} {1.0} 1.2]
} -result {5 6}

test paths-legs-reversed {a reversed share reaches three times as far} -body {
    # four legs of 1/8 reach -3 x 16/8 = -6.0: -1 + 1.2 (-4.1) = -5.92 fits, -1 + 1.2 (-4.2) = -6.04 does not
    list [::dancap::model::paths::legs 0.125 {-5.1} {-1.0} 1.2] [::dancap::model::paths::legs 0.125 {-5.2} {-1.0} 1.2]
} -result {4 5}

file delete -force $::env(DANCAP_BUILD)
test paths-toggle-deck-tie {a holding cell's ports follow the tie first, then the tco_rref rules, and the temperatures are tagged} -body {
    set deck [::dancap::model::paths::toggle_deck $design_input tt "* cells" {VDD VSS EN S1 S2 S3 B1[0] VFB VREF VBUF} \
        {27} tco_bal {EN vdd VREF vref}]
    list [lsearch -inline -regexp [split $deck \n] {^Xr }] [llength [regexp -all -inline {option temp=27} $deck]] \
        [expr {[string first "t0.q1" $deck] >= 0}] [expr {[string first "cold." $deck] >= 0}]
} -result {{Xr vdd 0 vdd s1 s2 s3 vdd vfb vref vbuf tco_bal} 4 1 0}

test paths-toggle-tags {the sizing's two temperatures are cold and hot, any other list t0, t1} -body {
    list [::dancap::model::paths::tags {-40 125}] [::dancap::model::paths::tags {27}] [::dancap::model::paths::tags {125 -40}]
} -result {{cold hot} t0 {t0 t1}}

cleanupTests
