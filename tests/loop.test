# Loop model tests

source [file join [file dirname [info script]] common.tcl]

set design [::dancap::design::read [file join $root design tco.tcl]]
set loop ::dancap::model::loop
set pi [expr {acos(-1)}]

# Copy the built sizing of a cell into this test's build folder
proc built {cell} {
    global root
    set from [file join $root build sizing $cell.tcl]
    if {![file exists $from]} {
        error "no built sizing $from: run 'make size' first"
    }
    file mkdir [file dirname [::dancap::build sizing $cell.tcl]]
    file copy -force $from [::dancap::build sizing $cell.tcl]
    return [::dancap::slurp $from]
}

# Write a tco_vco sizing, stamped for the design, after a change to its tables
proc vco_with {script} {
    global design
    set sizing [built tco_vco]
    set tables [dict get $sizing tables]
    eval $script
    dict set sizing tables $tables
    ::dancap::save_sizing tco_vco $design [dict remove $sizing stamp]
}

# Return a stage close to ideal: high gain, R_Z on the Miller zero
proc ideal {gm1 c_int {current 1e-7} {current2 4e-7}} {
    return [dict create gm1 $gm1 ro1 1e13 gm2 1e-4 ro2 1e13 c_int $c_int r_z 1e4 c1 1e-15 \
        c_load 1e-15 current $current current2 $current2]
}

puts "loop.test: K_VCO from the VCO table"

test loop-vco-missing {a missing tco_vco sizing fails and names the step to run} -body {
    file delete -force [::dancap::build sizing tco_vco.tcl]
    ${loop}::vco $design
} -returnCodes error -match glob -result {*no sizing at*run 'dancap_sizer size tco_vco' first}

test loop-vco-stale {a tco_vco sizing written for another design input fails} -body {
    built tco_vco
    ${loop}::vco [dict replace $design f_out 7.9e6]
} -returnCodes error -match glob -result {*written for another design input*}

test loop-vco-read {K_VCO and V_C at lock at tt, 27 C come from the table rows next to lock} -body {
    set sizing [built tco_vco]
    set rows [lsort -real -index 0 [dict get $sizing tables tt 27]]
    set points [${loop}::vco $design]
    # hand value: the slope of the two rows around 8 MHz, and the linear crossing
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {[lindex $a 1] <= 8e6 && [lindex $b 1] > 8e6} break
    }
    lassign $a va fa
    lassign $b vb fb
    set slope [expr {($fb - $fa) / ($vb - $va)}]
    set cross [expr {$va + (8e6 - $fa) / $slope}]
    list [dict size $points] \
        [format %.4f [expr {[dict get $points {tt 27} kvco] / $slope}]] \
        [format %.4f [expr {[dict get $points {tt 27} vc_lock] - $cross}]]
} -result {9 1.0000 0.0000}

test loop-vco-garbled {a table row with a word for its frequency fails} -body {
    vco_with {dict set tables ss 27 [lreplace [dict get $tables ss 27] 8 8 {0.8 9e6x 8e-6}]}
    ${loop}::vco $design
} -returnCodes error -match glob -result {*table at ss, 27 C is garbled*}

test loop-vco-no-corner {a table without a corner fails} -body {
    vco_with {dict unset tables ff}
    ${loop}::vco $design
} -returnCodes error -match glob -result {*has no rows at ff, -40 C}

test loop-vco-no-lock {a table that never reaches F_OUT fails} -body {
    vco_with {dict set tables tt 125 [lmap row [dict get $tables tt 125] {lreplace $row 1 1 [expr {0.1 * [lindex $row 1]}]}]}
    ${loop}::vco $design
} -returnCodes error -match glob -result {*at tt, 125 C never reaches F_OUT}

test loop-vco-falling {a falling table, K_VCO below zero, fails} -body {
    vco_with {dict set tables tt 27 [lmap row [dict get $tables tt 27] {lreplace $row 0 0 [expr {1.8 - [lindex $row 0]}]}]}
    ${loop}::vco $design
} -returnCodes error -match glob -result {*K_VCO at tt, 27 C is '-*', not a positive number}

test loop-vco-other-fout {a table taken at another frequency fails} -body {
    set sizing [built tco_vco]
    dict set sizing f_out 4e6
    ::dancap::save_sizing tco_vco $design [dict remove $sizing stamp]
    ${loop}::vco $design
} -returnCodes error -match glob -result {*taken at F = 4e6, not F_OUT*}

# pin 120 periods so that the step falls before the acquisition loop settles
set pinned [dict replace $design acq_periods 120]

puts "loop.test: slewing by hand"

test loop-slew-second {the second stage limits: 0.3 V at 400 nA into 2.2 pF} -body {
    set acquire [dict create current 1e-6 current2 4e-7 c_int 2e-12 c_load 0.2e-12]
    format %.4f [expr {1e6 * [${loop}::slew $pinned $acquire $acquire 0.3]}]
} -result 1.6500

test loop-slew-first {the first stage limits: 0.3 V at twice 100 nA into 2 pF, either sign} -body {
    set acquire [dict create current 1e-7 current2 4e-7 c_int 2e-12 c_load 0.2e-12]
    list [format %.4f [expr {1e6 * [${loop}::slew $pinned $acquire $acquire 0.3]}]] \
        [format %.4f [expr {1e6 * [${loop}::slew $pinned $acquire $acquire -0.3]}]]
} -result {3.0000 3.0000}

test loop-slew-step {a slew past the bandwidth step goes on at the tracking rate} -body {
    # 0.1 V/us for 15 us, then 0.01 V/us for the last 0.5 V
    set acquire [dict create current 1e-7 current2 4e-7 c_int 2e-12 c_load 0.2e-12]
    set track [dict create current 1e-8 current2 4e-8 c_int 2e-12 c_load 0.2e-12]
    format %.3f [expr {1e6 * [${loop}::slew $pinned $acquire $track 2.0]}]
} -result 65.000

test loop-slew-garbled {a stage without its second-stage current fails} -body {
    ${loop}::slew $design [dict create current 1e-7 c_int 2e-12 c_load 0.2e-12] [dict create current 1e-7 current2 1e-7 c_int 2e-12 c_load 0.2e-12] 0.3
} -returnCodes error -match glob -result {*needs a positive current2}

puts "loop.test: linear settling by hand"

# An ideal integrator with a fast F2V settles as exp(-w t): w_a until the step, w_t after
set ratio -0.99
set kvco 50e6
lassign [${loop}::f2v $design $ratio] k tau
set c_int 3e-12
set wa [expr {2 * $pi * 40e3}]
set gm_a [expr {$wa * $c_int / ($k * $kvco)}]
set step [expr {[dict get $pinned acq_periods] / [dict get $pinned f_out]}]

test loop-settle-step {settling through the bandwidth step matches t_s + (ln 1000 - w_a t_s)/w_t within 1 %} -body {
    set wt [expr {$wa / 5.0}]
    set hand [expr {$step + (log(1000.0) - $wa * $step) / $wt}]
    set model [${loop}::settle $pinned $ratio [ideal $gm_a $c_int] [ideal [expr {$gm_a / 5.0}] $c_int] $kvco 0.0]
    puts [format "  settle: model %.2f us, hand %.2f us" [expr {1e6 * $model}] [expr {1e6 * $hand}]]
    expr {abs($model / $hand - 1.0) < 0.01}
} -result 1

test loop-settle-fast {a loop fast enough settles before the step at ln 1000/w_a, within 2 %} -body {
    set fast [expr {4.0 * $gm_a}]
    set hand [expr {log(1000.0) / (4.0 * $wa)}]
    set model [${loop}::settle $pinned $ratio [ideal $fast $c_int] [ideal [expr {$fast / 5.0}] $c_int] $kvco 0.0]
    puts [format "  settle: model %.3f us, hand %.3f us" [expr {1e6 * $model}] [expr {1e6 * $hand}]]
    expr {abs($model / $hand - 1.0) < 0.02}
} -result 1

test loop-settle-late {a step applied after the bandwidth step settles at the tracking rate alone} -body {
    set wt [expr {$wa / 5.0}]
    set start 20e-6
    set hand [expr {$start + log(1000.0) / $wt}]
    set model [${loop}::settle $pinned $ratio [ideal $gm_a $c_int] [ideal [expr {$gm_a / 5.0}] $c_int] $kvco $start]
    expr {abs($model / $hand - 1.0) < 0.01}
} -result 1

test loop-lock-sum {the lock estimate is the slew plus the settling from the slew's end} -body {
    set acquire [ideal $gm_a $c_int]
    set track [ideal [expr {$gm_a / 5.0}] $c_int]
    set lock [${loop}::lock $pinned $ratio $acquire $track $kvco 0.45 0.75]
    set slew [${loop}::slew $pinned $acquire $track 0.3]
    set settle [${loop}::settle $pinned $ratio $acquire $track $kvco $slew]
    list [expr {[dict get $lock slew] == $slew}] [expr {[dict get $lock time] == $settle}] \
        [format %.6f [expr {1e6 * ([dict get $lock slew] + [dict get $lock linear] - [dict get $lock time])}]]
} -result {1 1 0.000000}

test loop-settle-never {a loop too slow to settle within the horizon fails} -body {
    ${loop}::settle $pinned $ratio [ideal [expr {$gm_a / 1e3}] $c_int] [ideal [expr {$gm_a / 1e4}] $c_int] $kvco 0.0
} -returnCodes error -match glob -result {*does not settle within*}

puts "loop.test: settling of the sized loop against an ngspice run of ideal elements"

built tco_vco
set int [built tco_int]

# Return a point's stage in one state from the built tco_int sizing
proc sized {int point state} {
    set stage [dict get $int loop [list {*}$point $state]]
    foreach key {c_int r_z c1 c_load} {
        dict set stage $key [dict get $int $key]
    }
    return $stage
}

set runs {}
set models {}
foreach point {{ss 27} {ff 27}} {
    set acquire [sized $int $point acquire]
    set track [sized $int $point track]
    set kvco [dict get $int vco $point kvco]
    set start [dict get $int lock $point slew]
    set ratio [dict get $int ratio]
    lappend models [${loop}::settle $design $ratio $acquire $track $kvco $start]
    lappend runs [list loop-lock-[join $point -] [${loop}::lock_deck $design $ratio $acquire $track $kvco $start] {settled}]
}
set results [::dancap::runner::run_many $runs 2]

foreach point {{ss 27} {ff 27}} model $models result $results {
    test loop-lock-ngspice-[join $point -] "settling at [join $point { }] C agrees with the ngspice run within 5 %" -body {
        set simulated [dict get $result settled]
        puts [format "  %s: model %.2f us, ngspice %.2f us, ratio %.4f" $point [expr {1e6 * $model}] \
            [expr {1e6 * $simulated}] [expr {$simulated / $model}]]
        expr {abs($simulated / $model - 1.0) < 0.05}
    } -result 1
}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
