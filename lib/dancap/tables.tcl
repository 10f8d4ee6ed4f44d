# Switch tables

namespace eval ::dancap::tables {
    # settling error levels that the tail is fitted between
    variable levels {0.05 0.005}

    # rise and fall time of the ideal gate phases
    variable edge 100e-12
}

# Return the MIM side that gives a capacitance, from the kit's area model at typical
proc ::dancap::tables::mim_side {capacitance} {
    # 2 fF/um2 with 0.15 um added to each side
    return [expr {sqrt($capacitance / 2e-15) - 0.15}]
}

# Write the switch-table deck of one corner
proc ::dancap::tables::deck {design corner mim_w} {
    variable levels
    variable edge
    set nfet [::dancap::kit::device nfet]
    set pfet [::dancap::kit::device pfet]
    set mim [::dancap::kit::device mim]
    set dummy "max(wsw/2,[::dancap::kit::min_width nfet])"
    set vdd [dict get $design vdd]
    set vfb [::dancap::design::vfb $design]
    set period [::dancap::design::period $design]
    set phase [expr {$period - [dict get $design dead_time]}]
    set length [dict get $design switch_l]
    set widths [dict get $design switch_w]
    set steers [dict get $design steer_w]
    set temps [::dancap::design::temps $design]
    lassign $levels high low

    set lines [list "* switch tables at corner $corner" \
        [::dancap::kit::models [dict get $design kit] $corner] \
        ".option seed=1 reltol=1e-5 abstol=1e-15 chgtol=1e-19" \
        ".param vdd=$vdd vfb=$vfb wsw=[lindex $widths 0] wst=[lindex $steers 0]" \
        ".param period=$period phase=$phase edge=$edge"]

    # half cell, gates driven by ideal phases
    lappend lines \
        "Vdd vdd 0 {vdd}" \
        "Vfb vfb 0 {vfb}" \
        "Vbuf vbuf 0 {vfb}" \
        "Vgs gs 0 PULSE(0 {vdd} 0 {edge} {edge} {phase-edge} {2*period})" \
        "Vgcs gcs 0 PULSE(0 {vdd} 0 {edge} {edge} {phase-edge} {2*period})" \
        "Vgxn gxn 0 PULSE({vdd} 0 0 {edge} {edge} {phase-edge} {2*period})" \
        "Vgc gc 0 PULSE({vdd} 0 {period} {edge} {edge} {phase-edge} {2*period})" \
        "Vgss gss 0 PULSE(0 {vdd} {period} {edge} {edge} {phase-edge} {2*period})" \
        "Vgxp gxp 0 PULSE(0 {vdd} {period} {edge} {edge} {phase-edge} {2*period})" \
        [::dancap::netlist::mos MCA $pfet mc gc vdd vdd wsw $length] \
        [::dancap::netlist::mos MCB $pfet top gc mc vdd wsw $length] \
        [::dancap::netlist::mos MCS $nfet mc gcs vbuf 0 wst $length] \
        [::dancap::netlist::mos MSA $nfet top gs ms 0 wsw $length] \
        [::dancap::netlist::mos MSB $nfet ms gs vfb 0 wsw $length] \
        [::dancap::netlist::mos MSS $nfet ms gss vbuf 0 wst $length] \
        [::dancap::netlist::mos MXP $pfet top gxp top vdd $dummy $length] \
        [::dancap::netlist::mos MXN $nfet top gxn top 0 $dummy $length] \
        "XC top 0 $mim W=$mim_w L=$mim_w" \
        ".ic v(top)={vdd}"

    # lone MIM for its own capacitance
    lappend lines \
        "Vm mtop 0 PWL(0 {vfb} 1n {vfb} 1.1n {vdd})" \
        "XCM mtop 0 $mim W=$mim_w L=$mim_w"

    # small-signal on-resistance, gate fully on, 10 mV across
    lappend lines \
        "Vrn rnd 0 {vfb+0.01}" \
        "Vrs rns 0 {vfb}" \
        [::dancap::netlist::mos RN $nfet rnd vdd rns 0 wsw $length] \
        "Vrp rpd 0 {vdd-0.01}" \
        [::dancap::netlist::mos RP $pfet rpd 0 vdd vdd wsw $length]

    # off-current into V_FB: share T-switch off with each steering width, and a plain switch
    set index 0
    foreach steer $steers {
        lappend lines \
            "Vlf$index lf$index 0 {vfb}" \
            [::dancap::netlist::mos LA$index $nfet vdd 0 lm$index 0 wsw $length] \
            [::dancap::netlist::mos LB$index $nfet lm$index 0 lf$index 0 wsw $length] \
            [::dancap::netlist::mos LS$index $nfet lm$index vdd lb 0 $steer $length]
        incr index
    }
    lappend lines \
        "Vlb lb 0 {vfb+[dict get $design vbuf_offset]}" \
        "Vlp lp 0 {vfb}" \
        [::dancap::netlist::mos LP $nfet vdd 0 lp 0 wsw $length]

    # sweep temperature and width
    lappend lines ".control"
    set ti 0
    foreach temp $temps {
        set wi 0
        foreach width $widths {
            set tag "t${ti}.w${wi}"
            lappend lines "alterparam wsw=$width" "reset" "option temp=$temp" "op" \
                "let ron_n = 0.01/abs(i(vrn))" \
                "let ron_p = 0.01/abs(i(vrp))" \
                "echo \"dancap $tag.ron_n = \$&ron_n\"" \
                "echo \"dancap $tag.ron_p = \$&ron_p\""
            for {set si 0} {$si < [llength $steers]} {incr si} {
                lappend lines "let leak = i(vlf$si)" "echo \"dancap $tag.s$si.leak = \$&leak\""
            }
            lappend lines "let leak = i(vlp)" "echo \"dancap $tag.leak_plain = \$&leak\""

            # charge settles from V_FB to VDD, then share from VDD to V_FB
            lappend lines "tran 20p [expr {3 * $period}] 0 50p" \
                "meas tran v0c find v(top) at=[expr {$period}]" \
                "meas tran v0s find v(top) at=[expr {2 * $period}]" \
                "let lc1 = $vdd - $high*($vdd - v0c)" \
                "let lc2 = $vdd - $low*($vdd - v0c)" \
                "let ls1 = $vfb + $high*(v0s - $vfb)" \
                "let ls2 = $vfb + $low*(v0s - $vfb)" \
                "meas tran tc1 when v(top)=\$&lc1 rise=1 from=$period" \
                "meas tran tc2 when v(top)=\$&lc2 rise=1 from=$period" \
                "meas tran ts1 when v(top)=\$&ls1 fall=1 from=[expr {2 * $period}]" \
                "meas tran ts2 when v(top)=\$&ls2 fall=1 from=[expr {2 * $period}]" \
                "meas tran qs integ i(vfb) from=[expr {2 * $period}] to=[expr {3 * $period}]" \
                "meas tran qm integ i(vm) from=0 to=[expr {$period}]" \
                "let ceff = qs/($vdd - $vfb)" \
                "let cmim = -qm/($vdd - $vfb)"
            foreach figure {v0c v0s tc1 tc2 ts1 ts2 ceff cmim} {
                lappend lines "echo \"dancap $tag.$figure = \$&$figure\""
            }
            incr wi
        }
        incr ti
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Turn the raw figures of one corner into a table
proc ::dancap::tables::fit {design raw} {
    variable levels
    variable edge
    lassign $levels high low
    set period [::dancap::design::period $design]
    set table [dict create]
    set ti 0
    foreach temp [::dancap::design::temps $design] {
        set wi 0
        foreach width [dict get $design switch_w] {
            set tag "t${ti}.w${wi}"
            set get [list apply {{raw tag name} {
                if {![dict exists $raw $tag.$name] || ![string is double -strict [dict get $raw $tag.$name]]} {
                    error "switch table lacks a number for $tag.$name"
                }
                dict get $raw $tag.$name
            }} $raw $tag]
            set start_c [expr {$period + $edge / 2}]
            set start_s [expr {2 * $period + $edge / 2}]
            set entry [dict create]
            foreach path {c s} start [list $start_c $start_s] label {charge share} {
                set t1 [{*}$get t${path}1]
                set t2 [{*}$get t${path}2]
                set tau [expr {($t2 - $t1) / log($high / $low)}]
                set delay [expr {$t1 - $start - $tau * log(1.0 / $high)}]
                if {$tau <= 0} {
                    error "table at $temp C, w $width: $label path gives no settling tail"
                }
                dict set entry $label [dict create delay $delay tau $tau]
            }
            foreach name {ron_n ron_p ceff cmim leak_plain v0c v0s} {
                dict set entry $name [{*}$get $name]
            }
            set leaks {}
            for {set si 0} {$si < [llength [dict get $design steer_w]]} {incr si} {
                lappend leaks [{*}$get s$si.leak]
            }
            dict set entry leak $leaks
            dict set table $temp $width $entry
            incr wi
        }
        incr ti
    }
    return $table
}

# Return the figures a table deck prints
proc ::dancap::tables::figures {design} {
    set names {}
    for {set ti 0} {$ti < 3} {incr ti} {
        for {set wi 0} {$wi < [llength [dict get $design switch_w]]} {incr wi} {
            foreach figure {ron_n ron_p leak_plain v0c v0s tc1 tc2 ts1 ts2 ceff cmim} {
                lappend names "t${ti}.w${wi}.$figure"
            }
            for {set si 0} {$si < [llength [dict get $design steer_w]]} {incr si} {
                lappend names "t${ti}.w${wi}.s$si.leak"
            }
        }
    }
    return $names
}

# Build or read the tables of every corner, cached by the hash of each deck
proc ::dancap::tables::build {design mim_w {corners ""}} {
    if {$corners eq ""} {
        set corners [::dancap::kit::corner_names]
    }
    set jobs [lmap corner $corners {list $corner [deck $design $corner $mim_w] [figures $design]}]
    return [::dancap::runner::cached tables [::dancap::build tables] $jobs \
        [list apply {{design corner raw} {::dancap::tables::fit $design $raw}} $design]]
}
