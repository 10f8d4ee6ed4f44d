# Integrator cell tco_int

# IBIAS is sourced as in tco_buf: the diode-connected PMOS MBIAS passes the
# reference current out through the IBIAS pin into a tco_bias cell. BW high
# selects the acquisition bandwidth; the digital side drops it after the
# counted acquisition periods.

namespace eval ::dancap::cell::tco_int {
    variable ports {VDD VSS VFB VREF VC CHOP EN BW IBIAS}

    # PMOS mirror: every device one finger of this width and length, um. MBIAS
    # has bias_fingers of them. Each first-stage leg has a unit of stack fingers
    # in series and a switched part of step_fingers in parallel, so the leg steps
    # by (1 + step_fingers * stack); the second stage's leg does not step.
    # Narrower devices mirror several times off in weak inversion, so the widths
    # are kept equal.
    variable mirror_l 2.0
    variable mirror_w 1.0
    variable bias_fingers 20
    variable step_fingers 1

    # fingers of the second stage's leg, on in both states
    variable second_fingers 4

    # Stack lengths tried for the first stage's legs: a longer stack lowers the
    # tracking current, so R_DEG can lower G_M further before the two states'
    # ratio closes up. C_INT is held to c_int_max for area.
    variable stacks {5 64}
    variable c_int_max 3.39e-12

    # input pair, PMOS with the body on its source, um
    variable pair_w 2.5
    variable pair_fingers 4
    variable pair_l 1.0

    # NMOS mirror of the first stage and the second-stage input, matched in density, um
    variable nmos_w 2.0
    variable nmos_l 4.0

    # switches and inverters, um
    variable switch_wn 0.42
    variable switch_wp 0.42
    variable switch_l 0.15

    # gate capacitance per area and a wiring allowance on the first-stage output
    variable c_ox 8.5e-15
    variable c_wire 10e-15
    # load on V_C: the ring's V-to-I gate and the wiring to it
    variable c_load 0.2e-12

    # R_Z as a multiple of 1/gm2 while acquiring
    variable rz_factor 1.0

    # MIM side limit of the kit generator, um
    variable mim_max 30.0
    # xhigh_po segment length limit, um
    variable segment_l 10.0
}

# Return the reference current out of MBIAS at each corner and temperature, from an
# operating point of tco_bias loaded by MBIAS, cached by the deck: corner -> temp -> amps
proc ::dancap::cell::tco_int::bias_currents {design} {
    set bias [::dancap::cell::tco_bias::size $design]
    set mbias [dict create cell tco_int devices [dict create MBIAS [mbias]]]
    set jobs {}
    foreach corner [::dancap::kit::corner_names] {
        set lines [list "* tco_int reference current at $corner" \
            [::dancap::kit::models [dict get $design kit] $corner] \
            [::dancap::cell::tco_bias::netlist $bias] \
            "Vdd vdd 0 [dict get $design vdd]" \
            "Vm vdd vs 0" \
            "Xbias vdd 0 vdd ibias tco_bias" \
            {*}[::dancap::cell::tco_bias::device $mbias MBIAS ibias ibias vs vdd] \
            ".control"]
        set figures {}
        foreach temp [::dancap::design::temps $design] {
            set tag t[string map {- m} $temp]
            lappend lines "option temp=$temp" "op" "let i = i(vm)" "echo \"dancap $tag = \$&i\""
            lappend figures $tag
        }
        lappend lines "quit" ".endc" ".end"
        lappend jobs [list $corner "[join $lines \n]\n" $figures]
    }
    return [::dancap::runner::cached intbias [::dancap::build gmid bias] $jobs \
        [list apply {{design corner raw} {
            set table [dict create]
            foreach temp [::dancap::design::temps $design] {
                set value [dict get $raw t[string map {- m} $temp]]
                if {![string is double -strict $value] || $value <= 0} {
                    error "tco_int bias: no positive reference current at $corner, $temp C ('$value')"
                }
                dict set table $temp $value
            }
            return $table
        }} $design] 2]
}

# Return MBIAS's sizing entry
proc ::dancap::cell::tco_int::mbias {} {
    variable mirror_w
    variable bias_fingers
    variable mirror_l
    return [dict create model pfet w $mirror_w l $mirror_l fingers $bias_fingers]
}

# Return the leg currents {acquire track second} from a reference current and the
# stack length: the first stage's two legs while acquiring and while tracking, and
# the second stage's leg, which does not step
proc ::dancap::cell::tco_int::legs {i_ref stack} {
    variable bias_fingers
    variable step_fingers
    variable second_fingers
    set finger [expr {$i_ref / $bias_fingers}]
    set unit [expr {$finger / $stack}]
    return [list [expr {$unit + $step_fingers * $finger}] $unit [expr {$second_fingers * $finger}]]
}

# Return the small-signal figures of one state at one point from the first stage's
# leg current and the second stage's: the first stage's G_M and output resistance,
# the second stage's gm and output resistance
proc ::dancap::cell::tco_int::stage {tables corner temp first second r_deg} {
    variable pair_w
    variable pair_fingers
    variable pair_l
    variable nmos_w
    variable nmos_l
    variable mirror_l
    variable mirror_w
    variable second_fingers
    set pair [::dancap::gmid::at_density [::dancap::gmid::curve $tables $corner p $pair_l $temp] \
        [expr {$first / ($pair_w * $pair_fingers)}]]
    set mirror [::dancap::gmid::at_density [::dancap::gmid::curve $tables $corner n $nmos_l $temp] \
        [expr {$first / $nmos_w}]]
    set nmos [::dancap::gmid::at_density [::dancap::gmid::curve $tables $corner n $nmos_l $temp] \
        [expr {$second / $nmos_w}]]
    set load [::dancap::gmid::at_density [::dancap::gmid::curve $tables $corner p $mirror_l $temp] \
        [expr {$second / ($second_fingers * $mirror_w)}]]
    set gm_p [expr {[dict get $pair gmid] * $first}]
    set gds_p [expr {[dict get $pair gdsid] * $first}]
    set gds_m [expr {[dict get $mirror gdsid] * $first}]
    set gm_n [expr {[dict get $nmos gmid] * $second}]
    set gds_n [expr {[dict get $nmos gdsid] * $second}]
    set gds_l [expr {[dict get $load gdsid] * $second}]

    # Half circuit: each source sees half the degeneration
    set gm1 [expr {1.0 / (1.0 / $gm_p + $r_deg / 2.0)}]
    set ro1 [expr {1.0 / ($gds_m + $gds_p / (1.0 + $gm_p * $r_deg / 2.0))}]
    set ro2 [expr {1.0 / ($gds_n + $gds_l)}]
    return [dict create gm1 $gm1 ro1 $ro1 gm2 $gm_n ro2 $ro2 gm_pair $gm_p \
        gain1 [expr {$gm1 * $ro1}] gain2 [expr {$gm_n * $ro2}] \
        vsg_pair [dict get $pair vgs] vgs_n [dict get $nmos vgs]]
}

# Return the points of the sizing: {corner temp} at every table corner and temperature
proc ::dancap::cell::tco_int::points {design} {
    set points {}
    foreach corner [::dancap::kit::corner_names] {
        foreach temp [::dancap::design::temps $design] {
            lappend points [list $corner $temp]
        }
    }
    return $points
}

# Return V_C's preset while EN is low: MRV ties V_C to V_REF
proc ::dancap::cell::tco_int::preset {design} {
    return [expr {[dict get $design vdd] / 4.0}]
}

# Return the loop figures of every point and state for a C_INT and R_Z, with the
# VCO's gain of each point: {corner temp state} -> {ugf pm lg0 gain stage}
proc ::dancap::cell::tco_int::loop_figures {design ratio vco states c_int r_z} {
    variable c_load
    set figures [dict create]
    dict for {key stage} $states {
        dict set stage c_int $c_int
        dict set stage r_z $r_z
        dict set stage c_load $c_load
        set kvco [dict get $vco [lrange $key 0 1] kvco]
        lassign [::dancap::model::loop::figures $design $ratio $stage $kvco] ugf pm lg0
        dict set figures $key [dict create ugf $ugf pm $pm lg0 $lg0 \
            gain [expr {[dict get $stage gain1] * [dict get $stage gain2]}] stage $stage]
    }
    return $figures
}

# Return the largest unity-gain frequency of a state among the loop figures
proc ::dancap::cell::tco_int::fastest {figures state} {
    set fastest 0.0
    dict for {key row} $figures {
        if {[lindex $key 2] eq $state} {
            set fastest [expr {max($fastest, [dict get $row ugf])}]
        }
    }
    return $fastest
}

# Return {c_int r_z figures} for a degeneration: R_Z from gm2 at tt, 27 C, and
# C_INT so that the fastest point acquires at ugf_acquire. The second stage does
# not step with BW, so R_Z cancels the Miller zero in both states.
proc ::dancap::cell::tco_int::fit_loop {design tables legs c1 ratio vco r_deg} {
    variable rz_factor
    set states [dict create]
    dict for {point pair} $legs {
        lassign $point corner temp
        lassign $pair acquire track second
        foreach state {acquire track} current [list $acquire $track] {
            set stage [stage $tables $corner $temp $current $second $r_deg]
            dict set stage c1 $c1
            dict set stage current $current
            dict set stage current2 $second
            dict set states [list $corner $temp $state] $stage
        }
    }
    set r_z [expr {$rz_factor / [dict get $states {tt 27 acquire} gm2]}]
    set c_int 2e-12
    for {set pass 0} {$pass < 30} {incr pass} {
        set figures [loop_figures $design $ratio $vco $states $c_int $r_z]
        set scale [expr {[fastest $figures acquire] / [dict get $design ugf_acquire]}]
        if {abs($scale - 1.0) < 1e-4} {
            return [list $c_int $r_z $figures]
        }
        set c_int [expr {$c_int * $scale}]
    }
    error "tco_int sizing: C_INT does not settle for R_DEG [format %.0f $r_deg] Ohm"
}

# Return the fit of one stack length: {r_deg deg_l segments c_int r_z figures}.
# R_DEG is set so that the fastest point tracks at ugf_track once C_INT has been
# set for the fastest point to acquire at ugf_acquire; a larger R_DEG brings the
# two states' G_M closer together.
proc ::dancap::cell::tco_int::fit_stack {design tables currents c1 ratio vco stack} {
    variable segment_l
    set ohm_per_um $::dancap::cell::tco_bias::ohm_per_um
    set legs [dict create]
    foreach point [points $design] {
        lassign $point corner temp
        dict set legs $point [legs [dict get $currents $corner $temp] $stack]
    }
    set low 1e3
    set high 1e9
    for {set pass 0} {$pass < 24} {incr pass} {
        set r_deg [expr {sqrt($low * $high)}]
        lassign [fit_loop $design $tables $legs $c1 $ratio $vco $r_deg] c_int r_z figures
        if {[fastest $figures track] > [dict get $design ugf_track]} {
            set high $r_deg
        } else {
            set low $r_deg
        }
    }
    set segments [expr {max(1, int(ceil($r_deg / $ohm_per_um / $segment_l)))}]
    set deg_l [expr {round(100.0 * $r_deg / $ohm_per_um / $segments) / 100.0}]
    set r_deg [expr {$segments * $deg_l * $ohm_per_um}]
    lassign [fit_loop $design $tables $legs $c1 $ratio $vco $r_deg] c_int r_z figures
    ::dancap::say [format "tco_int: stack %d, R_DEG %.0f kOhm, C_INT %.3f pF" $stack [expr {1e-3 * $r_deg}] [expr {1e12 * $c_int}]]
    return [dict create r_deg $r_deg deg_l $deg_l segments $segments c_int $c_int r_z $r_z figures $figures]
}

# Return the sizing of the cell: every device's model, w, l and fingers, and the
# loop figures at every corner and temperature in both bandwidth states
proc ::dancap::cell::tco_int::size {design} {
    variable nmos_w
    variable nmos_l
    variable c_ox
    variable c_wire
    variable mim_max
    variable segment_l
    variable pair_w
    variable pair_fingers
    variable pair_l
    variable nmos_w
    variable mirror_l
    variable mirror_w
    variable stacks
    variable c_int_max
    variable step_fingers
    variable second_fingers
    variable switch_wn
    variable switch_wp
    variable switch_l
    foreach key {vdd f_out n vco_range ugf_acquire ugf_track int_gain_db loop_ugf} {
        if {![dict exists $design $key]} {
            error "tco_int sizing: the design has no $key"
        }
    }
    set tables [::dancap::gmid::build $design]
    set currents [bias_currents $design]
    set ratio [::dancap::cell::tco_buf::ratio $design]
    set vco [::dancap::model::loop::vco $design]
    set ohm_per_um $::dancap::cell::tco_bias::ohm_per_um
    set c1 [expr {$c_ox * $nmos_w * $nmos_l + $c_wire}]

    # Take the shortest stack whose C_INT stays within c_int_max; C_INT falls as
    # the stack grows
    lassign $stacks low high
    set fits [dict create]
    dict set fits $high [fit_stack $design $tables $currents $c1 $ratio $vco $high]
    if {[dict get $fits $high c_int] > $c_int_max} {
        error [format "tco_int sizing: C_INT %.3f pF exceeds %.3f pF even with a stack of %d" \
            [expr {1e12 * [dict get $fits $high c_int]}] [expr {1e12 * $c_int_max}] $high]
    }
    dict set fits $low [fit_stack $design $tables $currents $c1 $ratio $vco $low]
    if {[dict get $fits $low c_int] <= $c_int_max} {
        set high $low
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        dict set fits $middle [fit_stack $design $tables $currents $c1 $ratio $vco $middle]
        if {[dict get $fits $middle c_int] <= $c_int_max} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set stack $high
    dict with fits $stack {}
    set states [dict map {key row} $figures {dict get $row stage}]

    # Round C_INT and R_Z to what is drawn
    set mim_fingers [expr {int(ceil($c_int / (2e-15 * $mim_max ** 2)))}]
    set mim_side [format %.2f [::dancap::tables::mim_side [expr {$c_int / $mim_fingers}]]]
    set rz_segments [expr {max(1, int(ceil($r_z / $ohm_per_um / $segment_l)))}]
    set rz_l [expr {round(100.0 * $r_z / $ohm_per_um / $rz_segments) / 100.0}]
    set r_z [expr {$rz_segments * $rz_l * $ohm_per_um}]

    set devices [dict create \
        MBIAS [mbias] \
        MSA [list model pfet w $mirror_w l $mirror_l fingers $step_fingers] \
        MSB [list model pfet w $mirror_w l $mirror_l fingers $step_fingers] \
        MSL [list model pfet w $mirror_w l $mirror_l fingers $second_fingers] \
        MKA [list model pfet w $switch_wp l $switch_l fingers 1] \
        MKB [list model pfet w $switch_wp l $switch_l fingers 1] \
        MPA [list model pfet w $pair_w l $pair_l fingers $pair_fingers] \
        MPB [list model pfet w $pair_w l $pair_l fingers $pair_fingers] \
        RDEG [list model res w 0.35 l $deg_l fingers $segments] \
        MND [list model nfet w $nmos_w l $nmos_l fingers 1] \
        MNO [list model nfet w $nmos_w l $nmos_l fingers 1] \
        M2 [list model nfet w $nmos_w l $nmos_l fingers 1] \
        RZ [list model res w 0.35 l $rz_l fingers $rz_segments] \
        CINT [list model mim w $mim_side l $mim_side fingers $mim_fingers]]
    foreach leg {A B} {
        for {set index 1} {$index <= $stack} {incr index} {
            dict set devices MT$leg$index [list model pfet w $mirror_w l $mirror_l fingers 1]
        }
    }
    foreach name {MCI1 MCI2 MCI3 MCI4 MCO1 MCO2 MCO3 MCO4 MRV MRN MICN MIEN MIBN} {
        dict set devices $name [list model nfet w $switch_wn l $switch_l fingers 1]
    }
    foreach name {MICP MIEP MIBP} {
        dict set devices $name [list model pfet w [expr {2 * $switch_wn}] l $switch_l fingers 1]
    }

    set sizing [dict create cell tco_int ratio $ratio stack $stack c_int $c_int r_z $r_z r_deg $r_deg \
        c1 $c1 c_load $::dancap::cell::tco_int::c_load currents $currents devices $devices vco $vco]
    set rows [dict create]
    set final [loop_figures $design $ratio $vco $states \
        [expr {$mim_fingers * 2e-15 * ($mim_side + 0.15) ** 2}] $r_z]
    dict for {key row} $final {
        dict set rows $key [dict remove $row stage]
        dict set rows $key current [dict get $row stage current]
        dict set rows $key current2 [dict get $row stage current2]
        foreach name {gm1 ro1 gm2 ro2 gain1 gain2 vsg_pair vgs_n} {
            dict set rows $key $name [dict get $row stage $name]
        }
    }
    dict set sizing loop $rows

    # Estimate lock from EN at every point
    set locks [dict create]
    foreach point [points $design] {
        set acquire [dict get $final [list {*}$point acquire] stage]
        set track [dict get $final [list {*}$point track] stage]
        dict set locks $point [::dancap::model::loop::lock $design $ratio $acquire $track \
            [dict get $vco $point kvco] [preset $design] [dict get $vco $point vc_lock]]
    }
    dict set sizing lock $locks
    check $design $sizing
    return $sizing
}

# Fail unless every point holds the DC gain and the phase margin in both states
proc ::dancap::cell::tco_int::check {design sizing {margin 60.0}} {
    set least [expr {10.0 ** ([dict get $design int_gain_db] / 20.0)}]
    set failures {}
    dict for {key row} [dict get $sizing loop] {
        foreach name {gain pm ugf lg0} {
            if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
                error "tco_int check: [join $key { }] has no number for $name"
            }
        }
        if {[dict get $row gain] < $least} {
            lappend failures "DC gain [format %.1f [expr {20 * log10([dict get $row gain])}]] dB at [join $key { }]"
        }
        if {[dict get $row pm] < $margin} {
            lappend failures "phase margin [format %.1f [dict get $row pm]] deg at [join $key { }]"
        }
    }
    if {[llength $failures]} {
        error "tco_int sizing fails: [join $failures {; }]"
    }
    return [dict size [dict get $sizing loop]]
}

# Return the report of the sizing: devices, currents and the loop per point
proc ::dancap::cell::tco_int::report {sizing} {
    set lines [list [format "tco_int: C_INT %.3f pF, R_Z %.0f kOhm, R_DEG %.0f kOhm, stack %d, C_FB/C_R %s, load on V_C %.0f fF" \
        [expr {1e12 * [dict get $sizing c_int]}] [expr {1e-3 * [dict get $sizing r_z]}] \
        [expr {1e-3 * [dict get $sizing r_deg]}] [dict get $sizing stack] [dict get $sizing ratio] \
        [expr {1e15 * [dict get $sizing c_load]}]]]
    dict for {name entry} [dict get $sizing devices] {
        lappend lines [format "  %-6s %-5s w %5.2f l %5.2f x %d" $name [dict get $entry model] \
            [dict get $entry w] [dict get $entry l] [dict get $entry fingers]]
    }
    lappend lines "  point          state    leg(nA) G_M(uS) gain1 gain2 DC(dB)  UGF(kHz)  PM(deg)  LG(0)(dB)  V_SG pair"
    dict for {key row} [dict get $sizing loop] {
        lassign $key corner temp state
        lappend lines [format "  %-3s %4d C     %-8s %6.1f %7.3f %5.0f %5.0f %6.1f %9.2f %8.1f %9.1f %8.3f" \
            $corner $temp $state [expr {1e9 * [dict get $row current]}] [expr {1e6 * [dict get $row gm1]}] \
            [dict get $row gain1] [dict get $row gain2] [expr {20 * log10([dict get $row gain])}] \
            [expr {1e-3 * [dict get $row ugf]}] [dict get $row pm] [expr {20 * log10([dict get $row lg0])}] \
            [dict get $row vsg_pair]]
    }
    lappend lines "  point        K_VCO(MHz/V) V_C lock  UGF acq/track(kHz)  PM acq/track(deg)  LG(0)(dB)  slew(us) linear(us) lock(us)"
    dict for {point lock} [dict get $sizing lock] {
        lassign $point corner temp
        set acquire [dict get $sizing loop [list $corner $temp acquire]]
        set track [dict get $sizing loop [list $corner $temp track]]
        lappend lines [format "  %-3s %4d C     %8.2f %8.3f   %7.2f / %5.2f      %5.1f / %5.1f     %6.1f   %7.2f %9.2f %8.2f" \
            $corner $temp [expr {1e-6 * [dict get $sizing vco $point kvco]}] [dict get $sizing vco $point vc_lock] \
            [expr {1e-3 * [dict get $acquire ugf]}] [expr {1e-3 * [dict get $track ugf]}] \
            [dict get $acquire pm] [dict get $track pm] [expr {20 * log10([dict get $track lg0])}] \
            [expr {1e6 * [dict get $lock slew]}] [expr {1e6 * [dict get $lock linear]}] [expr {1e6 * [dict get $lock time]}]]
    }
    dict for {corner row} [dict get $sizing currents] {
        dict for {temp value} $row {
            lassign [legs $value [dict get $sizing stack]] acquire track second
            lappend lines [format "  supply %s %4d C: reference %.3f uA, stages %.3f uA acquiring, %.3f uA tracking" \
                $corner $temp [expr {1e6 * $value}] [expr {1e6 * (2 * $acquire + $second)}] \
                [expr {1e6 * (2 * $track + $second)}]]
        }
    }
    return [join $lines \n]
}

# Write the subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_int::netlist {sizing} {
    variable ports
    set bias ::dancap::cell::tco_bias
    set lines [list "* tco_int: chopped two-stage Miller integrator, written by dancap_sizer" \
        ".subckt tco_int [join $ports]"]

    # inverters of CHOP, EN and BW
    foreach {signal inverse p n} {CHOP chopb MICP MICN EN enb MIEP MIEN BW bwb MIBP MIBN} {
        lappend lines {*}[${bias}::device $sizing $p $inverse $signal VDD VDD]
        lappend lines {*}[${bias}::device $sizing $n $inverse $signal VSS VSS]
    }

    # bias diode, the first stage's legs, each a unit and a part switched on while
    # BW is high, and the second stage's leg
    lappend lines {*}[${bias}::device $sizing MBIAS IBIAS IBIAS VDD VDD]
    lappend lines {*}[${bias}::device $sizing MSL VC IBIAS VDD VDD]
    foreach leg {A B} node {sa sb} {
        set from VDD
        for {set index 1} {[dict exists $sizing devices MT$leg$index]} {incr index} {
            set to [expr {[dict exists $sizing devices MT$leg[expr {$index + 1}]] ? "unit[string tolower $leg]$index" : $node}]
            lappend lines {*}[${bias}::device $sizing MT$leg$index $to IBIAS $from VDD]
            set from $to
        }
        lappend lines {*}[${bias}::device $sizing MS$leg step[string tolower $leg] IBIAS VDD VDD]
        lappend lines {*}[${bias}::device $sizing MK$leg $node bwb step[string tolower $leg] VDD]
    }

    # input chopper: VFB to gate a and VREF to gate b while CHOP is high, crossed while low
    lappend lines {*}[${bias}::device $sizing MCI1 VFB CHOP ga VSS]
    lappend lines {*}[${bias}::device $sizing MCI2 VREF CHOP gb VSS]
    lappend lines {*}[${bias}::device $sizing MCI3 VFB chopb gb VSS]
    lappend lines {*}[${bias}::device $sizing MCI4 VREF chopb ga VSS]

    # degenerated pair, each body on its source
    lappend lines {*}[${bias}::device $sizing MPA da ga sa sa]
    lappend lines {*}[${bias}::device $sizing MPB db gb sb sb]
    lappend lines {*}[${bias}::resistor $sizing RDEG sa sb VSS]

    # output chopper: drain a to the mirror diode while CHOP is high, crossed while low
    lappend lines {*}[${bias}::device $sizing MCO1 da CHOP md VSS]
    lappend lines {*}[${bias}::device $sizing MCO2 db CHOP out1 VSS]
    lappend lines {*}[${bias}::device $sizing MCO3 db chopb md VSS]
    lappend lines {*}[${bias}::device $sizing MCO4 da chopb out1 VSS]
    lappend lines {*}[${bias}::device $sizing MND md md VSS VSS]
    lappend lines {*}[${bias}::device $sizing MNO out1 md VSS VSS]

    # second stage and the Miller branch, C_INT's bottom plate on V_C
    lappend lines {*}[${bias}::device $sizing M2 VC out1 VSS VSS]
    lappend lines {*}[${bias}::resistor $sizing RZ out1 zero VSS]
    lappend lines {*}[${bias}::capacitor $sizing CINT zero VC]

    # preset while EN is low: V_C to V_REF, the first stage's output to VSS
    lappend lines {*}[${bias}::device $sizing MRV VC enb VREF VSS]
    lappend lines {*}[${bias}::device $sizing MRN out1 enb VSS VSS]
    lappend lines ".ends tco_int"
    return "[join $lines \n]\n"
}

# Draw tco_int in Magic with the bias cell's row drawing and return its LEF text
proc ::dancap::cell::tco_int::draw {design sizing outdir} {
    return [::dancap::cell::tco_bias::layout tco_int $sizing [netlist $sizing] $outdir]
}

# Load the cells whose writers and ratio the integrator shares
::dancap::cell tco_bias
::dancap::cell tco_buf

# Return the model's integrator figures of one point and state: {dc gain_1k ugf},
# with dc the gain at 10 mHz, below the first pole
proc ::dancap::cell::tco_int::model_figures {sizing key} {
    if {![dict exists $sizing loop $key]} {
        error "tco_int sizing has no loop row [join $key { }]"
    }
    set stage [dict get $sizing loop $key]
    foreach name {c_int r_z c1 c_load} {
        dict set stage $name [dict get $sizing $name]
    }
    set at [list apply {{stage f} {
        ::dancap::model::loop::cabs [::dancap::model::loop::integrator $stage [expr {2 * acos(-1) * $f}]]
    }} $stage]
    set low 1.0
    set high 1e9
    if {[{*}$at $low] <= 1.0 || [{*}$at $high] >= 1.0} {
        error "tco_int model: the integrator gain does not cross unity between $low and $high Hz"
    }
    while {$high / $low > 1.0 + 1e-6} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$at $middle] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create dc [{*}$at 1e-2] gain_1k [{*}$at 1e3] ugf [expr {sqrt($low * $high)}]]
}

# Return the deck of the AC bench at one corner and temperature: a copy of
# tco_bias and tco_int for each BW and CHOP state, V_C held near mid-rail by a
# feedback path that opens above a few nHz, and the ring's load on V_C
proc ::dancap::cell::tco_int::ac_deck {design sizing corner temp {text ""}} {
    variable c_load
    if {$text eq ""} {
        set text [netlist $sizing]
    }
    set vdd [dict get $design vdd]
    set vref [expr {$vdd / 4.0}]
    set lines [list "* tco_int AC bench, $corner, $temp C" \
        [::dancap::kit::models [dict get $design kit] $corner] \
        [::dancap::cell::tco_bias::netlist [::dancap::cell::tco_bias::size $design]] \
        $text ".option temp=$temp" \
        "Vdd vdd 0 $vdd" "Vref vref 0 $vref" "Vset vset 0 [expr {$vdd / 2.0}]"]
    foreach case {a1 a0 t1 t0} bw {1 1 0 0} chop {1 0 1 0} {
        lappend lines "Vdi$case vdd vdi$case 0" \
            "Xbias$case vdd 0 vdd ib$case tco_bias" \
            "Xint$case vdi$case 0 vfb$case vref vc$case [expr {$chop ? "vdd" : 0}] vdd [expr {$bw ? "vdd" : 0}] ib$case tco_int" \
            "Cl$case vc$case 0 $c_load" \
            "Ll$case vc$case fl$case 1e12" "Cf$case fl$case 0 1e3" \
            "Vac$case in$case vref dc 0 ac 1" \
            "Efb$case vfb$case in$case fl$case vset 1" \
            ".nodeset v(vc$case)=[expr {$vdd / 2.0}] v(fl$case)=[expr {$vdd / 2.0}] v(vfb$case)=$vref"
    }
    lappend lines ".control" "op"
    foreach case {a1 a0 t1 t0} {
        lappend lines "let idd_$case = i(vdi$case)" "echo \"dancap idd_$case = \$&idd_$case\"" \
            "let vc_$case = v(vc$case)" "echo \"dancap vc_$case = \$&vc_$case\""
    }
    lappend lines "ac dec 20 1e-3 1e8"
    foreach case {a1 a0 t1 t0} {
        lappend lines "let h_$case = v(vc$case)/(v(vfb$case) - v(vref))" \
            "let mag_$case = abs(h_$case)" \
            "let ph_$case = 180/pi*cph(h_$case)" \
            "meas ac dc_$case find mag_$case at=1e-2" \
            "meas ac g1k_$case find mag_$case at=1e3" \
            "meas ac p1k_$case find ph_$case at=1e3" \
            "meas ac ugf_$case when mag_$case=1 fall=1"
        foreach name {dc g1k p1k ugf} {
            lappend lines "echo \"dancap ${name}_$case = \$&${name}_$case\""
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figures that the AC bench prints
proc ::dancap::cell::tco_int::ac_figures {} {
    set names {}
    foreach case {a1 a0 t1 t0} {
        foreach name {idd vc dc g1k p1k ugf} {
            lappend names ${name}_$case
        }
    }
    return $names
}

# Run the AC bench at one corner and temperature and return its figures
proc ::dancap::cell::tco_int::ac {design sizing {corner tt} {temp 27}} {
    return [::dancap::runner::run int-ac-$corner-[string map {- m} $temp] \
        [ac_deck $design $sizing $corner $temp] [ac_figures]]
}

# Return the crossing figures of one AC run at VDD: the DC gain in dB while
# acquiring and tracking, and the failures against the least gain and the sign
proc ::dancap::cell::tco_int::crossing_figures {figures least_db} {
    set result {}
    set failures {}
    foreach state {a t} name {acquiring tracking} {
        foreach key [list dc_${state}1 p1k_${state}1 p1k_${state}0] {
            if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
                error "tco_int crossings: $key is missing or has no number"
            }
        }
        set gain [dict get $figures dc_${state}1]
        if {$gain <= 0} {
            error "tco_int crossings: the DC gain while $name is $gain"
        }
        set db [expr {20.0 * log10($gain)}]
        lappend result $db
        if {$db < $least_db} {
            lappend failures [format "DC gain %.1f dB while %s" $db $name]
        }
        foreach chop {1 0} {
            set phase [expr {fmod([dict get $figures p1k_${state}$chop] + 720.0, 360.0)}]
            if {abs($phase - 90.0) >= 5.0} {
                lappend failures [format "phase %.1f deg at 1 kHz while %s, chopper %d, not +90" $phase $name $chop]
            }
        }
    }
    return [list $result $failures]
}

# Run the AC bench on the extracted cell at the crossing corners, outside CI, and
# hold the DC gain in both states and the integrator's sign
proc ::dancap::cell::tco_int::crossings {design} {
    set path [::dancap::build extracted tco_int.spice]
    if {![file readable $path]} {
        error "no extracted netlist at $path: run 'signoff extract signoff/tco.toml tco_int' first"
    }
    set text [::dancap::slurp $path]
    set sizing [::dancap::sizing tco_int $design]
    set least [dict get $design int_gain_db]
    set lines [list [format "%-7s %6s %6s %14s %14s" corner temp vdd "acquire dB" "track dB"]]
    set failures {}
    foreach crossing [::dancap::kit::crossings] {
        lassign $crossing corner temp vdd
        set figures [::dancap::runner::run int-ac-$corner-[string map {- m} $temp] \
            [ac_deck [dict replace $design vdd $vdd] $sizing $corner $temp $text] [ac_figures] \
            [::dancap::build crossings int-$corner-[string map {- m} $temp]]]
        lassign [crossing_figures $figures $least] gains found
        lappend lines [format "%-7s %6s %6s %14.1f %14.1f" $corner $temp $vdd {*}$gains]
        foreach failure $found {
            lappend failures "$corner at $temp C, $vdd V: $failure"
        }
    }
    ::dancap::crossings_report tco_int [join $lines \n] $failures "$least dB of DC gain in both states with the integrator's sign"
}

# Offset bench

namespace eval ::dancap::cell::tco_int {
    # Chopper periods of the offset run: settling from the operating point, each
    # measured window, and settling after the input steps between the windows.
    # While tracking, the first stage's nA nodes leave V_C's drift 60 uV a period
    # off after one period of settling, 2 uV after two and 0.2 uV after three; at
    # a gain of 0.03 a period per volt, 1 uV of drift is 33 uV of offset.
    variable warm_periods 3
    variable window_periods 1
    variable step_periods 1

    # the two input levels of the run around zero, V
    variable input_step 1e-3

    # edge of the chopper clock, as the digital side's bridges drive it
    variable chop_edge 100e-12

    # Tolerances of the offset run: at reltol 1e-4 the drift per period jumped by
    # up to 2 uV from one period to the next; at 5e-5 it stays within 0.3 uV of
    # a run at 1e-5, which takes nearly twice as long
    variable offset_options "reltol=5e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18"

    # least and greatest ratio of the run's gain per period to the model's
    variable gain_range {0.25 4.0}
}

# Return a value interpolated linearly in temperature from {temp value} pairs,
# held at the ends
proc ::dancap::cell::tco_int::at_temp {pairs temp} {
    if {![llength $pairs]} {
        error "tco_int offset: no points to interpolate at $temp C"
    }
    set pairs [lsort -real -index 0 $pairs]
    if {$temp <= [lindex $pairs 0 0]} {
        return [lindex $pairs 0 1]
    }
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        lassign $low t0 v0
        lassign $high t1 v1
        if {$temp <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / double($t1 - $t0)}]
        }
    }
    return [lindex $pairs end 1]
}

# Return the settings of the offset bench at one corner, temperature and supply,
# tracking (BW low) unless bw is 1: the chopper period, the model's drift of V_C
# per period and volt of input (G_M T_CHOP/C_INT), V_C at lock, the load on V_C,
# and the resistance and capacitance that V_FB and V_REF present in the core
proc ::dancap::cell::tco_int::offset_setup {design sizing corner temp vdd {bw 0}} {
    variable warm_periods
    variable window_periods
    variable step_periods
    variable input_step
    variable chop_edge
    set vref [::dancap::sizing tco_vref $design]
    set chop [expr {[dict get $design chop_div] * [::dancap::design::period $design]}]

    # Take V_C at lock and G_M of the state between the table temperatures
    set state [expr {$bw ? "acquire" : "track"}]
    set locks {}
    set gms {}
    foreach table_temp [::dancap::design::temps $design] {
        if {![dict exists $sizing vco [list $corner $table_temp] vc_lock] ||
            ![dict exists $sizing loop [list $corner $table_temp $state] gm1]} {
            error "tco_int offset: the sizing has no lock point or G_M while ${state}ing at $corner, $table_temp C"
        }
        lappend locks [list $table_temp [dict get $sizing vco [list $corner $table_temp] vc_lock]]
        lappend gms [list $table_temp [dict get $sizing loop [list $corner $table_temp $state] gm1]]
    }

    # In lock R_SCR = 3 R_REF, so a DC current into V_FB sees R_SCR || R_REF = 3 R_REF/4
    return [dict create corner $corner temp $temp vdd $vdd chop $chop edge $chop_edge \
        gain [expr {[at_temp $gms $temp] * $chop / [dict get $sizing c_int]}] \
        vc0 [at_temp $locks $temp] c_load [dict get $sizing c_load] \
        r_fb [expr {0.75 * [dict get $design r_ref]}] \
        c_fb [expr {[dict get $sizing ratio] * [::dancap::design::cr_target $design]}] \
        r_vref [dict get $vref thevenin] c_vref [dict get $vref decoupling capacitance] \
        levels [list [expr {-$input_step / 2.0}] [expr {$input_step / 2.0}]] \
        warm $warm_periods window $window_periods step $step_periods bw [expr {$bw ? 1 : 0}] planted 0.0]
}

# Return the times of the offset run: {from to} of each measured window and the stop
proc ::dancap::cell::tco_int::offset_times {setup} {
    dict with setup {}
    set first [expr {$warm * $chop}]
    set second [expr {($warm + $window + $step) * $chop}]
    return [list [list $first [expr {$first + $window * $chop}]] \
        [list $second [expr {$second + $window * $chop}]] [expr {$second + $window * $chop}]]
}

# Return the deck of the offset bench. The extracted tco_int runs chopped and
# tracking, with its bias and the ring's load on V_C. V_FB is VDD/4 behind
# 3 R_REF/4 with C_FB on it, and V_REF is VDD/4 behind the divider's Thevenin
# resistance and decoupling, so the chopper's DC kick into either node counts as
# it does in the core. Between that V_FB and the VFB pin sits an ideal source: for
# the operating point it is a servo from V_C, which holds V_C near its lock value
# (the integrator inverts, so the servo is negative feedback), and from the first
# edge on it is the input level, first low and then high, with any planted offset.
proc ::dancap::cell::tco_int::offset_deck {setup header netlist} {
    variable offset_options
    dict with setup {}
    set quarter [expr {$vdd / 4.0}]
    set half [expr {$chop / 2.0}]
    lassign [offset_times $setup] first second stop
    lassign $levels low high
    set at [lindex $first 1]
    set level [format "pwl(0 %.9g %.9g %.9g %.9g %.9g)" [expr {$low + $planted}] \
        $at [expr {$low + $planted}] [expr {$at + $edge}] [expr {$high + $planted}]]

    # Start Newton near the first stage's bias: without these the operating point
    # falls back on gmin stepping, 1.3 s at 27 C
    set inner [format "v(ibias)=%.3f v(xint.sa)=%.3f v(xint.sb)=%.3f v(xint.md)=0.4 v(xint.out1)=0.58" \
        [expr {$vdd - 0.95}] [expr {$vdd - 0.7}] [expr {$vdd - 0.7}]]

    # Limit the servo's swing: an unbounded one lets the operating point latch with
    # V_FB, V_REF and V_C below VSS and the preset switch on
    set reach 0.1

    # BW is low in the bench: the offset that matters is the one left while the
    # loop tracks after lock, and acquisition ends long before a trim or supply reading
    set lines [list "* tco_int offset bench, $corner at $temp C, $vdd V" $header $netlist \
        ".option $offset_options" \
        "Vdd vdd 0 $vdd" \
        "Xbias vdd 0 vdd ibias tco_bias" \
        "Xint vdd 0 vfb vref vc chop vdd [expr {$bw ? "vdd" : 0}] ibias tco_int" \
        "Cload vc 0 $c_load" \
        "Vchop chop 0 dc 0 pulse(0 $vdd $half $edge $edge [expr {$half - $edge}] $chop)" \
        "Vquarter quarter 0 $quarter" \
        "Vifb quarter fbr 0" \
        "Rfb fbr fbc $r_fb" \
        "Cfb fbc 0 $c_fb" \
        "Viref quarter refr 0" \
        "Rvref refr vref $r_vref" \
        "Cvref vref 0 $c_vref" \
        "Vc0 vc0 0 $vc0" \
        "Vhold hold 0 pwl(0 1 $edge 0)" \
        "Vlevel level 0 $level" \
        "Bin vfb fbc v = v(hold) * $reach * tanh((v(vc) - v(vc0)) / $reach) + (1 - v(hold)) * v(level)" \
        ".nodeset v(vc)=$vc0 v(vfb)=$quarter v(vref)=$quarter v(fbc)=$quarter $inner" \
        ".control" \
        "tran [expr {$chop / 200.0}] [expr {$stop + $chop / 100.0}]" \
        "let pins = v(vfb) - v(vref)" \
        "meas tran null find pins at=0"]

    # Average over the whole chopper periods of each window. echo prints six
    # digits, so V_C's drift is taken in ngspice and printed on its own.
    foreach window [list $first $second] name {a b} {
        lassign $window from to
        lappend lines "meas tran pins_$name avg pins from=$from to=$to" \
            "meas tran ifb_$name avg i(vifb) from=$from to=$to" \
            "meas tran iref_$name avg i(viref) from=$from to=$to" \
            "meas tran vc_${name}0 find v(vc) at=$from" \
            "meas tran vc_${name}1 find v(vc) at=$to" \
            "let drift_$name = vc_${name}1 - vc_${name}0"
    }
    foreach name [offset_figures] {
        lappend lines "echo \"dancap $name = \$&$name\""
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figures that the offset deck prints
proc ::dancap::cell::tco_int::offset_figures {} {
    set names {null}
    foreach name {a b} {
        lappend names pins_$name ifb_$name iref_$name drift_$name
    }
    return $names
}

# Return the offset of one run from its figures. Over each window V_C drifts by
#   d = -g (x + V_os)
# per chopper period at input level x (the integrator inverts), so the two levels
# give the run's own g and the offset V_os, the input in series with V_FB that the
# chopped integrator nulls: the loop settles where mean V_FB - V_REF = -V_os
proc ::dancap::cell::tco_int::offset_result {setup raw} {
    variable gain_range
    foreach name [offset_figures] {
        if {![dict exists $raw $name] || ![::dancap::offsets::finite [dict get $raw $name]]} {
            error "tco_int offset: figure $name is missing or not a number"
        }
    }
    set window [dict get $setup window]
    lassign [dict get $setup levels] low high
    if {!($high > $low)} {
        error "tco_int offset: the input levels '$low $high' do not rise"
    }
    set drift_a [expr {[dict get $raw drift_a] / $window}]
    set drift_b [expr {[dict get $raw drift_b] / $window}]
    set gain [expr {($drift_a - $drift_b) / ($high - $low)}]
    set ratio [expr {$gain / [dict get $setup gain]}]
    lassign $gain_range least most
    if {!($ratio >= $least && $ratio <= $most)} {
        error [format "tco_int offset: V_C drifts %.4g and %.4g mV a period at %.3g and %.3g mV in, a gain %.3g of the model's, outside %s to %s" \
            [expr {1e3 * $drift_a}] [expr {1e3 * $drift_b}] [expr {1e3 * $low}] [expr {1e3 * $high}] $ratio $least $most]
    }
    set offset [expr {-($low + $high) / 2.0 - ($drift_a + $drift_b) / (2.0 * $gain)}]
    return [dict create offset $offset gain_ratio $ratio drift_a $drift_a drift_b $drift_b \
        ifb [expr {([dict get $raw ifb_a] + [dict get $raw ifb_b]) / 2.0}] \
        iref [expr {([dict get $raw iref_a] + [dict get $raw iref_b]) / 2.0}] \
        pins [expr {([dict get $raw pins_a] + [dict get $raw pins_b]) / 2.0}] null [dict get $raw null]]
}

# Run the offset bench once and return its result
proc ::dancap::cell::tco_int::offset_bench {setup header netlist folder} {
    foreach cell {tco_int tco_bias} {
        if {![regexp "(?mi)^\\.subckt\\s+$cell\\s" $netlist]} {
            error "tco_int offset: the netlist holds no $cell"
        }
    }
    set raw [::dancap::runner::run int-offset [offset_deck $setup $header $netlist] [offset_figures] $folder]
    return [offset_result $setup $raw]
}
