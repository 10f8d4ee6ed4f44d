# Balance network tests

source [file join [file dirname [info script]] common.tcl]

test bal-balance-hand {V_FB at VDD/4 is the balance itself; 3 mV above it reads 0.88 % low by hand} -body {
    # x = V/(VDD - V): 0.333333/0.336303 = 0.99117 of the test clock
    list [::dancap::cell::tco_bal::balance 8e6 1.8 0.45 0.45] \
        [format %.5f [expr {[::dancap::cell::tco_bal::balance 8e6 1.8 0.453 0.45] / 8e6}]]
} -result {8000000.0 0.99117}

test bal-balance-small-signal {a small offset agrees with 16 dV/(3 VDD) of the plan to second order} -body {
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

test bal-static-exact {the static V_FB from fine legs off and on equals the exact node for legs to ground} -body {
    set c 3.333e-6
    set g0 9e-6
    set fines {0.625e-6 1.25e-6 1.25e-6}
    set fractions {0.3 0.5 0.9}
    set off [node $c $g0 $fines {0 0 0}]
    set ons [lmap i {0 1 2} {node $c $g0 $fines [lreplace {0 0 0} $i $i 1]}]
    set exact [node $c $g0 $fines $fractions]
    set estimate [::dancap::cell::tco_bal::static_vfb $off $ons $fractions [expr {$c + $g0}] $fines]
    # a linear mix of the voltages would miss by about 0.9 mV here
    set linear $off
    foreach on $ons d $fractions {
        set linear [expr {$linear + $d * ($on - $off)}]
    }
    list [expr {abs($estimate - $exact) < 1e-9}] [expr {abs($linear - $exact) > 3e-4}]
} -result {1 1}

test bal-setting-round {an 8-bit fine word rounds the 17-bit word and carries into the static code} -body {
    set rref {model {paths {R1 {fine 0.0625 cmax 31} R2 {fine 0.125 cmax 15} R3 {fine 0.125 cmax 15}}}}
    # R1: 1.0 + 255.7/256 of a fine leg rounds up to the next code; R2 reversed by a third
    set alphas [list [expr {0.0625 * (16 + 255.7 / 256.0)}] [expr {-3 * 0.125 * 0.5}] 0.0]
    ::dancap::cell::tco_bal::setting $rref $alphas
} -result {{sel 0 c 17 d8 0} {sel 1 c 0 d8 128} {sel 0 c 0 d8 0}}

test bal-net-names {block ports map onto the network's nets, and an unknown port is an error} -body {
    list [lmap port {VDD IBIAS S2 SEL3 B1_4 B2[3] VFB} {::dancap::cell::tco_bal::net $port}] \
        [catch {::dancap::cell::tco_bal::net CKOUT}]
} -result {{VDD ibias s2_g SEL3 b1_4_g b2_3_g VFB} 1}

test bal-ports-garbled {a netlist without the block's subcircuit is an error} -body {
    ::dancap::cell::tco_bal::ports "* nothing here\n" tco_rref
} -returnCodes error -match glob -result {*no subcircuit tco_rref*}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
