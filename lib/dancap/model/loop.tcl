# Loop model

namespace eval ::dancap::model::loop {
    # V_C span that the VCO range is spread over until tco_vco has a table, V
    variable vc_span 1.0

    # search range of the unity-gain frequency, Hz
    variable search {1.0 1e9}
}

# Return K_F2V in V/Hz and tau_F2V in s at a C_FB/C_R ratio
proc ::dancap::model::loop::f2v {design ratio} {
    set f_fb [expr {[dict get $design f_out] / double([dict get $design n])}]
    set k [expr {3.0 * [dict get $design vdd] / (16.0 * $f_fb)}]
    set tau [expr {($ratio + 1.0) / (4.0 * $f_fb)}]
    return [list $k $tau]
}

# Return the VCO gain in Hz/V: the design's range over the V_C span
proc ::dancap::model::loop::kvco {design} {
    variable vc_span
    lassign [dict get $design vco_range] low high
    return [expr {($high - $low) * [dict get $design f_out] / $vc_span}]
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
