# Integrator offset bench tests

source [file join [file dirname [info script]] common.tcl]

set design [::dancap::design::read [file join $root design tco.tcl]]
set int ::dancap::cell::tco_int

# Copy the built sizings that the bench reads
foreach cell {tco_int tco_vref} {
    set from [file join $root build sizing $cell.tcl]
    if {![file exists $from]} {
        error "no built sizing $from: run 'make size' first"
    }
    file mkdir [file dirname [::dancap::build sizing $cell.tcl]]
    file copy -force $from [::dancap::build sizing $cell.tcl]
}
set sizing [::dancap::sizing tco_int $design]

puts "intoff.test: the offset's arithmetic"

# Return a setup with a made-up model gain and the bench's levels
proc made_setup {{gain 0.03}} {
    return [dict create gain $gain levels {-0.0005 0.0005} window 1]
}

# Return the raw figures of a run whose V_C drifts by -g (x + offset) a period
proc made_raw {gain offset {window 1}} {
    set raw [dict create null 1e-3 pins_a -5e-4 pins_b 5e-4 ifb_a 1e-12 ifb_b 3e-12 iref_a -2e-12 iref_b -4e-12]
    foreach name {a b} level {-0.0005 0.0005} {
        dict set raw drift_$name [expr {-$window * $gain * ($level + $offset)}]
    }
    return $raw
}

test intoff-result-hand {a drift of -g (x + 0.1 mV) a period reads 0.1 mV at the run's own gain} -body {
    set result [${int}::offset_result [made_setup 0.03] [made_raw 0.024 1e-4]]
    list [format %.6f [expr {1e3 * [dict get $result offset]}]] [format %.4f [dict get $result gain_ratio]] \
        [format %.3g [dict get $result ifb]] [format %.3g [dict get $result iref]]
} -result {0.100000 0.8000 2e-12 -3e-12}

test intoff-result-sign {an offset of either sign reads back with its sign, over windows of two periods} -body {
    lmap offset {-2.5e-4 2.5e-4} {
        set setup [dict replace [made_setup] window 2]
        format %.6f [expr {1e3 * [dict get [${int}::offset_result $setup [made_raw 0.03 $offset 2]] offset]}]
    }
} -result {-0.250000 0.250000}

test intoff-result-far {an offset far outside the two levels is extrapolated on the run's own gain} -body {
    format %.4f [expr {1e3 * [dict get [${int}::offset_result [made_setup] [made_raw 0.02 -0.15]] offset]}]
} -result {-150.0000}

test intoff-result-gain-low {a gain just under a quarter of the model's fails, just over passes} -body {
    list [catch {${int}::offset_result [made_setup 0.04] [made_raw 0.00996 0.0]} message] \
        [catch {${int}::offset_result [made_setup 0.04] [made_raw 0.01004 0.0]}]
} -result {1 0}

test intoff-result-gain-high {a gain just over four times the model's fails, just under passes} -body {
    list [catch {${int}::offset_result [made_setup 0.01] [made_raw 0.0401 0.0]}] \
        [catch {${int}::offset_result [made_setup 0.01] [made_raw 0.0399 0.0]}]
} -result {1 0}

test intoff-result-inverted {a run whose V_C rises with its input fails} -body {
    ${int}::offset_result [made_setup] [made_raw -0.03 0.0]
} -returnCodes error -match glob -result {*a gain -1 of the model's*}

test intoff-result-missing {a run without the drift of its second window fails} -body {
    ${int}::offset_result [made_setup] [dict remove [made_raw 0.03 0.0] drift_b]
} -returnCodes error -match glob -result {*drift_b is missing*}

test intoff-result-garbled {a run with a word for a window's mean fails} -body {
    ${int}::offset_result [made_setup] [dict replace [made_raw 0.03 0.0] pins_a nan]
} -returnCodes error -match glob -result {*pins_a is missing or not a number*}

test intoff-result-levels {levels that do not rise fail} -body {
    ${int}::offset_result [dict replace [made_setup] levels {0.0005 -0.0005}] [made_raw 0.03 0.0]
} -returnCodes error -match glob -result {*do not rise*}

test intoff-parse {the runner reads the deck's figure lines, and a garbled one fails} -body {
    set log "dancap drift_a = 3.09184E-03\ndancap pins_a = -4.9E-04\n"
    set found [::dancap::runner::parse $log {drift_a pins_a}]
    list [dict get $found pins_a] [catch {::dancap::runner::parse "dancap drift_a = 0.75.1\n" {drift_a}}]
} -result {-4.9E-04 1}

puts "intoff.test: setup and deck"

test intoff-at-temp {interpolation is linear between points, held outside, in either order} -body {
    set pairs {{-40 1.0} {27 2.0} {125 4.0}}
    list [${int}::at_temp $pairs -6.5] [${int}::at_temp [lreverse $pairs] 76] \
        [${int}::at_temp $pairs -50] [${int}::at_temp $pairs 130]
} -result {1.5 3.0 1.0 4.0}

test intoff-setup-gain {the model's gain is G_M T_CHOP/C_INT of the state, at a table temperature} -body {
    set track [${int}::offset_setup $design $sizing tt 27 1.8]
    set acquire [${int}::offset_setup $design $sizing tt 27 1.8 1]
    set chop [expr {16 / 8e6}]
    list [format %.6f [expr {[dict get $track gain] / ([dict get $sizing loop {tt 27 track} gm1] * $chop / [dict get $sizing c_int])}]] \
        [format %.6f [expr {[dict get $acquire gain] / ([dict get $sizing loop {tt 27 acquire} gm1] * $chop / [dict get $sizing c_int])}]] \
        [dict get $track bw] [dict get $acquire bw] [format %.3g [dict get $track chop]]
} -result {1.000000 1.000000 0 1 2e-06}

test intoff-setup-lock {V_C starts at the VCO's lock value and V_FB sees 3 R_REF/4} -body {
    set setup [${int}::offset_setup $design $sizing tt 27 1.62]
    list [expr {[dict get $setup vc0] == [dict get $sizing vco {tt 27} vc_lock]}] [dict get $setup r_fb] [dict get $setup vdd]
} -result {1 75000.0 1.62}

test intoff-deck-track {the deck runs the cell tracking, chopped at T_CHOP, the planted offset on both levels} -body {
    set setup [dict replace [${int}::offset_setup $design $sizing tt 27 1.8] planted 2e-4]
    set deck [${int}::offset_deck $setup "* header" "* netlist"]
    list [regexp -line {^Xint vdd 0 vfb vref vc chop vdd 0 ibias tco_int$} $deck] \
        [regexp -line {^Vchop chop 0 dc 0 pulse\(0 1.8 1e-6 100e-12 100e-12 9.999e-7 2e-6\)$} $deck] \
        [regexp -line {^Vlevel level 0 pwl\(0 -0.0003 8e-06 -0.0003 \S+ 0.0007\)$} $deck]
} -result {1 1 1}

test intoff-netlist-missing {a netlist without tco_bias fails before any run} -body {
    ${int}::offset_bench [${int}::offset_setup $design $sizing tt 27 1.8] "" \
        ".subckt tco_int VDD VSS VFB VREF VC CHOP EN BW IBIAS\n.ends tco_int\n" [::dancap::build runs none]
} -returnCodes error -match glob -result {*holds no tco_bias*}

test intoff-setup-missing {a sizing without the lock point of a table temperature fails} -body {
    ${int}::offset_setup $design [dict remove $sizing vco] tt 27 1.8
} -returnCodes error -match glob -result {*no lock point*}

test intoff-bench-outside-signoff {the bench run without signoff's settings fails} -body {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root benches int.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match {*SIGNOFF_HEADER is not set*} $output]
} -result {1 1}

puts "intoff.test: filed offsets"

test intoff-file-round {a written offset reads back, named by corner, temperature, supply and seed} -body {
    set path [::dancap::offsets::write tco_int tt -30 1.62 7 -0.01234 {gain_ratio 0.9}]
    list [file tail $path] [::dancap::offsets::offset_mv tco_int tt -30.0 1.62 7] \
        [dict get [::dancap::offsets::entry tco_int tt -30 1.62 7] gain_ratio]
} -result {tt_m30_1.62_7.tcl -0.01234 0.9}

test intoff-file-missing {a run never made fails and names the bench} -body {
    ::dancap::offsets::offset_mv tco_int tt 43 1.98 9
} -returnCodes error -match glob -result {*no offset at*run the tco_int offset bench*}

test intoff-file-garbled {a file whose offset is a word fails} -body {
    set path [::dancap::offsets::path tco_int tt 43 1.98 3]
    ::dancap::spit $path "cell tco_int corner tt temp 43 vdd 1.98 seed 3 offset_mv abc\n"
    ::dancap::offsets::offset_mv tco_int tt 43 1.98 3
} -returnCodes error -match glob -result {*holds offset 'abc', not a number}

test intoff-file-truncated {a file that is not a dict fails} -body {
    set path [::dancap::offsets::path tco_int tt 43 1.98 4]
    ::dancap::spit $path "cell tco_int corner tt temp\n"
    ::dancap::offsets::offset_mv tco_int tt 43 1.98 4
} -returnCodes error -match glob -result {*is not a dict}

test intoff-file-mislabelled {a file that names another seed fails} -body {
    set path [::dancap::offsets::path tco_int tt 43 1.98 5]
    ::dancap::spit $path "cell tco_int corner tt temp 43 vdd 1.98 seed 6 offset_mv 0.01\n"
    ::dancap::offsets::offset_mv tco_int tt 43 1.98 5
} -returnCodes error -match glob -result {*names seed '6', not '5'}

test intoff-file-bad-offset {an offset that is not a number is never written} -body {
    ::dancap::offsets::write tco_int tt 43 1.98 1 ""
} -returnCodes error -match glob -result {*is not a number}

puts "intoff.test: a known offset read back through ngspice"

# An ideal stand-in for the cell: an inverting integrator with a known input
# offset, gm chosen so that its gain per chopper period is the tracking model's
set gm [expr {[dict get $sizing loop {tt 27 track} gm1]}]
set ideal [join [list \
    ".subckt tco_int VDD VSS VFB VREF VC CHOP EN BW IBIAS" \
    "Bint VC VSS i = $gm * (v(VFB) - v(VREF) + 0.15e-3)" \
    "Cint VC VSS [dict get $sizing c_int]" \
    "Rleak VC VSS 1e15" \
    ".ends tco_int" \
    ".subckt tco_bias VDD VSS EN IBIAS" \
    "Rload IBIAS VSS 1e6" \
    ".ends tco_bias"] \n]

# The bench's load on V_C adds to C_INT in the stand-in, so its gain is C_INT/(C_INT + C_LOAD) of the model's
test intoff-ideal {an ideal integrator with 0.15 mV of offset, 0.2 mV planted in series with VFB, reads 0.35 mV within 2 %} -body {
    set setup [dict replace [${int}::offset_setup $design $sizing tt 27 1.8] planted 2e-4]
    set result [${int}::offset_bench $setup "" $ideal [::dancap::build runs intoff-ideal]]
    set expected [expr {[dict get $sizing c_int] / ([dict get $sizing c_int] + [dict get $sizing c_load])}]
    puts [format "  ideal: %.5f mV, gain %.4f of the model's against %.4f" [expr {1e3 * [dict get $result offset]}] \
        [dict get $result gain_ratio] $expected]
    list [expr {abs([dict get $result offset] - 3.5e-4) < 7e-6}] [expr {abs([dict get $result gain_ratio] / $expected - 1) < 0.01}]
} -result {1 1}

puts "intoff.test: a planted offset on the drawn cell (schematic, tt, 27 C, acquiring; ngspice)"

# The schematic has a null only while acquiring: tracking, the chopper's charge
# swamps the first stage. The planted source must shift the figure by itself.
set header [::dancap::kit::header [dict get $design kit] tt 27]
set cells "[::dancap::cell::tco_int::netlist $sizing]\n[::dancap::cell::tco_bias::netlist [::dancap::cell::tco_bias::size $design]]"
set readings {}
foreach planted {0.0 2e-3} {
    set setup [dict replace [${int}::offset_setup $design $sizing tt 27 1.8 1] planted $planted]
    set result [${int}::offset_bench $setup $header $cells [::dancap::build runs intoff-planted-$planted]]
    puts [format "  planted %.1f mV: %.4f mV, gain %.3f of the model's" [expr {1e3 * $planted}] \
        [expr {1e3 * [dict get $result offset]}] [dict get $result gain_ratio]]
    lappend readings [dict get $result offset]
}

test intoff-planted {2 mV planted in series with VFB reads back as 2 mV within 10 %} -body {
    set shift [expr {[lindex $readings 1] - [lindex $readings 0]}]
    expr {abs($shift - 2e-3) < 2e-4}
} -result 1

file delete -force $::env(DANCAP_BUILD)
cleanupTests
