# SCR bench

namespace eval ::dancap::bench {
    # double periods left to settle, then measured
    variable settle 3
    variable measured 8

    # coth-tanh term that sets the short period, in %
    variable short_target_pct 4.0
}

# Return the settling entry of a corner and temperature, with the layout's top-plate wiring added
proc ::dancap::bench::entry {corner temp} {
    set sizing [::dancap::sizing]
    set wiring [::dancap::wiring]
    set key [format %g $temp]
    if {![dict exists $sizing corners $corner $key]} {
        error "the sizing has no table at corner $corner, $key C"
    }
    return [::dancap::scr::with_wiring [dict get $sizing corners $corner $key] $wiring]
}

# Return the testbench around the cell at one period
proc ::dancap::bench::testbench {vdd period dead_time} {
    set edge 100e-12
    return [join [list \
        ".param vdd=$vdd per=$period dead=$dead_time edge=$edge" \
        "Vdd vdd 0 {vdd}" \
        "Vfb vfb 0 {vdd/4}" \
        "Vbuf vbuf 0 {vdd/4}" \
        "Vpha pha 0 PULSE(0 {vdd} 0 {edge} {edge} {per-dead-edge} {2*per})" \
        "Vphb phb 0 PULSE(0 {vdd} {per} {edge} {edge} {per-dead-edge} {2*per})" \
        "Xdut vdd 0 vfb vbuf pha phb tco_scr"] \n]
}

# Return the control lines that measure the mean current into V_FB at one period
proc ::dancap::bench::measure {tag period} {
    variable settle
    variable measured
    set from [expr {(2 * $settle + 0.5) * $period}]
    set to [expr {$from + 2 * $measured * $period}]
    return [list \
        "alterparam per=$period" "reset" \
        "tran [expr {$period / 500.0}] $to 0 [expr {$period / 200.0}]" \
        "meas tran q_$tag integ i(vfb) from=$from to=$to" \
        "let i_$tag = q_$tag/[expr {$to - $from}]" \
        "echo \"dancap i_$tag = \$&i_$tag\""]
}

# Measure R_SCR of a netlist at the design period and the short one, against the program's value
proc ::dancap::bench::scr {name header netlist folder vdd entry period dead_time} {
    variable short_target_pct
    set short [::dancap::scr::short_period $entry $dead_time $period $short_target_pct]
    ::dancap::say "scr bench: $name, periods [format %.4g $period] and [format %.4g $short] s"

    set deck [join [list "* SCR resistance, $name" $header $netlist \
        [testbench $vdd $period $dead_time] \
        ".option reltol=1e-5 chgtol=1e-19" \
        ".control" {*}[measure design $period] {*}[measure short $short] ".endc" ".end"] \n]
    set figures [::dancap::runner::run scr-$name $deck {i_design i_short} $folder]

    set results {}
    foreach tag {design short} length [list $period $short] {
        set point [::dancap::scr::point $entry $length $dead_time]
        set measured_r [::dancap::scr::measured $vdd [dict get $figures i_$tag]]
        set error_pct [expr {100.0 * ($measured_r / [dict get $point r_scr] - 1.0)}]
        ::dancap::say "scr bench: $tag period [format %.4g $length] s, gamma [format %.2f [dict get $point gamma_charge]]/[format %.2f [dict get $point gamma_share]], coth-tanh term [format %.3g [dict get $point term_pct]] %, measured [format %.5g $measured_r] ohm, program [format %.5g [dict get $point r_scr]] ohm"
        lappend results [dict merge $point [dict create tag $tag period $length measured $measured_r error_pct $error_pct]]
    }
    return $results
}
