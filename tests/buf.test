# Buffer and bias cell tests

source [file join [file dirname [info script]] common.tcl]

set design [::dancap::design::read [file join $root design tco.tcl]]
set buffer [::dancap::cell::tco_buf::size $design]
set bias [::dancap::cell::tco_bias::size $design]

# Return the port list and the element lines of a subcircuit
proc subckt {text} {
    set ports {}
    set elements {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} continue
        if {$line eq "" || [string match {[*.]*} $line]} continue
        lappend elements $line
    }
    return [list $ports $elements]
}

# Return the models of the element lines; a line that is no kit instance is returned as is
proc models {elements} {
    set found {}
    foreach line $elements {
        if {![regexp {^X\S+\s+.*?\s(sky130_fd_pr__\S+)(\s|$)} $line -> model]} {
            lappend found "not a kit device: $line"
            continue
        }
        lappend found $model
    }
    return [lsort -unique $found]
}

set kit {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8
    sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__res_xhigh_po_0p35}

puts "buf.test: netlists"

test buf-ports {tco_buf has the ports VDD VSS VFB VBUF IBIAS in order} -body {
    lindex [subckt [::dancap::cell::tco_buf::netlist $buffer]] 0
} -result {VDD VSS VFB VBUF IBIAS}

test bias-ports {tco_bias has the ports VDD VSS EN IBIAS in order} -body {
    lindex [subckt [::dancap::cell::tco_bias::netlist $bias]] 0
} -result {VDD VSS EN IBIAS}

test buf-kit-only {every element of tco_buf is a kit device} -body {
    set models [models [lindex [subckt [::dancap::cell::tco_buf::netlist $buffer]] 1]]
    lmap model $models {expr {$model in $kit ? [continue] : $model}}
} -result {}

test bias-kit-only {every element of tco_bias is a kit device} -body {
    set models [models [lindex [subckt [::dancap::cell::tco_bias::netlist $bias]] 1]]
    lmap model $models {expr {$model in $kit ? [continue] : $model}}
} -result {}

test buf-kit-check-sees-ideal {an ideal element in a netlist is caught} -body {
    models {{XM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1} {R1 a b 1k}}
} -result {{not a kit device: R1 a b 1k} sky130_fd_pr__nfet_01v8}

test buf-fingers {every device of both cells has w, l and whole fingers} -body {
    set bad {}
    foreach sizing [list $buffer $bias] {
        dict for {name entry} [dict get $sizing devices] {
            foreach key {w l fingers} {
                if {![dict exists $entry $key]} { lappend bad $name.$key }
            }
            if {![string is integer -strict [dict get $entry fingers]]} { lappend bad $name.fingers }
        }
    }
    set bad
} -result {}

test buf-fingers-written {a device of n fingers is written as n instances} -body {
    set text [::dancap::cell::tco_buf::netlist $buffer]
    list [regexp -all -line {^XMTAIL_\d+ } $text] [dict get $buffer devices MTAIL fingers]
} -match glob -result {2 2}

test buf-missing-device {a sizing without a device is an error} -body {
    ::dancap::cell::tco_buf::netlist [dict remove $buffer devices]
} -returnCodes error -match glob -result {tco_buf sizing: device * is missing}

test buf-unknown-model {a device with no kit model is an error} -body {
    set broken $buffer
    dict set broken devices MOUT model ideal
    ::dancap::cell::tco_buf::netlist $broken
} -returnCodes error -result {tco_buf sizing: device MOUT has no kit model 'ideal'}

test buf-output-units {the output current covers the fine legs' largest draw with the NMOS share kept} -body {
    set i_sink [dict get $buffer i_sink]
    set units [dict get $buffer devices MOUT fingers]
    set have [expr {$units * $::dancap::cell::tco_buf::bias_low * (1.0 - $::dancap::cell::tco_buf::keep_share)}]
    set less [expr {($units - 1) * $::dancap::cell::tco_buf::bias_low * (1.0 - $::dancap::cell::tco_buf::keep_share)}]
    list [expr {abs($i_sink / 1.985e-6 - 1.0) < 0.01}] [expr {$have * 1e-6 >= $i_sink}] [expr {$less * 1e-6 < $i_sink}]
} -result {1 1 1}

test buf-pullup-units {the pull-up fingers cover the fine legs' largest draw at their own current per bias unit} -body {
    set i_sink [dict get $buffer i_sink]
    set units [dict get $buffer devices MLOAD fingers]
    set unit [expr {$::dancap::cell::tco_buf::pullup_gain * $::dancap::cell::tco_buf::bias_low * (1.0 - $::dancap::cell::tco_buf::keep_share)}]
    list $units [expr {$units * $unit * 1e-6 >= $i_sink}] [expr {($units - 1) * $unit * 1e-6 < $i_sink}] \
        [dict get $buffer devices MLOAD w] [dict get $buffer devices MLOAD l]
} -result {6 1 1 0.5 0.5}

test buf-pullup-gate {the pull-up's gate area is a third of the output NMOS's or less} -body {
    set devices [dict get $buffer devices]
    set area {{entry} {expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry fingers]}}}
    expr {[apply $area [dict get $devices MLOAD]] <= [apply $area [dict get $devices MOUT]] / 3.0 + 1e-9}
} -result 1

test buf-rb-load {with the class-AB pull-up, RB is at least twice the CC branch's impedance at 1 MHz, so it does not halve the first stage's gain} -setup {
    set saved $::dancap::cell::tco_buf::class_ab
    set ::dancap::cell::tco_buf::class_ab 1
} -body {
    set class_ab [::dancap::cell::tco_buf::size $design]
    set branch [expr {hypot([dict get $class_ab rz], 1.0 / (2 * acos(-1) * 1e6 * [dict get $class_ab cc]))}]
    expr {[dict get $class_ab rb] >= 2.0 * $branch}
} -cleanup {
    set ::dancap::cell::tco_buf::class_ab $saved
} -result 1

test buf-class-a {without the class-AB pull-up the buffer has no CK or RB and its pull-up gate is IBIAS} -body {
    set text [::dancap::cell::tco_buf::netlist $buffer]
    set fingers [regexp -all -inline -line {^XMLOAD\S* .*$} $text]
    set gated [regexp -all -inline -line {^XMLOAD\S* VBUF IBIAS VDD VDD .*$} $text]
    list [dict exists $buffer devices CK] [dict exists $buffer devices RB] \
        [expr {[llength $fingers] > 0 && [llength $gated] == [llength $fingers]}]
} -result {0 0 1}

test buf-output-units-grow {a larger fine leg asks for more output units} -body {
    set more [::dancap::cell::tco_buf::size [dict replace $design fine_fraction {0.125 0.25 0.25}]]
    expr {[dict get $more devices MOUT fingers] > [dict get $buffer devices MOUT fingers]}
} -result 1

test buf-mim-split {a capacitor beyond one 30 um square is split into equal fingers within it} -body {
    set one [::dancap::cell::tco_buf::mim 1.0e-12]
    set four [::dancap::cell::tco_buf::mim 6.65e-12]
    list [dict get $one fingers] [expr {[dict get $one w] <= 30.0}] [dict get $four fingers] \
        [expr {[dict get $four w] <= 30.0 && abs(4 * 2e-15 * [dict get $four w] ** 2 / 6.65e-12 - 1.0) < 0.01}]
} -result {1 1 4 1}

test buf-no-design-key {a design without the fine fractions is an error} -body {
    ::dancap::cell::tco_buf::size [dict remove $design fine_fraction]
} -returnCodes error -result {tco_buf sizing: the design has no fine_fraction}

puts "buf.test: figure pickers"

test buf-worst-last {the larger error wins when it comes last} -body {
    ::dancap::cell::tco_buf::worst_toggle {idd 1e-5 err_1 0.3e-3 err_2 -0.9e-3}
} -result {err_2 -0.9e-3}

test buf-worst-first {the larger error wins when it comes first} -body {
    ::dancap::cell::tco_buf::worst_toggle {err_2 -0.9e-3 err_1 0.3e-3 idd 1e-5}
} -result {err_2 -0.9e-3}

test buf-worst-sign {a negative error counts by its size} -body {
    list [::dancap::cell::tco_buf::worst_toggle {err_1 -0.5e-3 err_2 0.4e-3}] \
        [::dancap::cell::tco_buf::worst_toggle {err_1 0.4e-3 err_2 -0.5e-3}]
} -result {{err_1 -0.5e-3} {err_2 -0.5e-3}}

test buf-worst-garbled {a toggle figure that is no number is an error} -body {
    ::dancap::cell::tco_buf::worst_toggle {err_1 0.3e-3 err_2 abc}
} -returnCodes error -result {toggle figure err_2 = 'abc' has no number}

test buf-worst-empty {no toggle sample is an error} -body {
    ::dancap::cell::tco_buf::worst_toggle {idd 1e-5}
} -returnCodes error -result {toggle figures: no toggle sample}

test buf-limit-past {a toggle error just past 1 mV fails} -body {
    ::dancap::cell::tco_buf::check_toggle {tt_27 {worst 0.2e-3} ss_m40 {worst -1.001e-3}}
} -returnCodes error -match glob -result {*-1.001 mV at ss_m40*}

test buf-limit-within {a toggle error just within 1 mV passes} -body {
    ::dancap::cell::tco_buf::check_toggle {ss_m40 {worst -0.999e-3} tt_27 {worst 0.2e-3}}
} -result {ss_m40 -0.999e-3}

test buf-margin-both-orders {the least phase margin wins in either order} -body {
    set one {pm_source 45 ugf_source 5e7 gain1m_source 35 pm_sink 50 ugf_sink 5e7 gain1m_sink 35}
    set two {pm_source 50 ugf_source 5e7 gain1m_source 35 pm_sink 45 ugf_sink 5e7 gain1m_sink 35}
    list [lrange [::dancap::cell::tco_buf::worst_margin $one] 0 1] [lrange [::dancap::cell::tco_buf::worst_margin $two] 0 1]
} -result {{source 45} {sink 45}}

test buf-margin-missing {a loop run without a phase margin is an error} -body {
    ::dancap::cell::tco_buf::worst_margin {ugf_source 5e7 gain1m_source 35 pm_sink 50 ugf_sink 5e7 gain1m_sink 35}
} -returnCodes error -result {loop figures: pm_source is missing or has no number}

puts "buf.test: bench ratio and load"

test buf-ratio-fallback {without a tco_rref sizing the bench runs at cfb_ratio} -body {
    file delete -force $::env(DANCAP_BUILD)
    ::dancap::cell::tco_buf::ratio $design
} -result [dict get $design cfb_ratio]

test buf-ratio-sizing {the bench takes the ratio of the tco_rref sizing} -body {
    file delete -force $::env(DANCAP_BUILD)
    ::dancap::save_sizing tco_rref $design {ratio 48}
    ::dancap::cell::tco_buf::ratio $design
} -cleanup {
    file delete -force $::env(DANCAP_BUILD)
} -result 48

test buf-ratio-stale {a tco_rref sizing of another design input fails} -body {
    file delete -force $::env(DANCAP_BUILD)
    file mkdir [file dirname [::dancap::build sizing tco_rref.tcl]]
    ::dancap::spit [::dancap::build sizing tco_rref.tcl] {ratio 48 stamp 0123456789abcdef}
    ::dancap::cell::tco_buf::ratio $design
} -cleanup {
    file delete -force $::env(DANCAP_BUILD)
} -returnCodes error -match glob -result {*written for another design input*}

test buf-ratio-garbled {a tco_rref sizing whose ratio is no number fails} -body {
    file delete -force $::env(DANCAP_BUILD)
    ::dancap::save_sizing tco_rref $design {ratio abc}
    ::dancap::cell::tco_buf::ratio $design
} -cleanup {
    file delete -force $::env(DANCAP_BUILD)
} -returnCodes error -result {tco_buf bench: the tco_rref sizing has no ratio}

# Copy the built sizings of the SCR and the reference paths, which the load reads
proc built_sizings {} {
    global root
    foreach cell {tco_scr tco_rref} {
        set from [file join $root build sizing $cell.tcl]
        if {![file exists $from]} {
            error "no built sizing $from: run 'make size' first"
        }
        file mkdir [file dirname [::dancap::build sizing $cell.tcl]]
        file copy -force $from [::dancap::build sizing $cell.tcl]
    }
}

test buf-load-legs {the load holds tco_scr and one drawn fine leg per path, each on its own S} -body {
    built_sizings
    set lines [::dancap::cell::tco_buf::load $design t vbuf vfb vdd {pha pha phb phb s1 s1 s2 s2 s3 s3}]
    set found [llength [lsearch -all -regexp $lines {^Xtscr vdd 0 vfb vbuf pha phb tco_scr$}]]
    foreach path {1 2 3} {
        lappend found [llength [lsearch -all -regexp $lines "^Xtf$path vdd 0 vfb vbuf .* tco_rref_f$path$"]]
    }
    set found
} -result {1 1 1 1}

test buf-leg-steering {each fine leg holds its unit bars and its switches onto V_BUF and V_FB, gated apart} -body {
    built_sizings
    set found {}
    foreach path {1 2 3} {
        set text [::dancap::cell::tco_buf::leg $design $path]
        lappend found [regexp -line "^\\.subckt tco_rref_f$path " $text] \
            [regexp -line "^XMF${path}C\\S* ft$path s${path}_off VBUF " $text] \
            [regexp -line "^XMF${path}B\\S* ft$path s${path}_on VFB " $text] \
            [expr {[regexp -all -line "^XR${path}f_\\d+ " $text] > 1}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test buf-load-sel {the SEL level of each leg follows the variable, or the nets where given} -body {
    built_sizings
    set ports [::dancap::cell::tco_rref::ports [::dancap::sizing tco_rref $design]]
    set at [lsearch $ports SEL2]
    set plain [::dancap::cell::tco_buf::load $design t vbuf vfb vdd {pha pha phb phb s1 0 s2 0 s3 0}]
    set given [::dancap::cell::tco_buf::load $design t vbuf vfb vdd {pha pha phb phb s1 0 s2 0 s3 0 sel2 1}]
    set pick {{line at} {lindex [regexp -all -inline {\S+} $line] [expr {$at + 1}]}}
    list [apply $pick [lsearch -inline $plain Xtf2*] $at] [apply $pick [lsearch -inline $given Xtf2*] $at]
} -result {0 vdd}

test buf-clear-pd {the run clears both body diodes of every res_generic_pd bar of each load} -body {
    built_sizings
    lassign [::dancap::cell::tco_buf::legs $design] text pd
    set bars [llength [dict get $pd 3]]
    set lines [::dancap::cell::tco_buf::clear $design {source sink}]
    list [expr {$bars > 0}] [expr {[llength $lines] == 4 * $bars}] \
        [llength [lsearch -all -glob $lines "altermod xsourcef3.xr3f_1.xd?:diodeint rs=0"]]
} -result {1 1 2}

test buf-waves-increase {every S wave of the toggle bench has strictly increasing times} -body {
    set bad {}
    foreach line [::dancap::cell::tco_buf::sources $design 1.8 48] {
        if {![regexp {^Vs(\d) \S+ 0 PWL\((.*)\)$} $line -> leg points]} continue
        set last -1.0
        foreach {time value} $points {
            if {$time <= $last} { lappend bad $leg@$time }
            set last $time
        }
    }
    set bad
} -result {}

test buf-waves-pattern {each S wave is high exactly in the periods its pattern marks} -body {
    set period [::dancap::design::period $design]
    set found {}
    foreach line [::dancap::cell::tco_buf::sources $design 1.8 48] {
        if {![regexp {^Vs(\d) \S+ 0 PWL\((.*)\)$} $line -> leg points]} continue
        set bits {}
        for {set index 0} {$index < 16} {incr index} {
            set at [expr {($index + 0.5) * $period}]
            set level 0
            foreach {time value} $points {
                if {$time > $at} break
                set level $value
            }
            lappend bits [expr {$level > 0.9 ? 1 : 0}]
        }
        lappend found [expr {$bits eq [lindex $::dancap::cell::tco_buf::patterns $leg-1]}]
    }
    set found
} -result {1 1 1}

test buf-span-unequal {S patterns of unequal length are an error} -body {
    set saved $::dancap::cell::tco_buf::patterns
    set ::dancap::cell::tco_buf::patterns {{1 0} {1 0 0} {0 1}}
    ::dancap::cell::tco_buf::span
} -cleanup {
    set ::dancap::cell::tco_buf::patterns $saved
} -returnCodes error -result {tco_buf bench: the S patterns differ in length}

test buf-load-no-sizing {the load without a tco_rref sizing fails} -body {
    file delete -force $::env(DANCAP_BUILD)
    ::dancap::cell::tco_buf::load $design t vbuf vfb vdd {pha pha phb phb s1 s1 s2 s2 s3 s3}
} -returnCodes error -match glob -result {no sizing at *tco_rref.tcl*}

puts "buf.test: ngspice runs"

test buf-bench-missing-figure {a toggle run that leaves out a sample fails} -body {
    set deck "* short deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(a)\necho \"dancap err_1 = \$&x\"\necho \"dancap idd = \$&x\"\n.endc\n.end\n"
    ::dancap::runner::run buf-missing $deck [::dancap::cell::tco_buf::toggle_figures]
} -returnCodes error -match glob -result {*figure err_2 is missing*}

# Compare the ramp lag with slope/omega from the loop run. The lag is the mean
# toggle error with the sawtooth less the mean with a flat V_FB (ratio 1e9).
test buf-ramp-lag {the measured ramp lag at tt, 27 C is the slope over the loop's GBW within 25 %} -body {
    built_sizings
    set points {{lag tt 27 1.8 64} {flat tt 27 1.8 1e9}}
    set toggles [::dancap::cell::tco_buf::toggle $design $buffer $bias $points]
    set loop [::dancap::cell::tco_buf::loop $design $buffer $bias {{lag tt 27 1.8 64}}]
    set means {}
    foreach name {lag flat} {
        set sum 0.0
        set count 0
        dict for {key value} [dict get $toggles $name figures] {
            if {[string match err_* $key]} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        lappend means [expr {$sum / $count}]
    }
    set measured [expr {[lindex $means 0] - [lindex $means 1]}]
    set slope [lindex [::dancap::cell::tco_buf::sawtooth $design] 2]
    set gbw [lindex [dict get $loop lag] 3]
    set hand [expr {$slope / (2 * acos(-1) * $gbw)}]
    puts "buf.test: ramp lag measured [format %.3f [expr {1e3 * $measured}]] mV, hand [format %.3f [expr {1e3 * $hand}]] mV (slope [format %.3g $slope] V/s, GBW [format %.1f [expr {$gbw / 1e6}]] MHz)"
    expr {abs($measured / $hand - 1.0) < 0.25}
} -result 1

cleanupTests
