# Buffer cell tco_buf

# IBIAS is a sourced current: it leaves the diode-connected PMOS MBIAS through
# the IBIAS pin and is sunk by tco_bias. The buffer needs tco_bias loaded.

namespace eval ::dancap::cell::tco_buf {
    variable ports {VDD VSS VFB VBUF IBIAS}

    # load on V_BUF: wiring plus the fine-leg steering junctions
    variable c_wire 0.3e-12
    variable c_junction 0.05e-12
    # charge that the SCR's steering switches inject into V_BUF as they turn
    # off at the clock edge, fitted to the toggle run at tt, 27 C, 1.8 V
    variable q_kick 0.7e-15
    # share of the toggle limit left to that kick
    variable kick_budget 0.1e-3
    # first-stage current in units of the bias current; the output current is
    # picked so that the output NMOS keeps keep_share of it while every fine
    # leg draws from V_BUF at the bench's V_FB, with the resistors at res_low
    # of their typical value and the bias current at bias_low of i_ref (ss,
    # -40 C in the bias bench)
    variable tail_units 2
    variable keep_share 0.65
    variable res_low 0.85
    variable bias_low 0.67
    # class-AB pull-up (class_ab 1): coupling capacitor, F, and the time
    # constant of its gate bias, s. It is off because on the extracted
    # balance network its 1 us gate tail left 1.5 to 1.75 mV at the toggles,
    # where a plain mirrored pull-up with the longer pair and mirror below
    # reads 0.5 mV at tt and 0.73 mV at ss, -40 C (modulated worst-word runs
    # of the balance bench on the extracted tco_bal, 2026-12-22)
    variable class_ab 0
    variable ck 0.4e-12
    variable rb_tau 1e-6
    # gm/ID of the input pair and the output NMOS in weak inversion, 1/V
    variable gm_id_pair 22.0
    variable gm_id_out 20.0
    # NMOS mirror and output unit finger, um. The mirror is longer than the
    # output for first-stage gain; at 2 um its V_DS mismatch with the output
    # gave -3 mV at ff, 125 C
    variable nmos_w 1.0
    variable nmos_l 0.5
    variable mirror_l 1.0
    # pull-up PMOS finger, um, and its current per bias unit at ss, -40 C
    # (mirror run at IBIAS 0.67 uA). Its gate hangs on the first stage
    # through CK, and that capacitance forms a pole with RZ near the loop's
    # unity gain, so the finger is short and narrow.
    variable pullup_w 0.5
    variable pullup_l 0.5
    variable pullup_gain 1.58
    # input pair finger length, um
    variable pair_l 2.0
    # natural frequency and damping of the closed loop at tt
    variable omega_n 6.0e7
    variable damping 1.0
    variable share_rise 2e-9

    # toggle bench: S1, S2, S3 for each period of a pattern that repeats, the
    # SEL levels of the paths (R2 reversed) and the repeats simulated; the
    # toggle instants of the last repeat are sampled
    variable patterns {
        {1 1 1 1 0 0 0 0 1 0 0 0 0 0 0 0}
        {0 1 0 1 0 0 1 1 0 0 0 0 1 0 0 0}
        {0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 1}
    }
    variable sels {0 0 0}
    variable repeats 2
    # mean V_FB of the toggle bench over VDD: where the balance bench's test
    # clock holds it (0.545 V at ss, -40 C), above VDD/4, so the fine legs
    # sink the most from V_BUF and the input pair has the least headroom
    variable vfb_share 0.3
    # sample this long after each clock edge, before any switch moves
    variable sample_delay 50e-12
}

# Return the V_FB sawtooth of a design at a C_FB/C_R ratio: {low high slope}
proc ::dancap::cell::tco_buf::sawtooth {design {ratio ""} {share 0.25}} {
    variable share_rise
    if {$ratio eq ""} {
        set ratio [dict get $design cfb_ratio]
    }
    set vdd [dict get $design vdd]
    set period [::dancap::design::period $design]
    set mean [expr {$share * $vdd}]
    set step [expr {($vdd - $mean) / (1.0 + $ratio)}]
    set low [expr {$mean - $step / 2.0}]
    set step [expr {($vdd - $low) / (1.0 + $ratio)}]
    set ramp [expr {$period - [dict get $design dead_time] - $share_rise}]
    return [list $low [expr {$low + $step}] [expr {$step / $ramp}]]
}

# Return a MIM capacitor entry of value c, F, split into equal square fingers
# no wider than the kit generator draws (30 um)
proc ::dancap::cell::tco_buf::mim {c} {
    set fingers [expr {max(1, int(ceil($c / (2e-15 * 30.0 * 30.0))))}]
    set side [expr {floor(100.0 * sqrt($c / $fingers / 2e-15)) / 100.0}]
    return [list model mim w $side l $side fingers $fingers]
}

# Return the sizing of the cell: every device's model, w, l and fingers.
# The output NMOS drives V_BUF as a current into the load and a capacitor CF
# from V_FB to V_BUF; the first stage ends in RZ and CC to VSS, so the loop
# has two integrators and a zero and tracks the V_FB ramp without lag. CF
# carries most of each share step of V_FB onto V_BUF, and the pull-up PMOS
# follows the first stage through CK, so the output sources the rest of the
# step into the fine legs' junctions faster than its standing current would.
proc ::dancap::cell::tco_buf::size {design} {
    variable c_wire
    variable c_junction
    variable q_kick
    variable kick_budget
    variable tail_units
    variable keep_share
    variable res_low
    variable bias_low
    variable vfb_share
    variable gm_id_pair
    variable gm_id_out
    variable omega_n
    variable damping
    variable nmos_w
    variable nmos_l
    variable mirror_l
    variable pullup_w
    variable pullup_l
    variable pullup_gain
    variable pair_l
    foreach key {vdd f_out n cfb_ratio dead_time r_ref fine_fraction} {
        if {![dict exists $design $key]} {
            error "tco_buf sizing: the design has no $key"
        }
    }
    set i_ref $::dancap::cell::tco_bias::i_ref
    set ohm_per_um $::dancap::cell::tco_bias::ohm_per_um
    lassign [sawtooth $design] low high slope

    # Give the output enough standing current for every fine leg's draw
    set fine 0.0
    foreach fraction [dict get $design fine_fraction] {
        set fine [expr {$fine + $fraction}]
    }
    set i_sink [expr {$fine / [dict get $design r_ref] * $vfb_share * [dict get $design vdd] / $res_low}]
    set out_units [expr {int(ceil($i_sink / ($bias_low * $i_ref * (1.0 - $keep_share)) - 1e-9))}]
    set pullup_units [expr {int(ceil($i_sink / ($bias_low * $i_ref * $pullup_gain * (1.0 - $keep_share)) - 1e-9))}]

    # Hold V_BUF against the switches' kick with CF on the V_FB side
    set c_load [expr {$c_wire + $c_junction}]
    set c_total [expr {max($c_load, $q_kick / $kick_budget)}]
    set cf [expr {$c_total - $c_load}]

    # Set CC and RZ for the natural frequency and damping on the whole load
    set gm_pair [expr {$gm_id_pair * $tail_units * $i_ref / 2.0}]
    variable class_ab
    set gm_out [expr {$gm_id_out * $out_units * $i_ref * ($class_ab ? 2.0 : 1.0)}]
    set cc [expr {$gm_pair * $gm_out / ($omega_n * $omega_n * $c_total)}]
    set rz [expr {2.0 * $damping / ($omega_n * $cc)}]
    set rz_segments [expr {max(1, int(ceil($rz / $ohm_per_um / 10.0)))}]
    set rz_l [expr {round(100.0 * $rz / $ohm_per_um / $rz_segments) / 100.0}]

    # Keep one finger per bias unit in the NMOS mirror and output so their
    # densities match; the pull-up takes its own count
    set devices [dict create \
        MBIAS {model pfet w 2.0 l 1.0 fingers 1} \
        MTAIL [list model pfet w 2.0 l 1.0 fingers $tail_units] \
        MLOAD [list model pfet w $pullup_w l $pullup_l fingers $pullup_units] \
        MINP [list model plvt w 6.0 l $pair_l fingers $tail_units] \
        MINN [list model plvt w 6.0 l $pair_l fingers $tail_units] \
        MMD [list model nfet w $nmos_w l $mirror_l fingers [expr {$tail_units / 2}]] \
        MMO [list model nfet w $nmos_w l $mirror_l fingers [expr {$tail_units / 2}]] \
        MOUT [list model nfet w $nmos_w l $nmos_l fingers $out_units] \
        CC [mim $cc] \
        RZ [list model res w 0.35 l $rz_l fingers $rz_segments] \
        CF [mim $cf]]

    # Couple the pull-up gate to the first stage above a corner well below a period's rate
    variable class_ab
    variable ck
    variable rb_tau
    set rb 0.0
    if {$class_ab} {
        set rb [expr {$rb_tau / $ck}]
        set rb_segments [expr {max(1, int(ceil($rb / $ohm_per_um / 40.0)))}]
        set rb_l [expr {round(100.0 * $rb / $ohm_per_um / $rb_segments) / 100.0}]
        dict set devices RB [list model res w 0.35 l $rb_l fingers $rb_segments]
        dict set devices CK [mim $ck]
    }
    ::dancap::say [format "tco_buf: fine legs draw up to %.2f uA, output %d units, pull-up %d units (%.1f uA at ss, -40 C), CC %.0f fF, RZ %.0f kOhm, CF %.2f pF, CK %.2f pF, RB %.2f MOhm" \
        [expr {1e6 * $i_sink}] $out_units $pullup_units [expr {1e6 * $pullup_units * $pullup_gain * $bias_low * $i_ref}] [expr {1e15 * $cc}] [expr {$rz / 1e3}] \
        [expr {1e12 * $cf}] [expr {$class_ab ? 1e12 * $ck : 0.0}] [expr {$rb / 1e6}]]
    return [dict create cell tco_buf i_ref $i_ref i_tail [expr {$tail_units * $i_ref}] \
        i_out [expr {$pullup_units * $pullup_gain * $bias_low * $i_ref}] i_sink $i_sink cc $cc rz $rz cf $cf c_load $c_load rb $rb \
        omega_n $omega_n slope $slope devices $devices]
}

# Write the subcircuit and return its text; a feedback node other than VBUF
# brings the inverting gate out as an extra pin (loop-gain bench only)
proc ::dancap::cell::tco_buf::netlist {sizing {feedback VBUF}} {
    variable ports
    set name tco_buf
    set pins $ports
    if {$feedback ne "VBUF"} {
        set name tco_buf_loop
        lappend pins $feedback
    }
    set bias ::dancap::cell::tco_bias
    set lines [list "* $name: two-stage unity-gain buffer, written by dancap_sizer" \
        ".subckt $name [join $pins]"]

    # bias mirror
    lappend lines {*}[${bias}::device $sizing MBIAS IBIAS IBIAS VDD VDD]
    lappend lines {*}[${bias}::device $sizing MTAIL tail IBIAS VDD VDD]
    # output pull-up: its gate follows the first stage through CK above the
    # RB corner, so it sources more as the NMOS turns off (class AB)
    set pull IBIAS
    if {[dict exists $sizing devices CK]} {
        set pull pgate
        lappend lines {*}[${bias}::resistor $sizing RB IBIAS pgate VSS]
        lappend lines {*}[${bias}::capacitor $sizing CK first pgate]
    }
    lappend lines {*}[${bias}::device $sizing MLOAD VBUF $pull VDD VDD]

    # first stage: PMOS pair, NMOS mirror, ending in RZ and CC to VSS
    lappend lines {*}[${bias}::device $sizing MINP first VFB tail VDD]
    lappend lines {*}[${bias}::device $sizing MINN mirror $feedback tail VDD]
    lappend lines {*}[${bias}::device $sizing MMD mirror mirror VSS VSS]
    lappend lines {*}[${bias}::device $sizing MMO first mirror VSS VSS]
    lappend lines {*}[${bias}::resistor $sizing RZ first zero VSS]
    lappend lines {*}[${bias}::capacitor $sizing CC zero VSS]

    # output stage and the capacitor from V_FB
    lappend lines {*}[${bias}::device $sizing MOUT VBUF first VSS VSS]
    lappend lines {*}[${bias}::capacitor $sizing CF VFB VBUF]
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Return the corner points of the toggle bench: {name corner temp vdd ratio}
proc ::dancap::cell::tco_buf::points {design} {
    set vdd [dict get $design vdd]
    set ratio [ratio $design]
    set points {}
    foreach corner {tt ss ff} {
        foreach temp [::dancap::design::temps $design] {
            lappend points [list ${corner}_[string map {- m} $temp] $corner $temp $vdd $ratio]
        }
    }
    foreach supply {1.62 1.98} {
        lappend points [list tt_27_[string map {. p} $supply] tt 27 $supply $ratio]
    }
    return $points
}

# Return the C_FB/C_R ratio of the bench: the period model's pick from the
# tco_rref sizing where it has been written, else the design's cfb_ratio; a
# sizing written for another design input fails
proc ::dancap::cell::tco_buf::ratio {design} {
    if {![file exists [::dancap::build sizing tco_rref.tcl]]} {
        return [dict get $design cfb_ratio]
    }
    set rref [::dancap::sizing tco_rref $design]
    if {![dict exists $rref ratio] || ![string is double -strict [dict get $rref ratio]]} {
        error "tco_buf bench: the tco_rref sizing has no ratio"
    }
    return [dict get $rref ratio]
}

# Return the subcircuit of one path's fine leg as tco_rref draws it: its unit
# bars in series with their junctions, its steering switches and gates, and
# the SEL pair at its far end, as tco_rref_fPATH
proc ::dancap::cell::tco_buf::leg {design path} {
    ::dancap::cell tco_rref
    set text [::dancap::cell::tco_rref::netlist [::dancap::sizing tco_rref $design] $path]
    if {![regexp -line "^XMF${path}C\\S* \\S+ \\S+ VBUF " $text]} {
        error "tco_buf bench: tco_rref path $path has no steering switch onto VBUF"
    }
    return [string map [list ".subckt tco_rref " ".subckt tco_rref_f$path " ".ends tco_rref" ".ends tco_rref_f$path"] $text]
}

# Return the three fine-leg subcircuits and the res_generic_pd bars of each as
# instance names below a leg instance: {text {path names}}
proc ::dancap::cell::tco_buf::legs {design} {
    set texts {}
    set pd [dict create]
    foreach path {1 2 3} {
        set text [leg $design $path]
        lappend texts $text
        set names {}
        foreach {line name} [regexp -all -inline -line -nocase "^x(\\S+)\\s.*\\y[::dancap::kit::device pd]\\y" $text] {
            lappend names x$name
        }
        dict set pd $path $names
    }
    return [list [join $texts \n] $pd]
}

# Return the altermod lines that clear the res_generic_pd body diodes of the
# fine legs of a load tagged tag
proc ::dancap::cell::tco_buf::clear {design tags} {
    lassign [legs $design] text pd
    set names {}
    foreach tag $tags {
        dict for {path bars} $pd {
            foreach bar $bars {
                lappend names ${tag}f$path.$bar
            }
        }
    }
    return [::dancap::resistors::clear_pd $names]
}

# Return the load on V_BUF: the tco_scr cell as sized, the three fine legs as
# tco_rref draws them (subcircuits from legs) and wiring. The SCR phases, the
# S bits and the SEL levels are the nets given in nets (pha phb s1 s2 s3 and
# optionally sel1 sel2 sel3, else the variable sels).
proc ::dancap::cell::tco_buf::load {design tag vbuf vfb vdd nets} {
    variable c_wire
    variable sels
    set lines [list "* load $tag" "C${tag}w $vbuf 0 $c_wire" \
        "X${tag}scr $vdd 0 $vfb $vbuf [dict get $nets pha] [dict get $nets phb] tco_scr"]

    # Wire each fine leg's ports; static legs stay off
    ::dancap::cell tco_rref
    set ports [::dancap::cell::tco_rref::ports [::dancap::sizing tco_rref $design]]
    foreach path {1 2 3} {
        set pins {}
        foreach port $ports {
            switch -regexp -matchvar match -- $port {
                {^VDD$} { lappend pins $vdd }
                {^VSS$} { lappend pins 0 }
                {^VFB$} { lappend pins $vfb }
                {^VBUF$} { lappend pins $vbuf }
                {^S(\d)$} {
                    lappend pins [expr {[lindex $match 1] == $path ? [dict get $nets s$path] : 0}]
                }
                {^SEL(\d)$} {
                    set level [expr {[dict exists $nets sel$path] ? [dict get $nets sel$path] : [lindex $sels $path-1]}]
                    lappend pins [expr {[lindex $match 1] != $path ? 0 : $level in {0 1} ? ($level ? $vdd : 0) : $level}]
                }
                default { lappend pins 0 }
            }
        }
        lappend lines "X${tag}f$path [join $pins] tco_rref_f$path"
    }
    return $lines
}

# Return the subcircuit text of the SCR cell the load holds
proc ::dancap::cell::tco_buf::scr {design} {
    ::dancap::cell tco_scr
    return [::dancap::cell::tco_scr::netlist [::dancap::sizing tco_scr $design]]
}

# Return the sources of the toggle bench: supply, clocks, fine-leg bits and the V_FB sawtooth
proc ::dancap::cell::tco_buf::sources {design vdd ratio} {
    variable share_rise
    set period [::dancap::design::period $design]
    set dead [dict get $design dead_time]
    variable vfb_share
    lassign [sawtooth [dict replace $design vdd $vdd] $ratio $vfb_share] low high slope
    set edge 100e-12

    # End each phase one edge time before the period ends; a phase edge that met
    # the V_FB wave's breakpoint stalled the time step after 31 periods
    set lines [list \
        ".param vdd=$vdd per=$period dead=$dead edge=$edge" \
        "Vdd vdd 0 {vdd}" \
        "Ven en 0 {vdd}" \
        "Vfb vfb 0 PWL(0 $low $dead $low [expr {$dead + $share_rise}] $high $period $low) r=0" \
        "Vpha pha 0 PULSE(0 {vdd} {dead} {edge} {edge} {per-dead-3*edge} {2*per})" \
        "Vphb phb 0 PULSE(0 {vdd} {per+dead} {edge} {edge} {per-dead-3*edge} {2*per})"]

    # Step each S bit just after the period edges as its pattern says
    variable patterns
    variable repeats
    foreach leg {1 2 3} pattern $patterns {
        set points {}
        set level [lindex $pattern 0]
        for {set repeat 0} {$repeat < $repeats} {incr repeat} {
            foreach bit $pattern index [lsearch -all $pattern *] {
                set at [expr {($repeat * [llength $pattern] + $index) * $period + $edge}]
                set value [expr {$bit ? $vdd : 0}]
                if {$bit != $level} {
                    lappend points [format %.9g $at] [expr {$level ? $vdd : 0}] [format %.9g [expr {$at + $edge}]] $value
                }
                set level $bit
            }
        }
        # Start each edge one edge time after the clock edge and end each wave on a
        # held point past the run
        set first [expr {[lindex $pattern 0] ? $vdd : 0}]
        set last [expr {$level ? $vdd : 0}]
        set end [format %.6g [expr {($repeats * [llength $pattern] + 1) * $period}]]
        lappend lines "Vs$leg s$leg 0 PWL(0 $first [join $points] $end $last)"
    }
    return $lines
}

# Return the number of periods of the toggle bench and the first sampled one
proc ::dancap::cell::tco_buf::span {} {
    variable patterns
    variable repeats
    set length [llength [lindex $patterns 0]]
    foreach pattern $patterns {
        if {[llength $pattern] != $length} {
            error "tco_buf bench: the S patterns differ in length"
        }
    }
    return [list [expr {$repeats * $length}] [expr {($repeats - 1) * $length}]]
}

# Return the deck of the toggle bench at one point
proc ::dancap::cell::tco_buf::toggle_deck {design sizing bias corner temp vdd ratio} {
    variable sample_delay
    lassign [span] periods first
    set period [::dancap::design::period $design]
    lassign [legs $design] legs
    set lines [list "* tco_buf toggle bench, $corner, $temp C, $vdd V, C_FB/C_R $ratio" \
        [::dancap::kit::models [dict get $design kit] $corner] \
        [::dancap::cell::tco_bias::netlist $bias] [netlist $sizing] [scr $design] $legs \
        ".option temp=$temp" {*}[sources $design $vdd $ratio] \
        "Vmb vdd vddb 0" \
        "Xbias vddb 0 en ibias tco_bias" \
        "Xbuf vddb 0 vfb vbuf ibias tco_buf" \
        {*}[load $design t vbuf vfb vdd {pha pha phb phb s1 s1 s2 s2 s3 s3}] \
        "* rref_pd_model: the run clears the series resistance of the res_generic_pd body diodes" \
        ".control" {*}[clear $design t] \
        "tran 50p [expr {$periods * $period + 2 * $sample_delay}] 0 0.2n" \
        "let err = v(vbuf) - v(vfb)" \
        "let idd = i(vmb)"]

    # Sample just after each clock edge of the last repeat, the edge that ends it too
    for {set index 1} {$index <= $periods - $first} {incr index} {
        set at [expr {($first + $index) * $period + $sample_delay}]
        lappend lines "meas tran err_$index find err at=$at" \
            "echo \"dancap err_$index = \$&err_$index\""
    }
    set from [expr {$first * $period}]
    lappend lines "meas tran idd_avg avg idd from=$from to=[expr {$periods * $period}]" \
        "echo \"dancap idd = \$&idd_avg\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the toggle figures that a run must print
proc ::dancap::cell::tco_buf::toggle_figures {} {
    lassign [span] periods first
    set names {idd}
    for {set index 1} {$index <= $periods - $first} {incr index} {
        lappend names err_$index
    }
    return $names
}

# Return the largest |V_BUF - V_FB| of the toggle samples as {name value}
proc ::dancap::cell::tco_buf::worst_toggle {figures} {
    set worst {}
    dict for {name value} $figures {
        if {![string match err_* $name]} continue
        if {![string is double -strict $value]} {
            error "toggle figure $name = '$value' has no number"
        }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    if {$worst eq ""} {
        error "toggle figures: no toggle sample"
    }
    return $worst
}

# Run the toggle bench at every point and return {point {worst idd figures}}
proc ::dancap::cell::tco_buf::toggle {design sizing bias {points ""} {jobs 2}} {
    if {$points eq ""} {
        set points [points $design]
    }
    set runs {}
    foreach point $points {
        lassign $point name corner temp vdd ratio
        lappend runs [list buf-toggle-$name [toggle_deck $design $sizing $bias $corner $temp $vdd $ratio] [toggle_figures]]
    }
    set results {}
    foreach point $points figures [::dancap::runner::run_many $runs $jobs] {
        lassign [worst_toggle $figures] at value
        ::dancap::say "buf toggle: [lindex $point 0] ratio [lindex $point 4], worst [format %.3f [expr {1e3 * $value}]] mV at $at, idd [format %.2f [expr {1e6 * [dict get $figures idd]}]] uA"
        dict set results [lindex $point 0] [dict create worst $value at $at idd [dict get $figures idd] figures $figures]
    }
    return $results
}

# Return the deck of the loop-gain bench at one point. The loop is broken at the
# inverting gate by a large L to VBUF and driven through a large C, once with the
# buffer sourcing the most (every fine leg on V_BUF, far ends at VSS) and once
# sinking the most (R2 and R3 reversed on V_BUF, R1 on V_FB).
proc ::dancap::cell::tco_buf::loop_deck {design sizing bias corner temp vdd} {
    variable vfb_share
    lassign [sawtooth [dict replace $design vdd $vdd] "" $vfb_share] low high slope
    set mean [expr {($low + $high) / 2.0}]
    set lines [list "* tco_buf loop gain, $corner, $temp C, $vdd V" \
        [::dancap::kit::models [dict get $design kit] $corner] \
        [::dancap::cell::tco_bias::netlist $bias] [netlist $sizing fb] [scr $design] \
        [lindex [legs $design] 0] ".option temp=$temp" \
        "* start the operating point with gmin stepping: a plain Newton start overflows the" \
        "* xhigh_po body expression at ss before it converges" ".option noopiter" \
        "Vdd vdd 0 $vdd" "Ven en 0 $vdd" "Vfb vfb 0 $mean" "Vinj inj 0 0 ac 1"]
    foreach case {source sink} legs {123 23} sel {{0 0 0} {0 1 1}} {
        # Seed the output at V_FB; from zero the xhigh_po body source overflowed at ss
        lappend lines "Xbias_$case vdd 0 en ibias_$case tco_bias" \
            "Xbuf_$case vdd 0 vfb vbuf_$case ibias_$case fb_$case tco_buf_loop" \
            "L$case vbuf_$case fb_$case 1e9" "C$case fb_$case inj 1" \
            ".nodeset v(vbuf_$case)=$mean v(fb_$case)=$mean"
        # Hold half 1 charging and the listed legs bypassed onto V_BUF
        set nets [dict create pha vdd phb 0]
        foreach path {1 2 3} level $sel {
            dict set nets s$path [expr {[string first $path $legs] >= 0 ? 0 : "vdd"}]
            dict set nets sel$path $level
        }
        lappend lines {*}[load $design $case vbuf_$case vfb vdd $nets]
    }
    lappend lines "* rref_pd_model: the run clears the series resistance of the res_generic_pd body diodes" \
        ".control" {*}[clear $design {source sink}] "ac dec 40 1e3 2e9"
    foreach case {source sink} {
        lappend lines "let lg_$case = -v(vbuf_$case)/v(fb_$case)" \
            "let mag_$case = db(lg_$case)" \
            "let ph_$case = 180/pi*cph(lg_$case)" \
            "meas ac ugf_$case when mag_$case=0 fall=1" \
            "meas ac phase_$case find ph_$case when mag_$case=0 fall=1" \
            "let pm_$case = 180 + phase_$case" \
            "meas ac gain1m_$case find mag_$case at=1e6" \
            "meas ac dc_$case find mag_$case at=1e3" \
            "echo \"dancap ugf_$case = \$&ugf_$case\"" \
            "echo \"dancap pm_$case = \$&pm_$case\"" \
            "echo \"dancap gain1m_$case = \$&gain1m_$case\"" \
            "echo \"dancap dc_$case = \$&dc_$case\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the loop figures that a run must print
proc ::dancap::cell::tco_buf::loop_figures {} {
    set names {}
    foreach case {source sink} {
        lappend names ugf_$case pm_$case gain1m_$case dc_$case
    }
    return $names
}

# Return the least phase margin of a loop run as {case pm ugf gbw}; gbw is the
# asymptotic unity-gain frequency, |LG| at 1 MHz times 1 MHz
proc ::dancap::cell::tco_buf::worst_margin {figures} {
    set worst {}
    foreach case {source sink} {
        foreach name [list pm_$case ugf_$case gain1m_$case] {
            if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
                error "loop figures: $name is missing or has no number"
            }
        }
        set pm [dict get $figures pm_$case]
        set gbw [expr {1e6 * pow(10.0, [dict get $figures gain1m_$case] / 20.0)}]
        if {$worst eq "" || $pm < [lindex $worst 1]} {
            set worst [list $case $pm [dict get $figures ugf_$case] $gbw]
        }
    }
    return $worst
}

# Run the loop-gain bench at every corner and temperature; return {point {case pm ugf gbw}}
proc ::dancap::cell::tco_buf::loop {design sizing bias {points ""} {jobs 2}} {
    if {$points eq ""} {
        set points [points $design]
    }
    set runs {}
    foreach point $points {
        lassign $point name corner temp vdd
        lappend runs [list buf-loop-$name [loop_deck $design $sizing $bias $corner $temp $vdd] [loop_figures]]
    }
    set results {}
    foreach point $points figures [::dancap::runner::run_many $runs $jobs] {
        set worst [worst_margin $figures]
        lassign $worst case pm ugf gbw
        ::dancap::say "buf loop: [lindex $point 0], phase margin [format %.1f $pm] deg ($case), unity gain [format %.1f [expr {$ugf / 1e6}]] MHz, GBW [format %.1f [expr {$gbw / 1e6}]] MHz, DC [format %.1f [dict get $figures dc_$case]] dB"
        dict set results [lindex $point 0] $worst
    }
    return $results
}

# Fail unless every toggle point stays within the limit; return the worst {point value}
proc ::dancap::cell::tco_buf::check_toggle {results {limit 1e-3}} {
    set worst {}
    dict for {point row} $results {
        set value [dict get $row worst]
        if {![string is double -strict $value]} {
            error "toggle point $point has no number"
        }
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $point $value]
        }
    }
    if {$worst eq ""} {
        error "toggle check: no points"
    }
    if {abs([lindex $worst 1]) > $limit} {
        error "V_BUF - V_FB at a toggle is [format %.3f [expr {1e3 * [lindex $worst 1]}]] mV at [lindex $worst 0], beyond [format %.3f [expr {1e3 * $limit}]] mV"
    }
    return $worst
}

# Draw tco_buf in Magic with the bias cell's row drawing and return its LEF text
proc ::dancap::cell::tco_buf::draw {design sizing outdir} {
    return [::dancap::cell::tco_bias::layout tco_buf $sizing [netlist $sizing] $outdir]
}

# Load the bias cell, whose writers and figures the buffer shares
::dancap::cell tco_bias
