# Period model of the balance loop

namespace eval ::dancap::model::period {
    variable keys {vdd period n cr cfb_ratio dead_time buffer_error_v paths}
    variable path_keys {g_static g_fine sel word leak q_per_volt q_fixed}
    variable loop_keys {f0 k_vco vc0 vc_start ugf_acq ugf_track acq_periods window lock_band run_time}

    # test-clock words are rounded to this many bits and run for whole sequences
    variable trim_bits 8
    variable word_bits 17

    # sections of a distributed fine leg, and the sequence passes allowed to settle it
    variable leg_sections 6
    variable leg_grading 3.0
    variable line_passes 40

    # rules of the ratio pick, ppm
    variable gap_limit 2000.0
    variable drift_limit 200.0
    variable wander_limit 500.0
}

# Fail unless a value is a finite number
proc ::dancap::model::period::number {name value {least ""}} {
    if {![string is double -strict $value] || [catch {expr {$value * 1.0}} checked]
            || $checked != $checked || abs($checked) > 1e300} {
        error "period model: $name = '$value' is not a number"
    }
    if {$least eq "positive" && $value <= 0} {
        error "period model: $name = $value must be positive"
    }
    if {$least eq "nonnegative" && $value < 0} {
        error "period model: $name = $value must not be negative"
    }
    return [expr {double($value)}]
}

# Check a params dict and return it with every number as a double
proc ::dancap::model::period::check {params {loop 0}} {
    variable keys
    variable path_keys
    variable loop_keys
    if {![string is list $params] || [llength $params] % 2} {
        error "period model: params are garbled, not a dict"
    }
    set wanted $keys
    if {$loop} {
        lappend wanted {*}$loop_keys
    }
    foreach key $wanted {
        if {![dict exists $params $key]} {
            error "period model: params lack $key"
        }
    }
    foreach key {vdd period cr cfb_ratio} {
        dict set params $key [number $key [dict get $params $key] positive]
    }
    dict set params dead_time [number dead_time [dict get $params dead_time] nonnegative]
    dict set params buffer_error_v [number buffer_error_v [dict get $params buffer_error_v]]
    set n [dict get $params n]
    if {![string is integer -strict $n] || $n < 1} {
        error "period model: n = '$n' is not a whole number of 1 or more"
    }
    leg_sections $params
    if {[dict get $params dead_time] >= [dict get $params period]} {
        error "period model: dead time [dict get $params dead_time] is not shorter than the period"
    }

    # check the three paths
    set paths [dict get $params paths]
    if {![string is list $paths] || [llength $paths] % 2} {
        error "period model: paths are garbled, not a dict"
    }
    if {[lsort [dict keys $paths]] ne {1 2 3}} {
        error "period model: paths must be 1, 2 and 3, not '[dict keys $paths]'"
    }
    foreach index {1 2 3} {
        set path [dict get $paths $index]
        if {![string is list $path] || [llength $path] % 2} {
            error "period model: path $index is garbled, not a dict"
        }
        foreach key $path_keys {
            if {![dict exists $path $key]} {
                error "period model: path $index lacks $key"
            }
        }
        foreach key {g_static g_fine} {
            dict set path $key [number "path $index $key" [dict get $path $key] nonnegative]
        }
        foreach key {leak q_per_volt q_fixed} {
            dict set path $key [number "path $index $key" [dict get $path $key]]
        }
        if {[dict exists $path c_leg]} {
            dict set path c_leg [number "path $index c_leg" [dict get $path c_leg] nonnegative]
        }
        set word [number "path $index word" [dict get $path word] nonnegative]
        if {$word > 1.0} {
            error "period model: path $index word $word is above 1"
        }
        dict set path word $word
        if {[dict get $path sel] ni {0 1}} {
            error "period model: path $index sel = '[dict get $path sel]' is not 0 or 1"
        }
        if {[dict exists $path pattern]} {
            set pattern [dict get $path pattern]
            if {![llength $pattern] || 256 % [llength $pattern]} {
                error "period model: path $index pattern length [llength $pattern] does not divide 256"
            }
            foreach bit $pattern {
                if {$bit ni {0 1}} {
                    error "period model: path $index pattern holds '$bit', not 0 or 1"
                }
            }
        }
        dict set paths $index $path
    }
    dict set params paths $paths

    if {$loop} {
        foreach key {f0 k_vco ugf_acq ugf_track window lock_band run_time} {
            dict set params $key [number $key [dict get $params $key] positive]
        }
        foreach key {vc0 vc_start} {
            dict set params $key [number $key [dict get $params $key]]
        }
        set count [dict get $params acq_periods]
        if {![string is integer -strict $count] || $count < 0} {
            error "period model: acq_periods = '$count' is not a whole number"
        }
        if {[dict get $params run_time] < 4 * [dict get $params window]} {
            error "period model: run_time must hold at least four windows"
        }
        foreach key {vco_min vco_max} default {0.6 1.6} {
            if {![dict exists $params $key]} {
                dict set params $key $default
            }
            dict set params $key [number $key [dict get $params $key] positive]
        }
    }
    return $params
}

# Return the bit sequence of a first-order error-feedback modulator, S being the carry
proc ::dancap::model::period::modulate {word bits length} {
    set full [expr {1 << $bits}]
    set step [expr {round($word * $full)}]
    set sum 0
    set sequence {}
    for {set k 0} {$k < $length} {incr k} {
        incr sum $step
        if {$sum >= $full} {
            lappend sequence 1
            incr sum -$full
        } else {
            lappend sequence 0
        }
    }
    return $sequence
}

# Return {G I} of the paths for fine-leg settings, I being the current into V_FB at V_FB = 0
proc ::dancap::model::period::drive {params settings} {
    set vdd [dict get $params vdd]
    set conductance 0.0
    set current 0.0
    foreach index {1 2 3} setting $settings {
        set path [dict get $params paths $index]
        set g [expr {[dict get $path g_static] + $setting * [dict get $path g_fine]}]
        set conductance [expr {$conductance + $g}]
        set current [expr {$current + $g * $vdd * [dict get $path sel] + [dict get $path leak]}]
    }
    return [list $conductance $current]
}

# Return {e integral-slope integral-offset end-offset} of an exact decay over a time
# V(t) = Vinf + (V0 - Vinf) exp(-t/tau); the end is e V0 + end-offset, the integral slope V0 + offset
proc ::dancap::model::period::decay {conductance current capacitance time} {
    set x [expr {$conductance * $time / $capacitance}]
    if {$x < 1e-9} {
        # keep the linear charge-up when no path conducts
        set slope [expr {$time * (1.0 - $x / 2.0)}]
        set rise [expr {$current * $time / $capacitance}]
        return [list [expr {1.0 - $x}] $slope [expr {$rise * $time / 2.0}] $rise]
    }
    set e [expr {exp(-$x)}]
    set tau [expr {$capacitance / $conductance}]
    set final [expr {$current / $conductance}]
    set slope [expr {$tau * (1.0 - $e)}]
    return [list $e $slope [expr {$final * ($time - $slope)}] [expr {$final * (1.0 - $e)}]]
}

# Return the capacitance on V_FB outside the share for fine-leg settings
# A path's optional c_leg rides with its fine leg: on V_FB while S is high, held at V_BUF while low
proc ::dancap::model::period::node_cap {params settings} {
    set capacitance [expr {[dict get $params cr] * [dict get $params cfb_ratio]}]
    foreach index {1 2 3} setting $settings {
        if {[dict exists $params paths $index c_leg]} {
            set capacitance [expr {$capacitance + $setting * [dict get $params paths $index c_leg]}]
        }
    }
    return $capacitance
}

# Return the affine map of one period {P Q A B C}: V_end = P V0 + Q, integral of V_FB = A V0 + B,
# C the capacitance on V_FB outside the share
proc ::dancap::model::period::period_map {params settings period {legs ""}} {
    set vdd [dict get $params vdd]
    set cr [dict get $params cr]
    if {$legs eq ""} {
        set legs $settings
    }
    set cfb [node_cap $params $legs]
    set dead [dict get $params dead_time]
    lassign [drive $params $settings] conductance current

    # dead time on C_FB alone, then share, then decay on C_FB + C_R
    lassign [decay $conductance $current $cfb $dead] e1 s1 o1 r1
    set mix [expr {$cfb / ($cfb + $cr)}]
    lassign [decay $conductance $current [expr {$cfb + $cr}] [expr {$period - $dead}]] e2 s2 o2 r2
    set p2 [expr {$mix * $e1}]
    set q2 [expr {$mix * $r1 + (1.0 - $mix) * $vdd}]
    return [list [expr {$e2 * $p2}] [expr {$e2 * $q2 + $r2}] \
        [expr {$s1 + $s2 * $p2}] [expr {$o1 + $s2 * $q2 + $o2}] $cfb]
}

# Return the charge that a fine leg moves into V_FB when it turns on
proc ::dancap::model::period::kick {params index} {
    set path [dict get $params paths $index]
    return [expr {[dict get $path q_per_volt] * [dict get $params buffer_error_v] + [dict get $path q_fixed]}]
}

# Return the product of two matrices given as lists of rows
proc ::dancap::model::period::mat_mul {a b} {
    set columns {}
    set count [llength [lindex $b 0]]
    for {set j 0} {$j < $count} {incr j} {
        lappend columns [lmap row $b {lindex $row $j}]
    }
    return [lmap row $a {lmap column $columns {dot $row $column}}]
}

# Return a matrix times a vector
proc ::dancap::model::period::mat_vec {a v} {
    return [lmap row $a {dot $row $v}]
}

# Return the dot product of two vectors
proc ::dancap::model::period::dot {x y} {
    set sum 0.0
    foreach a $x b $y {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Return exp(A) by scaling, a Taylor series and squaring
proc ::dancap::model::period::mat_exp {a} {
    set size [llength $a]
    set norm 0.0
    foreach row $a {
        set sum 0.0
        foreach x $row {
            set sum [expr {$sum + abs($x)}]
        }
        set norm [expr {max($norm, $sum)}]
    }
    set squarings [expr {$norm > 0.25 ? int(ceil(log($norm / 0.25) / log(2.0))) : 0}]
    set scale [expr {pow(2.0, -$squarings)}]
    set scaled [lmap row $a {lmap x $row {expr {$x * $scale}}}]

    # sum 12 terms of the series, ample at a norm of 1/4
    set identity {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend identity $row
    }
    set result $identity
    set term $identity
    for {set k 1} {$k <= 12} {incr k} {
        set term [lmap row [mat_mul $term $scaled] {lmap x $row {expr {$x / $k}}}]
        set result [lmap r $result t $term {lmap x $r y $t {expr {$x + $y}}}]
    }
    for {set k 0} {$k < $squarings} {incr k} {
        set result [mat_mul $result $result]
    }
    return $result
}

# Return the nodes of a distributed fine leg as {capacitance conductance-to-the-left}
# and the conductance from the last node to the far end. The nodes sit at the joints of
# segments that grow by the grading ratio from the near end, where a voltage step enters
# fastest. The capacitance lies evenly along the leg, its total scaled so that the charge
# per volt that the near end takes at DC, the weighted sum of (1 - x)^2, is exactly c_leg.
proc ::dancap::model::period::sections {path count {grading ""}} {
    variable leg_grading
    if {$grading eq ""} {
        set grading $leg_grading
    }
    set lengths {}
    set sum 0.0
    for {set j 0} {$j <= $count} {incr j} {
        lappend lengths [expr {pow($grading, $j)}]
        set sum [expr {$sum + pow($grading, $j)}]
    }
    set lengths [lmap length $lengths {expr {$length / $sum}}]
    set g [dict get $path g_fine]
    set weight 0.0
    set x 0.0
    set nodes {}
    for {set j 0} {$j < $count} {incr j} {
        set left [lindex $lengths $j]
        set right [lindex $lengths $j+1]
        set x [expr {$x + $left}]
        set share [expr {($left + $right) / 2.0}]
        set weight [expr {$weight + $share * (1.0 - $x) * (1.0 - $x)}]
        lappend nodes [list $share [expr {$g / $left}]]
    }
    set total [expr {[dict get $path c_leg] / $weight}]
    set nodes [lmap node $nodes {list [expr {[lindex $node 0] * $total}] [lindex $node 1]}]
    return [list $nodes [expr {$g / [lindex $lengths end]}]]
}

# Return the paths whose fine legs are drawn as distributed lines: those that toggle
# in the sequences and carry a leg capacitance
proc ::dancap::model::period::line_paths {params sequences} {
    set result {}
    foreach index {1 2 3} sequence $sequences {
        set path [dict get $params paths $index]
        set count [tcl::mathop::+ {*}$sequence]
        if {[leg_sections $params] > 0 && [dict exists $path c_leg] && [dict get $path c_leg] > 0
                && $count > 0 && $count < [llength $sequence]} {
            lappend result $index
        }
    }
    return $result
}

# Return the number of sections of a distributed leg, 0 for a lumped one
proc ::dancap::model::period::leg_sections {params} {
    variable leg_sections
    if {![dict exists $params leg_sections]} {
        return $leg_sections
    }
    set count [dict get $params leg_sections]
    if {![string is integer -strict $count] || $count < 0 || $count > 12} {
        error "period model: leg_sections = '$count' is not a whole number from 0 to 12"
    }
    return $count
}

# Return the rate matrix of V_FB and the distributed legs for fine-leg settings, over
# the state {V_FB, leg nodes..., 1, integral of V_FB}, with the node capacitance given.
# A distributed leg's near end sits on V_FB while S is high and on V_BUF = V_FB + error
# while S is low, so it tracks V_FB in both and only its current changes node.
proc ::dancap::model::period::line_rates {params settings lines capacitance} {
    set vdd [dict get $params vdd]
    set error [dict get $params buffer_error_v]
    set count [leg_sections $params]
    set size [expr {1 + $count * [llength $lines] + 2}]
    set one [expr {$size - 2}]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [lrepeat $size 0.0]
    }

    # lumped conductances and currents on V_FB, distributed legs left out
    set lumped {}
    foreach index {1 2 3} setting $settings {
        lappend lumped [expr {$index in $lines ? 0 : $setting}]
    }
    lassign [drive $params $lumped] conductance current
    lset rows 0 0 [expr {-$conductance / $capacitance}]
    lset rows 0 $one [expr {$current / $capacitance}]
    lset rows end 0 1.0

    # each distributed leg, its first node next to the near end
    set base 1
    foreach index $lines {
        set path [dict get $params paths $index]
        set on [lindex $settings $index-1]
        lassign [sections $path $count] nodes g_far
        set far [expr {[dict get $path sel] * $vdd}]
        for {set j 0} {$j < $count} {incr j} {
            set row [expr {$base + $j}]
            lassign [lindex $nodes $j] node left
            set right [expr {$j == $count - 1 ? $g_far : [lindex $nodes $j+1 1]}]
            lset rows $row $row [expr {-($left + $right) / $node}]
            if {$j == 0} {
                # the near end follows V_FB, offset by the buffer's error while off
                lset rows $row 0 [expr {$left / $node}]
                lset rows $row $one [expr {(1 - $on) * $error * $left / $node}]
            } else {
                lset rows $row [expr {$row - 1}] [expr {$left / $node}]
            }
            if {$j == $count - 1} {
                lset rows $row $one [expr {[lindex $rows $row $one] + $far * $right / $node}]
            } else {
                lset rows $row [expr {$row + 1}] [expr {$right / $node}]
            }
        }
        set g_end [lindex $nodes 0 1]
        if {$on} {
            lset rows 0 0 [expr {[lindex $rows 0 0] - $g_end / $capacitance}]
            lset rows 0 $base [expr {$g_end / $capacitance}]
        }
        incr base $count
    }
    return $rows
}

# Return the augmented period map of one setting with distributed legs: dead time on
# C_FB, the share with C_R at VDD, then the rest of the period on C_FB + C_R
proc ::dancap::model::period::line_map {params settings lines period} {
    set vdd [dict get $params vdd]
    set cr [dict get $params cr]
    set dead [dict get $params dead_time]
    set lumped {}
    foreach index {1 2 3} setting $settings {
        lappend lumped [expr {$index in $lines ? 0 : $setting}]
    }
    set cfb [node_cap $params $lumped]
    set first [lmap row [line_rates $params $settings $lines $cfb] {lmap x $row {expr {$x * $dead}}}]
    set rest [lmap row [line_rates $params $settings $lines [expr {$cfb + $cr}]] \
        {lmap x $row {expr {$x * ($period - $dead)}}}]
    set size [llength $first]
    set share {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        lset row $i 1.0
        lappend share $row
    }
    set mix [expr {$cfb / ($cfb + $cr)}]
    lset share 0 0 $mix
    lset share 0 [expr {$size - 2}] [expr {(1.0 - $mix) * $vdd}]
    return [mat_mul [mat_exp $rest] [mat_mul $share [mat_exp $first]]]
}

# Run the test clock with distributed legs to its periodic steady state and return
# {mean start closure}: whole sequences are repeated until the state closes on itself
proc ::dancap::model::period::line_testclock {params sequences lines kicks} {
    variable line_passes
    set vdd [dict get $params vdd]
    set period [dict get $params period]
    set count [leg_sections $params]

    # cache the map and the node capacitance of each setting
    set maps [dict create]
    set steps {}
    lassign $sequences s1 s2 s3
    set last [list [lindex $s1 end] [lindex $s2 end] [lindex $s3 end]]
    foreach b1 $s1 b2 $s2 b3 $s3 {
        set settings [list $b1 $b2 $b3]
        set key $b1$b2$b3
        if {![dict exists $maps $key]} {
            set lumped [lmap index {1 2 3} setting $settings {expr {$index in $lines ? 0 : $setting}}]
            dict set maps $key [list [line_map $params $settings $lines $period] [node_cap $params $lumped]]
        }
        set jump 0.0
        foreach bit $settings before $last size $kicks {
            if {$bit && !$before} {
                set jump [expr {$jump + $size}]
            }
        }
        lassign [dict get $maps $key] map node
        lappend steps [list [expr {$jump / $node}] $map]
        set last $settings
    }

    # start from the static balance with each leg at its DC profile
    lassign [period_map $params [words $params] $period {0 0 0}] p q
    set v [expr {$q / (1.0 - $p)}]
    set state [list $v]
    foreach index $lines {
        set far [expr {[dict get $params paths $index sel] * $vdd}]
        for {set j 1} {$j <= $count} {incr j} {
            lappend state [expr {$v + ($far - $v) * ($j - 0.5) / $count}]
        }
    }
    lappend state 1.0 0.0

    for {set pass 1} {$pass <= $line_passes} {incr pass} {
        set begin [lrange $state 0 end-1]
        lset state end 0.0
        foreach step $steps {
            lassign $step jump map
            lset state 0 [expr {[lindex $state 0] + $jump}]
            set state [mat_vec $map $state]
        }
        set closure 0.0
        foreach a $begin b [lrange $state 0 end-1] {
            set closure [expr {max($closure, abs($b - $a))}]
        }
        if {$closure < 1e-10} break
    }
    set mean [expr {[lindex $state end] / ([llength $steps] * $period)}]
    return [list $mean [lindex $begin 0] $closure]
}

# Return the fine-leg sequences of a test-clock run, one 256-period sequence per path
proc ::dancap::model::period::sequences {params} {
    variable trim_bits
    set result {}
    foreach index {1 2 3} {
        set path [dict get $params paths $index]
        if {[dict exists $path pattern]} {
            set pattern [dict get $path pattern]
            lappend result [lrepeat [expr {256 / [llength $pattern]}] {*}$pattern]
        } else {
            lappend result [modulate [dict get $path word] $trim_bits 256]
        }
    }
    return $result
}

# Return the word each path runs in a test-clock run: the pattern's mean or the 8-bit word
proc ::dancap::model::period::words {params} {
    variable trim_bits
    set result {}
    foreach index {1 2 3} {
        set path [dict get $params paths $index]
        if {[dict exists $path pattern]} {
            set pattern [dict get $path pattern]
            lappend result [expr {double([tcl::mathop::+ {*}$pattern]) / [llength $pattern]}]
        } else {
            set full [expr {1 << $trim_bits}]
            lappend result [expr {round([dict get $path word] * $full) / double($full)}]
        }
    }
    return $result
}

# Run the test clock in its periodic steady state and return the mean of V_FB
# mode is modulated (fine legs toggled by their sequences) or static (fine legs at D G_f)
proc ::dancap::model::period::testclock {params {mode modulated}} {
    set params [check $params]
    set vdd [dict get $params vdd]
    set period [dict get $params period]

    if {$mode eq "static"} {
        # a static leg carries no leg capacitance
        lassign [period_map $params [words $params] $period {0 0 0}] p q a b
        set start [expr {$q / (1.0 - $p)}]
        set mean [expr {($a * $start + $b) / $period}]
        return [dict create mode static mean_vfb $mean v_start $start periods 1 \
            figure_ppm [figure $vdd $mean]]
    }
    if {$mode ne "modulated"} {
        error "period model: mode '$mode' is not modulated or static"
    }

    # legs drawn as lines take the buffer's error in their own nodes, so only the fixed charge kicks
    set sequences [sequences $params]
    set lines [line_paths $params $sequences]
    set kicks {}
    foreach index {1 2 3} {
        if {$index in $lines} {
            lappend kicks [dict get $params paths $index q_fixed]
        } else {
            lappend kicks [kick $params $index]
        }
    }
    if {[llength $lines]} {
        lassign [line_testclock $params $sequences $lines $kicks] mean start closure
        if {$closure > 1e-7} {
            error "period model: the distributed legs did not settle, closing at [format %.3g $closure] V"
        }
        return [dict create mode modulated mean_vfb $mean v_start $start periods [llength [lindex $sequences 0]] \
            figure_ppm [figure $vdd $mean] closure $closure lines $lines]
    }

    # cache the period map of each fine-leg setting
    set steps {}
    set maps [dict create]
    lassign $sequences s1 s2 s3
    set last [list [lindex $s1 end] [lindex $s2 end] [lindex $s3 end]]
    foreach b1 $s1 b2 $s2 b3 $s3 {
        set key $b1$b2$b3
        if {![dict exists $maps $key]} {
            dict set maps $key [period_map $params [list $b1 $b2 $b3] $period]
        }
        set jump 0.0
        foreach bit [list $b1 $b2 $b3] before $last size $kicks {
            if {$bit && !$before} {
                set jump [expr {$jump + $size}]
            }
        }
        set map [dict get $maps $key]
        lappend steps [list [expr {$jump / [lindex $map 4]}] {*}$map]
        set last [list $b1 $b2 $b3]
    }

    # solve the periodic start, then sum the integral over one sequence
    set gain 1.0
    set offset 0.0
    foreach step $steps {
        lassign $step jump p q
        set offset [expr {$p * ($offset + $jump) + $q}]
        set gain [expr {$p * $gain}]
    }
    set start [expr {$offset / (1.0 - $gain)}]
    set v $start
    set area 0.0
    foreach step $steps {
        lassign $step jump p q a b
        set v [expr {$v + $jump}]
        set area [expr {$area + $a * $v + $b}]
        set v [expr {$p * $v + $q}]
    }
    set mean [expr {$area / ([llength $steps] * $period)}]
    return [dict create mode modulated mean_vfb $mean v_start $start periods [llength $steps] \
        figure_ppm [figure $vdd $mean] closure [expr {$v - $start}]]
}

# Return the balance figure dF/F in ppm from the mean of V_FB
proc ::dancap::model::period::figure {vdd mean} {
    return [expr {1e6 * ($mean - $vdd / 4.0) / (3.0 * $vdd / 16.0)}]
}

# Return F dV_FB/dF of the balance at large C_FB/C_R, for the paths at their static words
# The figure's 3 VDD/16 holds only when every path ends at VSS; a reversed path or a leakage
# lowers the slope, so the figure understates the frequency change by this factor
proc ::dancap::model::period::slope {params} {
    set params [check $params]
    set vdd [dict get $params vdd]
    set scr [expr {[dict get $params cr] / [dict get $params period]}]
    lassign [drive $params [words $params]] conductance current
    return [expr {$scr * ($vdd * $conductance - $current) / pow($scr + $conductance, 2)}]
}

# Return the modulated-minus-static gap of one operating point, as the figure and as frequency
proc ::dancap::model::period::gap {params} {
    set modulated [testclock $params modulated]
    set static [testclock $params static]
    set gap [expr {[dict get $modulated figure_ppm] - [dict get $static figure_ppm]}]
    set scale [expr {3.0 * [dict get $params vdd] / 16.0 / [slope $params]}]
    return [dict create \
        modulated_ppm [dict get $modulated figure_ppm] \
        static_ppm [dict get $static figure_ppm] \
        gap_ppm $gap gap_frequency_ppm [expr {-$gap * $scale}] \
        mean_modulated [dict get $modulated mean_vfb] \
        mean_static [dict get $static mean_vfb]]
}

# Return the integrator gain that gives a unity-gain frequency, eq. 2.21
proc ::dancap::model::period::int_gain {params ugf} {
    set f_out [expr {[dict get $params n] / [dict get $params period]}]
    return [expr {2.0 * acos(-1) * $ugf * 16.0 * $f_out / (3.0 * [dict get $params vdd] * [dict get $params k_vco])}]
}

# Run the closed loop from EN and return lock time, final frequency and wander
proc ::dancap::model::period::closed_loop {params} {
    variable word_bits
    set params [check $params 1]
    set vdd [dict get $params vdd]
    set n [dict get $params n]
    set cr [dict get $params cr]
    set cfb [expr {$cr * [dict get $params cfb_ratio]}]
    set dead [dict get $params dead_time]
    set vref [expr {$vdd / 4.0}]
    set f0 [dict get $params f0]
    set k_vco [dict get $params k_vco]
    set vc0 [dict get $params vc0]
    set f_min [expr {[dict get $params vco_min] * $f0}]
    set f_max [expr {[dict get $params vco_max] * $f0}]
    set acq [dict get $params acq_periods]
    set gain_acq [int_gain $params [dict get $params ugf_acq]]
    set gain_track [int_gain $params [dict get $params ugf_track]]
    set run_time [dict get $params run_time]

    # modulators at their 17-bit words, reset to zero at EN
    set full [expr {1 << $word_bits}]
    set steps {}
    set kicks {}
    set sums {0 0 0}
    foreach index {1 2 3} {
        lappend steps [expr {round([dict get $params paths $index word] * $full)}]
        lappend kicks [kick $params $index]
    }

    # cache the drive, node capacitance and dead-time decay of each fine-leg setting
    set cache [dict create]
    foreach key {000 001 010 011 100 101 110 111} {
        set settings [split $key ""]
        lassign [drive $params $settings] conductance current
        set node [node_cap $params $settings]
        dict set cache $key [list $conductance $current $node {*}[decay $conductance $current $node $dead]]
    }

    # V_FB held at V_REF and V_C at its preset while EN was low
    set v $vref
    set vc [dict get $params vc_start]
    set last {0 0 0}
    set time 0.0
    set edges {0.0}
    set k 0
    while {$time < $run_time} {
        set f [expr {min($f_max, max($f_min, $f0 + $k_vco * ($vc - $vc0)))}]
        set period [expr {$n / $f}]

        # decide the bits and kick V_FB at each turn-on
        set key ""
        set next {}
        set jump 0.0
        foreach sum $sums step $steps before $last size $kicks {
            incr sum $step
            if {$sum >= $full} {
                incr sum -$full
                set bit 1
                if {!$before} {
                    set jump [expr {$jump + $size}]
                }
            } else {
                set bit 0
            }
            append key $bit
            lappend next $sum
        }
        set sums $next
        set last [split $key ""]

        # dead time, share, decay for the rest of the period
        lassign [dict get $cache $key] conductance current node e1 s1 o1 r1
        set v [expr {$v + $jump / $node}]
        set mix [expr {$node / ($node + $cr)}]
        set c2 [expr {$node + $cr}]
        set area [expr {$s1 * $v + $o1}]
        set v [expr {$mix * ($e1 * $v + $r1) + (1.0 - $mix) * $vdd}]
        set rest [expr {$period - $dead}]
        set x [expr {$conductance * $rest / $c2}]
        set e2 [expr {exp(-$x)}]
        set final [expr {$current / $conductance}]
        set slope [expr {$c2 / $conductance * (1.0 - $e2)}]
        set area [expr {$area + $slope * $v + $final * ($rest - $slope)}]
        set v [expr {$final + ($v - $final) * $e2}]

        # integrate V_REF - V_FB with the gain of this period
        set gain [expr {$k < $acq ? $gain_acq : $gain_track}]
        set vc [expr {$vc + $gain * ($vref * $period - $area)}]
        set time [expr {$time + $period}]
        lappend edges $time
        incr k
    }
    return [dict merge [judge_lock $edges $n $params] [dict create periods $k vc_end $vc]]
}

# Return the N-cycle count at a time from the edge times, linear within a period
proc ::dancap::model::period::phase {edges n time {hint 0}} {
    set index $hint
    set last [expr {[llength $edges] - 1}]
    while {$index < $last - 1 && [lindex $edges [expr {$index + 1}]] <= $time} {
        incr index
    }
    set t0 [lindex $edges $index]
    set t1 [lindex $edges [expr {$index + 1}]]
    return [list [expr {$n * ($index + ($time - $t0) / ($t1 - $t0))}] $index]
}

# Judge lock and wander from the edge times of a closed-loop run
# Final frequency is the mean over the second half of the run; lock is the start of the
# first 4 us window from which every window stays in the band
proc ::dancap::model::period::judge_lock {edges n params} {
    set window [dict get $params window]
    set band [dict get $params lock_band]
    set end [lindex $edges end]
    set half [expr {$end / 2.0}]
    set final [expr {([lindex [phase $edges $n $end] 0] - [lindex [phase $edges $n $half] 0]) / ($end - $half)}]

    # frequency of each consecutive window from EN
    set means {}
    set hint 0
    lassign [phase $edges $n 0.0] before hint
    for {set j 1} {$j * $window <= $end} {incr j} {
        lassign [phase $edges $n [expr {$j * $window}] $hint] after hint
        lappend means [expr {($after - $before) / $window}]
        set before $after
    }
    set first ""
    for {set j [expr {[llength $means] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $means $j] / $final - 1.0) > $band} break
        set first $j
    }
    set locked [expr {$first ne "" && $first * $window <= $half}]
    if {!$locked} {
        set first [expr {int(ceil($half / $window))}]
    }

    # wander over the windows after lock, and over windows sliding by one period
    set wander 0.0
    set late 0.0
    set j $first
    foreach mean [lrange $means $first end] {
        set deviation [expr {abs($mean / $final - 1.0)}]
        set wander [expr {max($wander, $deviation)}]
        if {$j * $window >= $half} {
            set late [expr {max($late, $deviation)}]
        }
        incr j
    }
    set sliding 0.0
    set start_time [expr {$first * $window}]
    set index 0
    set far 0
    foreach edge $edges {
        if {$edge >= $start_time && $edge + $window <= $end} {
            lassign [phase $edges $n [expr {$edge + $window}] $far] after far
            set sliding [expr {max($sliding, abs(($after - $n * $index) / $window / $final - 1.0))}]
        }
        incr index
    }
    return [dict create locked $locked lock_time [expr {$first * $window}] f_final $final \
        wander_ppm [expr {1e6 * $wander}] wander_late_ppm [expr {1e6 * $late}] wander_sliding_ppm [expr {1e6 * $sliding}] \
        windows [llength $means] window_means $means]
}

# Decide the ratio from gap rows {ratio set temp gap_ppm}; the smallest ratio that meets
# the gap and drift rules for every set wins, whatever the order of the rows
proc ::dancap::model::period::judge {rows {gap_limit ""} {drift_limit ""} {fallback 0}} {
    if {$gap_limit eq ""} {
        set gap_limit $::dancap::model::period::gap_limit
    }
    if {$drift_limit eq ""} {
        set drift_limit $::dancap::model::period::drift_limit
    }
    if {![llength $rows]} {
        error "ratio pick: no gap rows"
    }
    set table [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "ratio pick: garbled row '$row'"
        }
        lassign $row ratio name temp value
        number "ratio" $ratio positive
        number "temperature of $name" $temp
        number "gap of $name at ratio $ratio, $temp C" $value
        dict set table $ratio $name $temp $value
    }

    set verdicts {}
    set chosen ""
    foreach ratio [lsort -real [dict keys $table]] {
        set worst_gap {}
        set worst_drift {}
        dict for {name temps} [dict get $table $ratio] {
            if {[dict size $temps] < 2} {
                error "ratio pick: $name at ratio $ratio has fewer than two temperatures"
            }
            dict for {temp value} $temps {
                if {$worst_gap eq "" || abs($value) > abs([lindex $worst_gap 2])} {
                    set worst_gap [list $name $temp $value]
                }
            }
            set sorted [lsort -real [dict keys $temps]]
            set drift [expr {[dict get $temps [lindex $sorted end]] - [dict get $temps [lindex $sorted 0]]}]
            if {$worst_drift eq "" || abs($drift) > abs([lindex $worst_drift 1])} {
                set worst_drift [list $name $drift]
            }
        }
        set met [expr {abs([lindex $worst_gap 2]) <= $gap_limit && abs([lindex $worst_drift 1]) <= $drift_limit}]
        lappend verdicts [dict create ratio $ratio met $met worst_gap $worst_gap worst_drift $worst_drift]
        if {$met && $chosen eq ""} {
            set chosen $ratio
        }
    }
    if {$chosen eq "" && $fallback} {
        # Take the ratio with the least worst gap, the smaller on a tie, and say that it is unmet
        set best ""
        foreach verdict $verdicts {
            if {$best eq "" || abs([lindex [dict get $verdict worst_gap] 2]) < abs([lindex [dict get $best worst_gap] 2])} {
                set best $verdict
            }
        }
        return [dict merge $best [dict create verdicts $verdicts]]
    }
    if {$chosen eq ""} {
        set best [lindex $verdicts end]
        error "ratio pick: no candidate meets $gap_limit ppm and $drift_limit ppm of drift; at\
            ratio [dict get $best ratio] the worst gap is [format %.0f [lindex [dict get $best worst_gap] 2]] ppm\
            ([lrange [dict get $best worst_gap] 0 1]) and the worst drift\
            [format %.0f [lindex [dict get $best worst_drift] 1]] ppm ([lindex [dict get $best worst_drift] 0])"
    }
    foreach verdict $verdicts {
        if {[dict get $verdict ratio] == $chosen} {
            return [dict merge $verdict [dict create verdicts $verdicts]]
        }
    }
}

# Check one word set: {name NAME temps {TEMP PATHS ...}}
proc ::dancap::model::period::check_set {set} {
    if {![string is list $set] || [llength $set] % 2 || ![dict exists $set name] || ![dict exists $set temps]} {
        error "ratio pick: word set is garbled: '$set'"
    }
    set temps [dict get $set temps]
    if {![string is list $temps] || [llength $temps] % 2 || [dict size $temps] < 2} {
        error "ratio pick: word set [dict get $set name] needs paths at two temperatures or more"
    }
    return $set
}

# Pick the smallest C_FB/C_R from candidates for a list of word sets
proc ::dancap::model::period::pick_ratio {params ratios sets {fallback 0}} {
    if {![llength $ratios]} {
        error "ratio pick: no candidate ratios"
    }
    if {![llength $sets]} {
        error "ratio pick: no word sets"
    }
    set rows {}
    foreach set $sets {
        check_set $set
    }
    foreach ratio $ratios {
        number "candidate ratio" $ratio positive
        foreach set $sets {
            dict for {temp paths} [dict get $set temps] {
                set point [dict merge $params [dict create cfb_ratio $ratio paths $paths]]
                if {[dict exists $set cr]} {
                    dict set point cr [dict get $set cr]
                }
                lappend rows [list $ratio [dict get $set name] $temp [dict get [gap $point] gap_ppm]]
            }
        }
    }
    return [dict merge [judge $rows "" "" $fallback] [dict create rows $rows]]
}

# Return the three paths for shares of G_REF, each path a binary static part of its fine
# leg plus the fine leg at the remainder; a negative share is reversed at a third of its size
proc ::dancap::model::period::paths_from_shares {shares fines g_ref {extra {}}} {
    set paths [dict create]
    foreach index {1 2 3} share $shares fine $fines {
        set sel [expr {$share < 0}]
        set units [expr {abs($share) / ($sel ? 3.0 : 1.0) / $fine}]
        set legs [expr {int(floor($units + 1e-12))}]
        set g_fine [expr {$fine * $g_ref}]
        dict set paths $index [dict create g_static [expr {$legs * $g_fine}] g_fine $g_fine \
            sel $sel word [expr {max(0.0, $units - $legs)}] leak 0.0 q_per_volt 0.0 q_fixed 0.0]
    }
    return [dict merge $paths $extra]
}

# Format the ratio pick and closed-loop runs as a table
proc ::dancap::model::period::report {pick {loops {}}} {
    set lines [list [format "%-8s %-6s %-24s %-8s %s" ratio met "worst gap (set, C)" ppm "worst drift (set) ppm"]]
    foreach verdict [dict get $pick verdicts] {
        lassign [dict get $verdict worst_gap] name temp value
        lassign [dict get $verdict worst_drift] drift_name drift
        lappend lines [format "%-8s %-6s %-24s %8.1f %s %.1f" [dict get $verdict ratio] \
            [expr {[dict get $verdict met] ? "yes" : "no"}] "$name, $temp" $value $drift_name $drift]
    }
    if {[dict get $pick met]} {
        lappend lines "C_FB/C_R picked: [dict get $pick ratio]"
    } else {
        lappend lines "C_FB/C_R picked: [dict get $pick ratio], UNMET: no candidate holds the gap and drift rules, so the one with the least worst gap is taken"
    }
    if {[llength $loops]} {
        lappend lines [format "%-16s %-8s %-12s %-14s %-14s %-14s %s" set locked "lock (us)" "wander (ppm)" \
            "sliding (ppm)" "late (ppm)" "F final (Hz)"]
        dict for {name loop} $loops {
            lappend lines [format "%-16s %-8s %-12.2f %-14.1f %-14.1f %-14.1f %.1f" $name \
                [expr {[dict get $loop locked] ? "yes" : "no"}] [expr {1e6 * [dict get $loop lock_time]}] \
                [dict get $loop wander_ppm] [dict get $loop wander_sliding_ppm] [dict get $loop wander_late_ppm] \
                [dict get $loop f_final]]
        }
    }
    return [join $lines \n]
}

# Fail unless every closed-loop run locked and wandered within the row's bound
proc ::dancap::model::period::check_wander {loops {limit ""}} {
    if {$limit eq ""} {
        set limit $::dancap::model::period::wander_limit
    }
    if {![dict size $loops]} {
        error "lock wander: no closed-loop runs"
    }
    set worst {}
    dict for {name loop} $loops {
        if {![dict get $loop locked]} {
            error "lock wander: $name never locked"
        }
        set value [number "wander of $name" [dict get $loop wander_ppm]]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    if {[lindex $worst 1] > $limit} {
        error "lock wander: [lindex $worst 0] wanders by [format %.1f [lindex $worst 1]] ppm, past $limit ppm"
    }
    return $worst
}

# Return the architecture's start word sets of one temperature case (card or flat) at -40 and 125 C
# Path conductances follow the card TCs from 30 C; diffusion legs leak at 125 C in proportion
# to their resistance and carry a junction charge per volt in proportion to it as well
proc ::dancap::model::period::start_sets {case {leg_cap 0}} {
    set g_ref 1e-5
    set fines {0.0625 0.125 0.125}
    switch -- $case {
        card { set shares {0.312 -0.397 1.085}; set tc1 {-2.47e-3 1.422e-3 1.259e-3} }
        flat { set shares {1.0 -0.01 -0.02}; set tc1 {0.0 1.422e-3 1.259e-3} }
        default { error "period model: no start case '$case'" }
    }
    set tc2 {0.0 6.6e-7 2.2e-6}

    # leakage per ohm at 125 C (17.4 nA per 150 kohm of res_generic_nd, p-diffusion by its
    # shorter length) and charge per volt per ohm (2.85 fC at 10.4 mV per 300 kohm)
    set leak_per_ohm [list 0.0 [expr {-17.4e-9 / 150e3}] [expr {17.4e-9 / 150e3 * 120.0 / 197.0}]]
    set q_per_ohm [list 0.0 [expr {2.85e-15 / 10.4e-3 / 300e3}] [expr {2.85e-15 / 10.4e-3 / 300e3 * 120.0 / 197.0}]]

    set base [paths_from_shares $shares $fines $g_ref]
    set temps [dict create]
    foreach temp {-40 125} {
        set paths $base
        foreach index {1 2 3} a $tc1 b $tc2 leak $leak_per_ohm charge $q_per_ohm {
            set dt [expr {$temp - 30.0}]
            set scale [expr {1.0 / (1.0 + $a * $dt + $b * $dt * $dt)}]
            set path [dict get $paths $index]
            set g_static [dict get $path g_static]
            set g_fine [dict get $path g_fine]
            set resistance [expr {1.0 / $g_fine}]

            # static legs leak whole, the fine leg for the share of time it is on V_FB
            set ohms [expr {$g_static > 0 ? $resistance * $g_fine / $g_static : 0.0}]
            set ohms [expr {$ohms + [dict get $path word] * $resistance}]
            dict set path leak [expr {$temp > 100 ? $leak * $ohms : 0.0}]
            dict set path q_per_volt [expr {$charge * $resistance}]
            if {$leg_cap} {
                dict set path c_leg [expr {$charge * $resistance}]
            }
            dict set path g_static [expr {$g_static * $scale}]
            dict set path g_fine [expr {$g_fine * $scale}]
            dict set paths $index $path
        }
        dict set temps $temp $paths
    }
    return [dict create name $case temps $temps]
}

# Return the design params of the start point with the loop values of dancap_sizer architecture (Start-point sizing)
proc ::dancap::model::period::start_params {} {
    return [dict create vdd 1.8 period 125e-9 n 1 cr [expr {125e-9 / 300e3}] cfb_ratio 64 \
        dead_time 1e-9 buffer_error_v 1e-3 paths {} \
        f0 8e6 k_vco [expr {8e6 / 1.8}] vc0 0.9 vc_start 0.9 ugf_acq 40e3 ugf_track 12e3 \
        acq_periods 120 window 4e-6 lock_band 1e-3 run_time 400e-6]
}

# Print the ratio pick, the worst words and the worst wander of the start point
proc ::dancap::model::period::main {{ratios {16 24 32 48 64 96 128}} {leg_cap 0}} {
    set params [start_params]
    set sets [list [start_sets card $leg_cap] [start_sets flat $leg_cap]]
    foreach set $sets {
        dict for {temp paths} [dict get $set temps] {
            set gap [gap [dict replace $params paths $paths]]
            puts [format "period: %s at %s C, ratio 64: gap %.1f ppm (%.1f ppm of frequency), static %.0f ppm" \
                [dict get $set name] $temp [dict get $gap gap_ppm] [dict get $gap gap_frequency_ppm] \
                [dict get $gap static_ppm]]
        }
    }
    set pick [pick_ratio $params $ratios $sets]
    set loops [dict create]
    foreach set $sets {
        set temps [dict get $set temps]
        foreach temp [dict keys $temps] {
            set point [dict replace $params cfb_ratio [dict get $pick ratio] paths [dict get $temps $temp]]
            dict set loops "[dict get $set name] $temp" [closed_loop $point]
        }
    }
    puts [report $pick $loops]
    return [dict create pick $pick loops $loops]
}
