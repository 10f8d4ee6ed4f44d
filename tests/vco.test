# VCO table reader and bench tests

source [file join [file dirname [info script]] common.tcl]
source [file join $root lib dancap cell tco_vco.tcl]

set vco ::dancap::cell::tco_vco
set f_out 8e6

# Return a made-up table row set from {vc f} pairs, 1 uA each
proc rows_of {pairs} {
    return [lmap {vc f} $pairs {list $vc $f 1e-6}]
}

# Return raw figures of one point from its edge times
proc raw_point {tag rises times} {
    set raw [dict create $tag.rises $rises $tag.idd 5e-6]
    set index 0
    foreach time $times {
        dict set raw $tag.e[incr index] $time
    }
    return $raw
}

puts "vco: table reader"

test vco-rising-wave {edges of a made-up trapezoid at 8 MHz fall at the half-way times} -body {
    # Rise from 0 to 1.8 V over 10 ns from each 125 ns start
    set times {}
    set values {}
    for {set cycle 0} {$cycle < 4} {incr cycle} {
        set start [expr {$cycle * 125e-9}]
        lappend times $start [expr {$start + 10e-9}] [expr {$start + 60e-9}] [expr {$start + 70e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    set edges [${vco}::rising $times $values 0.9]
    list [lmap edge $edges {format %.3f [expr {$edge * 1e9}]}] [format %.6g [${vco}::frequency $edges]]
} -result {{5.000 130.000 255.000 380.000} 8e+06}

test vco-rising-garbled {a waveform sample with no number fails} -body {
    ${vco}::rising {0 1e-9 2e-9} {0 x 1.8} 0.9
} -returnCodes error -match glob -result {*has no number*}

test vco-rising-backwards {a waveform whose time steps back fails} -body {
    ${vco}::rising {0 2e-9 1e-9} {0 0.5 1.8} 0.9
} -returnCodes error -match glob -result {*does not increase*}

test vco-frequency-edges {four edges 100 ns apart give 10 MHz} -body {
    format %.6g [${vco}::frequency {1e-7 2e-7 3e-7 4e-7}]
} -result 1e+07

test vco-frequency-unordered {edges out of order fail} -body {
    ${vco}::frequency {1e-7 3e-7 2e-7 4e-7}
} -returnCodes error -match glob -result {*do not increase*}

test vco-frequency-few {two edges are too few} -body {
    ${vco}::frequency {1e-7 2e-7}
} -returnCodes error -match glob -result {*three or more edges*}

test vco-frequency-inside {periods of 100 and 109 ns lie inside the spread limit} -body {
    format %.4g [${vco}::frequency {0 1e-7 2.09e-7}]
} -result 9.569e+06

test vco-frequency-irregular {periods of 100 and 111 ns are just past the spread limit} -body {
    ${vco}::frequency {0 1e-7 2.11e-7}
} -returnCodes error -match glob -result {*has not settled*}

test vco-frequency-garbled {an edge time with no number fails} -body {
    ${vco}::frequency {1e-7 2e-7 nan?}
} -returnCodes error -match glob -result {*has no number*}

test vco-point-missing {a point without its current fails} -body {
    set raw [raw_point p 11 {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7}]
    ${vco}::point [dict remove $raw p.idd] p
} -returnCodes error -match glob -result {*lacks p.idd*}

test vco-point-garbled {a garbled edge figure fails} -body {
    set raw [raw_point p 11 {1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7}]
    dict set raw p.e3 3e-7x
    ${vco}::point $raw p
} -returnCodes error -match glob -result {*has no number*}

test vco-point-stopped {too few rising edges read as a stopped ring, F = 0} -body {
    ${vco}::point [raw_point p 10 {-1 -1 -1 -1 -1 -1 -1 -1}] p
} -result {0.0 5e-6}

test vco-point-running {eleven edges give the frequency of the measured eight} -body {
    lassign [${vco}::point [raw_point p 11 {1e-7 2.25e-7 3.5e-7 4.75e-7 6e-7 7.25e-7 8.5e-7 9.75e-7}] p] f idd
    format %.6g $f
} -result 8e+06

test vco-kvco-rising {K_VCO of a made-up table is 8 MHz/V in either order} -body {
    set up [rows_of {0 4e6 0.5 8e6 1.0 12e6}]
    list [${vco}::kvco $up] [${vco}::kvco [lreverse $up]]
} -result {{{0.25 8000000.0} {0.75 8000000.0}} {{0.25 8000000.0} {0.75 8000000.0}}}

test vco-kvco-falling {a falling table gives a negative K_VCO and sign -1} -body {
    set down [rows_of {0 12e6 0.5 8e6 1.0 4e6}]
    list [lindex [${vco}::kvco $down] 0 1] [${vco}::sign $down]
} -result {-8000000.0 -1}

test vco-kvco-garbled {a garbled table row fails} -body {
    ${vco}::kvco {{0 4e6 1e-6} {0.5 8e6x 1e-6}}
} -returnCodes error -match glob -result {*has no number*}

test vco-kvco-twice {a table holding one V_C twice fails} -body {
    ${vco}::kvco [rows_of {0.5 4e6 0.5 8e6}]
} -returnCodes error -match glob -result {*twice*}

test vco-sign-mixed {a curve that rises then falls fails} -body {
    ${vco}::sign [rows_of {0 4e6 0.5 8e6 1.0 7e6}]
} -returnCodes error -match glob -result {*changes sign*}

test vco-sign-mixed-reversed {a curve that falls then rises fails} -body {
    ${vco}::sign [rows_of {0 8e6 0.5 4e6 1.0 7e6}]
} -returnCodes error -match glob -result {*changes sign*}

test vco-sign-flat {a curve that never moves fails} -body {
    ${vco}::sign [rows_of {0 4e6 0.5 4e6 1.0 4e6}]
} -returnCodes error -match glob -result {*zero*}

test vco-sign-noise {a step back of 0.1 % in the flat part still counts as rising} -body {
    ${vco}::sign [rows_of {0 4e6 0.1 3.996e6 0.5 8e6 1.0 12e6}]
} -result 1

test vco-summary {lock point, K_VCO and current where F = F_OUT} -body {
    set rows {{0 4e6 2e-6} {0.5 6e6 4e-6} {1.0 10e6 8e-6} {1.5 14e6 12e-6}}
    set figures [${vco}::summary $rows $f_out]
    list [format %.3f [dict get $figures lock]] [format %.3g [dict get $figures kvco]] \
        [format %.3g [dict get $figures idd]] [format %.3g [dict get $figures floor]] [format %.3g [dict get $figures top]]
} -result {0.750 8e+06 6e-06 4e+06 1.4e+07}

puts "vco: range checks"

# Return a one-corner table set whose rails read low and high
proc table_with {low high} {
    return [dict create tt [dict create 27 [rows_of [list 0 $low 0.9 8e6 1.8 $high]]]]
}

test vco-range-covers {4.79 to 12.81 MHz covers 0.6 to 1.6 F_OUT} -body {
    ${vco}::misses [table_with 4.79e6 12.81e6] $f_out {0.6 1.6}
} -result {}

test vco-range-low-miss {a floor of 4.81 MHz misses 0.6 F_OUT by a little} -body {
    ${vco}::misses [table_with 4.81e6 12.81e6] $f_out {0.6 1.6}
} -match glob -result {{tt at 27 C: least F 4.810 MHz is above 4.800 MHz}}

test vco-range-high-miss {a top of 12.79 MHz misses 1.6 F_OUT by a little} -body {
    ${vco}::misses [table_with 4.79e6 12.79e6] $f_out {0.6 1.6}
} -result {{tt at 27 C: greatest F 12.790 MHz is below 12.800 MHz}}

test vco-range-falling {a falling curve is judged on its rails the other way round} -body {
    ${vco}::misses [table_with 12.81e6 4.79e6] $f_out {0.6 1.6}
} -result {}

test vco-range-stopped {a ring stopped at V_C = 0 misses} -body {
    ${vco}::misses [table_with 0.0 12.81e6] $f_out {0.6 1.6}
} -match glob -result {*ring stops*}

test vco-range-worst {the one temperature that misses is named, in either order} -body {
    set good [rows_of {0 4e6 0.9 8e6 1.8 14e6}]
    set bad [rows_of {0 5e6 0.9 8e6 1.8 14e6}]
    list [${vco}::misses [dict create ss [dict create -40 $good 125 $bad]] $f_out {0.6 1.6}] \
        [${vco}::misses [dict create ss [dict create -40 $bad 125 $good]] $f_out {0.6 1.6}]
} -result {{{ss at 125 C: least F 5.000 MHz is above 4.800 MHz}} {{ss at -40 C: least F 5.000 MHz is above 4.800 MHz}}}

test vco-size-none {sizing fails with the misses when no candidate covers the range} -setup {
    rename ${vco}::tables ${vco}::tables_real
    proc ${vco}::tables {design sizing {corners ""}} {
        return [table_with 5e6 14e6]
    }
} -body {
    ${vco}::size $design_input
} -cleanup {
    rename ${vco}::tables {}
    rename ${vco}::tables_real ${vco}::tables
} -returnCodes error -match glob -result {tco_vco sizing: no candidate covers 0.6 to 1.6 F_OUT*candidate 1: tt at 27 C: least F 5.000 MHz*}

test vco-size-picks {sizing picks the first candidate that covers, with its table} -setup {
    rename ${vco}::tables ${vco}::tables_real
    proc ${vco}::tables {design sizing {corners ""}} {
        return [table_with 4e6 14e6]
    }
} -body {
    set sizing [${vco}::size $design_input]
    list [dict get $sizing stages] [dict get $sizing inv_l] [dict exists $sizing tables tt 27]
} -cleanup {
    rename ${vco}::tables {}
    rename ${vco}::tables_real ${vco}::tables
} -result {5 0.5 1}

puts "vco: netlist"

set sizing [${vco}::sizing_of [lindex [set ${vco}::candidates] 0]]
set text [${vco}::netlist $sizing]

test vco-netlist-ports {the subcircuit has the ports in order} -body {
    regexp -line -inline {^\.subckt .*$} $text
} -result {{.subckt tco_vco VDD VSS VC EN CKSEL CKEXT CKOUT}}

test vco-netlist-kit-only {every element is a kit transistor} -body {
    set others {}
    foreach line [split $text \n] {
        if {[string match {[*.]*} $line] || $line eq ""} continue
        if {![regexp {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8 } $line]} {
            lappend others $line
        }
    }
    set others
} -result {}

test vco-netlist-fingers {the layout check finds every device at its finger count} -body {
    ::dancap::cell::tco_bias::check_parts $sizing [::dancap::cell::tco_bias::parts $text]
} -result {}

test vco-wiring-table-only {the table copy carries one wiring capacitor per ring node, the cell none} -body {
    set wired [${vco}::with_wiring $text [dict get $sizing stages]]
    list [regexp -all -line {^C} $text] [regexp -all -line {^Cwire[0-9]+ ring[0-9]+ VSS } $wired] \
        [regexp -line {^\.ends tco_vco$} [lindex [split [string trim $wired] \n] end]]
} -result {0 5 1}

test vco-wiring-no-ends {a netlist without its .ends line fails} -body {
    ${vco}::with_wiring ".subckt tco_vco VDD VSS\n" 5
} -returnCodes error -match glob -result {*no .ends*}

test vco-bench-outside-signoff {the floor bench run without signoff's settings fails} -body {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root benches vco.tcl] 2>@1} output]
    list $code [string match {*SIGNOFF_HEADER is not set*} $output]
} -result {1 1}

puts "vco: ngspice runs"

set vdd [dict get $design_input vdd]

test vco-second-run {the table's F and I_DD at tt, 27 C, V_C = 0.9 V agree with a 40-period waveform within 2 % and 5 %} -body {
    set prelude "[::dancap::kit::models sky130A tt]\n[${vco}::with_wiring $text [dict get $sizing stages]]"
    set raw [::dancap::runner::run vco-point [${vco}::deck "tco_vco point" $prelude $vdd {27} {0.9}] \
        [${vco}::figures 1 1] [::dancap::build runs vco-point]]
    lassign [${vco}::point $raw t0.v0] table table_idd
    lassign [${vco}::waveform_frequency vco-wave $prelude $vdd 27 0.9 [::dancap::build runs vco-wave] 40 $table] second second_idd
    puts "vco: table [format %.4f [expr {$table / 1e6}]] MHz [format %.3f [expr {$table_idd * 1e6}]] uA,\
        waveform [format %.4f [expr {$second / 1e6}]] MHz [format %.3f [expr {$second_idd * 1e6}]] uA"
    list [expr {$table > 1e6 && abs($table / $second - 1.0) < 0.02}] [expr {abs($table_idd / $second_idd - 1.0) < 0.05}]
} -result {1 1}

test vco-kvco-second-run {K_VCO from 0.8 to 0.9 V at tt, 27 C agrees with two waveform runs within 5 %} -body {
    set prelude "[::dancap::kit::models sky130A tt]\n[${vco}::with_wiring $text [dict get $sizing stages]]"
    set raw [::dancap::runner::run vco-pair [${vco}::deck "tco_vco pair" $prelude $vdd {27} {0.8 0.9}] \
        [${vco}::figures 1 2] [::dancap::build runs vco-pair]]
    set rows [${vco}::fit {27} {0.8 0.9} $raw]
    set table [lindex [${vco}::kvco [dict get $rows 27]] 0 1]
    set waves {}
    foreach vc {0.8 0.9} row [dict get $rows 27] {
        lappend waves [lindex [${vco}::waveform_frequency vco-wave-$vc $prelude $vdd 27 $vc \
            [::dancap::build runs vco-wave-$vc] 40 [lindex $row 1]] 0]
    }
    set second [expr {([lindex $waves 1] - [lindex $waves 0]) / 0.1}]
    puts "vco: K_VCO table [format %.2f [expr {$table / 1e6}]] MHz/V, waveforms [format %.2f [expr {$second / 1e6}]] MHz/V"
    expr {$table > 0 && abs($table / $second - 1.0) < 0.05}
} -result 1

test vco-floor-ss-cold {at ss and -40 C the ring runs with V_C at 0 and at VDD} -body {
    set prelude "[::dancap::kit::models sky130A ss]\n[${vco}::with_wiring $text [dict get $sizing stages]]"
    lassign [${vco}::floor_bench vco-floor $prelude $vdd {-40} [::dancap::build runs vco-floor]] least where table
    set rows [dict get $table -40]
    puts "vco: least F [format %.3f [expr {$least / 1e6}]] MHz at $where"
    list [expr {[lindex $rows 0 1] > 0}] [expr {[lindex $rows 1 1] > [lindex $rows 0 1]}] [expr {$least > 0}]
} -result {1 1 1}

test vco-select {CKSEL high passes CKEXT and stops the ring, EN low holds CKOUT low} -body {
    set deck [join [list "* tco_vco clock select" [::dancap::kit::models sky130A tt] \
        [${vco}::with_wiring $text [dict get $sizing stages]] \
        "Vdd vdd 0 $vdd" "Vvc vc 0 0.9" \
        "Ven en 0 PWL(0 $vdd 400n $vdd 400.1n 0)" \
        "Vsel cksel 0 PWL(0 $vdd 200n $vdd 200.1n 0)" \
        "Vext ckext 0 PULSE(0 $vdd 10n 0.1n 0.1n 24.9n 50n)" \
        "Xvco vdd 0 vc en cksel ckext ckout tco_vco" "Cload ckout 0 10f" \
        ".control" "tran 0.1n 600n 0 0.5n" \
        "meas tran e1 when v(ckout)=0.9 rise=1" "meas tran e4 when v(ckout)=0.9 rise=4" \
        "let ext_period = (e4 - e1) / 3" \
        "meas tran held_ring pp v(xvco.ring1) from=100n to=195n" \
        "meas tran free_ring pp v(xvco.ring1) from=250n to=395n" \
        "meas tran off_ring pp v(xvco.ring1) from=500n to=600n" \
        "meas tran off_ck max v(ckout) from=450n to=600n" \
        {echo "dancap ext_period = $&ext_period"} {echo "dancap held_ring = $&held_ring"} \
        {echo "dancap free_ring = $&free_ring"} {echo "dancap off_ring = $&off_ring"} \
        {echo "dancap off_ck = $&off_ck"} ".endc" ".end"] \n]
    set figures [::dancap::runner::run vco-select "$deck\n" {ext_period held_ring free_ring off_ring off_ck} \
        [::dancap::build runs vco-select]]
    puts "vco: select figures $figures"
    list [expr {abs([dict get $figures ext_period] / 50e-9 - 1.0) < 0.01}] \
        [expr {[dict get $figures held_ring] < 0.05}] [expr {[dict get $figures free_ring] > 1.5}] \
        [expr {[dict get $figures off_ring] < 0.05}] [expr {[dict get $figures off_ck] < 0.05}]
} -result {1 1 1 1 1}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
