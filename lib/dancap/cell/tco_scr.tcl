# tco_scr: ping-pong switched-capacitor resistor

namespace eval ::dancap::cell::tco_scr {
    # double periods left to settle, then measured
    variable settle 3
    variable measured 8

    # coth-tanh term that sets the short period, in %
    variable short_target_pct 4.0

    # Drawing run inside Magic once cell and sizing are set. The NMOS row lies
    # below a channel of metal2 gate tracks and the PMOS row above it. Each
    # half keeps its switches at one end of the rows, next to its MIM
    # capacitor, and the four phase drivers sit in the middle.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set grid $::dancap::draw::grid

        # Take the rule values
        set contact [rule contact_size]
        set pad_surround [rule pad_surround]
        set column_half [expr {$contact / 2 + 0.03}]
        set space [rule mmetal_spacing]
        set wire [rule wire]
        set half_wire [expr {$wire / 2}]
        set via_reach [rule via_reach]
        set diff_space [rule diff_spacing]
        set capm_space [rule capm_space]
        set stack_half [rule stack_half]
        set rail_half [rule rail_half]
        set tap_half [rule tap_half]

        # Set the channel of gate tracks
        set level_pitch 0.48
        set gate_clear 0.60
        set band_middle 0.21
        set band_half 0.13

        # Contact only a strip of the top plate along its inner edge, since
        # Magic extracts the metal4 over the plate as wiring to the bottom plate
        set plate_contact 1.0

        # List the devices: name row half slot model size outer inner gate
        set slots 14
        set table {}
        foreach half {1 2} on {a b} off {b a} {
            lappend table \
                [list MX${half}N N $half 1 nfet dummy_share top$half top$half ph${off}_n] \
                [list MS${half}A N $half 2 nfet share top$half ms$half ph${off}_p] \
                [list MC${half}S N $half 3 nfet steer mc$half VBUF ph${off}_p] \
                [list MS${half}S N $half 4 nfet steer VBUF ms$half ph${on}_p] \
                [list MS${half}B N $half 5 nfet share ms$half VFB ph${off}_p] \
                [list MX${half}P P $half 1 pfet dummy_charge top$half top$half ph${on}_p] \
                [list MC${half}B P $half 2 pfet charge top$half mc$half ph${on}_n] \
                [list MC${half}A P $half 3 pfet charge mc$half VDD ph${on}_n]
        }
        foreach {stage in out index} {A1 PHA pha_n 5 A2 pha_n pha_p 6 B1 PHB phb_n 7 B2 phb_n phb_p 8} {
            lappend table \
                [list MD${stage}N N 0 $index nfet driver VSS $out $in] \
                [list MD${stage}P P 0 $index pfet driver VDD $out $in]
        }

        # Generate every device apart and measure it
        set geometry [dict create]
        set scratch -1000.0
        foreach entry $table {
            lassign $entry name row half slot model size outer inner gate
            set sizes [dict get $sizing $size]
            if {$size eq "driver"} {
                set width [dict get $sizes [expr {$row eq "N" ? "wn" : "wp"}]]
            } else {
                set width [dict get $sizes w]
            }
            set gate_on_top [expr {$row eq "N"}]
            box values [u $scratch] [u -1000.0] [u $scratch] [u -1000.0]
            magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name \
                w $width l [dict get $sizes l] nf 1 guard 0 topc $gate_on_top botc [expr {!$gate_on_top}]
            set area [list [expr {$scratch - 2}] -1002.0 [expr {$scratch + 8}] -992.0]
            set kind [string index $model 0]
            lassign [extent ${kind}diff $area] x0 y0 x1 y1
            lassign [extent ${kind}diffc $area] c0 - c1
            lassign [extent polycont $area] p0 g0 p1 g1
            # Allow the 5 nm rounding of each edge of a centred device
            if {abs($y1 - $y0 - $width) > 2 * $grid + 0.001} {
                error "$name was drawn [format %.3f [expr {$y1 - $y0}]] um wide, not $width um"
            }
            dict set geometry $name [dict create row $row \
                centre [expr {($x0 + $x1) / 2}] span [expr {$x1 - $x0}] \
                bottom $y0 top $y1 offset [expr {($c1 - $c0 - $contact) / 2}] \
                gate_y [expr {($g0 + $g1) / 2}] pad_x [expr {($p1 - $p0) / 2 + $pad_surround}] \
                side [expr {$half == 2 ? -1 : 1}] \
                index [expr {$half == 1 ? $slot - 1 : $half == 2 ? $slots - $slot : $slot}]]
            set scratch [expr {$scratch + 20.0}]
        }

        # Set the slot pitch from the widest device and the wires beside its gate
        set pitch 0.0
        set widest_n 0.0
        set widest_p 0.0
        dict for {name device} $geometry {
            set width [expr {[dict get $device top] - [dict get $device bottom]}]
            if {[dict get $device row] eq "N"} {
                set widest_n [expr {max($widest_n, $width)}]
            } else {
                set widest_p [expr {max($widest_p, $width)}]
            }
            set beside [expr {[dict get $device offset] + $half_wire + $space + $wire + $space \
                + [dict get $device pad_x]}]
            set pitch [expr {max($pitch, [dict get $device span] + $diff_space, $beside)}]
        }
        set pitch [expr {ceil($pitch / 0.05 - 1e-6) * 0.05 + 0.05}]

        # Set the heights: NMOS diffusion tops at 0, six gate tracks, then the PMOS row
        set level_y [dict create]
        for {set level 1} {$level <= 6} {incr level} {
            dict set level_y $level [expr {$gate_clear + (6 - $level) * $level_pitch}]
        }
        set p_bottom [expr {[dict get $level_y 1] + $gate_clear}]
        set channel_y [expr {([dict get $level_y 1] + [dict get $level_y 6]) / 2}]
        set vbuf_y [expr {-$widest_n - 0.30}]
        set vfb_y [expr {$vbuf_y - $level_pitch}]
        set vss_y [expr {$vfb_y - 0.56}]
        set vdd_y [expr {$p_bottom + $widest_p + 0.55}]
        set n_band [expr {-$band_middle}]
        set p_band [expr {$p_bottom + $band_middle}]

        # Move every device to its slot
        dict for {name device} $geometry {
            set x [expr {[dict get $device index] * $pitch}]
            if {[dict get $device row] eq "N"} {
                set dy [expr {0.0 - [dict get $device top]}]
            } else {
                set dy [expr {$p_bottom - [dict get $device bottom]}]
            }
            shift $name [expr {$x - [dict get $device centre]}] $dy
            dict set geometry $name centre $x
            foreach key {bottom top gate_y} {
                dict set geometry $name $key [expr {[dict get $device $key] + $dy}]
            }
        }

        proc at {name key} {
            return [dict get $::geometry $name $key]
        }

        # Return the x of a column; outer is the side towards the half's capacitor
        proc column {name role} {
            set sign [expr {$role eq "outer" ? -1 : 1}]
            return [expr {[at $name centre] + $sign * [at $name side] * [at $name offset]}]
        }

        # Join columns with metal1 across the diffusion band
        proc bar {row first second} {
            set middle [expr {$row eq "N" ? $::n_band : $::p_band}]
            rect m1 [expr {min($first, $second) - $::column_half}] [expr {$middle - $::band_half}] \
                [expr {max($first, $second) + $::column_half}] [expr {$middle + $::band_half}]
        }

        # Cross the gate channel with metal1 beside a gate, from the NMOS to the PMOS band
        proc jog {name partner role} {
            set sign [expr {($role eq "outer" ? -1 : 1) * [at $name side]}]
            set near [expr {[at $name centre] + $sign * ([at $name pad_x] + $::space)}]
            set far [expr {$near + $sign * $::wire}]
            rect m1 $near [expr {$::n_band - $::band_half}] $far [expr {$::p_band + $::band_half}]
            bar N [column $name $role] $near
            bar P [column $partner $role] $near
            return [expr {($near + $far) / 2}]
        }

        # Run a column up or down to a given height
        proc extend {name role y} {
            set x [column $name $role]
            set from [expr {$y < [at $name bottom] ? [at $name bottom] : [at $name top]}]
            rect m1 [expr {$x - $::column_half}] $from [expr {$x + $::column_half}] $y
            return $x
        }

        # Assign the gate tracks, numbered from the top, to the stubs of each row.
        # Where a PMOS and an NMOS gate share a slot, the PMOS track must lie
        # above the NMOS one, so phb_n and phb_p get a track in each set.
        set levels {
            P {phb_n 1 phb_p 2 pha_n 3 pha_p 4}
            N {pha_n 3 pha_p 4 phb_n 5 phb_p 6}
        }
        proc levels_of {net} {
            set found {}
            foreach row {P N} {
                set row_levels [dict get $::levels $row]
                if {[dict exists $row_levels $net]} {
                    lappend found [dict get $row_levels $net]
                }
            }
            return [lsort -unique -integer $found]
        }

        set track [dict create]
        proc land {key x y} {
            via1 $x $y
            dict lappend ::track $key $x
        }

        # Wire both halves
        set stack [dict create]
        foreach half {1 2} {
            bar N [column MX${half}N outer] [column MS${half}A outer]
            bar N [column MC${half}S inner] [column MS${half}S outer]
            bar N [column MS${half}S inner] [column MS${half}B outer]
            bar P [column MX${half}P outer] [column MC${half}B outer]
            bar P [column MC${half}B inner] [column MC${half}A outer]

            # Join the share midpoint over the steering switches on metal2
            set from [column MS${half}A inner]
            set to [column MS${half}B outer]
            via1 $from $n_band
            via1 $to $n_band
            rect m2 [expr {min($from, $to) - $via_reach}] [expr {$n_band - $band_half}] \
                [expr {max($from, $to) + $via_reach}] [expr {$n_band + $band_half}]

            # Cross the channel with the charge midpoint and the top node
            jog MC${half}S MC${half}A outer
            set top_x [jog MX${half}N MX${half}P outer]

            # Run columns to the buffer and feedback tracks and the supply rail
            land vbuf [extend MC${half}S inner $vbuf_y] $vbuf_y
            land vfb [extend MS${half}B inner $vfb_y] $vfb_y
            extend MC${half}A inner $vdd_y

            # Stack vias from the top node up to metal4 beyond the track ends
            set side [at MX${half}N side]
            set stack_x [expr {$top_x - $side * ($half_wire + 0.40)}]
            rect m1 $top_x [expr {$channel_y - $half_wire}] $stack_x [expr {$channel_y + $half_wire}]
            via1 $stack_x $channel_y
            via2 $stack_x $channel_y
            via3 $stack_x $channel_y
            dict set stack $half $stack_x
        }

        # Run every switch gate to its track, and join each driver's two gates
        foreach entry $table {
            lassign $entry name row half slot model size outer inner gate
            set x [at $name centre]
            set pad [at $name gate_y]
            if {$half == 0} {
                if {$row eq "P"} continue
                rect m1 [expr {$x - $half_wire}] $pad [expr {$x + $half_wire}] [at [string replace $name end end P] gate_y]
                foreach level [levels_of $gate] {
                    land $level $x [dict get $level_y $level]
                }
                continue
            }
            set level [dict get $levels $row $gate]
            set y [dict get $level_y $level]
            set end [expr {$row eq "N" ? $y + $via_reach : $y - $via_reach}]
            rect m1 [expr {$x - $half_wire}] $pad [expr {$x + $half_wire}] $end
            land $level $x $y
        }

        # Wire the drivers: sources to the rails, outputs across the channel
        foreach stage {A1 A2 B1 B2} {
            extend MD${stage}N outer $vss_y
            extend MD${stage}P outer $vdd_y
            set out_x [jog MD${stage}N MD${stage}P inner]
            set out [lindex [lsearch -index 0 -inline $table MD${stage}N] 7]
            foreach level [levels_of $out] {
                land $level $out_x [dict get $level_y $level]
            }
        }

        # Draw the metal2 tracks
        set track_y [dict merge $level_y [dict create vbuf $vbuf_y vfb $vfb_y]]
        set track_ends [dict create]
        dict for {key places} $track {
            set y [dict get $track_y $key]
            set places [lsort -real $places]
            set x0 [expr {[lindex $places 0] - $via_reach}]
            set x1 [expr {[lindex $places end] + $via_reach}]
            rect m2 $x0 [expr {$y - $half_wire}] $x1 [expr {$y + $half_wire}]
            dict set track_ends $key [list $x0 $x1]
        }

        # Place each MIM capacitor beside its stack, bottom plate contact outwards
        set block_left -0.6
        set block_right [expr {($slots - 1) * $pitch + 0.6}]
        set ties {}
        foreach half {1 2} {
            set side [expr {$half == 2 ? -1 : 1}]
            set name C$half
            set sizes [dict get $sizing cr]
            box values [u $scratch] [u -1000.0] [u $scratch] [u -1000.0]
            # Size the contact strip, which the generator keeps 0.2 um inside the plate edge
            set coverage [expr {100.0 * $plate_contact / ([dict get $sizes w] - 2 * 0.2)}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
                w [dict get $sizes w] l [dict get $sizes l] ccov [format +%.3f $coverage]
            if {$side == 1} {
                select clear
                select cell $name
                sideways
                select clear
            }
            set area [list [expr {$scratch - 40}] -1040.0 [expr {$scratch + 40}] -960.0]
            lassign [extent mimcap $area] x0 y0 x1 y1
            lassign [extent mimcc $area] c0 - c1
            set scratch [expr {$scratch + 100.0}]
            set stack_x [dict get $stack $half]
            set edge [expr {$stack_x - $side * ($stack_half + $capm_space + 0.06)}]
            set dx [expr {$edge - ($side == 1 ? $x1 : $x0)}]
            set dy [expr {$channel_y - ($y0 + $y1) / 2}]
            shift $name $dx $dy
            set x0 [expr {$x0 + $dx}]
            set x1 [expr {$x1 + $dx}]
            set plate_x [expr {($c0 + $c1) / 2 + $dx}]
            set y0 [expr {$y0 + $dy}]
            set y1 [expr {$y1 + $dy}]

            # Run metal4 from the stack onto the top plate contact
            rect m4 [expr {$stack_x + $side * 0.165}] [expr {$channel_y - 0.2}] \
                $plate_x [expr {$channel_y + 0.2}]

            # Tie the bottom plate to the ground rail beyond the far edge
            set tie_x [expr {($side == 1 ? $x0 : $x1) - $side * 0.55}]
            set tie_y [expr {min(max($vss_y, $y0 + 0.5), $y1 - 0.5)}]
            via2 $tie_x $tie_y
            via1 $tie_x $tie_y
            if {$tie_y != $vss_y} {
                rect m1 [expr {$tie_x - $half_wire}] $tie_y [expr {$tie_x + $half_wire}] $vss_y
            }
            lappend ties $tie_x
        }

        # Draw the n-well, the taps and the supply rails
        rect nwell $block_left $channel_y $block_right [expr {$vdd_y + $tap_half + 0.25}]
        tap nsd nsc $block_left $block_right $vdd_y
        tap psd psc $block_left $block_right $vss_y
        set ties [lsort -real $ties]
        rect m1 [expr {[lindex $ties 0] - $half_wire}] [expr {$vss_y - $rail_half}] \
            [expr {[lindex $ties end] + $half_wire}] [expr {$vss_y + $rail_half}]

        # Label the ports in the order of the schematic
        pin VDD 1 m1 $block_left [expr {$vdd_y - $rail_half}] [expr {$block_left + 1.0}] [expr {$vdd_y + $rail_half}] power
        pin VSS 2 m1 $block_left [expr {$vss_y - $rail_half}] [expr {$block_left + 1.0}] [expr {$vss_y + $rail_half}] ground
        foreach {net index key} {VFB 3 vfb VBUF 4 vbuf} {
            set x0 [lindex [dict get $track_ends $key] 0]
            set y [dict get $track_y $key]
            pin $net $index m2 $x0 [expr {$y - $half_wire}] [expr {$x0 + 0.5}] [expr {$y + $half_wire}]
        }
        # Run each phase input from its driver's gate contact on local
        # interconnect under the gate tracks, past the row's end, then on
        # metal1 out to the cell's side
        select top cell
        lassign [lmap value [select bbox] {expr {$value * $grid}}] cell_x0 - cell_x1
        select clear
        foreach {net index name side} {PHA 5 MDA1N -1 PHB 6 MDB1N 1} {
            set x [at $name centre]
            set pad [at $name gate_y]
            set y [expr {$pad + 0.37}]
            set turn [expr {$side < 0 ? $block_left - 0.6 : $block_right + 0.6}]
            set end [expr {$side < 0 ? $cell_x0 : $cell_x1}]
            rect li [expr {$x - 0.085}] $pad [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect li $x [expr {$y - 0.085}] [expr {$turn - $side * 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$turn - 0.085}] [expr {$y - 0.085}] [expr {$turn + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$turn - $side * 0.15}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
            pin $net $index m1 [expr {$end - $side * 0.5}] [expr {$y - 0.13}] $end [expr {$y + 0.13}]
        }

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

proc ::tcl::mathfunc::coth {x} {
    return [expr {1.0 / tanh($x)}]
}

# Return R_SCR from the two-phase form of eq. 2.5: T/C_R times the mean of coth(gamma_p/2)
proc ::dancap::cell::tco_scr::resistance {period ceff gamma_charge gamma_share} {
    if {$period <= 0 || $ceff <= 0} {
        error "SCR resistance needs a positive period and capacitance"
    }
    if {$gamma_charge <= 0 || $gamma_share <= 0} {
        error "SCR resistance needs positive settling exponents, not $gamma_charge and $gamma_share"
    }
    return [expr {$period / $ceff * (coth($gamma_charge / 2.0) + coth($gamma_share / 2.0)) / 2.0}]
}

# Return R_SCR from the mean current into V_FB held at VDD/4
proc ::dancap::cell::tco_scr::measured {vdd current} {
    if {![string is double -strict $current] || [catch {expr {$current > 0}} positive] || !$positive} {
        error "the SCR delivered no current into V_FB ('$current' A)"
    }
    return [expr {0.75 * $vdd / $current}]
}

# Return the settling exponent of one phase from its fitted delay and tail
proc ::dancap::cell::tco_scr::gamma {phase delay tau} {
    if {$tau <= 0} {
        error "settling tail time constant must be positive"
    }
    return [expr {max(0.0, ($phase - $delay) / $tau)}]
}

# Add the layout's wiring capacitance on the top plate to a settling entry,
# stretching its delay and tail in proportion
proc ::dancap::cell::tco_scr::with_wiring {entry wiring} {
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
proc ::dancap::cell::tco_scr::settling_term {gamma_charge gamma_share} {
    return [expr {(1.0 / sinh($gamma_charge) + 1.0 / sinh($gamma_share))}]
}

# Return {corner temp value} of the least value of a corner/temperature dict
proc ::dancap::cell::tco_scr::worst {values} {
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
proc ::dancap::cell::tco_scr::point {entry period dead_time} {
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
proc ::dancap::cell::tco_scr::short_period {entry dead_time period target} {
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
proc ::dancap::cell::tco_scr::worst_gamma {design tables width} {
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
proc ::dancap::cell::tco_scr::pick_width {design tables} {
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
proc ::dancap::cell::tco_scr::check_gamma {gamma_min gammas} {
    set pick [worst $gammas]
    lassign $pick corner temp gamma
    if {$gamma < $gamma_min} {
        error "gamma [format %.2f $gamma] at $corner, $temp C is below $gamma_min"
    }
    return $pick
}

# Return the narrowest steering width whose worst leakage into V_FB at the hottest temperature meets the budget
proc ::dancap::cell::tco_scr::pick_steer {design corners budget} {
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
proc ::dancap::cell::tco_scr::size {design} {
    set period [::dancap::design::period $design]
    set dead_time [dict get $design dead_time]
    set vdd [dict get $design vdd]
    set target_c [::dancap::design::cr_target $design]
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
    lassign [check_gamma [::dancap::limits::bound scr_gamma min] $gammas] worst_corner worst_temp worst_gamma

    # steering switches for the leakage budget at the hottest temperature
    set hot [dict get $design temp_max]
    set current [expr {[::dancap::design::vfb $design] / [dict get $design r_ref]}]
    set budget [expr {[dict get $design leak_ppm] * 1e-6 * $current}]
    set steer [pick_steer $design $corners $budget]

    set length [dict get $design switch_l]
    set dummy [expr {max($chosen / 2.0, [::dancap::kit::min_width nfet])}]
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
proc ::dancap::cell::tco_scr::report {sizing} {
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

# Write the tco_scr subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_scr::netlist {sizing} {
    set nfet [::dancap::kit::device nfet]
    set pfet [::dancap::kit::device pfet]
    set charge [dict get $sizing charge]
    set share [dict get $sizing share]
    set steer [dict get $sizing steer]
    set dummy_charge [dict get $sizing dummy_charge]
    set dummy_share [dict get $sizing dummy_share]
    set driver [dict get $sizing driver]
    set cr [dict get $sizing cr]

    set lines [list "* tco_scr: ping-pong SCR, written by dancap_sizer netlist" \
        ".subckt tco_scr VDD VSS VFB VBUF PHA PHB"]

    # phase drivers
    foreach phase {A B} {
        set in PH$phase
        set low ph[string tolower $phase]_n
        set high ph[string tolower $phase]_p
        foreach {stage from to} [list 1 $in $low 2 $low $high] {
            lappend lines [::dancap::netlist::mos MD${phase}${stage}N $nfet $to $from VSS VSS \
                [dict get $driver wn] [dict get $driver l]]
            lappend lines [::dancap::netlist::mos MD${phase}${stage}P $pfet $to $from VDD VDD \
                [dict get $driver wp] [dict get $driver l]]
        }
    }

    # halves: half 1 charges on PHA and shares on PHB, half 2 the other way
    foreach half {1 2} on {a b} off {b a} {
        set top top$half
        set mc mc$half
        set ms ms$half
        lappend lines "* half $half"
        lappend lines [::dancap::netlist::mos MC${half}A $pfet $mc ph${on}_n VDD VDD \
            [dict get $charge w] [dict get $charge l]]
        lappend lines [::dancap::netlist::mos MC${half}B $pfet $top ph${on}_n $mc VDD \
            [dict get $charge w] [dict get $charge l]]
        lappend lines [::dancap::netlist::mos MC${half}S $nfet $mc ph${off}_p VBUF VSS \
            [dict get $steer w] [dict get $steer l]]
        lappend lines [::dancap::netlist::mos MS${half}A $nfet $top ph${off}_p $ms VSS \
            [dict get $share w] [dict get $share l]]
        lappend lines [::dancap::netlist::mos MS${half}B $nfet $ms ph${off}_p VFB VSS \
            [dict get $share w] [dict get $share l]]
        lappend lines [::dancap::netlist::mos MS${half}S $nfet $ms ph${on}_p VBUF VSS \
            [dict get $steer w] [dict get $steer l]]
        lappend lines [::dancap::netlist::mos MX${half}P $pfet $top ph${on}_p $top VDD \
            [dict get $dummy_charge w] [dict get $dummy_charge l]]
        lappend lines [::dancap::netlist::mos MX${half}N $nfet $top ph${off}_n $top VSS \
            [dict get $dummy_share w] [dict get $dummy_share l]]
        lappend lines [::dancap::netlist::mim C$half $top VSS [dict get $cr w] [dict get $cr l]]
    }
    lappend lines ".ends tco_scr"
    return "[join $lines \n]\n"
}

# Draw tco_scr in Magic, and extract the top-plate wiring for the post-layout model
proc ::dancap::cell::tco_scr::draw {design sizing outdir} {
    variable drawing
    set lef [::dancap::magic::draw tco_scr [list sizing $sizing] $drawing $outdir]
    set text [::dancap::extract::flat tco_scr $outdir]
    set plates [::dancap::extract::capacitance $text [::dancap::extract::plates $text]]
    set wiring [::dancap::extract::top_plate $plates]
    ::dancap::say "layout: top-plate wiring [join [lmap {net value} $plates {format "%s %.2f fF" $net [expr {$value * 1e15}]}] {, }]"
    set record [list plates $plates top_plate $wiring stamp [::dancap::stamp $design]]
    ::dancap::spit [::dancap::build layout tco_scr_wiring.tcl] $record
    return $lef
}

# Read the top-plate wiring that the layout step extracted for this design input
proc ::dancap::cell::tco_scr::wiring {design} {
    set path [::dancap::build layout tco_scr_wiring.tcl]
    if {![file readable $path]} {
        error "no layout wiring at $path: run 'dancap_sizer layout tco_scr' first"
    }
    set wiring [::dancap::slurp $path]
    if {![string is list $wiring] || [llength $wiring] % 2 || ![dict exists $wiring top_plate] || ![dict exists $wiring stamp]} {
        error "layout wiring $path is garbled"
    }
    if {[dict get $wiring stamp] ne [::dancap::stamp $design]} {
        error "layout wiring $path was drawn for another design input: run 'dancap_sizer layout tco_scr' with the same --design"
    }
    return [dict get $wiring top_plate]
}

# Return the settling entry of a corner and temperature, with the layout's top-plate wiring added
proc ::dancap::cell::tco_scr::entry {design corner temp} {
    set sizing [::dancap::sizing tco_scr $design]
    set wiring [wiring $design]
    set key [format %g $temp]
    if {![dict exists $sizing corners $corner $key]} {
        error "the sizing has no table at corner $corner, $key C"
    }
    return [::dancap::cell::tco_scr::with_wiring [dict get $sizing corners $corner $key] $wiring]
}

# Return the testbench around the cell at one period
proc ::dancap::cell::tco_scr::testbench {vdd period dead_time} {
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
proc ::dancap::cell::tco_scr::measure {tag period} {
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
proc ::dancap::cell::tco_scr::bench {name header netlist folder vdd entry period dead_time} {
    variable short_target_pct
    set short [::dancap::cell::tco_scr::short_period $entry $dead_time $period $short_target_pct]
    ::dancap::say "scr bench: $name, periods [format %.4g $period] and [format %.4g $short] s"

    set deck [join [list "* SCR resistance, $name" $header $netlist \
        [testbench $vdd $period $dead_time] \
        ".option reltol=1e-5 chgtol=1e-19" \
        ".control" {*}[measure design $period] {*}[measure short $short] ".endc" ".end"] \n]
    set figures [::dancap::runner::run scr-$name $deck {i_design i_short} $folder]

    set results {}
    foreach tag {design short} length [list $period $short] {
        set point [::dancap::cell::tco_scr::point $entry $length $dead_time]
        set measured_r [::dancap::cell::tco_scr::measured $vdd [dict get $figures i_$tag]]
        set error_pct [expr {100.0 * ($measured_r / [dict get $point r_scr] - 1.0)}]
        ::dancap::say "scr bench: $tag period [format %.4g $length] s, gamma [format %.2f [dict get $point gamma_charge]]/[format %.2f [dict get $point gamma_share]], coth-tanh term [format %.3g [dict get $point term_pct]] %, measured [format %.5g $measured_r] ohm, program [format %.5g [dict get $point r_scr]] ohm"
        lappend results [dict merge $point [dict create tag $tag period $length measured $measured_r error_pct $error_pct]]
    }
    return $results
}

# Run the bench on the extracted cell at the crossing corners, passives
# against transistors at low supply, outside CI
proc ::dancap::cell::tco_scr::crossings {design} {
    set sizing [::dancap::sizing tco_scr $design]
    set netlist_path [::dancap::build extracted tco_scr.spice]
    if {![file readable $netlist_path]} {
        error "no extracted netlist at $netlist_path: run 'signoff extract signoff/tco.toml tco_scr' first"
    }
    set netlist [::dancap::slurp $netlist_path]
    set wiring [wiring $design]
    set low_bound [::dancap::limits::bound scr_resistance min]
    set high_bound [::dancap::limits::bound scr_resistance max]
    set gamma_min [::dancap::limits::bound scr_gamma min]

    # compare the program's top-plate wiring with the sign-off extraction's
    set second [::dancap::extract::top_plate [::dancap::extract::capacitance $netlist {top1 top2}]]
    ::dancap::say [format "crossings: top-plate wiring %.2f fF from the program's extraction, %.2f fF from signoff extract" \
        [expr {$wiring * 1e15}] [expr {$second * 1e15}]]
    if {abs($second / $wiring - 1.0) > 0.2} {
        error "the two extractions of the top-plate wiring differ by more than 20 %"
    }
    set width [dict get $sizing charge w]
    set lines [list [format "%-7s %6s %6s %8s %9s %9s %11s %11s" corner temp vdd gamma_c gamma_s short_ns error_T_% error_short_%]]
    set failures {}
    foreach crossing [::dancap::kit::crossings] {
        lassign $crossing corner temp vdd
        set low [dict merge $design [dict create vdd $vdd switch_w [list $width]]]
        set table [dict get [::dancap::tables::build $low [dict get $sizing cr w] [list $corner]] $corner]
        set entry [with_wiring [dict get $table [format %g $temp] $width] $wiring]
        set header [::dancap::kit::header [dict get $design kit] $corner $temp]
        set results [bench "$corner at $temp C, $vdd V" $header $netlist \
            [::dancap::build crossings $corner] $vdd $entry [dict get $sizing period] [dict get $sizing dead_time]]
        lassign $results design_point short_point
        lappend lines [format "%-7s %6s %6s %8.2f %9.2f %9.2f %11.3f %11.3f" $corner $temp $vdd \
            [dict get $design_point gamma_charge] [dict get $design_point gamma_share] \
            [expr {[dict get $short_point period] * 1e9}] [dict get $design_point error_pct] [dict get $short_point error_pct]]
        foreach point $results {
            set error_pct [dict get $point error_pct]
            if {$error_pct < $low_bound || $error_pct > $high_bound} {
                lappend failures "$corner: R_SCR off by [format %.3f $error_pct] % at [dict get $point tag] period"
            }
        }
        if {[dict get $design_point gamma_min] < $gamma_min} {
            lappend failures "$corner: gamma [format %.2f [dict get $design_point gamma_min]] below $gamma_min"
        }
    }
    ::dancap::crossings_report tco_scr [join $lines \n] $failures "the scr_resistance and scr_gamma limits"
}
