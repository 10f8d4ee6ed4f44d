# SCR model and sizing

namespace eval ::dancap::scr {}

proc ::tcl::mathfunc::coth {x} {
    return [expr {1.0 / tanh($x)}]
}

# Return R_SCR from the two-phase form of eq. 2.5: T/C_R times the mean of coth(gamma_p/2)
proc ::dancap::scr::resistance {period ceff gamma_charge gamma_share} {
    if {$period <= 0 || $ceff <= 0} {
        error "SCR resistance needs a positive period and capacitance"
    }
    if {$gamma_charge <= 0 || $gamma_share <= 0} {
        error "SCR resistance needs positive settling exponents, not $gamma_charge and $gamma_share"
    }
    return [expr {$period / $ceff * (coth($gamma_charge / 2.0) + coth($gamma_share / 2.0)) / 2.0}]
}

# Return R_SCR from the mean current into V_FB held at VDD/4
proc ::dancap::scr::measured {vdd current} {
    if {![string is double -strict $current] || [catch {expr {$current > 0}} positive] || !$positive} {
        error "the SCR delivered no current into V_FB ('$current' A)"
    }
    return [expr {0.75 * $vdd / $current}]
}

# Return the settling exponent of one phase from its fitted delay and tail
proc ::dancap::scr::gamma {phase delay tau} {
    if {$tau <= 0} {
        error "settling tail time constant must be positive"
    }
    return [expr {max(0.0, ($phase - $delay) / $tau)}]
}

# Add the layout's wiring capacitance on the top plate to a settling entry,
# stretching its delay and tail in proportion
proc ::dancap::scr::with_wiring {entry wiring} {
    if {![string is double -strict $wiring] || $wiring < 0} {
        error "wiring capacitance must be a number of 0 or more, not '$wiring'"
    }
    set ceff [dict get $entry ceff]
    set scale [expr {($ceff + $wiring) / $ceff}]
    foreach path {charge share} {
        foreach name {delay tau} {
            dict set entry $path $name [expr {[dict get $entry $path $name] * $scale}]
        }
    }
    dict set entry ceff [expr {$ceff + $wiring}]
    return $entry
}

# Return the term that tells coth from tanh, mean of 2/sinh(gamma_p)
proc ::dancap::scr::settling_term {gamma_charge gamma_share} {
    return [expr {(1.0 / sinh($gamma_charge) + 1.0 / sinh($gamma_share))}]
}

# Return {corner temp value} of the least value of a corner/temperature dict
proc ::dancap::scr::worst {values} {
    set best {}
    dict for {corner temps} $values {
        dict for {temp value} $temps {
            if {![string is double -strict $value]} {
                error "worst-case pick: $corner at $temp C has no number ('$value')"
            }
            if {$best eq "" || $value < [lindex $best 2]} {
                set best [list $corner $temp $value]
            }
        }
    }
    if {$best eq ""} {
        error "worst-case pick: no values"
    }
    return $best
}

# Return the settling figures of one corner and temperature at a period
proc ::dancap::scr::point {entry period dead_time} {
    set phase [expr {$period - $dead_time}]
    set gamma_c [gamma $phase [dict get $entry charge delay] [dict get $entry charge tau]]
    set gamma_s [gamma $phase [dict get $entry share delay] [dict get $entry share tau]]
    set ceff [dict get $entry ceff]
    set r [resistance $period $ceff $gamma_c $gamma_s]
    return [dict create gamma_charge $gamma_c gamma_share $gamma_s \
        gamma_min [expr {min($gamma_c, $gamma_s)}] r_scr $r \
        settling_pct [expr {100.0 * ($r * $ceff / $period - 1.0)}] \
        term_pct [expr {100.0 * [settling_term $gamma_c $gamma_s]}]]
}

# Return the period at which the coth-tanh term reaches a target, by bisection
proc ::dancap::scr::short_period {entry dead_time period target} {
    set low [expr {$dead_time + max([dict get $entry charge delay], [dict get $entry share delay]) + 1e-12}]
    set high $period
    if {[dict get [point $entry $high $dead_time] term_pct] >= $target} {
        return $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [point $entry $middle $dead_time] term_pct] >= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Return the gamma of the worst corner and temperature at one switch width
proc ::dancap::scr::worst_gamma {design tables width} {
    set period [::dancap::design::period $design]
    set gammas [dict create]
    dict for {corner table} $tables {
        dict for {temp widths} $table {
            dict set gammas $corner $temp [dict get [point [dict get $widths $width] $period [dict get $design dead_time]] gamma_min]
        }
    }
    return [worst $gammas]
}

# Return the narrowest switch width that meets the target gamma at the worst corner
proc ::dancap::scr::pick_width {design tables} {
    foreach width [lsort -real [dict get $design switch_w]] {
        lassign [worst_gamma $design $tables $width] corner temp gamma
        ::dancap::say "size: w [format %.2f $width] um gives gamma [format %.2f $gamma] at $corner, $temp C"
        if {$gamma >= [dict get $design gamma_target]} {
            return $width
        }
    }
    error "no switch width in switch_w reaches gamma [dict get $design gamma_target] at every corner"
}

# Fail where the worst gamma lies below the least allowed; return the worst pick
proc ::dancap::scr::check_gamma {design gammas} {
    set pick [worst $gammas]
    lassign $pick corner temp gamma
    if {$gamma < [dict get $design gamma_min]} {
        error "gamma [format %.2f $gamma] at $corner, $temp C is below [dict get $design gamma_min]"
    }
    return $pick
}

# Return the narrowest steering width whose worst leakage into V_FB at the hottest temperature meets the budget
proc ::dancap::scr::pick_steer {design corners budget} {
    set hot [dict get $design temp_max]
    set index 0
    foreach width [dict get $design steer_w] {
        set leak 0.0
        dict for {corner table} $corners {
            if {![dict exists $table $hot leak]} {
                error "no leakage figure at $corner, $hot C"
            }
            set leak [expr {max($leak, abs([lindex [dict get $table $hot leak] $index]))}]
        }
        ::dancap::say "size: steering w [format %.2f $width] um leaks [format %.3g $leak] A into V_FB at $hot C (budget [format %.3g $budget] A)"
        if {$leak <= $budget} {
            return $width
        }
        incr index
    }
    error "no steering width in steer_w keeps the leakage into V_FB within [format %.3g $budget] A"
}

# Size the SCR switches and C_R from the tables
proc ::dancap::scr::size {design} {
    set period [::dancap::design::period $design]
    set dead_time [dict get $design dead_time]
    set vdd [dict get $design vdd]
    set target_c [expr {$period / (3.0 * [dict get $design r_ref])}]
    set mim_w [format %.2f [::dancap::tables::mim_side $target_c]]
    ::dancap::say "size: T = [format %.4g $period] s, C_R target [format %.4g $target_c] F, MIM start $mim_w um"

    set tables [::dancap::tables::build $design $mim_w]
    set chosen [pick_width $design $tables]

    # trim the MIM so that C_R with its switches meets the target at tt, 27 C
    set typical [dict get $tables tt 27 $chosen]
    set parasitic [expr {[dict get $typical ceff] - [dict get $typical cmim]}]
    set final_w [format %.2f [::dancap::tables::mim_side [expr {$target_c - $parasitic}]]]
    if {$final_w ne $mim_w} {
        ::dancap::say "size: switch parasitics [format %.2f [expr {$parasitic * 1e15}]] fF, MIM now $final_w um"
        set tables [::dancap::tables::build $design $final_w]
        set mim_w $final_w
    }

    # settle every corner and temperature
    set corners [dict create]
    set gammas [dict create]
    dict for {corner table} $tables {
        dict for {temp widths} $table {
            set entry [dict get $widths $chosen]
            set figures [point $entry $period $dead_time]
            dict set corners $corner $temp [dict merge $entry $figures]
            dict set gammas $corner $temp [dict get $figures gamma_min]
        }
    }
    lassign [check_gamma $design $gammas] worst_corner worst_temp worst_gamma

    # steering switches for the leakage budget at the hottest temperature
    set hot [dict get $design temp_max]
    set current [expr {$vdd / (4.0 * [dict get $design r_ref])}]
    set budget [expr {[dict get $design leak_ppm] * 1e-6 * $current}]
    set steer [pick_steer $design $corners $budget]

    set length [dict get $design switch_l]
    set dummy [expr {max($chosen / 2.0, 0.42)}]
    return [dict create \
        cell tco_scr \
        charge [dict create w $chosen l $length] \
        share [dict create w $chosen l $length] \
        steer [dict create w $steer l $length] \
        dummy_charge [dict create w $dummy l $length] \
        dummy_share [dict create w $dummy l $length] \
        driver [dict create wn [dict get $design driver_wn] wp [dict get $design driver_wp] l $length] \
        cr [dict create w $mim_w l $mim_w] \
        period $period dead_time $dead_time vdd $vdd r_ref [dict get $design r_ref] \
        gamma_worst [list $worst_corner $worst_temp $worst_gamma] \
        leak_budget $budget \
        corners $corners]
}

# Print gamma and settling error for every corner and temperature
proc ::dancap::scr::report {sizing} {
    set phase [expr {[dict get $sizing period] - [dict get $sizing dead_time]}]
    set lines [list [format "%-6s %6s %9s %9s %9s %9s %11s %12s %10s %10s" \
        corner temp gamma_c gamma_s ss_gam_c ss_gam_s settling_% R_SCR_kohm C_R_fF leak_fA]]
    dict for {corner temps} [dict get $sizing corners] {
        dict for {temp entry} $temps {
            set ceff [dict get $entry ceff]
            lappend lines [format "%-6s %6s %9.2f %9.2f %9.2f %9.2f %11.3g %12.3f %10.2f %10.3g" $corner $temp \
                [dict get $entry gamma_charge] [dict get $entry gamma_share] \
                [expr {$phase / (2.0 * [dict get $entry ron_p] * $ceff)}] \
                [expr {$phase / (2.0 * [dict get $entry ron_n] * $ceff)}] \
                [dict get $entry settling_pct] [expr {[dict get $entry r_scr] / 1e3}] [expr {$ceff * 1e15}] \
                [expr {[lindex [dict get $entry leak] 0] * 1e15}]]
        }
    }
    return [join $lines \n]
}
