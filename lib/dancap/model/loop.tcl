# Loop model

namespace eval ::dancap::model::loop {
    # search range of the unity-gain frequency, Hz
    variable search {1.0 1e9}

    # share of the frequency step that the loop must settle within
    variable lock_band 1e-3

    # longest linear settling that the lock estimate follows, s
    variable lock_horizon 2e-3
}

# Return K_F2V in V/Hz and tau_F2V in s at a C_FB/C_R ratio
proc ::dancap::model::loop::f2v {design ratio} {
    set f_fb [expr {[dict get $design f_out] / double([dict get $design n])}]
    set k [expr {3.0 * [dict get $design vdd] / (16.0 * $f_fb)}]
    set tau [expr {($ratio + 1.0) / (4.0 * $f_fb)}]
    return [list $k $tau]
}

# Return the VCO at lock from the tco_vco sizing at every corner and temperature:
# {corner temp} -> {kvco Hz/V vc_lock V}. A missing, stale or garbled sizing fails.
proc ::dancap::model::loop::vco {design} {
    ::dancap::cell tco_vco
    set sizing [::dancap::sizing tco_vco $design]
    if {![dict exists $sizing tables] || ![dict exists $sizing f_out]} {
        error "loop model: the tco_vco sizing has no table at F_OUT"
    }
    set f_out [dict get $design f_out]
    if {![string is double -strict [dict get $sizing f_out]] || [dict get $sizing f_out] != $f_out} {
        error "loop model: the tco_vco table was taken at F = [dict get $sizing f_out], not F_OUT = $f_out"
    }
    set tables [dict get $sizing tables]
    set points [dict create]
    foreach corner [::dancap::kit::corner_names] {
        foreach temp [::dancap::design::temps $design] {
            set where "$corner, $temp C"
            if {[catch {dict get $tables $corner $temp} rows]} {
                error "loop model: the tco_vco table has no rows at $where"
            }
            if {[catch {::dancap::cell::tco_vco::summary $rows $f_out} summary]} {
                error "loop model: the tco_vco table at $where is garbled: $summary"
            }
            if {[dict get $summary lock] eq ""} {
                error "loop model: the tco_vco table at $where never reaches F_OUT"
            }
            set kvco [dict get $summary kvco]
            if {![string is double -strict $kvco] || $kvco <= 0} {
                error "loop model: K_VCO at $where is '$kvco', not a positive number"
            }
            dict set points [list $corner $temp] [dict create kvco $kvco vc_lock [dict get $summary lock]]
        }
    }
    return $points
}

# Return the integrator's V_C/V_IN at angular frequency w as {re im}. The
# stage dict holds gm1 (first stage), ro1, gm2, ro2, c_int, r_z, c1 and c_load;
# the Miller two-stage is solved by nodal analysis, inverting sign included.
proc ::dancap::model::loop::integrator {stage w} {
    foreach key {gm1 ro1 gm2 ro2 c_int r_z c1 c_load} {
        if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]]} {
            error "loop model: the integrator has no number for $key"
        }
        set $key [dict get $stage $key]
    }

    # Nodes n1 and vc; C_INT with R_Z in series as one admittance y = s C / (1 + s R C)
    set s [list 0.0 $w]
    set yc [cdiv [cmul $s [list $c_int 0.0]] [cadd {1.0 0.0} [cmul $s [list [expr {$r_z * $c_int}] 0.0]]]]
    set y1 [cadd [list [expr {1.0 / $ro1}] 0.0] [cmul $s [list $c1 0.0]]]
    set y2 [cadd [list [expr {1.0 / $ro2}] 0.0] [cmul $s [list $c_load 0.0]]]

    # n1: (y1 + yc) v1 - yc vc = gm1 vin;  vc: (gm2 - yc) v1 + (y2 + yc) vc = 0
    set a [cadd $y1 $yc]
    set b [cneg $yc]
    set c [cadd [list $gm2 0.0] [cneg $yc]]
    set d [cadd $y2 $yc]
    set det [cadd [cmul $a $d] [cneg [cmul $b $c]]]
    return [cdiv [cmul [list $gm1 0.0] [cneg $c]] $det]
}

# Return LG(jw) as {re im}; the inverting integrator meets the sign of the
# loop, so the gain returned is that of the negative-feedback loop
proc ::dancap::model::loop::gain {design ratio stage kvco w} {
    lassign [f2v $design $ratio] k tau
    set f2v [cdiv [list $k 0.0] [list 1.0 [expr {$w * $tau}]]]
    set int [integrator $stage $w]
    return [cneg [cmul [cmul $f2v $int] [list [expr {$kvco / [dict get $design n]}] 0.0]]]
}

# Return the loop figures {ugf pm lg0}: unity-gain frequency in Hz, phase margin
# in degrees and DC loop gain; a loop that never crosses unity fails
proc ::dancap::model::loop::figures {design ratio stage kvco} {
    variable search
    lassign $search low high
    set at [list apply {{design ratio stage kvco f} {
        ::dancap::model::loop::cabs [::dancap::model::loop::gain $design $ratio $stage $kvco [expr {2 * acos(-1) * $f}]]
    }} $design $ratio $stage $kvco]
    if {[{*}$at $low] <= 1.0 || [{*}$at $high] >= 1.0} {
        error "loop model: |LG| does not cross unity between $low and $high Hz"
    }

    # Bisect in log frequency
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$at $middle] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1.0 + 1e-9} break
    }
    set ugf [expr {sqrt($low * $high)}]
    lassign [gain $design $ratio $stage $kvco [expr {2 * acos(-1) * $ugf}]] re im
    set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    set pm [expr {180.0 + $phase}]
    if {$pm > 180.0} {
        set pm [expr {$pm - 360.0}]
    }
    set lg0 [cabs [gain $design $ratio $stage $kvco 1e-6]]
    return [list $ugf $pm $lg0]
}

# Return the state matrix of the closed loop with a frequency step d held as a
# state: rows and columns x (F2V output), v1, vz (between R_Z and C_INT), vc, d.
# The VCO's deviation from lock is K_VCO vc + d.
proc ::dancap::model::loop::states {design ratio stage kvco} {
    foreach key {gm1 ro1 gm2 ro2 c_int r_z c1 c_load} {
        if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]]} {
            error "loop model: the integrator has no number for $key"
        }
        set $key [dict get $stage $key]
    }
    lassign [f2v $design $ratio] k tau
    set n [dict get $design n]
    set gz [expr {1.0 / $r_z}]

    # F2V pole on the divided frequency
    set fx [list [expr {-1.0 / $tau}] 0.0 0.0 [expr {$k * $kvco / ($n * $tau)}] [expr {$k / ($n * $tau)}]]

    # first-stage output: gm1 x in, ro1 and R_Z out
    set f1 [list [expr {$gm1 / $c1}] [expr {-(1.0 / $ro1 + $gz) / $c1}] [expr {$gz / $c1}] 0.0 0.0]

    # V_C: C_INT's current in, gm2 v1 and ro2 out
    set fc [list 0.0 [expr {($gz - $gm2) / $c_load}] [expr {-$gz / $c_load}] [expr {-1.0 / ($ro2 * $c_load)}] 0.0]

    # vz follows V_C plus C_INT's own charge
    set fz [lmap a $fc b [list 0.0 [expr {$gz / $c_int}] [expr {-$gz / $c_int}] 0.0 0.0] {expr {$a + $b}}]
    return [list $fx $f1 $fz $fc {0.0 0.0 0.0 0.0 0.0}]
}

# Return the transition matrix of a state matrix over a time
proc ::dancap::model::loop::transition {matrix time} {
    return [::dancap::model::period::mat_exp [lmap row $matrix {lmap x $row {expr {$x * $time}}}]]
}

# Return the time from EN at which the linear loop has settled within lock_band of a
# frequency step applied at start: acquiring stage until the bandwidth step, tracking after
proc ::dancap::model::loop::settle {design ratio acquire track kvco start} {
    variable lock_band
    variable lock_horizon
    set period [expr {[dict get $design n] / double([dict get $design f_out])}]
    set step [expr {[dict get $design acq_periods] * $period}]
    set final [expr {1.0 / (1.0 + [cabs [gain $design $ratio $track $kvco 1e-6]])}]
    set fast [states $design $ratio $acquire $kvco]
    set slow [states $design $ratio $track $kvco]
    set through_fast [transition $fast $period]
    set through_slow [transition $slow $period]

    # Step on the period grid from start, with one short step onto the bandwidth step
    set x {0.0 0.0 0.0 0.0 1.0}
    set time $start
    set error 1.0
    set last $start
    while {$time < $start + $lock_horizon} {
        if {$time < $step} {
            set length [expr {min($period, $step - $time)}]
            set through [expr {$length < $period ? [transition $fast $length] : $through_fast}]
        } else {
            set length $period
            set through $through_slow
        }
        set x [::dancap::model::period::mat_vec $through $x]
        set before $error
        set error [expr {$kvco * [lindex $x 3] + [lindex $x 4] - $final}]
        set time [expr {$time + $length}]
        if {abs($error) > $lock_band} {
            set last $time
        } elseif {abs($before) > $lock_band} {
            # Interpolate the exit from the band within the step
            set edge [expr {$before > 0 ? $lock_band : -$lock_band}]
            set last [expr {$time - $length + $length * ($before - $edge) / ($before - $error)}]
        }

        # Stop once the tracking loop is ten times inside the band
        if {$time >= $step && abs($error) < 0.1 * $lock_band} {
            return $last
        }
    }
    error "loop model: the linear loop does not settle within [format %.0f [expr {1e6 * $lock_horizon}]] us"
}

# Return the time for V_C to slew a distance, V: the acquiring stage until the
# bandwidth step, tracking after. The rate is the lesser of the second stage's
# current into C_INT and the load on V_C, and the first stage's full swing of
# twice its leg current into C_INT.
proc ::dancap::model::loop::slew {design acquire track distance} {
    set step [expr {[dict get $design acq_periods] * [dict get $design n] / double([dict get $design f_out])}]
    set rates {}
    foreach stage [list $acquire $track] {
        foreach key {current current2 c_int c_load} {
            if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]] || [dict get $stage $key] <= 0} {
                error "loop model: the slew needs a positive $key"
            }
        }
        lappend rates [expr {min([dict get $stage current2] / ([dict get $stage c_int] + [dict get $stage c_load]),
            2.0 * [dict get $stage current] / [dict get $stage c_int])}]
    }
    lassign $rates fast slow
    set distance [expr {abs($distance)}]
    if {$distance <= $fast * $step} {
        return [expr {$distance / $fast}]
    }
    return [expr {$step + ($distance - $fast * $step) / $slow}]
}

# Return the lock estimate from EN: V_C slews from its preset to the lock value, then
# the loop settles linearly through the bandwidth step; {slew linear time} in s
proc ::dancap::model::loop::lock {design ratio acquire track kvco preset vc_lock} {
    set slewing [slew $design $acquire $track [expr {$vc_lock - $preset}]]
    set time [settle $design $ratio $acquire $track $kvco $slewing]
    return [dict create slew $slewing linear [expr {$time - $slewing}] time $time]
}

# Return a testbench of the linearised loop built from ideal elements: a frequency
# step of one MHz (as volts) at start, the integrator's figures switched from the
# acquiring to the tracking stage at the bandwidth step. It prints the time from EN
# at which the error last leaves the lock band.
proc ::dancap::model::loop::lock_deck {design ratio acquire track kvco start {stop 1e-3}} {
    variable lock_band
    set size 1e6
    lassign [f2v $design $ratio] k tau
    set step [expr {[dict get $design acq_periods] * [dict get $design n] / double([dict get $design f_out])}]
    set final [expr {$size / (1.0 + [cabs [gain $design $ratio $track $kvco 1e-6]])}]
    foreach key {c_int r_z c1 c_load} {
        set $key [dict get $acquire $key]
    }
    set pick [list apply {{step name acquire track} {
        format "(time < %.6g ? %.9g : %.9g)" $step [dict get $acquire $name] [dict get $track $name]
    }} $step]
    set g1 [list apply {{step acquire track} {
        format "(time < %.6g ? %.9g : %.9g)" $step [expr {1.0 / [dict get $acquire ro1]}] [expr {1.0 / [dict get $track ro1]}]
    }} $step $acquire $track]
    set g2 [list apply {{step acquire track} {
        format "(time < %.6g ? %.9g : %.9g)" $step [expr {1.0 / [dict get $acquire ro2]}] [expr {1.0 / [dict get $track ro2]}]
    }} $step $acquire $track]
    set lines [list "* linearised FLL lock from [format %.3g $start] s" \
        ".options reltol=1e-6 abstol=1e-18 vntol=1e-12" \
        "Vd d 0 PWL(0 0 $start 0 [expr {$start + 1e-9}] $size)" \
        "Bf f 0 V = [format %.9g $kvco] * v(vc) + v(d)" \
        "Bx xa 0 V = [format %.9g [expr {$k / [dict get $design n]}]] * v(f)" \
        "Rt xa x 1e3" \
        "Ct x 0 [format %.9g [expr {$tau / 1e3}]]" \
        "Bg1 0 n1 I = v(x) * [{*}$pick gm1 $acquire $track]" \
        "Br1 n1 0 I = v(n1) * [{*}$g1]" \
        "C1 n1 0 $c1" \
        "Rz n1 z $r_z" \
        "Cint z vc $c_int" \
        "Bg2 vc 0 I = v(n1) * [{*}$pick gm2 $acquire $track]" \
        "Br2 vc 0 I = v(vc) * [{*}$g2]" \
        "Cl vc 0 $c_load" \
        ".control" \
        "tran 10n $stop 0 20n" \
        "let err = abs(v(f) - [format %.9g $final])" \
        "meas tran settled when err=[format %.9g [expr {$lock_band * $size}]] cross=last" \
        "echo \"dancap settled = \$&settled\"" \
        "quit" ".endc" ".end"]
    return "[join $lines \n]\n"
}

# Complex arithmetic on {re im} pairs
proc ::dancap::model::loop::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc ::dancap::model::loop::cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}
proc ::dancap::model::loop::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc ::dancap::model::loop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br * $br + $bi * $bi}]
    if {$den == 0} {
        error "loop model: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $den}] [expr {($ai * $br - $ar * $bi) / $den}]]
}
proc ::dancap::model::loop::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}
