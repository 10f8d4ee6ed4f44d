# Period model tests

source [file join [file dirname [info script]] common.tcl]

set cr [expr {125e-9 / 300e3}]
set g_ref 1e-5

# Return one path dict
proc path {g_static g_fine sel word args} {
    return [dict merge [dict create g_static $g_static g_fine $g_fine sel $sel word $word \
        leak 0.0 q_per_volt 0.0 q_fixed 0.0] $args]
}

# Return params for three paths at a ratio
proc params_for {paths ratio {changes {}}} {
    return [dict merge [dict create vdd 1.8 period 125e-9 n 1 cr $::cr cfb_ratio $ratio \
        dead_time 1e-9 buffer_error_v 0.0 paths $paths] $changes]
}

# Return the loop values of dancap_sizer architecture: 8 MHz at mid-rail, 0.6 to 1.6 F_OUT over the rails
proc loop_values {} {
    return [dict create f0 8e6 k_vco [expr {8e6 / 1.8}] vc0 0.9 vc_start 0.72 ugf_acq 40e3 \
        ugf_track 12e3 acq_periods 120 window 4e-6 lock_band 1e-3 run_time 300e-6]
}

set off [path 0.0 0.0 0 0.0]
set card [::dancap::model::period::paths_from_shares {0.312 -0.397 1.085} {0.0625 0.125 0.125} $g_ref]

# one static path G_REF, no dead time, r = 64: G T/C_R = 3, so G T/(C_FB + C_R) = 3/65 and
# the share keeps 64/65; V0 = (VDD/65) e/(1 - 64 e/65) with e = exp(-3/65) = 0.4422269,
# and every share charge leaves through G: mean = C_R (VDD - V0)/(G T) = (1.8 - V0)/3 = 0.4525910
test period-hand {one static path against the hand balance 0.4525910 V} -body {
    set params [params_for [dict create 1 [path $g_ref 0.0 0 0.0] 2 $off 3 $off] 64 {dead_time 0.0}]
    set result [::dancap::model::period::testclock $params]
    list [format %.7f [dict get $result mean_vfb]] [format %.7f [dict get $result v_start]]
} -result {0.4525910 0.4422269}

test period-hand-static {the static run agrees with the modulated run when no fine leg exists} -body {
    set params [params_for [dict create 1 [path $g_ref 0.0 0 0.0] 2 $off 3 $off] 64]
    set gap [::dancap::model::period::gap $params]
    expr {abs([dict get $gap gap_ppm]) < 1e-6}
} -result 1

test period-modulator-mean {the 8-bit sequence has exactly the rounded word as its mean} -body {
    set sequence [::dancap::model::period::modulate 0.397 8 256]
    list [tcl::mathop::+ {*}$sequence] [expr {round(0.397 * 256)}]
} -result {102 102}

test period-modulator-carry {a word of 1/4 gives one carry in four, first on the fourth decision} -body {
    ::dancap::model::period::modulate 0.25 17 8
} -result {0 0 0 1 0 0 0 1}

test period-large-ratio {at C_FB/C_R = 1e6 the gap of a large fine leg goes to zero} -body {
    set paths [dict create 1 [path 6e-6 4e-6 0 0.5] 2 $off 3 $off]
    set gap [dict get [::dancap::model::period::gap [params_for $paths 1e6]] gap_ppm]
    expr {abs($gap) < 0.01}
} -result 1

# The fine leg pulls V_FB down while it is on, and V_FB follows through a low-pass whose
# real part is positive, so the leg sees V_FB lower than its mean: it draws less than D G_f
# mean V_FB, the path is weaker than its static twin and mean V_FB rises (gap > 0). A
# reversed leg pushes V_FB up while on, sees less VDD - V_FB and pushes less, so the gap is
# negative. The covariance scales with (T/tau_F2V)^2, so the gap grows about fourfold for
# each halving of C_FB/C_R.
test period-gap-sign {the gap is positive for a normal leg, negative for a reversed one, and grows as the ratio falls} -body {
    set normal [dict create 1 [path 6e-6 4e-6 0 0.5] 2 $off 3 $off]
    set reversed [dict create 1 [path 1.2e-5 0.0 0 0.0] 2 [path 0.0 1e-6 1 0.5] 3 $off]
    set result {}
    foreach paths [list $normal $reversed] {
        set gaps {}
        foreach ratio {64 32 16 8} {
            lappend gaps [dict get [::dancap::model::period::gap [params_for $paths $ratio]] gap_ppm]
        }
        set growing 1
        foreach smaller [lrange $gaps 0 end-1] larger [lrange $gaps 1 end] {
            if {abs($larger) <= abs($smaller)} {
                set growing 0
            }
        }
        set step [expr {[lindex $gaps 2] / [lindex $gaps 1]}]
        lappend result [expr {[lindex $gaps 0] > 0 ? "+" : "-"}] $growing [expr {$step > 3.5 && $step < 4.5}]
    }
    set result
} -result {+ 1 1 - 1 1}

# pattern 1 0 without dead time: U = a V + (1 - a) VDD after the share, then U exp(-G T/C)
test period-gap-hand {the gap of a leg toggled every other period against a two-period closed form} -body {
    set ratio 8
    set vdd 1.8
    set period 125e-9
    set capacitance [expr {$cr * ($ratio + 1)}]
    set a [expr {double($ratio) / ($ratio + 1)}]
    set g1 1e-5
    set g2 6e-6
    set e1 [expr {exp(-$g1 * $period / $capacitance)}]
    set e2 [expr {exp(-$g2 * $period / $capacitance)}]
    set va [expr {$e2 * (1 - $a) * $vdd * ($a * $e1 + 1) / (1 - $a * $a * $e1 * $e2)}]
    set u1 [expr {$a * $va + (1 - $a) * $vdd}]
    set u2 [expr {$a * $u1 * $e1 + (1 - $a) * $vdd}]
    set mean [expr {($u1 * $capacitance / $g1 * (1 - $e1) + $u2 * $capacitance / $g2 * (1 - $e2)) / (2 * $period)}]
    set g [expr {($g1 + $g2) / 2}]
    set e [expr {exp(-$g * $period / $capacitance)}]
    set vs [expr {(1 - $a) * $vdd * $e / (1 - $a * $e)}]
    set static [expr {($a * $vs + (1 - $a) * $vdd) * $capacitance / $g * (1 - $e) / $period}]
    set hand [expr {1e6 * ($mean - $static) / (3 * $vdd / 16)}]

    set paths [dict create 1 [path $g2 [expr {$g1 - $g2}] 0 0.5] 2 $off 3 $off]
    set model [dict get [::dancap::model::period::gap [params_for $paths $ratio {dead_time 0.0}]] gap_ppm]
    puts "period: two-period gap, hand [format %.2f $hand] ppm, model [format %.2f $model] ppm"
    expr {$hand > 0 && abs($model / $hand - 1) < 0.01}
} -result 1

test period-toggle-charge {a fixed charge at each turn-on moves the figure by its share of the SCR charge} -body {
    # 0.5 fC per period moves mean V_FB by 0.5 fC/(C_R + G T): the share returns C_R and the
    # path G T per volt, G = 8 uS being the static twin's conductance
    set paths [dict create 1 [path 6e-6 4e-6 0 0.5] 2 $off 3 $off]
    set plain [dict get [::dancap::model::period::gap [params_for $paths 64]] gap_ppm]
    dict set paths 1 q_fixed 1e-15
    set kicked [dict get [::dancap::model::period::gap [params_for $paths 64]] gap_ppm]
    set hand [expr {1e6 * 0.5e-15 / ($cr + 8e-6 * 125e-9) / (3 * 1.8 / 16)}]
    puts "period: toggle charge moves [format %.1f [expr {$kicked - $plain}]] ppm, hand [format %.1f $hand] ppm"
    expr {abs(($kicked - $plain) / $hand - 1) < 0.02}
} -result 1

# Write an ideal-switch deck of a modulated and a static copy of the balance network
proc ideal_deck {params pattern periods from {sections 0}} {
    set vdd [dict get $params vdd]
    set period [dict get $params period]
    set dead [dict get $params dead_time]
    set cr [dict get $params cr]
    set cfb [expr {$cr * [dict get $params cfb_ratio]}]
    set error [dict get $params buffer_error_v]
    set path1 [dict get $params paths 1]
    set path2 [dict get $params paths 2]
    set edge 10e-12
    set start [dict get [::dancap::model::period::testclock $params] v_start]
    set start_static [dict get [::dancap::model::period::testclock $params static] v_start]
    set word [expr {double([tcl::mathop::+ {*}$pattern]) / [llength $pattern]}]
    set on [expr {$period - $dead - $edge}]

    # clocks: half a shares in even periods, half b in odd ones, each charged in the other
    set lines [list "* ideal balance network, modulated and static copies" \
        ".model sw sw vt=0.5 vh=0 ron=10 roff=1e14" \
        ".model swon sw vt=0.5 vh=0 ron=10 roff=1e14" \
        ".model swoff sw vt=-0.5 vh=0 ron=10 roff=1e14" \
        ".option reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-20" \
        "Vdd vdd 0 $vdd" \
        "Vsa csa 0 PULSE(0 1 $dead $edge $edge $on [expr {2 * $period}])" \
        "Vca cca 0 PULSE(0 1 [expr {$period + $dead}] $edge $edge $on [expr {2 * $period}])" \
        "Vsb csb 0 PULSE(0 1 [expr {$period + $dead}] $edge $edge $on [expr {2 * $period}])" \
        "Vcb ccb 0 PULSE(0 1 $dead $edge $edge $on [expr {2 * $period}])"]

    # drive the fine leg from the pattern, changing at the clock edges
    set points [list 0 [lindex $pattern 0]]
    set bit [lindex $pattern 0]
    for {set k 1} {$k < $periods} {incr k} {
        set next [lindex $pattern [expr {$k % [llength $pattern]}]]
        if {$next != $bit} {
            set t [expr {$k * $period}]
            lappend points $t $bit [expr {$t + $edge}] $next
            set bit $next
        }
    }
    lappend lines "Vs1 s1 0 PWL([join $points { }])"

    # share halves, C_FB, reversed path and leakage of each copy
    foreach copy {m s} {
        set fb fb$copy
        foreach half {a b} {
            lappend lines "Ss$copy$half r$copy$half $fb cs$half 0 sw" \
                "Sc$copy$half r$copy$half vdd cc$half 0 sw" \
                "Cr$copy$half r$copy$half 0 $cr"
        }
        lappend lines "Cfb$copy $fb 0 $cfb" \
            "R2$copy $fb [expr {[dict get $path2 sel] ? "vdd" : "0"}] [expr {1.0 / [dict get $path2 g_static]}]" \
            "Il1$copy 0 $fb DC [dict get $path1 leak]" \
            "Il2$copy 0 $fb DC [dict get $path2 leak]"
    }

    # steered fine leg with its capacitance, V_BUF following V_FB with a fixed error
    lappend lines "R1m fbm 0 [expr {1.0 / [dict get $path1 g_static]}]"
    set leg [expr {[lindex $pattern end] ? $start : $start + $error}]
    set ic {}
    if {$sections} {
        # even RC line of 3 c_leg, near end at node leg, far end at VSS
        set r [expr {1.0 / [dict get $path1 g_fine] / $sections}]
        set c [expr {3.0 * [dict get $path1 c_leg] / $sections}]
        lappend lines "Rl0 leg line1 [expr {$r / 2}]" "Rl$sections line$sections 0 [expr {$r / 2}]"
        for {set j 1} {$j <= $sections} {incr j} {
            lappend lines "Cl$j line$j 0 $c"
            if {$j < $sections} {
                lappend lines "Rl$j line$j line[expr {$j + 1}] $r"
            }
            lappend ic "v(line$j)=[expr {$leg * (1.0 - ($j - 0.5) / $sections)}]"
        }
    } else {
        lappend lines "Rf1 leg 0 [expr {1.0 / [dict get $path1 g_fine]}]" "Cj leg 0 [dict get $path1 c_leg]"
    }
    lappend lines \
        "Son leg fbm s1 0 swon" \
        "Soff leg vbuf 0 s1 swoff" \
        "Ebuf vfol 0 fbm 0 1" \
        "Vofs vbuf vfol DC $error" \
        "R1s fbs 0 [expr {1.0 / ([dict get $path1 g_static] + $word * [dict get $path1 g_fine])}]"
    set t1 [expr {$from * $period}]
    set t2 [expr {$periods * $period}]
    lappend lines ".ic v(fbm)=$start v(fbs)=$start_static v(rma)=$vdd v(rmb)=$vdd v(rsa)=$vdd v(rsb)=$vdd v(leg)=$leg [join $ic]" \
        ".control" \
        "tran 20p $t2 0 1n uic" \
        "meas tran mean_m avg v(fbm) from=$t1 to=$t2" \
        "meas tran mean_s avg v(fbs) from=$t1 to=$t2" \
        "let offset_m = (mean_m - [expr {$vdd / 4.0}]) * 1e6" \
        "let offset_s = (mean_s - [expr {$vdd / 4.0}]) * 1e6" \
        "echo \"dancap offset_m = \$&offset_m\"" \
        "echo \"dancap offset_s = \$&offset_s\"" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# r = 8 and a fine leg of 0.4 G_REF make the gap about 2400 ppm, so a factor of 2 or a wrong
# sign is far outside the bounds; the reversed path and both leakages check their signs
test period-ngspice {mean V_FB of an ideal-switch ngspice run against the model, modulated and static} -body {
    set pattern {1 1 0 1 0 0 1 0}
    set paths [dict create \
        1 [path 1e-5 4e-6 0 0.5 leak 2e-8 q_per_volt 5e-15 c_leg 5e-15 pattern $pattern] \
        2 [path 1e-6 0.0 1 0.0 leak -5e-8] \
        3 $off]
    set params [params_for $paths 8 {buffer_error_v 0.1}]
    set spice [::dancap::runner::run period_ideal [ideal_deck $params $pattern 160 32] {offset_m offset_s}]
    set model [::dancap::model::period::gap $params]
    set modulated [expr {0.45 + 1e-6 * [dict get $spice offset_m]}]
    set static [expr {0.45 + 1e-6 * [dict get $spice offset_s]}]
    set gap [expr {[::dancap::model::period::figure 1.8 $modulated] - [::dancap::model::period::figure 1.8 $static]}]
    puts "period: ngspice mean V_FB [format %.6f $modulated] and [format %.6f $static] V,\
        model [format %.6f [dict get $model mean_modulated]] and [format %.6f [dict get $model mean_static]] V"
    puts "period: ngspice gap [format %.1f $gap] ppm, model [format %.1f [dict get $model gap_ppm]] ppm"
    list [expr {abs($modulated - [dict get $model mean_modulated]) < 5e-6}] \
        [expr {abs($static - [dict get $model mean_static]) < 5e-6}] \
        [expr {abs($gap / [dict get $model gap_ppm] - 1) < 0.02}]
} -result {1 1 1}

# one node graded 1:2 sits at x = 1/3 and holds half the leg, so the DC weight is
# (1/2)(2/3)^2 = 2/9, the total 9/2 c_leg and the node 9/4 c_leg; two even nodes at 1/3
# and 2/3 weigh (1/3)(4/9 + 1/9) = 5/27, so each holds 9/5 c_leg
test period-line-sections {the nodes of a distributed leg against hand values} -body {
    set path {g_fine 1e-6 c_leg 1e-13}
    set one [::dancap::model::period::sections $path 1 2.0]
    set two [::dancap::model::period::sections $path 2 1.0]
    lmap result [list $one $two] {
        lassign $result nodes far
        lmap x [list {*}[concat {*}$nodes] $far] {format %.4g $x}
    }
} -result {{2.25e-13 3e-06 1.5e-06} {1.8e-13 3e-06 1.8e-13 3e-06 3e-06}}

# A line of 3 x 20 fF on 250 kohm settles in a few ns, so at each turn-on it hands V_FB
# exactly c_leg e, the charge it took at V_BUF = V_FB + e: 1 fC every other period, and
# 0.5 fC per period moves the figure as the toggle-charge case above
test period-line-error {a fast distributed leg turns the buffer error into c_leg e per turn-on} -body {
    set paths [dict create 1 [path 6e-6 4e-6 0 0.5 c_leg 20e-15 pattern {1 0}] 2 $off 3 $off]
    set plain [dict get [::dancap::model::period::gap [params_for $paths 64]] gap_ppm]
    set offset [dict get [::dancap::model::period::gap [params_for $paths 64 {buffer_error_v 0.05}]] gap_ppm]
    set hand [expr {1e6 * 0.5e-15 / ($cr + 8e-6 * 125e-9) / (3 * 1.8 / 16)}]
    puts "period: 50 mV of buffer error moves the line's gap [format %.1f [expr {$offset - $plain}]] ppm, hand [format %.1f $hand] ppm"
    expr {abs(($offset - $plain) / $hand - 1) < 0.03}
} -result 1

# A fine leg of 800 kohm with 3 x 0.84 pF spread along it (the extracted R2 and R3 legs)
# has RC = 2 us against a 125 ns period: the share's step reaches only the near end, and
# the slow swing of V_FB over a sequence reaches the leg's charge late and in part. The
# lumped leg puts all of c_leg on V_FB and gives a third more gap here.
test period-line-ngspice {a slow distributed leg against an ideal-switch ngspice run with a 40-section line} -body {
    set pattern {1 0 0 0 0 0 0 0}
    set paths [dict create \
        1 [path 8.75e-6 1.25e-6 0 0.125 c_leg 0.84e-12 pattern $pattern] \
        2 [path 2e-6 0.0 1 0.0] \
        3 $off]
    set params [params_for $paths 48 {buffer_error_v 2e-3}]
    set spice [::dancap::runner::run period_line [ideal_deck $params $pattern 480 160 40] {offset_m offset_s}]
    set model [::dancap::model::period::gap $params]
    set lumped [::dancap::model::period::gap [dict replace $params leg_sections 0]]
    set modulated [expr {0.45 + 1e-6 * [dict get $spice offset_m]}]
    set static [expr {0.45 + 1e-6 * [dict get $spice offset_s]}]
    set gap [expr {[::dancap::model::period::figure 1.8 $modulated] - [::dancap::model::period::figure 1.8 $static]}]
    puts "period: line leg, ngspice gap [format %.1f $gap] ppm, model [format %.1f [dict get $model gap_ppm]] ppm,\
        lumped [format %.1f [dict get $lumped gap_ppm]] ppm"
    list [expr {abs($modulated - [dict get $model mean_modulated]) < 5e-6}] \
        [expr {abs($gap / [dict get $model gap_ppm] - 1) < 0.05}] \
        [expr {[dict get $lumped gap_ppm] / $gap > 1.2}]
} -result {1 1 1}

test period-line-garbled {a garbled section count or leg capacitance is an error} -body {
    set paths [dict create 1 [path 6e-6 4e-6 0 0.5 c_leg 20e-15] 2 $off 3 $off]
    list [catch {::dancap::model::period::gap [params_for $paths 64 {leg_sections abc}]}] \
        [catch {::dancap::model::period::gap [params_for $paths 64 {leg_sections -1}]}] \
        [catch {::dancap::model::period::gap [params_for $paths 64 {leg_sections 13}]}] \
        [catch {::dancap::model::period::gap [params_for [dict set paths 1 c_leg -1e-15] 64]}] \
        [catch {::dancap::model::period::gap [params_for [dict set paths 1 c_leg zz] 64]}]
} -result {1 1 1 1 1}

test period-runtime {a 256-period test-clock run takes well under a second} -body {
    set params [params_for $card 64]
    set start [clock microseconds]
    set runs 20
    for {set k 0} {$k < $runs} {incr k} {
        ::dancap::model::period::testclock $params
    }
    set each [expr {([clock microseconds] - $start) / 1e3 / $runs}]
    puts "period: [format %.2f $each] ms per 256-period run of one word set"
    expr {$each < 100}
} -result 1

test period-closed-loop {the card-case word set locks within 50 us and the loop settles where the test clock balances} -body {
    set params [dict merge [params_for $card 64] [loop_values]]
    set loop [::dancap::model::period::closed_loop $params]
    set lock [dict get $loop lock_time]
    set frequency [dict get $loop f_final]
    set balance [::dancap::model::period::testclock [dict replace $params period [expr {1.0 / $frequency}]]]
    puts "period: lock at [format %.1f [expr {1e6 * $lock}]] us, F [format %.1f $frequency] Hz,\
        wander [format %.1f [dict get $loop wander_ppm]] ppm, test-clock figure at that F\
        [format %.1f [dict get $balance figure_ppm]] ppm"
    list [dict get $loop locked] [expr {$lock >= 8e-6 && $lock <= 50e-6}] \
        [expr {abs([dict get $balance figure_ppm]) < 50}]
} -result {1 1 1}

test period-figure-slope {the frequency gap converts the figure by the balance slope of the paths} -body {
    # a reversed path lowers F dV/dF below 3 VDD/16, so the loop moves more than the figure says
    set params [dict merge [params_for $card 64] [loop_values]]
    set static [::dancap::model::period::testclock $params static]
    set scale [expr {3 * 1.8 / 16 / [::dancap::model::period::slope $params]}]
    set predicted [expr {8e6 * (1 - 1e-6 * [dict get $static figure_ppm] * $scale)}]
    set loop [::dancap::model::period::closed_loop $params]
    set error [expr {1e6 * ([dict get $loop f_final] / $predicted - 1)}]
    puts "period: scale [format %.3f $scale], closed loop against the slope-converted static figure [format %.0f $error] ppm"
    list [expr {$scale > 1.3}] [expr {abs($error) < 300}]
} -result {1 1}

test period-lock-hand {a constant frequency is locked from the first window and does not wander} -body {
    set edges {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend edges [expr {$k * 125e-9}]
    }
    set result [::dancap::model::period::judge_lock $edges 1 [loop_values]]
    list [dict get $result locked] [dict get $result lock_time] [format %.3f [expr {[dict get $result f_final] / 1e6}]] \
        [expr {[dict get $result wander_ppm] < 1e-6}]
} -result {1 0.0 8.000 1}

test period-lock-step {a step of 0.2 % at 20 us locks at 20 us and not before} -body {
    set edges {0.0}
    set time 0.0
    while {$time < 120e-6} {
        set time [expr {$time + ($time < 20e-6 ? 1 / 8.016e6 : 1 / 8e6)}]
        lappend edges $time
    }
    set result [::dancap::model::period::judge_lock $edges 1 [dict replace [loop_values] run_time 120e-6]]
    list [dict get $result locked] [format %.1f [expr {1e6 * [dict get $result lock_time]}]]
} -result {1 20.0}

test period-missing {missing params are an error} -body {
    ::dancap::model::period::testclock [dict remove [params_for $card 64] dead_time]
} -returnCodes error -result {period model: params lack dead_time}

test period-missing-path-key {a path without its leakage is an error} -body {
    set paths $card
    dict set paths 2 [dict remove [dict get $paths 2] leak]
    ::dancap::model::period::testclock [params_for $paths 64]
} -returnCodes error -result {period model: path 2 lacks leak}

test period-garbled {garbled params are errors} -body {
    set paths $card
    dict set paths 3 word abc
    list [catch {::dancap::model::period::testclock {vdd 1.8 period}}] \
        [catch {::dancap::model::period::testclock [params_for $paths 64]}] \
        [catch {::dancap::model::period::testclock [params_for $card 64 {cfb_ratio -1}]}] \
        [catch {::dancap::model::period::testclock [params_for $card 64 {vdd nan}]}] \
        [catch {::dancap::model::period::testclock [params_for [dict remove $card 3] 64]}] \
        [catch {::dancap::model::period::testclock [params_for [dict set card 1 sel 2] 64]}] \
        [catch {::dancap::model::period::testclock [params_for [dict set card 1 word 1.5] 64]}] \
        [catch {::dancap::model::period::testclock [params_for [dict set card 1 pattern {1 0 0}] 64]}] \
        [catch {::dancap::model::period::closed_loop [params_for $card 64]}] \
        [catch {::dancap::model::period::testclock [params_for $card 64] sideways}]
} -result {1 1 1 1 1 1 1 1 1 1}

# Return gap rows of two sets at two temperatures for three ratios
proc rows_with {gap drift} {
    set rows {}
    foreach ratio {32 64 128} scale {4.0 1.0 0.25} {
        lappend rows [list $ratio calm -40 [expr {100 * $scale}]] [list $ratio calm 125 [expr {110 * $scale}]]
        lappend rows [list $ratio wild -40 [expr {-$gap * $scale}]] \
            [list $ratio wild 125 [expr {(-$gap + $drift) * $scale}]]
    }
    return $rows
}

test period-judge-gap-past {a gap just past 2000 ppm at ratio 64 moves the pick to 128} -body {
    list [dict get [::dancap::model::period::judge [rows_with 1900.0 -99.9]] ratio] \
        [dict get [::dancap::model::period::judge [rows_with 1999.9 0.0]] ratio] \
        [dict get [::dancap::model::period::judge [rows_with 2000.1 0.0]] ratio]
} -result {64 64 128}

test period-judge-drift-past {a drift just past 200 ppm at ratio 64 moves the pick to 128} -body {
    list [dict get [::dancap::model::period::judge [rows_with 500.0 199.9]] ratio] \
        [dict get [::dancap::model::period::judge [rows_with 500.0 200.1]] ratio] \
        [dict get [::dancap::model::period::judge [rows_with 500.0 -200.1]] ratio]
} -result {64 128 128}

test period-judge-orders {the worst set and the pick do not depend on the order of the rows} -body {
    set rows [rows_with 1500.0 150.0]
    set forward [::dancap::model::period::judge $rows]
    set backward [::dancap::model::period::judge [lreverse $rows]]
    list [dict get $forward ratio] [dict get $backward ratio] \
        [lrange [dict get $forward worst_gap] 0 1] [lrange [dict get $backward worst_gap] 0 1] \
        [lindex [dict get $forward worst_drift] 0] [lindex [dict get $backward worst_drift] 0]
} -result {64 64 {wild -40} {wild -40} wild wild}

test period-judge-none {no ratio meeting the rules is an error with the best figures} -body {
    ::dancap::model::period::judge [rows_with 30000.0 0.0]
} -returnCodes error -match glob -result {ratio pick: no candidate meets 2000.0 ppm*ratio 128*7500 ppm*}

test period-judge-fallback {with no ratio meeting the rules the least worst gap is taken and marked unmet, in either order} -body {
    # gaps of 30000, 7500 and 1875 ppm over the three ratios, with 1875 ppm of drift past the rule at 128
    set rows [rows_with 30000.0 7500.0]
    set forward [::dancap::model::period::judge $rows "" "" 1]
    set backward [::dancap::model::period::judge [lreverse $rows] "" "" 1]
    list [dict get $forward ratio] [dict get $forward met] [dict get $backward ratio] [dict get $backward met]
} -result {128 0 128 0}

test period-judge-fallback-tie {on equal worst gaps the smaller ratio is taken} -body {
    set rows {{32 a -40 5000.0} {32 a 125 5000.0} {64 a -40 -5000.0} {64 a 125 -5000.0}}
    list [dict get [::dancap::model::period::judge $rows "" "" 1] ratio] [dict get [::dancap::model::period::judge [lreverse $rows] "" "" 1] ratio]
} -result {32 32}

test period-judge-garbled {a garbled or one-temperature row is an error} -body {
    list [catch {::dancap::model::period::judge {{64 calm -40}}}] \
        [catch {::dancap::model::period::judge {{64 calm -40 abc} {64 calm 125 1.0}}}] \
        [catch {::dancap::model::period::judge {{64 calm -40 1.0}}}] \
        [catch {::dancap::model::period::judge {}}]
} -result {1 1 1 1}

# Return a word set whose path values differ between -40 and 125 C
proc word_set {name shares fines hot_scale {extra {}}} {
    set cold [::dancap::model::period::paths_from_shares $shares $fines $::g_ref]
    set hot $cold
    foreach index {1 2 3} {
        foreach key {g_static g_fine} {
            dict set hot $index $key [expr {[dict get $hot $index $key] * $hot_scale}]
        }
    }
    foreach {index key value} $extra {
        dict set hot $index $key $value
    }
    return [dict create name $name temps [dict create -40 $cold 125 $hot]]
}

test period-pick-orders {pick_ratio gives the same ratio with the candidates in both orders} -body {
    set sets [list [word_set plain {0.5 0.2 0.3} {0.25 0.25 0.25} 1.02] \
        [word_set big {0.7 0.15 0.15} {0.5 0.5 0.5} 0.98]]
    set params [params_for $off 64]
    set up [::dancap::model::period::pick_ratio $params {8 12 16 24 32 48 64} $sets]
    set down [::dancap::model::period::pick_ratio $params {64 48 32 24 16 12 8} $sets]
    puts "period: pick [dict get $up ratio], worst gap [dict get $up worst_gap], worst drift [dict get $up worst_drift]"
    list [expr {[dict get $up ratio] == [dict get $down ratio]}] [expr {[dict get $up ratio] > 8}] \
        [expr {[dict get $up worst_gap] eq [dict get $down worst_gap]}]
} -result {1 1 1}

test period-pick-garbled {a word set without temperatures is an error} -body {
    ::dancap::model::period::pick_ratio [params_for $off 64] {64} {{name lone}}
} -returnCodes error -match glob -result {ratio pick: word set is garbled*}

test period-wander-check {the wander check fails a run that never locked or wandered past 500 ppm} -body {
    set good {locked 1 wander_ppm 120.0}
    list [catch {::dancap::model::period::check_wander [dict create a $good b {locked 0 wander_ppm 10.0}]}] \
        [catch {::dancap::model::period::check_wander [dict create a $good b {locked 1 wander_ppm 500.1}]}] \
        [::dancap::model::period::check_wander [dict create a $good b {locked 1 wander_ppm 499.9}]] \
        [::dancap::model::period::check_wander [dict create b {locked 1 wander_ppm 499.9} a $good]] \
        [catch {::dancap::model::period::check_wander {}}]
} -result {1 1 {b 499.9} {b 499.9} 1}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
