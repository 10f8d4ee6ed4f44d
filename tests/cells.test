# Passive cell sizing and netlist tests

source [file join [file dirname [info script]] common.tcl]

foreach cell {tco_cfb tco_vref} {
    if {![namespace exists ::dancap::cell::$cell]} {
        source [file join $root lib dancap cell $cell.tcl]
    }
}

proc design_with {changes} {
    return [dict merge $::design_input $changes]
}

# Return the relative step of C_FB from rounding the unit side to 0.01 um
proc quantization {side} {
    return [expr {2 * 0.005 / ($side + 0.15)}]
}

# Return the subcircuit header and the unit lines of a vref netlist
proc vref_units {text} {
    set header [lindex [regexp -inline -line {^\.subckt .*$} $text] 0]
    set units [regexp -all -inline -line "^X(R\\S+) (\\S+) (\\S+) (\\S+) [::dancap::kit::device xhigh] L=(\\S+)$" $text]
    return [list $header $units]
}

# C_FB sizing

test cells-cfb-hand {C_FB at ratio 64 is 64 x 416.7 fF within the unit quantization, from 16 units of 28.72 um} -body {
    puts "tests: sizing tco_cfb at ratio 64"
    set sizing [::dancap::cell::tco_cfb::size $design_input 64]
    set hand [expr {64 * 125e-9 / (3 * 100e3)}]
    list [dict get $sizing units] [dict get $sizing side] \
        [expr {abs([dict get $sizing cfb] / $hand - 1.0) <= [quantization [dict get $sizing side]]}] \
        [dict get $sizing cr_source]
} -result {16 28.72 1 {target T/(3 R_REF)}}

test cells-cfb-ratios {ratios 16, 64 and 128 give 2 x 2, 4 x 4 and 5 x 6 units} -body {
    lmap ratio {16 64 128} {
        set sizing [::dancap::cell::tco_cfb::size $design_input $ratio]
        list [dict get $sizing units] [dict get $sizing rows] [dict get $sizing columns]
    }
} -result {{4 2 2} {16 4 4} {30 5 6}}

test cells-cfb-largest-unit {no unit exceeds 30 um at ratio 128} -body {
    set sizing [::dancap::cell::tco_cfb::size $design_input 128]
    expr {[dict get $sizing side] <= 30.0}
} -result 1

test cells-cfb-zero {a ratio of 0 gives no units and fails} -body {
    ::dancap::cell::tco_cfb::size $design_input 0
} -returnCodes error -match glob -result {the C_FB/C_R ratio must be a positive number*}

test cells-cfb-negative {a negative ratio fails} -body {
    ::dancap::cell::tco_cfb::size $design_input -64
} -returnCodes error -match glob -result {the C_FB/C_R ratio must be a positive number*}

test cells-cfb-garbled {a ratio that is no number fails} -body {
    ::dancap::cell::tco_cfb::size $design_input 6x4
} -returnCodes error -match glob -result {the C_FB/C_R ratio must be a positive number, not '6x4'}

test cells-cfb-units-garbled {a capacitance that is no number gives no units and fails} -body {
    ::dancap::cell::tco_cfb::units_for {}
} -returnCodes error -match glob -result {*the ratio gives no units}

test cells-cfb-unit-too-small {a ratio whose unit rounds to 1.99 um fails} -body {
    ::dancap::cell::tco_cfb::size $design_input 0.02198
} -returnCodes error -match glob -result {*needs a unit of 1.99 um, below the least MIM side of 2.0 um}

test cells-cfb-unit-least {a ratio whose unit rounds to 2.01 um passes} -body {
    dict get [::dancap::cell::tco_cfb::size $design_input 0.0224] side
} -result 2.01

test cells-cfb-bench-tt {the AC bench reads the schematic array at tt within 3 % of the sizing's C_FB, the kit's 2 fF/um2} -body {
    puts "tests: tco_cfb capacitance bench at tt"
    set sizing [::dancap::cell::tco_cfb::size $design_input 64]
    set read [dict get [::dancap::cell::tco_cfb::bench $design_input [::dancap::cell::tco_cfb::netlist $sizing] tt] tt]
    puts "tests: C_FB reads [format %.3f [expr {1e12 * $read}]] pF, the sizing gives [format %.3f [expr {1e12 * [dict get $sizing cfb]}]] pF"
    expr {abs($read / [dict get $sizing cfb] - 1.0) < 0.03}
} -result 1

test cells-cfb-reading-missing {a bench run without its loss figure fails} -body {
    ::dancap::cell::tco_cfb::reading {cfb 2e-11}
} -returnCodes error -match glob -result {*figure loss is missing*}

test cells-cfb-reading-negative {a C_FB reading of zero fails} -body {
    ::dancap::cell::tco_cfb::reading {cfb 0 loss 0}
} -returnCodes error -match glob -result {*not a capacitance}

test cells-cfb-reading-lossy {a reading just past 1 % resistive current fails, and just under passes} -body {
    list [catch {::dancap::cell::tco_cfb::reading {cfb 2e-11 loss 0.0101}}] \
        [::dancap::cell::tco_cfb::reading {cfb 2e-11 loss 0.0099}]
} -result {1 2e-11}

test cells-cfb-cr-from-scr {C_R comes from a tco_scr sizing of the same design input} -setup {
    ::dancap::save_sizing tco_scr $design_input {corners {tt {27 {ceff 4.2e-13}}}}
} -body {
    ::dancap::cell::tco_cfb::cr $design_input
} -cleanup {
    file delete [::dancap::build sizing tco_scr.tcl]
} -result {4.2e-13 {tco_scr sizing, tt 27 C}}

test cells-cfb-cr-stale {a tco_scr sizing of another design input fails} -setup {
    ::dancap::save_sizing tco_scr [design_with {cfb_ratio 32}] {corners {tt {27 {ceff 4.2e-13}}}}
} -body {
    ::dancap::cell::tco_cfb::cr $design_input
} -cleanup {
    file delete [::dancap::build sizing tco_scr.tcl]
} -returnCodes error -match glob -result {*written for another design input*}

test cells-cfb-cr-missing {a tco_scr sizing without C_R at tt, 27 C fails} -setup {
    ::dancap::save_sizing tco_scr $design_input {corners {tt {125 {ceff 4.2e-13}}}}
} -body {
    ::dancap::cell::tco_cfb::cr $design_input
} -cleanup {
    file delete [::dancap::build sizing tco_scr.tcl]
} -returnCodes error -result {the tco_scr sizing has no C_R at tt, 27 C}

test cells-cfb-netlist {the netlist holds one MIM per unit between VFB and VSS} -body {
    set text [::dancap::cell::tco_cfb::netlist [::dancap::cell::tco_cfb::size $design_input 64]]
    set mim [::dancap::kit::device mim]
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] \
        [llength [regexp -all -inline -line "^XC\\d+ VFB VSS $mim W=28.72 L=28.72$" $text]] \
        [llength [regexp -all -inline -line {^X} $text]]
} -result {{.subckt tco_cfb VFB VSS} 16 16}

test cells-cfb-report {the report gives C_FB, the units and the ratio} -body {
    set report [::dancap::cell::tco_cfb::report [::dancap::cell::tco_cfb::size $design_input 64]]
    list [regexp {C_FB\s+26\.67\d pF} $report] [regexp {units\s+16, 4 rows of 4, 28\.72 x 28\.72 um} $report] \
        [regexp {ratio\s+64 set} $report]
} -result {1 1 1}

# V_REF sizing

test cells-vref-centroid {the 3R_D and R_D units share a centroid, and the dummies sit at the ends} -body {
    set slots $::dancap::cell::tco_vref::slots
    set sums {A 0 B 0}
    set counts {A 0 B 0}
    set index 0
    foreach name $slots {
        set group [string index $name 1]
        if {$group in {A B}} {
            dict incr sums $group $index
            dict incr counts $group
        }
        incr index
    }
    list [expr {double([dict get $sums A]) / [dict get $counts A]}] \
        [expr {double([dict get $sums B]) / [dict get $counts B]}] \
        [dict get $counts A] [dict get $counts B] [lindex $slots 0] [lindex $slots end]
} -result {4.5 4.5 6 2 RX1 RX2}

test cells-vref-length-hand {73545 ohm at 10 um and 294820 ohm at 40 um give 250 kohm at 33.92 um} -body {
    ::dancap::cell::tco_vref::unit_length 250e3 {{10.0 73545} {40.0 294820}}
} -result 33.92

test cells-vref-length-flat {a fit that does not grow with length fails} -body {
    ::dancap::cell::tco_vref::unit_length 250e3 {{10.0 73545} {40.0 73545}}
} -returnCodes error -match glob -result {*do not grow with length}

test cells-vref-length-garbled {a missing fitted value fails} -body {
    ::dancap::cell::tco_vref::unit_length 250e3 {{10.0 73545} {40.0}}
} -returnCodes error -match glob -result {unit length needs numbers*}

test cells-vref-length-short {a unit shorter than 0.5 um fails} -body {
    ::dancap::cell::tco_vref::unit_length 1000 {{10.0 73545} {40.0 294820}}
} -returnCodes error -match glob -result {*below the 0.5 um least length}

test cells-vref-decoupling {3.5 pF takes two units of 29.43 um} -body {
    set decouple [::dancap::cell::tco_vref::decoupling_units 3.5e-12]
    list [dict get $decouple units] [dict get $decouple side] [format %.3f [expr {[dict get $decouple capacitance] * 1e12}]]
} -result {2 29.43 3.500}

test cells-vref-decoupling-garbled {a decoupling that is no number fails} -body {
    ::dancap::cell::tco_vref::decoupling_units 3.5p
} -returnCodes error -match glob -result {decoupling capacitance must be a positive number*}

test cells-vref-size {one ngspice fit gives 73.5 kohm at 10 um and a 250 kohm unit for 0.9 uA} -body {
    puts "tests: sizing tco_vref with one ngspice run"
    set ::vref_sizing [::dancap::cell::tco_vref::size $design_input]
    set fit [lindex [dict get $::vref_sizing fit] 0]
    list [expr {abs([lindex $fit 1] / 73.5e3 - 1.0) < 0.01}] \
        [expr {abs([dict get $::vref_sizing unit r] / 250e3 - 1.0) < 1e-3}] \
        [format %.3f [expr {[dict get $::vref_sizing current] * 1e6}]]
} -result {1 1 0.900}

test cells-vref-corner {the corner frequency is 1/(2 pi 1.5 R_u C_D), about 121 kHz} -body {
    set hand [expr {1.0 / (2 * acos(-1) * 1.5 * 250e3 * 3.5e-12)}]
    expr {abs([dict get $::vref_sizing corner_hz] / $hand - 1.0) < 2e-3}
} -result 1

test cells-vref-netlist {the netlist holds exactly 8 active units and 2 dummies, ports VDD VSS VREF} -body {
    lassign [vref_units [::dancap::cell::tco_vref::netlist $::vref_sizing]] header units
    set active 0
    set dummies 0
    foreach {line name r0 r1 sub length} $units {
        if {$r0 eq "VSS" && $r1 eq "VSS"} {
            incr dummies
        } else {
            incr active
        }
    }
    list $header $active $dummies
} -result {{.subckt tco_vref VDD VSS VREF} 8 2}

test cells-vref-chains {six units run in series from VDD to VREF and two from VREF to VSS} -body {
    lassign [vref_units [::dancap::cell::tco_vref::netlist $::vref_sizing]] header units
    set next [dict create]
    foreach {line name r0 r1 sub length} $units {
        if {$r0 ne $r1} {
            dict set next $r0 $r1
        }
    }
    set counts {}
    foreach {from to} {VDD VREF VREF VSS} {
        set node $from
        set steps 0
        while {$node ne $to && $steps < 10} {
            set node [dict get $next $node]
            incr steps
        }
        lappend counts $steps
    }
    set counts
} -result {6 2}

test cells-vref-farthest-orders {the point farthest from a quarter wins, in either order} -body {
    set low {tt 27 1.8 0.2499 1e-6}
    set high {ss -40 1.62 0.2503 1e-6}
    list [lindex [::dancap::cell::tco_vref::farthest [list $low $high]] 3] \
        [lindex [::dancap::cell::tco_vref::farthest [list $high $low]] 3]
} -result {0.2503 0.2503}

test cells-vref-farthest-sign {a low ratio wins over a nearer high one} -body {
    lindex [::dancap::cell::tco_vref::farthest {{tt 27 1.8 0.2501 1e-6} {ff 125 1.98 0.2497 1e-6}}] 3
} -result 0.2497

test cells-vref-farthest-garbled {a ratio that is no number fails} -body {
    ::dancap::cell::tco_vref::farthest {{tt 27 1.8 0.25 1e-6} {ss -40 1.62 nan? 1e-6}}
} -returnCodes error -match glob -result {*is no number*}

test cells-vref-farthest-empty {no results fail} -body {
    ::dancap::cell::tco_vref::farthest {}
} -returnCodes error -result {V_REF/VDD: no results}

test cells-vref-schematic {V_REF/VDD of the schematic at tt, 27 C, 1.8 V is a quarter within 0.1 %, at the sized current} -body {
    puts "tests: running the V_REF bench on the schematic"
    set results [::dancap::cell::tco_vref::bench $design_input [::dancap::cell::tco_vref::netlist $::vref_sizing] \
        schematic tt 27 1.8]
    lassign [lindex $results 0] corner temp supply ratio current
    puts "tests: V_REF/VDD [format %.6f $ratio], [format %.4f [expr {$current * 1e6}]] uA"
    list [llength $results] [expr {abs($ratio / 0.25 - 1.0) < 1e-3}] \
        [expr {abs($current / [dict get $::vref_sizing current] - 1.0) < 0.01}]
} -result {1 1 1}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
