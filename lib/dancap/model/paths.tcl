# Reference path sizing

namespace eval ::dancap::model::paths {
    variable names {R1 R2 R3}
    variable cases {flat card}

    # Chebyshev nodes of -40 to 125 C, where the trim measures
    variable trim_temps {-30 43 115}
}

# Interpolate a value given at a few temperatures, linearly, clamped at the ends
proc ::dancap::model::paths::interpolate {points temp} {
    set temps [lsort -real [dict keys $points]]
    if {![llength $temps]} {
        error "nothing to interpolate at $temp C"
    }
    if {$temp <= [lindex $temps 0]} {
        return [dict get $points [lindex $temps 0]]
    }
    if {$temp >= [lindex $temps end]} {
        return [dict get $points [lindex $temps end]]
    }
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        if {$temp >= $low && $temp <= $high} {
            set x [expr {($temp - $low) / double($high - $low)}]
            return [expr {(1 - $x) * [dict get $points $low] + $x * [dict get $points $high]}]
        }
    }
}

# Return the worst on-resistance times width, in ohm um, of a switch kind
# over every corner and temperature of the switch tables
proc ::dancap::model::paths::ron_um {switches kind} {
    set worst 0.0
    dict for {corner table} $switches {
        dict for {temp widths} $table {
            dict for {width entry} $widths {
                set ron [dict get $entry ron_$kind]
                if {![string is double -strict $ron] || $ron <= 0} {
                    error "switch table at $corner, $temp C, w $width has no on-resistance for $kind"
                }
                set value [expr {$ron * $width}]
                set worst [expr {max($worst, $value)}]
            }
        }
    }
    if {$worst <= 0} {
        error "the switch tables hold no on-resistance"
    }
    return $worst
}

# Return the width on the 0.01 um grid that keeps a switch within a resistance
proc ::dancap::model::paths::width_for {ron_um limit} {
    if {$limit <= 0} {
        error "a switch resistance budget must be positive, not $limit"
    }
    set least [::dancap::kit::min_width nfet]
    return [format %.2f [expr {max($least, ceil($ron_um / $limit * 100.0 - 1e-9) / 100.0)}]]
}

# Return the C_R of a corner at a temperature from the SCR sizing
proc ::dancap::model::paths::cr {scr corner temp} {
    if {![dict exists $scr corners $corner]} {
        error "the SCR sizing has no corner $corner"
    }
    set points [dict create]
    dict for {table_temp entry} [dict get $scr corners $corner] {
        dict set points $table_temp [dict get $entry ceff]
    }
    return [interpolate $points $temp]
}

# Return F_i of every path at one corner, case and temperature: N / (3 R C_R),
# the unit leg with its switches alone on
proc ::dancap::model::paths::frequencies {design resistors scr switch_r corner case temp} {
    variable names
    set c [cr $scr $corner $temp]
    set n [dict get $design n]
    return [lmap name $names {
        set r [::dancap::resistors::resistance [dict get $resistors $corner] $name $temp $case]
        expr {$n / (3.0 * ($r + [dict get $switch_r $name]) * $c)}
    }]
}

# Return the trim shares and condition number of every corner in one case
proc ::dancap::model::paths::solve {design resistors scr switch_r case} {
    variable trim_temps
    set result [dict create]
    foreach corner [dict keys $resistors] {
        set table [lmap temp $trim_temps {frequencies $design $resistors $scr $switch_r $corner $case $temp}]
        dict set result $corner [::dancap::model::trim::solve $table [dict get $design f_out]]
    }
    return $result
}

# Return the number of static legs of a path: enough to hold its unit leg and
# to reach every share with the range factor
proc ::dancap::model::paths::legs {fine shares nominal factor} {
    set count [expr {int(round(log(1.0 / $fine) / log(2))) + 1}]
    while {$count < 12} {
        set path [list P $fine [expr {(1 << $count) - 1}]]
        set fits 1
        foreach share $shares start $nominal {
            lassign [::dancap::model::trim::range $path] low high
            set reach [expr {$start + $factor * ($share - $start)}]
            if {$start <= $low || $start >= $high || $reach <= $low || $reach >= $high} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return $count
        }
        incr count
    }
    error "no count of static legs up to 12 reaches the shares [join $shares {, }] from [join $nominal {, }]"
}

# Size the three paths from the tables; return the sizing and the report lines
proc ::dancap::model::paths::size {design resistors scr switches} {
    variable names
    variable cases
    set factor [::dancap::limits::bound trim_range min]
    set fractions [dict get $design fine_fraction]
    set leak_max [dict get $design leak_share_max]
    set budget [dict get $design path_ron]
    set vfb [::dancap::design::vfb $design]
    set ron_n [ron_um $switches n]
    set ron_p [ron_um $switches p]

    # Take each unit and its worst leakage share at the hottest temperature
    set units [dict create]
    foreach name $names {
        set share 0.0
        dict for {corner table} $resistors {
            set share [expr {max($share, [dict get $table $name share])}]
        }
        set entry [dict get $resistors tt $name]
        dict set units $name [dict create model [dict get $entry model] l [dict get $entry l] \
            r [::dancap::resistors::resistance [dict get $resistors tt] $name 27] leak_share $share]
    }

    # Pick each fine leg: the given fraction, doubled until its leakage share meets the bound
    set fine [dict create]
    foreach name $names fraction $fractions {
        set fraction [expr {double($fraction)}]
        set unit_share [dict get $units $name leak_share]
        while {(1.0 / $fraction) ** 2 * $unit_share > $leak_max} {
            set fraction [expr {$fraction * 2}]
            if {$fraction > 0.5} {
                error "path $name: no fine leg up to half a unit keeps its leakage share within $leak_max"
            }
        }
        dict set fine $name $fraction
    }

    # Add the unit leg's switches to each F_i, at the width the budget gives
    set switch_r [dict create]
    dict for {name unit} $units {
        set r [dict get $unit r]
        set leg_ron [expr {$budget * $r}]
        set w_top [width_for $ron_n [expr {$leg_ron / 2.0}]]
        set w_far [width_for [expr {max($ron_n, $ron_p)}] [expr {$leg_ron / 2.0}]]
        dict set switch_r $name [expr {$ron_n / $w_top + max($ron_n, $ron_p) / $w_far}]
    }

    # Solve the trim at every corner in both cases, and count the legs each path needs
    set solutions [dict create]
    foreach case $cases {
        dict set solutions $case [solve $design $resistors $scr $switch_r $case]
    }
    set counts [dict create]
    foreach name $names index {0 1 2} {
        set count 0
        foreach case $cases {
            set nominal [lindex [dict get $solutions $case tt alpha] $index]
            set shares [lmap corner [dict keys [dict get $solutions $case]] {
                lindex [dict get $solutions $case $corner alpha] $index
            }]
            set count [expr {max($count, [legs [dict get $fine $name] $shares [lrepeat [llength $shares] $nominal] $factor])}]
        }
        dict set counts $name $count
    }

    # Size every leg's switches and the SEL pair of each path
    set paths [dict create]
    foreach name $names {
        set unit [dict get $units $name]
        set f [dict get $fine $name]
        set count [dict get $counts $name]
        set fine_units [expr {int(round(1.0 / $f))}]
        set legs {}
        set unit_bits [expr {int(round(log($fine_units) / log(2)))}]
        for {set k 0} {$k < $count} {incr k} {
            # Legs up to the unit are series strings, larger ones parallel units
            if {$k <= $unit_bits} {
                set series [expr {$fine_units >> $k}]
                set parallel 1
            } else {
                set series 1
                set parallel [expr {1 << ($k - $unit_bits)}]
            }
            set r_leg [expr {[dict get $unit r] * $series / double($parallel)}]
            set leg_ron [expr {$budget * $r_leg}]
            lappend legs [dict create series $series parallel $parallel r $r_leg \
                w_top [width_for $ron_n [expr {$leg_ron / 2.0}]] \
                w_far [width_for [expr {max($ron_n, $ron_p)}] [expr {$leg_ron / 2.0}]] \
                leak_share [expr {$series ** 2 * [dict get $unit leak_share]}]]
        }
        set r_fine [expr {[dict get $unit r] * $fine_units}]
        set fine_ron [expr {$budget * $r_fine}]
        set r_path [expr {[dict get $unit r] / (((1 << $count)) * $f)}]
        dict set paths $name [dict create unit $unit fine $f cmax [expr {(1 << $count) - 1}] \
            fine_units $fine_units legs $legs \
            w_steer [width_for $ron_n $fine_ron] \
            w_sel_n [width_for $ron_n [expr {$budget * $r_path}]] \
            w_sel_p [width_for $ron_p [expr {$budget * $r_path}]] \
            fine_leak_share [expr {$fine_units ** 2 * [dict get $unit leak_share]}]]
    }
    return [dict create paths $paths solutions $solutions switch_r $switch_r factor $factor]
}

# Return the words, range factor and leakage of every corner and case as report lines
proc ::dancap::model::paths::report {sizing} {
    variable names
    set paths [dict get $sizing paths]
    set trim_paths [lmap name $names {list $name [dict get $paths $name fine] [dict get $paths $name cmax]}]
    set lines [list [format "%-5s %-7s %-26s %-48s %8s %-4s %9s" case corner shares "SEL/static code/fine word (17 bits)" k limit cond]]
    dict for {case corners} [dict get $sizing solutions] {
        set nominal [dict get $corners tt alpha]
        dict for {corner solution} $corners {
            set alpha [dict get $solution alpha]
            set words [::dancap::model::trim::words $alpha $trim_paths]
            set range [::dancap::model::trim::range_factor $nominal $alpha $trim_paths]
            set k [dict get $range k]
            lappend lines [format "%-5s %-7s %-26s %-48s %8s %-4s %9.1f" $case $corner \
                [join [lmap value $alpha {format %+.4f $value}] " "] \
                [join [lmap {name word} $words {format "%d/%d/%d" [dict get $word sel] [dict get $word c] [dict get $word d]}] "  "] \
                [expr {$k == Inf ? "inf" : [format %.3f $k]}] [dict get $range path] [dict get $solution cond]]
        }
    }
    lappend lines "" [format "%-4s %-34s %5s %6s %9s %8s %8s %10s" path unit legs fine "fine_kohm" w_steer w_sel "leak_fine"]
    foreach name $names {
        set path [dict get $paths $name]
        set unit [dict get $path unit]
        lappend lines [format "%-4s %-34s %5d %6.4f %9.1f %8.2f %4.2f/%-4.2f %9.2f%%" $name \
            "[dict get $unit model] l [dict get $unit l]" [llength [dict get $path legs]] [dict get $path fine] \
            [expr {[dict get $unit r] * [dict get $path fine_units] / 1e3}] [dict get $path w_steer] \
            [dict get $path w_sel_n] [dict get $path w_sel_p] [expr {100 * [dict get $path fine_leak_share]}]]
        set index 0
        foreach leg [dict get $path legs] {
            lappend lines [format "       leg %d: %2d in series x %d, %9.1f kohm, switches %6.2f/%-6.2f um, leakage at 125 C %7.3f%% of its current" \
                $index [dict get $leg series] [dict get $leg parallel] [expr {[dict get $leg r] / 1e3}] \
                [dict get $leg w_top] [dict get $leg w_far] [expr {100 * [dict get $leg leak_share]}]]
            incr index
        }
    }
    return [join $lines \n]
}

# Return the period model's paths for one set of shares at a corner and temperature:
# the static code and fine word of each path, with its leakage, toggle charge and leg capacitance
proc ::dancap::model::paths::model_paths {sizing table alphas temp case {toggles {}}} {
    variable names
    set result [dict create]
    foreach name $names index {1 2 3} alpha $alphas {
        set path [dict get $sizing paths $name]
        set word [::dancap::model::trim::word $alpha [list $name [dict get $path fine] [dict get $path cmax]]]
        set r_unit [::dancap::resistors::resistance $table $name $temp $case]
        set g_fine [expr {1.0 / ($r_unit * [dict get $path fine_units])}]
        set static [dict get $word c]
        set entry [dict get $table $name]

        # count the units on V_FB: the static legs whole, the fine leg for its share
        set on_units 0.0
        set legs [dict get $path legs]
        for {set k 0} {$k < [llength $legs]} {incr k} {
            if {$static >> $k & 1} {
                set on_units [expr {$on_units + [dict get [lindex $legs $k] series] * [dict get [lindex $legs $k] parallel]}]
            }
        }
        set fraction [expr {[dict get $word d] / double(1 << 17)}]
        set on_units [expr {$on_units + $fraction * [dict get $path fine_units]}]
        set leak [::dancap::model::paths::interpolate [dict get $entry leak] $temp]
        set ceff [::dancap::model::paths::interpolate [dict get $entry ceff] $temp]

        # leakage flows out of V_FB as the table's sign says; the fine leg's far units ride with V_FB
        dict set result $index [dict create g_static [expr {$static * $g_fine}] g_fine $g_fine \
            sel [dict get $word sel] word $fraction leak [expr {$on_units * $leak}] \
            q_per_volt $ceff q_fixed [toggle_charge $toggles $index $temp] \
            c_leg [expr {$ceff * [dict get $path fine_units]}]]
    }
    return $result
}

# Return the switching charge per turn-on of path index at a temperature, from one
# corner's toggle table {temp {charge1 charge2 charge3}}; none without a table
proc ::dancap::model::paths::toggle_charge {toggles index temp} {
    if {![dict size $toggles]} {
        return 0.0
    }
    set points [dict create]
    dict for {at charges} $toggles {
        dict set points $at [lindex $charges $index-1]
    }
    return [interpolate $points $temp]
}

# Return the word sets of the ratio pick: every corner's trim solution in both
# cases, at the coldest and hottest temperatures
proc ::dancap::model::paths::word_sets {design sizing resistors scr} {
    set sets {}
    dict for {case corners} [dict get $sizing solutions] {
        dict for {corner solution} $corners {
            set temps [dict create]
            foreach temp [list [dict get $design temp_min] [dict get $design temp_max]] {
                set toggles [expr {[dict exists $sizing toggles $corner] ? [dict get $sizing toggles $corner] : {}}]
                dict set temps $temp [model_paths $sizing [dict get $resistors $corner] [dict get $solution alpha] $temp $case $toggles]
            }
            lappend sets [dict create name "$case $corner" temps $temps cr [cr $scr $corner 27]]
        }
    }
    return $sets
}

# Return the period model's parameters of the design at a ratio
proc ::dancap::model::paths::model_params {design scr ratio} {
    set period [::dancap::design::period $design]
    set vdd [dict get $design vdd]
    set f_out [dict get $design f_out]
    lassign [dict get $design vco_range] low high
    return [dict create vdd $vdd period $period n [dict get $design n] \
        cr [cr $scr tt 27] cfb_ratio $ratio dead_time [dict get $design dead_time] \
        buffer_error_v [dict get $design buffer_error] paths {} \
        f0 $f_out k_vco [expr {$f_out / $vdd}] vc0 [expr {$vdd / 2}] vc_start [expr {$vdd / 2}] \
        vco_min $low vco_max $high ugf_acq [dict get $design ugf_acquire] ugf_track [dict get $design ugf_track] \
        acq_periods [dict get $design acq_periods] window 4e-6 lock_band 1e-3 run_time 400e-6]
}

# Pick C_FB/C_R with the period model and run the closed loop on every word set
proc ::dancap::model::paths::pick {design sizing resistors scr} {
    set sets [word_sets $design $sizing $resistors $scr]
    set params [model_params $design $scr 64]
    set pick [::dancap::model::period::pick_ratio $params [dict get $design cfb_ratios] $sets 1]
    set ratio [dict get $pick ratio]
    set loops [dict create]
    foreach set $sets {
        dict for {temp paths} [dict get $set temps] {
            set point [dict replace $params cfb_ratio $ratio paths $paths cr [dict get $set cr]]
            dict set loops "[dict get $set name] $temp" [::dancap::model::period::closed_loop $point]
        }
    }
    return [dict create ratio $ratio pick $pick loops $loops]
}

# Size the reference paths from every table; return the sizing in the form the
# tco_rref cell draws, with the model's figures beside it
proc ::dancap::model::paths::sizing {design} {
    variable names
    set scr [::dancap::sizing tco_scr $design]
    set resistors [::dancap::resistors::build $design]
    set switches [::dancap::tables::build $design [dict get $scr cr w]]
    set model [size $design $resistors $scr $switches]

    # write the drawn paths: units, legs in series units, switch widths
    set drawn [dict create]
    foreach name $names index {1 2 3} kind {xhigh nd pd} {
        set path [dict get $model paths $name]
        set legs {}
        set switch [dict create near {} pass_n {} pass_p {}]
        foreach leg [dict get $path legs] {
            if {[dict get $leg parallel] != 1} {
                error "paths: leg of $name with [dict get $leg parallel] units in parallel can't be drawn yet"
            }
            lappend legs [dict get $leg series]
            dict lappend switch near [dict get $leg w_top]
            dict lappend switch pass_n [dict get $leg w_far]
            dict lappend switch pass_p [dict get $leg w_far]
        }
        dict set switch steer [dict get $path w_steer]
        dict set switch bypass [dict get $path w_steer]
        dict set switch hold [::dancap::kit::min_width nfet]
        dict set switch sel_n [dict get $path w_sel_n]
        dict set switch sel_p [dict get $path w_sel_p]
        dict set drawn $index [dict create device $kind w [::dancap::kit::min_width $kind] \
            l [dict get $path unit l] segments [llength [::dancap::resistors::segment_names x $name]] \
            fine [dict get $path fine_units] legs $legs switch $switch]
    }
    return [dict create paths $drawn model $model]
}

# Pick C_FB/C_R with the period model, the fine legs' switching charge counted, and
# run the closed loop on every word set; return the figures and the report
proc ::dancap::model::paths::finish {design model} {
    set scr [::dancap::sizing tco_scr $design]
    set resistors [::dancap::resistors::build $design]
    set picked [pick $design $model $resistors $scr]

    # take the wander of each closed-loop run long after lock, and the strict one
    set wander 0.0
    set strict 0.0
    set lock 0.0
    dict for {name loop} [dict get $picked loops] {
        if {![dict get $loop locked]} {
            error "paths: the closed loop of $name never locked in the period model"
        }
        set wander [expr {max($wander, [dict get $loop wander_late_ppm])}]
        set strict [expr {max($strict, [dict get $loop wander_ppm])}]
        set lock [expr {max($lock, [dict get $loop lock_time])}]
    }
    set toggles [lmap {corner table} [dict get $model toggles] {
        format "%s: %s" $corner [join [lmap {temp charges} $table {
            format "%s C %s fC" $temp [join [lmap q $charges {format %+.2f [expr {1e15 * $q}]}] /]
        }] ", "]
    }]
    return [dict create ratio [dict get $picked ratio] pick [dict get $picked pick] \
        wander_ppm $wander wander_strict_ppm $strict lock_model_s $lock \
        report "[report $model]\n\nfine-leg switching charge per cycle into V_FB, R1/R2/R3\n[join $toggles \n]\n\n[::dancap::model::period::report [dict get $picked pick] [dict get $picked loops]]"]
}

namespace eval ::dancap::model::paths {
    # toggle table: each fine leg goes to V_FB for one period in every
    # six, after two quiet periods, with gate edges of this length
    variable toggle_edge 300e-12
    variable toggle_temps {-40 125}
}

# Return the deck that measures the net charge one on-off cycle of each fine leg
# moves into V_FB beyond its resistive current, with V_FB and V_BUF held ideal.
# The cell is tco_rref, or a cell that holds it with the nets of its other ports in tie
proc ::dancap::model::paths::toggle_deck {design corner text ports {temps ""} {cell tco_rref} {tie {}}} {
    variable toggle_edge
    variable toggle_temps
    if {$temps eq ""} {
        set temps $toggle_temps
    }
    set vdd [dict get $design vdd]
    set vfb [::dancap::design::vfb $design]
    set period [::dancap::design::period $design]
    set edge $toggle_edge
    set lines [list "* fine-leg switching charge at corner $corner" [::dancap::kit::models [dict get $design kit] $corner] \
        ".option reltol=1e-5 abstol=1e-14 chgtol=1e-18" $text \
        "Vdd vdd 0 $vdd" "Vfb vfb 0 $vfb" "Vbuf vbuf 0 $vfb" ".param s1=0 s2=0 s3=0"]

    # S_i high during period 2 i, from its clock edge, and each S held by a param for the DC runs
    set nets {}
    foreach port $ports {
        if {[dict exists $tie $port]} {
            lappend nets [dict get $tie $port]
            continue
        }
        switch -regexp -matchvar match -- $port {
            {^VDD$} { lappend nets vdd }
            {^VSS$} { lappend nets 0 }
            {^VFB$} { lappend nets vfb }
            {^VBUF$} { lappend nets vbuf }
            {^B[123]} {
                # Hold every static leg on, so that no leg floats at the operating point
                lappend nets vdd
            }
            {^S([123])$} {
                set i [lindex $match 1]
                set on [expr {2 * $i * $period}]
                # drive each S through the output resistance of a small gate
                lappend lines [format "Vs$i s${i}_ideal 0 PULSE({vdd*s$i} {vdd} %.6g %g %g %.6g 1)" \
                    $on $edge $edge [expr {$period - $edge}]] "Rs$i s${i}_ideal s$i 2k"
                lappend nets s$i
            }
            default { lappend nets 0 }
        }
    }
    lappend lines ".param vdd=$vdd" "Xr [join $nets] $cell"
    set pd [::dancap::kit::device pd]
    set clear {}
    foreach {line name} [regexp -all -inline -line -nocase "^(x\\S+)\\s.*\\y$pd\\y" $text] {
        foreach diode {xd0 xd1} {
            lappend clear "altermod xr.[string tolower $name].$diode:diodeint rs=0"
        }
    }
    lappend lines "* rref_pd_model: every run clears the series resistance of the res_generic_pd body diodes" ".control"
    set stop [expr {8 * $period}]
    foreach temp $temps tag [tags $temps] {
        # a reset reloads the circuit, so the temperature follows each one
        foreach i {1 2 3} {
            lappend lines "alterparam s$i=1" "reset" "option temp=$temp" {*}$clear "op" "let on${i}_$tag = i(vfb)" \
                "echo \"dancap $tag.on$i = \$&on${i}_$tag\"" "alterparam s$i=0"
        }
        lappend lines "reset" "option temp=$temp" {*}$clear [format "tran 0.02n %.6g 0 0.5n" $stop]
        foreach i {1 2 3} {
            # the cycle's window: from before S rises to half a period after it falls
            set from [expr {(2 * $i - 0.5) * $period}]
            set to [expr {(2 * $i + 1.5) * $period}]
            lappend lines [format "meas tran q${i}_$tag integ i(vfb) from=%.6g to=%.6g" $from $to] \
                "echo \"dancap $tag.q$i = \$&q${i}_$tag\""
        }
        lappend lines [format "meas tran base_$tag integ i(vfb) from=%.6g to=%.6g" [expr {0.5 * $period}] [expr {1.5 * $period}]] \
            "echo \"dancap $tag.base = \$&base_$tag\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the net charge into V_FB per on-off cycle of each fine leg at each corner
# and temperature, {corner {temp {charge1 charge2 charge3}}}, cached by the deck's hash
proc ::dancap::model::paths::toggles {design text ports {corners ""} {temps ""} {cell tco_rref} {tie {}}} {
    variable toggle_temps
    if {$corners eq ""} {
        set corners [::dancap::kit::corner_names]
    }
    if {$temps eq ""} {
        set temps $toggle_temps
    }
    set figures [lmap name {on1 on2 on3 q1 q2 q3 base} {string cat t0. $name}]
    set deck [list apply {{design text ports cell tie figures corner temp} {
        list [::dancap::model::paths::toggle_deck $design $corner $text $ports [list $temp] $cell $tie] $figures
    }} $design $text $ports $cell $tie $figures]
    set fit [list apply {{period temp raw} {
        ::dancap::model::paths::toggle_table $period [list $temp] {} $raw
    }} [::dancap::design::period $design]]
    return [::dancap::runner::cached_points toggles [::dancap::build toggles] $corners $temps $deck $fit]
}

# Return the figure tags of the toggle temperatures: cold and hot for the
# sizing's two, t0, t1 and on for any other list
proc ::dancap::model::paths::tags {temps} {
    variable toggle_temps
    if {$temps eq $toggle_temps} {
        return {cold hot}
    }
    set index -1
    return [lmap temp $temps {incr index; string cat t $index}]
}

# Turn the raw figures of one corner's toggle deck into {temp {charge1 charge2 charge3}}
proc ::dancap::model::paths::toggle_table {period temps corner raw} {
    set table [dict create]
    foreach temp $temps tag [tags $temps] {
        dict set table $temp [lmap i {1 2 3} {
            cycle [dict get $raw $tag.q$i] [dict get $raw $tag.base] [dict get $raw $tag.on$i] $period
        }]
    }
    return $table
}

# Return the net charge into V_FB of one cycle: the window's charge less the quiet
# baseline for the period the leg is off, less the DC current with the leg on for the
# period it is on. i(vfb) is the current the circuit drives into the held node
proc ::dancap::model::paths::cycle {window base on period} {
    foreach value [list $window $base $on $period] {
        if {![string is double -strict $value]} {
            error "paths: the toggle table has no number ('$value')"
        }
    }
    return [expr {$window - $base - $on * $period}]
}
