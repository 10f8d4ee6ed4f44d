# Switch table tests

source [file join [file dirname [info script]] common.tcl]

set design [dict merge [::dancap::design::read [file join $root design tco.tcl]] {switch_w {1.0} steer_w {0.42}}]

# Return raw table figures for an exact delay and tail at every temperature
proc raw_for {delay tau} {
    set period 125e-9
    set raw [dict create]
    foreach ti {0 1 2} {
        set tag t$ti.w0
        foreach path {c s} start [list [expr {$period + 50e-12}] [expr {2 * $period + 50e-12}]] {
            dict set raw $tag.t${path}1 [expr {$start + $delay + $tau * log(20.0)}]
            dict set raw $tag.t${path}2 [expr {$start + $delay + $tau * log(200.0)}]
        }
        foreach {name value} {ron_n 1500 ron_p 4000 ceff 4.2e-13 cmim 4.17e-13 leak_plain 1e-14 v0c 0.45 v0s 1.8 s0.leak 1e-14} {
            dict set raw $tag.$name $value
        }
    }
    return $raw
}

test tables-fit {an exact exponential gives back its delay and tail} -body {
    set table [::dancap::tables::fit $design [raw_for 2e-9 3e-9]]
    set charge [dict get $table 125 1.0 charge]
    list [format %.4g [dict get $charge delay]] [format %.4g [dict get $charge tau]]
} -result {2e-09 3e-09}

test tables-fit-missing {a missing figure is an error} -body {
    ::dancap::tables::fit $design [dict remove [raw_for 2e-9 3e-9] t2.w0.ts2]
} -returnCodes error -match glob -result {switch table lacks a number for t2.w0.ts2}

test tables-fit-garbled {a figure that is no number is an error} -body {
    ::dancap::tables::fit $design [dict replace [raw_for 2e-9 3e-9] t1.w0.ceff oops]
} -returnCodes error -match glob -result {switch table lacks a number for t1.w0.ceff}

test tables-fit-no-tail {a tail that does not fall is an error} -body {
    set raw [raw_for 2e-9 3e-9]
    dict set raw t0.w0.tc2 [dict get $raw t0.w0.tc1]
    ::dancap::tables::fit $design $raw
} -returnCodes error -match glob -result {*charge path gives no settling tail}

test tables-mim-side {the MIM side for 0.4167 pF follows 2 fF/um2 with 0.15 um added} -body {
    format %.2f [::dancap::tables::mim_side [expr {125e-9 / 300e3}]]
} -result 14.28

# Read the timing of every gate phase of a table deck: name {low high start rise fall width period}
proc phases {deck} {
    set found {}
    foreach line [split $deck \n] {
        if {[regexp {^(Vg\w+) \w+ 0 PULSE\((.*)\)$} $line -> name fields]} {
            dict set found $name [regexp -all -inline {\S+} $fields]
        }
    }
    return $found
}

test tables-deck-phases {each gate phase starts on its period edge and lasts the phase less one edge} -body {
    set deck [::dancap::tables::deck $design tt 14.24]
    set phases [phases $deck]
    set wrong {}
    foreach {name start} {Vgs 0 Vgcs 0 Vgxn 0 Vgc {{period}} Vgss {{period}} Vgxp {{period}}} {
        if {![dict exists $phases $name]} {
            lappend wrong "$name missing"
            continue
        }
        lassign [dict get $phases $name] low high begin rise fall width repeat
        if {$begin ne $start || $rise ne "{edge}" || $fall ne "{edge}" || $width ne "{phase-edge}" || $repeat ne "{2*period}"} {
            lappend wrong "$name: [dict get $phases $name]"
        }
    }
    regexp -line {^\.param period=(\S+) phase=(\S+) edge=(\S+)$} $deck -> period phase edge
    list $wrong [format %.4g $period] [format %.4g $phase] [format %.4g $edge] [llength [dict keys $phases]]
} -result {{} 1.25e-07 1.24e-07 1e-10 6}

test tables-fit-start {the fit takes each tail from the middle of its gate edge} -body {
    # a tail that starts 200 ps late must read 200 ps more delay
    set early [::dancap::tables::fit $design [raw_for 2e-9 3e-9]]
    set late [::dancap::tables::fit $design [raw_for 2.2e-9 3e-9]]
    format %.4g [expr {[dict get $late 27 1.0 share delay] - [dict get $early 27 1.0 share delay]}]
} -result 2e-10

# Check the transient gamma once against a second simulation, the small-signal on-resistance
test tables-gamma-second-simulation {the fitted gamma at tt agrees with T_p/(2 R_on C) within 15 %} -body {
    set deck [::dancap::tables::deck $design tt 14.24]
    set table [::dancap::tables::fit $design [::dancap::runner::run tables-probe $deck [::dancap::tables::figures $design]]]
    set phase [expr {125e-9 - [dict get $design dead_time]}]
    set ratios {}
    foreach temp {-40 27 125} {
        set entry [dict get $table $temp 1.0]
        set point [::dancap::cell::tco_scr::point $entry 125e-9 [dict get $design dead_time]]
        set small_c [expr {$phase / (2.0 * [dict get $entry ron_p] * [dict get $entry ceff])}]
        set small_s [expr {$phase / (2.0 * [dict get $entry ron_n] * [dict get $entry ceff])}]
        lappend ratios [expr {[dict get $point gamma_charge] / $small_c}] [expr {[dict get $point gamma_share] / $small_s}]
    }
    puts "gamma over small-signal gamma: [lmap ratio $ratios {format %.3f $ratio}]"
    expr {[tcl::mathfunc::min {*}$ratios] > 0.85 && [tcl::mathfunc::max {*}$ratios] < 1.15}
} -result 1

file delete -force $::env(DANCAP_BUILD)
cleanupTests
