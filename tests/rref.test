# Reference path cell tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root lib dancap cell tco_rref.tcl]

set start [::dancap::cell::tco_rref::start $design_input]
set text [::dancap::cell::tco_rref::netlist $start]

# Return the element lines of a netlist
proc elements {text} {
    return [lsearch -all -inline -glob [split $text \n] X*]
}

# Return the summed length of a leg's bars over the path's unit length
proc units_of {text path leg} {
    set total 0.0
    foreach line [lsearch -all -inline -regexp [elements $text] "^XR${path}${leg}_\\d+ "] {
        regexp {L=(\S+)} $line -> length
        set total [expr {$total + $length}]
    }
    return [expr {round($total / [dict get $::start paths $path l] * 1000) / 1000.0}]
}

# Return a sizing with one value replaced
proc sizing_with {path keys value} {
    set sizing $::start
    dict set sizing paths $path {*}$keys $value
    return $sizing
}

# Hand R_on per um at 125 C, tt, from ngspice with W = 1 um, L = 0.15 um
set hand {near 1.67e3 low 1.08e3 high 3.60e3}

test rref-ports {the subcircuit has the ports in order} -body {
    regexp -line {^\.subckt tco_rref (.*)$} $text -> ports
    set ports
} -result {VDD VSS VFB VBUF S1 S2 S3 SEL1 SEL2 SEL3 B1_0 B1_1 B1_2 B1_3 B1_4 B2_0 B2_1 B2_2 B2_3 B3_0 B3_1 B3_2 B3_3}

test rref-units-r1 {R1 has a 16-unit fine leg and static legs of 16 8 4 2 1 units} -body {
    lmap leg {f s0 s1 s2 s3 s4} {units_of $text 1 $leg}
} -result {16.0 16.0 8.0 4.0 2.0 1.0}

test rref-units-diffusion {R2 and R3 have 8-unit fine legs and static legs of 8 4 2 1 units} -body {
    list [lmap leg {f s0 s1 s2 s3} {units_of $text 2 $leg}] [lmap leg {f s0 s1 s2 s3} {units_of $text 3 $leg}]
} -result {{8.0 8.0 4.0 2.0 1.0} {8.0 8.0 4.0 2.0 1.0}}

test rref-bars {R1 is 47 units plus two dummies, R2 23 units of 8 bars and R3 23 of 5, plus two dummy bars each} -body {
    lmap path {1 2 3} {llength [lsearch -all -regexp [elements $text] "^XR(D)?${path}"]}
} -result {49 186 117}

test rref-kit-only {every element is a kit device and none has m=} -body {
    set kit [lmap kind {nfet pfet xhigh nd pd} {::dancap::kit::device $kind}]
    set odd {}
    foreach line [elements $text] {
        set model [lsearch -inline -glob $line sky130_fd_pr__*]
        if {$model ni $kit || [regexp -nocase {\sm=} $line]} {
            lappend odd $line
        }
    }
    list [llength [elements $text]] $odd
} -match glob -result {* {}}

test rref-fingers {the near switch of R1's 1-unit leg is its fingers in parallel between n1_4 and VFB, gated by B1_4, as wide as sized} -body {
    set lines [lsearch -all -inline -glob [elements $text] {XMN1_4_*}]
    set width 0.0
    set nets {}
    foreach line $lines {
        regexp {W=(\S+)} $line -> finger
        set width [expr {$width + $finger}]
        lappend nets [lrange $line 1 4]
    }
    list [lsort -unique $nets] [expr {$width >= [lindex [dict get $start paths 1 switch near] 4]}] [expr {[llength $lines] > 1}]
} -result {{{n1_4 B1_4 VFB VSS}} 1 1}

test rref-ron-budget {the start widths keep every leg's switches within 0.05 % with hand R_on} -body {
    lassign [::dancap::cell::tco_rref::worst_share [::dancap::cell::tco_rref::ron_shares $start $hand]] path leg share
    expr {$share <= 0.0005}
} -result 1

test rref-ron-hand {the 100 kohm leg of R1 at 68 um: (1.67 k + 3.60 k)/68 over 100 kohm is 0.0775 % against its pfet side} -body {
    set shares [::dancap::cell::tco_rref::ron_shares [sizing_with 1 {switch pass_p} {9.00 18.00 36.00 72.00 68.00}] $hand]
    format %.4f [expr {100 * [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $shares 1] s4] 2]}]
} -result 0.0775

test rref-ron-past {a near switch 3 % narrower than the start puts the leg past 0.05 %} -body {
    set widths [dict get $start paths 2 switch near]
    lset widths 3 [format %.2f [expr {[lindex $widths 3] * 0.97}]]
    lassign [::dancap::cell::tco_rref::worst_share [::dancap::cell::tco_rref::ron_shares [sizing_with 2 {switch near} $widths] $hand]] path leg share
    list $path $leg [expr {$share > 0.0005}]
} -result {2 s3 1}

test rref-worst-orders {the greatest share is taken in either order} -body {
    list [::dancap::cell::tco_rref::worst_share {{1 s0 2e-4} {2 s1 4e-4}}] \
        [::dancap::cell::tco_rref::worst_share {{2 s1 4e-4} {1 s0 2e-4}}]
} -result {{2 s1 4e-4} {2 s1 4e-4}}

test rref-worst-garbled {a share that is no number is an error} -body {
    ::dancap::cell::tco_rref::worst_share {{1 s0 abc}}
} -returnCodes error -match glob -result {*is no number*}

test rref-ron-hand-missing {a missing hand R_on is an error} -body {
    ::dancap::cell::tco_rref::ron_shares $start {near 1.67e3 low 1.08e3}
} -returnCodes error -match glob -result {*hand value 'high'}

test rref-legs-not-halving {static legs that skip a power of two fail} -body {
    ::dancap::cell::tco_rref::netlist [sizing_with 1 legs {16 8 2 1 1}]
} -returnCodes error -match glob -result {*do not halve*}

test rref-legs-short {static legs that stop above one unit fail} -body {
    ::dancap::cell::tco_rref::netlist [sizing_with 2 legs {8 4 2}]
} -returnCodes error -match glob -result {*do not halve*}

test rref-fine-not-power {a fine leg of 12 units fails} -body {
    ::dancap::cell::tco_rref::netlist [sizing_with 3 fine 12]
} -returnCodes error -match glob -result {*not a power of two}

test rref-missing-key {a path without its bars per unit fails} -body {
    set sizing $start
    dict unset sizing paths 2 segments
    ::dancap::cell::tco_rref::netlist $sizing
} -returnCodes error -result {tco_rref path 2 has no 'segments'}

test rref-missing-switch {a path without its SEL pfet width fails} -body {
    set sizing $start
    dict unset sizing paths 1 switch sel_p
    ::dancap::cell::tco_rref::netlist $sizing
} -returnCodes error -result {tco_rref path 1 has no switch 'sel_p'}

test rref-switch-count {fewer near-switch widths than legs fail} -body {
    ::dancap::cell::tco_rref::netlist [sizing_with 1 {switch near} {4.0 8.0}]
} -returnCodes error -match glob -result {*2 near widths for 5 legs}

test rref-unknown-kind {an unknown resistor kind fails} -body {
    ::dancap::cell::tco_rref::netlist [sizing_with 1 device nokit]
} -returnCodes error -match glob -result {*unknown resistor kind 'nokit'*}

test rref-centroid {every leg of R1's order has its centroid on the array's centre} -body {
    set order [::dancap::cell::tco_rref::arrangement {f 16 s0 16 s1 8 s2 4 s3 2 s4 1}]
    set centre [expr {([llength $order] - 1) / 2.0}]
    set offsets {}
    foreach leg {f s0 s1 s2 s3 s4} {
        set places [lsearch -all $order $leg]
        lappend offsets [expr {[::tcl::mathop::+ {*}$places] / double([llength $places]) - $centre}]
    }
    list [llength $order] $offsets
} -result {47 {0.0 0.0 0.0 0.0 0.0 0.0}}

test rref-switch-rule {a 100 kohm leg gets 2 x 1.7 kohm um / (0.0005 x 100 kohm) = 68 um, a huge leg the least width} -body {
    list [::dancap::cell::tco_rref::switch_w 1.7e3 100e3] [::dancap::cell::tco_rref::switch_w 1.7e3 1e12]
} -result {68.00 0.42}

# Toggle bench: the fine leg's charge per cycle out of V_FB
set cycle [expr {2 * [::dancap::design::period $design_input]}]
set read {q -2.90545e-13 il -4.1963e-11 ih -5.624e-7 on1 1.25031e-7 on2 1.25031e-7 on3 1.25031e-7 on4 1.25031e-7}

# Return the charge per cycle out of V_FB and V_BUF of one path's fine leg at tt, 27 C, fC
proc toggle_fc {sizing path} {
    puts "rref: toggling the fine leg of path $path at tt, 27 C"
    lassign [::dancap::cell::tco_rref::toggle_run $::design_input $sizing tt 27 $path 0 \
        [::dancap::cell::tco_rref::netlist $sizing $path] rref-toggle-$path-[clock clicks]] vfb vbuf
    return [list [expr {$vfb * 1e15}] [expr {$vbuf * 1e15}]]
}

test rref-toggle-hand {four cycles that take 2.9055e-13 C with 0.5624 uA for 4 x 125.031 ns leave 2.314 fC a cycle} -body {
    format %.3f [expr {1e15 * [::dancap::cell::tco_rref::toggle_charge $read 4 $cycle]}]
} -result 2.314

test rref-toggle-missing {a missing static current is an error} -body {
    ::dancap::cell::tco_rref::toggle_charge [dict remove $read ih] 4 $cycle
} -returnCodes error -match glob -result {*figure 'ih' is missing*}

test rref-toggle-garbled {a high time that is no number is an error} -body {
    ::dancap::cell::tco_rref::toggle_charge [dict replace $read on3 1.2x-7] 4 $cycle
} -returnCodes error -match glob -result {*'on3' is missing or no number}

test rref-toggle-no-vbuf {the V_BUF charge needs its own figures} -body {
    ::dancap::cell::tco_rref::toggle_charge $read 4 $cycle vbuf
} -returnCodes error -match glob -result {*figure 'bq' is missing*}

test rref-toggle-past {a high time of a whole cycle fails, one just short of it passes} -body {
    list [catch {::dancap::cell::tco_rref::toggle_charge [dict replace $read on2 $cycle] 4 $cycle}] \
        [catch {::dancap::cell::tco_rref::toggle_charge [dict replace $read on2 [expr {$cycle * 0.999}]] 4 $cycle}]
} -result {1 0}

test rref-toggle-bad-path {the toggle bench knows paths 1 to 3 only} -body {
    ::dancap::cell::tco_rref::toggle_deck $design_input $start tt 27 4 0
} -returnCodes error -match glob -result {*no path '4'*}

test rref-leg-netlist {the netlist of one fine leg holds its 64 bars, its two switches and no other path} -body {
    set leg [::dancap::cell::tco_rref::netlist $start 2]
    list [llength [lsearch -all -regexp [elements $leg] {^XR2f_}]] \
        [llength [lsearch -all -regexp [elements $leg] {^XMF2[BC]_}]] \
        [llength [lsearch -all -regexp [elements $leg] {^X(R|RD|MF|MG|MIS|MS|MISEL|MN|MT)[13]}]]
} -result {64 2 0}

test rref-steer-equal {the V_FB and V_BUF switches of each fine leg are equal and their last inverters too} -body {
    set plan [::dancap::cell::tco_rref::plan $start]
    set odd {}
    foreach path {1 2 3} {
        set width {}
        foreach name [list MF${path}B MF${path}C MG${path}onN2 MG${path}offN2 MG${path}onP2 MG${path}offP2] {
            set device [lsearch -inline -index 1 [lmap d [dict get $plan devices] {list $d [dict get $d name]}] $name]
            lappend width [expr {[dict get [lindex $device 0] w] * [dict get [lindex $device 0] nf]}]
        }
        lassign $width b c n_on n_off p_on p_off
        if {$b != $c || $n_on != $n_off || $p_on != $p_off} {
            lappend odd $path $width
        }
    }
    set odd
} -result {}

# Track and riser plan: path 2's N channel intervals as the first-fit packing
# drew them, um
set noisy [::dancap::cell::tco_rref::noisy [::dancap::cell::tco_rref::plan $start]]
set channel_n {
    {VFB -1.8 146.3} {VBUF -1.8 147.6} {VSS -1.8 177.7} {p2 62.9 110.7} {n2_3 76.9 80.2}
    {f2_3 81.2 87.3} {s2_on 87.8 95.8} {ft2 88.6 90.5} {s2_off 89.4 103.8} {on2_x 91.4 93.1}
}

# Return the noisy nets on the tracks beside a net's within reach of its interval
proc noisy_beside {entries packed net noisy reach} {
    lassign $packed count indices
    set own [lsearch -inline -index 0 $entries $net]
    set found {}
    foreach entry $entries {
        lassign $entry other low high
        if {$other ni $noisy || abs([dict get $indices $other] - [dict get $indices $net]) != 1} continue
        if {$low < [lindex $own 2] + $reach && $high > [lindex $own 1] - $reach} {
            lappend found $other
        }
    }
    return [lsort $found]
}

test rref-noisy {the steering nets and S swing, the supplies, static controls and leg ends do not} -body {
    list [lmap net {S1 s1_n s1_on s1_off on1_x off1_d on3_p} {expr {$net in $noisy}}] \
        [lmap net {VDD VSS VFB VBUF B1_0 SEL1 sel1_n ft1 p1} {expr {$net in $noisy}}]
} -result {{1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0}}

test rref-guards {the three leg tops are guarded} -body {
    lindex [::dancap::cell::tco_rref::guards [::dancap::cell::tco_rref::plan $start]] 0
} -result {ft1 ft2 ft3}

test rref-guards-missing {a plan whose path 2 lacks its steering gates fails} -body {
    set plan [::dancap::cell::tco_rref::plan $start]
    dict set plan devices [lsearch -all -inline -not -regexp [dict get $plan devices] {name MG2}]
    ::dancap::cell::tco_rref::guards $plan
} -returnCodes error -match glob -result {*steering gates of path 2 are not among the noisy nets}

test rref-track-plain {first-fit packing puts ft2 between s2_on and s2_off} -body {
    noisy_beside $channel_n [::dancap::cell::tco_rref::pack_tracks $channel_n 0.2 {} $noisy 1.0] ft2 $noisy 1.0
} -result {s2_off s2_on}

test rref-track-guarded {a guarded ft2 gets a track of its own between VSS and p2, with no toggling neighbour} -body {
    set packed [::dancap::cell::tco_rref::pack_tracks $channel_n 0.2 {ft2} $noisy 1.0]
    lassign $packed count indices
    list $count [dict get $indices VSS] [dict get $indices ft2] [dict get $indices p2] \
        [noisy_beside $channel_n $packed ft2 $noisy 1.0]
} -result {8 2 3 4 {}}

test rref-track-orders {the guarded net takes the highest quiet place whatever the order of the intervals} -body {
    set entries {{VSS 0.0 20.0} {ft1 5.0 6.0} {B1_0 1.0 20.0}}
    list [lindex [::dancap::cell::tco_rref::pack_tracks $entries 0.2 {ft1} $noisy 1.0] 1] \
        [lindex [::dancap::cell::tco_rref::pack_tracks [lreverse $entries] 0.2 {ft1} $noisy 1.0] 1]
} -result {{VSS 0 B1_0 1 ft1 2} {VSS 0 B1_0 1 ft1 2}}

test rref-track-none {a guarded net with a toggling net on either side of every place fails} -body {
    ::dancap::cell::tco_rref::pack_tracks {{s1_on 0.0 20.0} {ft1 5.0 6.0}} 0.2 {ft1} $noisy 1.0
} -returnCodes error -result {track packing: no track for ft1 without a noisy neighbour}

test rref-track-garbled {an interval without a number fails} -body {
    ::dancap::cell::tco_rref::pack_tracks {{VSS 0.0 20.0} {ft1 5.0 six}} 0.2 {ft1} $noisy 1.0
} -returnCodes error -match glob -result {*interval 'ft1 5.0 six' is not*}

test rref-track-reach {a toggling interval 0.05 um inside the reach counts, one 0.05 um past it does not} -body {
    list [::dancap::cell::tco_rref::quiet_near {{s1_on 0.0 10.0}} 10.95 13.0 $noisy 1.0] \
        [::dancap::cell::tco_rref::quiet_near {{s1_on 0.0 10.0}} 11.05 13.0 $noisy 1.0]
} -result {0 1}

test rref-riser-shields {the ft1 riser keeps its wished slot and both slots beside it go to its shields} -body {
    lassign [::dancap::cell::tco_rref::riser_slots {s1_on 10 ft1 10 s1_off 11} {ft1 ft2 ft3}] slots shields
    list $slots $shields
} -result {{ft1 10 s1_on 12 s1_off 13} {ft1 {9 11}}}

test rref-riser-orders {guarded risers go first whatever the order of the wishes} -body {
    list [lindex [::dancap::cell::tco_rref::riser_slots {s1_on 10 ft1 10} {ft1}] 0] \
        [lindex [::dancap::cell::tco_rref::riser_slots {ft1 10 s1_on 10} {ft1}] 0]
} -result {{ft1 10 s1_on 12} {ft1 10 s1_on 12}}

test rref-riser-two-guarded {a second guarded riser wishing the same slot moves until its own shields are free} -body {
    lassign [::dancap::cell::tco_rref::riser_slots {ft1 10 ft2 10} {ft1 ft2}] slots shields
    list $slots $shields
} -result {{ft1 10 ft2 13} {ft1 {9 11} ft2 {12 14}}}

test rref-riser-garbled {a wished slot that is no whole number fails} -body {
    ::dancap::cell::tco_rref::riser_slots {ft1 10.5} {ft1}
} -returnCodes error -match glob -result {*'10.5' of ft1 is no whole number}

# Bound of the charge per cycle, fC: the steering left 2.3 fC at tt, 27 C
set toggle_bound 0.5

test rref-toggle-r2 {R2's fine leg moves less than 0.5 fC a cycle out of V_FB at tt, 27 C} -body {
    lassign [toggle_fc $start 2] vfb vbuf
    puts "rref: R2 fine leg $vfb fC a cycle out of V_FB, $vbuf fC out of V_BUF"
    expr {abs($vfb) < $toggle_bound}
} -result 1

test rref-toggle-r3 {R3's fine leg moves less than 0.5 fC a cycle out of V_FB at tt, 27 C} -body {
    lassign [toggle_fc $start 3] vfb vbuf
    puts "rref: R3 fine leg $vfb fC a cycle out of V_FB, $vbuf fC out of V_BUF"
    expr {abs($vfb) < $toggle_bound}
} -result 1

# Hand: the V_BUF switch at half width leaves half of the channel difference,
# (1/2) W/2 L Cox (VDD - V_FB - V_T) = 0.5 x 4.25 um x 0.15 um x 8.32 fF/um2 x 0.77 V
# = 2.04 fC, on the leg end, which V_FB gives and V_BUF takes back
test rref-toggle-unbalanced {a V_BUF switch of half width puts R2 past the bound by the hand charge, into V_FB, out of V_BUF} -body {
    set sizing $start
    dict set sizing paths 2 switch bypass [format %.2f [expr {[dict get $start paths 2 switch steer] / 2}]]
    lassign [toggle_fc $sizing 2] vfb vbuf
    puts "rref: unbalanced R2 fine leg $vfb fC a cycle out of V_FB, $vbuf fC out of V_BUF"
    set hand [expr {0.5 * [dict get $start paths 2 switch steer] / 2 * 0.15 * 8.32 * 0.77}]
    list [expr {abs($vfb) > $toggle_bound}] [expr {$vfb < 0 && $vbuf > 0}] \
        [expr {-$vfb > 0.6 * $hand && -$vfb < 1.5 * $hand}] [expr {abs($vfb + $vbuf) < 0.2 * $vbuf}]
} -result {1 1 1 1}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
