# Resistor table tests

source [file join [file dirname [info script]] common.tcl]

set design [::dancap::design::read [file join $root design tco.tcl]]
set kit [dict get $design kit]
set units_fixed {
    R1 {model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 body vss l 13.59 r27 1e5}
    R2 {model sky130_fd_pr__res_generic_nd w 0.42 body vss l 364.17 r27 1e5}
    R3 {model sky130_fd_pr__res_generic_pd w 0.42 body vdd l 215.23 r27 1e5}
}

# Return R(T) that follows a card exactly
proc card_values {r_ref tc1 tc2 tref} {
    set values [dict create]
    foreach temp {-40 -30 27 43 115 125} {
        set x [expr {$temp - $tref}]
        dict set values $temp [expr {$r_ref * (1 + $tc1 * $x + $tc2 * $x * $x)}]
    }
    return $values
}

# Return raw corner figures with every unit at 100 kOhm and no TC
proc raw_flat {corner} {
    set raw [dict create]
    foreach name [::dancap::resistors::figures $::design $corner $::units_fixed] {
        switch -glob -- $name {
            *dev {dict set raw $name 0.0}
            *.leak {dict set raw $name -1e-9}
            default {dict set raw $name 1e-13}
        }
    }
    return $raw
}

# Return the lines of a deck without its altermod lines
proc without_altermod {deck {which {xd0 xd1}}} {
    set kept {}
    foreach line [split $deck \n] {
        set drop 0
        foreach diode $which {
            if {[string match "altermod *.$diode:*" $line]} {
                set drop 1
            }
        }
        if {!$drop} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# TC fit
test resistors-fit-exact {the fit gives back the card's tc1 and tc2 from exact R(T)} -body {
    set result {}
    foreach {tc1 tc2 tref} {1.422e-3 6.569e-7 30 -2.47e-3 2.7e-6 25 1.259e-3 2.204e-6 30} {
        lassign [::dancap::resistors::fit_tc [card_values 1e5 $tc1 $tc2 $tref] $tref 1e5] fit1 fit2
        lappend result [expr {abs($fit1 / $tc1 - 1) < 1e-9 && abs($fit2 / $tc2 - 1) < 1e-7}]
    }
    set result
} -result {1 1 1}

test resistors-fit-order {the fit does not depend on the order of the temperatures} -body {
    set values [card_values 1e5 1.422e-3 6.569e-7 30]
    set reversed [dict create]
    foreach temp [lreverse [dict keys $values]] {
        dict set reversed $temp [dict get $values $temp]
    }
    expr {[::dancap::resistors::fit_tc $values 30 1e5] eq [::dancap::resistors::fit_tc $reversed 30 1e5]}
} -result 1

test resistors-fit-garbled {a resistance that is no number fails the fit} -body {
    ::dancap::resistors::fit_tc [dict replace [card_values 1e5 1e-3 0 30] 43 oops] 30 1e5
} -returnCodes error -match glob -result {*no positive resistance at 43 C*}

test resistors-fit-one-point {a single temperature fails the fit} -body {
    ::dancap::resistors::fit_tc {27 1e5} 30 1e5
} -returnCodes error -match glob -result {*at least two temperatures*}

test resistors-fit-no-reference {a missing resistance at tref fails the fit} -body {
    ::dancap::resistors::fit_tc [card_values 1e5 1e-3 0 30] 30 ""
} -returnCodes error -match glob -result {*positive resistance at tref*}

# Corner figures
test resistors-table-flat {flat raw figures give zero TC and the leakage share of the hand value} -body {
    set table [::dancap::resistors::fit $design tt $units_fixed [raw_flat tt]]
    set entry [dict get $table R2]
    list [format %.3g [dict get $entry tc1]] [format %.4f [dict get $entry share]]
} -result {0 0.0002}

test resistors-table-missing {a missing figure fails the table} -body {
    ::dancap::resistors::fit $design tt $units_fixed [dict remove [raw_flat tt] t125.R2.leak]
} -returnCodes error -result {resistor table lacks a number for t125.R2.leak}

test resistors-table-garbled {a garbled figure fails the table} -body {
    ::dancap::resistors::fit $design tt $units_fixed [dict replace [raw_flat tt] tm40.R3.ceff1 1.2.3]
} -returnCodes error -result {resistor table lacks a number for tm40.R3.ceff1}

test resistors-table-missing-tref {a missing point at the card's tref fails the table} -body {
    ::dancap::resistors::fit $design tt $units_fixed [dict remove [raw_flat tt] t30.R2.rdev]
} -returnCodes error -result {resistor table lacks a number for t30.R2.rdev}

# Limits
test resistors-unit-limit {a unit passes at 0.099 % off 100 kOhm and fails at 0.101 % either way} -body {
    set result {}
    foreach r {100099 99901 100101 99899 oops} {
        lappend result [catch {::dancap::resistors::check_unit R2 $r 364.17}]
    }
    set result
} -result {0 0 1 1 1}

test resistors-twin-limit {a diffusion unit passes at 0.09 % off its card and fails at 0.11 % either way} -body {
    set result {}
    foreach r {100090 99910 100110 99890} {
        lappend result [catch {::dancap::resistors::check_twin R3 $r 1e5 here}]
    }
    set result
} -result {0 0 1 1}

# Rule rref_pd_model
set deck_tt [::dancap::resistors::deck $design tt $units_fixed]

test resistors-pd-rule-holds {the table deck clears both body diodes of its four pd units} -body {
    ::dancap::resistors::check_pd $deck_tt
} -result 4

test resistors-pd-rule-no-altermod {a deck without the altermod lines fails} -body {
    ::dancap::resistors::check_pd [without_altermod $deck_tt]
} -returnCodes error -match glob -result {rule rref_pd_model: xrr3 holds res_generic_pd but xd0 keeps*}

test resistors-pd-rule-one-diode {a deck that clears only xd0 fails} -body {
    ::dancap::resistors::check_pd [without_altermod $deck_tt xd1]
} -returnCodes error -match glob -result {rule rref_pd_model: xrr3 holds res_generic_pd but xd1 keeps*}

test resistors-pd-rule-after-op {an altermod after the first analysis does not count} -body {
    set lines [split $deck_tt \n]
    set first [lsearch -glob $lines altermod*]
    set op [lsearch -exact $lines op]
    set moved [linsert [lreplace $lines $first $first] $op [lindex $lines $first]]
    ::dancap::resistors::check_pd [join $moved \n]
} -returnCodes error -match glob -result {rule rref_pd_model:*keeps its series resistance*}

test resistors-pd-rule-unsaid {a deck that clears the diodes but does not say so fails} -body {
    ::dancap::resistors::check_pd [string map {rref_pd_model other} $deck_tt]
} -returnCodes error -match glob -result {*does not say that it clears*}

test resistors-pd-rule-none {a deck with no pd unit passes with none} -body {
    ::dancap::resistors::check_pd [::dancap::resistors::unit_deck $design {R2 {364.17}}]
} -result 0

# Model cards
test resistors-card-tt {the kit's cards at tt give the architecture's TCs} -body {
    lmap device {R1 R2 R3} {
        set card [::dancap::resistors::card $kit tt $device]
        format "%.4g %.4g %g" [dict get $card tc1] [dict get $card tc2] [dict get $card tref]
    }
} -result {{-0.00247 2.7e-06 25} {0.001422 6.569e-07 30} {0.001259 2.204e-06 30}}

test resistors-card-corners {the R1 card follows its sheet resistance at ss and ff} -body {
    lmap corner {ss ff} {format %.4g [dict get [::dancap::resistors::card $kit $corner R1] tc1]}
} -result {-0.00262 -0.00232}

test resistors-card-nokit {a kit that is not installed fails} -body {
    ::dancap::resistors::card nokit tt R1
} -returnCodes error -match glob -result {*nokit*not installed*}

test resistors-evaluate {a kit expression evaluates with its Monte Carlo term at zero} -body {
    ::dancap::resistors::evaluate {{2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)} \
        {corner_factor 1 process_mc_factor 1 mc_pr_switch 0}
} -result 2300.0

test resistors-evaluate-undefined {a kit expression with an unknown parameter fails} -body {
    ::dancap::resistors::evaluate {{-1.47e-3-5e-7*sw_rs}} {}
} -returnCodes error -result {kit parameter sw_rs is not defined}

test resistors-evaluate-garbled {a kit expression that is no arithmetic fails} -body {
    ::dancap::resistors::evaluate {{2000.0+*300.0}} {}
} -returnCodes error -match glob -result {can't evaluate kit expression*}

test resistors-card-scale {card_scale at 125 C matches the hand value 0.780/0.995071} -body {
    list [format %.5f [::dancap::resistors::card_scale 125]] [format %.5f [::dancap::resistors::card_scale 27]]
} -result {0.78386 1.00000}

test resistors-resistance-cases {the card case scales R1 from 27 C and leaves R2 as simulated} -body {
    set table [::dancap::resistors::fit $design tt $units_fixed [raw_flat tt]]
    list [format %.1f [::dancap::resistors::resistance $table R1 125 card]] \
        [format %.1f [::dancap::resistors::resistance $table R1 125 flat]] \
        [format %.1f [::dancap::resistors::resistance $table R2 125 card]] \
        [format %.1f [::dancap::resistors::resistance $table R2 100 flat]]
} -result {78386.4 100000.0 100000.0 100000.0}

test resistors-resistance-unknown-case {an unknown temperature case fails} -body {
    ::dancap::resistors::resistance [::dancap::resistors::fit $design tt $units_fixed [raw_flat tt]] R2 27 hot
} -returnCodes error -match glob -result {unknown temperature case*}

# Simulated tables
puts "resistors: building the tables of tt, ss and ff"
set start [clock milliseconds]
set tables [::dancap::resistors::build $design]
puts "resistors: built in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
puts [::dancap::resistors::report $tables]
set tt [dict get $tables tt]

test resistors-unit-length {every unit reads 100 kOhm within 0.1 % at tt, 27 C, on a 0.01 um length grid} -body {
    lmap device {R1 R2 R3} {
        set entry [dict get $tt $device]
        set length [dict get $entry l]
        expr {abs([dict get $entry r 27] / 1e5 - 1) < 1e-3 && abs($length * 100 - round($length * 100)) < 1e-6}
    }
} -result {1 1 1}

test resistors-tc-sense {R2 at 125 C over 27 C follows its card about ngspice's 27 C within 1e-4} -body {
    set ratio [expr {[dict get $tt R2 r 125] / [dict get $tt R2 r 27]}]
    set hand [expr {1 + 1.422e-3 * 98 + 6.569e-7 * 98 * 98}]
    puts "R2 125 C over 27 C: [format %.6f $ratio], card about 27 C [format %.6f $hand]"
    expr {abs($ratio / $hand - 1) < 1e-4}
} -result 1

test resistors-r1-flat {R1 is flat in ngspice, its fitted tc1 below 1e-5 against the card's -2.47e-3} -body {
    expr {abs([dict get $tt R1 tc1]) < 1e-5}
} -result 1

# The architecture's figure is 17.4 nA for 150 kOhm (l 546.2 um); leakage scales with the junction
# area and perimeter, both set by the length, so the unit should draw 17.4 nA x 364.17/546.2.
# 10 % covers the rounding and bench of the architecture's probe and still catches a factor of 2 or a sign.
test resistors-leak-plan {the n-diffusion unit at 125 C draws the architecture's figure scaled by length within 10 %} -body {
    set leak [dict get $tt R2 leak 125]
    set hand [expr {-17.4e-9 * [dict get $tt R2 l] / 546.2}]
    puts "R2 leakage at 125 C: [format %.3e $leak] A, plan scaled [format %.3e $hand] A"
    expr {abs($leak / $hand - 1) < 0.1}
} -result 1

test resistors-leak-second-simulation {the architecture's 150 kOhm case simulated alone matches the unit scaled by length within 0.5 %} -body {
    set deck [join [list "* n-diffusion leakage, plan case" [::dancap::kit::models $kit tt] \
        "Vl l 0 0.45" "Xl l l 0 sky130_fd_pr__res_generic_nd w=0.42 l=546.2" ".temp 125" \
        ".control" "op" "let leak = i(vl)" "echo \"dancap leak = \$&leak\"" "quit" ".endc" ".end"] \n]
    set leak [dict get [::dancap::runner::run resistors-leak-plan $deck leak] leak]
    set scaled [expr {[dict get $tt R2 leak 125] * 546.2 / [dict get $tt R2 l]}]
    puts "150 kOhm n-diffusion at 125 C: [format %.3e $leak] A, unit scaled [format %.3e $scaled] A"
    expr {abs($scaled / $leak - 1) < 5e-3}
} -result 1

# C_eff of the lumped end diode: area w*l/2 and perimeter w+l at 0.45 V reverse, kit tt
# cj 1.35e-3 F/m2 (mj 0.44, pb 0.729) and cjsw 3.6001e-11 F/m (mjsw 0.0009, php 0.2)
test resistors-ceff-hand {the n-diffusion unit's charge per volt at 27 C matches its end junction within 2 %} -body {
    set w 0.42
    set l [dict get $tt R2 l]
    set area [expr {$w * $l / 2 * 1e-12}]
    set perimeter [expr {($w + $l) * 1e-6}]
    set hand [expr {$area * 1.35e-3 * (1 + 0.45 / 0.729) ** -0.44 + $perimeter * 3.6001e-11 * (1 + 0.45 / 0.2) ** -0.0009}]
    set ceff [dict get $tt R2 ceff 27]
    puts "R2 C_eff at 27 C: [format %.4e $ceff] F, hand [format %.4e $hand] F"
    expr {abs($ceff / $hand - 1) < 0.02}
} -result 1

test resistors-ceff-linear {the 1 mV and 10 mV steps give the same charge per volt within 1 % on the diffusion units} -body {
    set result {}
    foreach corner {tt ss ff} {
        foreach device {R2 R3} {
            foreach temp {-40 27 125} {
                set entry [dict get $tables $corner $device]
                lappend result [expr {abs([dict get $entry ceff $temp] / [dict get $entry ceff10 $temp] - 1) < 0.01}]
            }
        }
    }
    lsort -unique $result
} -result 1

test resistors-pd-uncleared {a pd unit left with its body diodes' series resistance reads off its card} -body {
    set units [::dancap::resistors::units $design]
    set deck [without_altermod [::dancap::resistors::deck $design tt $units]]
    set raw [::dancap::runner::run resistors-uncleared $deck [::dancap::resistors::figures $design tt $units]]
    ::dancap::resistors::fit $design tt $units $raw
} -returnCodes error -match glob -result {resistor table: R3 reads * against its card's *}

# Check once that a unit drawn as its segments in series reads as the single device of the tables
test resistors-segments-dc {a unit drawn in segments reads the single device's DC value within 0.1 %} -body {
    set units [::dancap::resistors::units $design]
    set lines [list "* segmented units against single ones" [::dancap::kit::models $kit tt] "Vdd vdd 0 1.8"]
    set pd {}
    set measures {}
    foreach device {R2 R3} {
        set name [string tolower $device]
        set body [::dancap::resistors::body $device]
        set length [dict get $units $device l]
        lappend lines "V${name}o ${name}o 0 0.45" "V${name}s ${name}s 0 0.45" \
            [::dancap::resistors::unit_line ${name}o $device ${name}o 0 $body $length] \
            [::dancap::resistors::segment_lines ${name}s $device ${name}s 0 $body $length]
        if {$device eq "R3"} {
            lappend pd ${name}o {*}[::dancap::resistors::segment_names ${name}s $device]
        }
        lappend measures "let ratio_$name = i(v${name}s)/i(v${name}o)" "echo \"dancap ratio_$name = \$&ratio_$name\""
    }
    lappend lines "* rref_pd_model: clear the series resistance of the res_generic_pd body diodes" \
        ".control" {*}[::dancap::resistors::clear_pd $pd] "op" {*}$measures ".endc" ".end"
    set deck [join $lines \n]
    ::dancap::resistors::check_pd $deck
    set raw [::dancap::runner::run resistors-segments $deck {ratio_r2 ratio_r3}]
    list [expr {abs([dict get $raw ratio_r2] - 1) < 1e-3}] [expr {abs([dict get $raw ratio_r3] - 1) < 1e-3}] \
        [llength [::dancap::resistors::segment_names x R2]] [llength [::dancap::resistors::segment_names x R3]]
} -result {1 1 8 5}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
