# Balance network tests

source [file join [file dirname [info script]] common.tcl]

test bal-balance-hand {V_FB at VDD/4 is the balance itself; 3 mV above it reads 0.88 % low, the hand value} -body {
    # x = V/(VDD - V): 0.333333/0.336303 = 0.99117 of the test clock
    list [::dancap::cell::tco_bal::balance 8e6 1.8 0.45 0.45] \
        [format %.5f [expr {[::dancap::cell::tco_bal::balance 8e6 1.8 0.453 0.45] / 8e6}]]
} -result {8000000.0 0.99117}

test bal-balance-small-signal {a small offset agrees with 16 dV/(3 VDD) of dancap_sizer architecture to second order} -body {
    set ratio [expr {[::dancap::cell::tco_bal::balance 8e6 1.8 0.4501 0.45] / 8e6 - 1.0}]
    format %.1f [expr {-$ratio / (16 * 1e-4 / (3 * 1.8)) }]
} -result 1.0

test bal-balance-garbled {a mean outside the supply or no number is an error} -body {
    list [catch {::dancap::cell::tco_bal::balance 8e6 1.8 1.9 0.45}] [catch {::dancap::cell::tco_bal::balance 8e6 1.8 abc 0.45}] \
        [catch {::dancap::cell::tco_bal::balance 8e6 1.8 0.45 0.0}]
} -result {1 1 1}

test bal-figure-sign {a V_FB above V_REF gives a positive figure, 2963 ppm per mV at 1.8 V} -body {
    list [format %.1f [::dancap::cell::tco_bal::figure 1.8 0.451 0.45]] [format %.1f [::dancap::cell::tco_bal::figure 1.8 0.449 0.45]]
} -result {2963.0 -2963.0}

# Return the mean V_FB of a node with the test clock c, a static pull g0 to ground and
# fine legs g_i to ground with a fraction of each on
proc node {c g0 fines fractions {vdd 1.8}} {
    set g $g0
    foreach gi $fines d $fractions {
        set g [expr {$g + $d * $gi}]
    }
    return [expr {$vdd * $c / ($c + $g)}]
}

test bal-static-exact {the static V_FB from the fine legs off equals the exact node for legs to ground} -body {
    set c 3.333e-6
    set g0 9e-6
    set fines {0.625e-6 1.25e-6 1.25e-6}
    set fractions {0.3 0.5 0.9}
    set off [node $c $g0 $fines {0 0 0}]
    set exact [node $c $g0 $fines $fractions]
    set estimate [::dancap::cell::tco_bal::static_vfb $off [expr {$c + $g0}] $fractions $fines {0 0 0} {0 0 0}]
    # a mix of the voltages with each leg on alone would miss by about 0.9 mV here
    set linear $off
    foreach i {0 1 2} d $fractions {
        set linear [expr {$linear + $d * ([node $c $g0 $fines [lreplace {0 0 0} $i $i 1]] - $off)}]
    }
    list [expr {abs($estimate - $exact) < 1e-9}] [expr {abs($linear - $exact) > 3e-4}]
} -result {1 1}

test bal-static-reversed {a reversed fine leg with a leakage gives the exact node} -body {
    # node: c (VDD - V) + d g (VDD - V) - g0 V + d I = 0
    set c 3.333e-6
    set g0 9e-6
    set g 1.25e-6
    set d 0.4
    set leak -5e-8
    set off [expr {1.8 * $c / ($c + $g0)}]
    set exact [expr {(1.8 * ($c + $d * $g) + $d * $leak) / ($c + $g0 + $d * $g)}]
    set estimate [::dancap::cell::tco_bal::static_vfb $off [expr {$c + $g0}] [list 0 0 $d] [list 0 0 $g] {0 0 1.8} [list 0 0 $leak]]
    expr {abs($estimate - $exact) < 1e-12}
} -result 1

test bal-settled-hand {two windows of an exponential give its end value, whichever way it runs} -body {
    # v = 0.45 + 1 mV exp(-t/1.5 us), windows of 1 us from t = 0
    set tau 1.5e-6
    set mean [list apply {{a b tau} {expr {0.45 + 1e-3 * $tau * (exp(-$a / $tau) - exp(-$b / $tau)) / ($b - $a)}}}]
    set m1 [{*}$mean 0 1e-6 $tau]
    set m2 [{*}$mean 1e-6 2e-6 $tau]
    set up [::dancap::cell::tco_bal::settled $m1 $m2 1e-6 $tau]
    set down [::dancap::cell::tco_bal::settled [expr {0.9 - $m1}] [expr {0.9 - $m2}] 1e-6 $tau]
    list [format %.9f $up] [format %.9f $down]
} -result {0.450000000 0.450000000}

test bal-settled-garbled {a window or time constant of zero, or no number, is an error} -body {
    list [catch {::dancap::cell::tco_bal::settled 0.45 0.45 0 1e-6}] [catch {::dancap::cell::tco_bal::settled 0.45 0.45 1e-6 0}] \
        [catch {::dancap::cell::tco_bal::settled 0.45 nan 1e-6 1e-6}]
} -result {1 1 1}

test bal-tau-plan {the V_FB time constant at C_FB/C_R 48 and balance is 12 T, eq. 2.19} -body {
    # (C_FB + C_R)/(C_R F + G) with G = 3 C_R F gives (49/4) T = 1.531 us at 8 MHz
    set cr [expr {125e-9 / 300e3}]
    format %.4g [::dancap::cell::tco_bal::tau [expr {48 * $cr}] $cr 8e6 [expr {3 * $cr * 8e6}]]
} -result 1.531e-06

test bal-preset-balance {the preset of a conductance that balances the clock is VDD/4} -body {
    set cr [expr {125e-9 / 300e3}]
    format %.6f [::dancap::cell::tco_bal::preset 8e6 1.8 $cr [expr {3 * $cr * 8e6}]]
} -result 0.450000

test bal-figure-or {a figure that was not run prints as a dash} -body {
    list [::dancap::cell::tco_bal::figure_or {model_error_ppm -889.88} model_error_ppm] \
        [::dancap::cell::tco_bal::figure_or {gap_worst 1.0} model_error_ppm]
} -result {-889.9 -}

test bal-run-alters {a run sets its legs, SEL, words and presets with alter and holds no reset} -body {
    set sizing [dict create ports [dict create tco_rref {VDD VSS VFB VBUF S1 S2 S3 SEL1 SEL2 SEL3 B1[0] B1[1] B2[0] B3[0]}]]
    set setting [list [dict create sel 0 c 2 d 0] [dict create sel 1 c 1 d 0] [dict create sel 0 c 0 d 0]]
    lassign [::dancap::cell::tco_bal::run t [dict create vdd 1.8 n 1 f_out 8e6] $sizing $setting {65536 0 1} 4 {0.46 0.45} 0] lines figures
    list [lsearch -all -inline -regexp $lines {^(alter v(b|sel)|reset|alterparam)}] \
        [lsearch -inline $lines {alter vdg_w1_16 *}] [lsearch -inline $lines {alter vdg_w3_0 *}] \
        [lsearch -inline $lines {alter vfb0 *}] [llength $figures]
} -result {{{alter vsel1 dc=0} {alter vsel2 dc=1.8} {alter vsel3 dc=0} {alter vb1_0 dc=0} {alter vb1_1 dc=1.8} {alter vb2_0 dc=1.8} {alter vb3_0 dc=0}} {alter vdg_w1_16 dc=1.8} {alter vdg_w3_0 dc=1.8} {alter vfb0 dc=0.46} 4}

test bal-stretched {the worst set's static codes with fine words of 1, 4 and 7 eighths give 27 sets, signs and codes kept} -body {
    set rref [dict create model [dict create paths [dict create \
        R1 {fine 0.0625 cmax 31} R2 {fine 0.125 cmax 15} R3 {fine 0.125 cmax 15}]]]
    set sets [::dancap::cell::tco_bal::stretched $rref {0.25 -0.375 1.0}]
    set codes [lsort -unique [lmap set $sets {
        lmap item [::dancap::cell::tco_bal::setting $rref $set] {list [dict get $item sel] [dict get $item c]}
    }]]
    set fines [lsort -unique -integer [concat {*}[lmap set $sets {
        lmap item [::dancap::cell::tco_bal::setting $rref $set] {dict get $item d}
    }]]]
    list [llength $sets] [lindex $sets 0] [lindex $sets end] $codes $fines
} -result {27 {0.2578125 -0.421875 1.015625} {0.3046875 -0.703125 1.109375} {{{0 4} {1 1} {0 8}}} {1 4 7}}

# Paths of the search tests, and a setting of their shares
set search_rref {model {paths {R1 {fine 0.0625 cmax 31} R2 {fine 0.125 cmax 15} R3 {fine 0.125 cmax 15}}}}
proc search_start {gap_of} {
    set setting [list {sel 0 c 4 d 4} {sel 0 c 1 d 1} {sel 0 c 1 d 1}]
    set alphas [::dancap::cell::tco_bal::shares $::search_rref $setting]
    return [dict create alphas $alphas gap [{*}$gap_of $alphas]]
}
proc search_eval {gap_of alphas} {
    return [dict create alphas $alphas gap [{*}$gap_of $alphas]]
}
proc search_end {entry} {
    return [list [::dancap::cell::tco_bal::setting $::search_rref [dict get $entry alphas]] [format %.1f [dict get $entry gap]]]
}

test bal-neighbours-edge {neighbours keep each static code within 0 to cmax and each fine word within 1 to 7} -body {
    set setting [list {sel 0 c 0 d 1} {sel 1 c 15 d 7} {sel 0 c 3 d 4}]
    set found [::dancap::cell::tco_bal::neighbours $search_rref $setting]
    list [llength $found] [lindex $found 0 0] [lindex $found 2 1] [lindex $found end 2]
} -result {8 {sel 0 c 1 d 1} {sel 1 c 14 d 7} {sel 0 c 3 d 5}}

test bal-shares-round-trip {the shares of a setting give the setting back, a reversed path by a third} -body {
    set setting [list {sel 0 c 5 d 3} {sel 1 c 2 d 6} {sel 0 c 0 d 1}]
    set alphas [::dancap::cell::tco_bal::shares $search_rref $setting]
    list [format %.6f [lindex $alphas 1]] [::dancap::cell::tco_bal::setting $search_rref $alphas]
} -result {-1.031250 {{sel 0 c 5 d 3} {sel 1 c 2 d 6} {sel 0 c 0 d 1}}}

test bal-climb-first-path {a gap that grows with R1's share climbs R1's static code once, past the floor} -body {
    set gap_of {apply {{alphas} {expr {2000.0 * [lindex $alphas 0]}}}}
    search_end [::dancap::cell::tco_bal::climb $search_rref [search_start $gap_of] [list search_eval $gap_of]]
} -result {{{sel 0 c 5 d 4} {sel 0 c 1 d 1} {sel 0 c 1 d 1}} 687.5}

test bal-climb-last-path {a negative gap that grows with R3's share climbs R3 twice, the last neighbours tried} -body {
    set gap_of {apply {{alphas} {expr {-2000.0 * [lindex $alphas 2]}}}}
    search_end [::dancap::cell::tco_bal::climb $search_rref [search_start $gap_of] [list search_eval $gap_of]]
} -result {{{sel 0 c 4 d 4} {sel 0 c 1 d 1} {sel 0 c 3 d 1}} -781.2}

test bal-climb-rounds {a gap that never reaches the floor stops after the search's rounds} -body {
    set gap_of {apply {{alphas} {expr {100.0 * [lindex $alphas 0]}}}}
    search_end [::dancap::cell::tco_bal::climb $search_rref [search_start $gap_of] [list search_eval $gap_of]]
} -result {{{sel 0 c 8 d 4} {sel 0 c 1 d 1} {sel 0 c 1 d 1}} 53.1}

test bal-climb-flat {no neighbour with a larger gap leaves the start} -body {
    set gap_of {apply {{alphas} {expr {100.0}}}}
    search_end [::dancap::cell::tco_bal::climb $search_rref [search_start $gap_of] [list search_eval $gap_of]]
} -result {{{sel 0 c 4 d 4} {sel 0 c 1 d 1} {sel 0 c 1 d 1}} 100.0}

test bal-climb-garbled {a gap that is no number fails} -body {
    ::dancap::cell::tco_bal::climb $search_rref [search_start {apply {{alphas} {expr 1.0}}}] {apply {{alphas} {dict create alphas $alphas gap abc}}}
} -returnCodes error -result {tco_bal: the model's gap 'abc' is no number}

test bal-setting-round {a 4-bit fine word rounds the 17-bit word and carries into the static code} -setup {
    set saved $::dancap::cell::tco_bal::bits
    set ::dancap::cell::tco_bal::bits 4
} -body {
    set rref {model {paths {R1 {fine 0.0625 cmax 31} R2 {fine 0.125 cmax 15} R3 {fine 0.125 cmax 15}}}}
    # R1: 1.0 + 255.7/256 of a fine leg rounds up to the next code; R2 reversed by a third
    set alphas [list [expr {0.0625 * (16 + 255.7 / 256.0)}] [expr {-3 * 0.125 * 0.5}] 0.0]
    ::dancap::cell::tco_bal::setting $rref $alphas
} -cleanup {
    set ::dancap::cell::tco_bal::bits $saved
} -result {{sel 0 c 17 d 0} {sel 1 c 0 d 8} {sel 0 c 0 d 0}}

test bal-net-names {block ports map onto the network's nets, and an unknown port is an error} -body {
    list [lmap port {VDD IBIAS S2 SEL3 B1_4 B2[3] VFB} {::dancap::cell::tco_bal::net $port}] \
        [catch {::dancap::cell::tco_bal::net CKOUT}]
} -result {{VDD ibias s2_g SEL3 b1_4_g b2_3_g VFB} 1}

test bal-ports-garbled {a netlist without the block's subcircuit is an error} -body {
    ::dancap::cell::tco_bal::ports "* nothing here\n" tco_rref
} -returnCodes error -match glob -result {*no subcircuit tco_rref*}

test bal-cells-steps {every cell of the package has its size, netlist and draw steps} -body {
    set missing {}
    foreach cell $::dancap::cells {
        foreach step {size netlist draw} {
            if {[info commands [::dancap::cell $cell]::$step] eq ""} {
                lappend missing $cell::$step
            }
        }
    }
    set missing
} -result {}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
