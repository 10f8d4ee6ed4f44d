# tco_bal: balance network

namespace eval ::dancap::cell::tco_bal {
    # the blocks, in the order they are placed
    variable blocks {tco_scr tco_cfb tco_rref tco_vref tco_buf tco_bias}
}

# Return the port list of a subcircuit text
proc ::dancap::cell::tco_bal::ports {text cell} {
    set text [string map [list "\n+" " "] $text]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "tco_bal: no subcircuit $cell in its netlist"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Return the top-level net of a block's port
proc ::dancap::cell::tco_bal::net {port} {
    switch -regexp -matchvar match -- $port {
        {^(VDD|VSS|VFB|VBUF|VREF|PHA|PHB|EN)$} { return $port }
        {^IBIAS$} { return ibias }
        {^S([123])$} { return s[lindex $match 1]_g }
        {^SEL([123])$} { return $port }
        {^B([123])[\[_](\d+)\]?$} { return b[lindex $match 1]_[lindex $match 2]_g }
        default { error "tco_bal: no net for block port '$port'" }
    }
}

# Return the outside name of a gated control net
proc ::dancap::cell::tco_bal::outside {gated} {
    if {[regexp {^s([123])_g$} $gated -> path]} {
        return S$path
    }
    if {[regexp {^b([123])_(\d+)_g$} $gated -> path leg]} {
        return B$path\[$leg\]
    }
    error "tco_bal: '$gated' is no gated control"
}

# Size the drivers and the hold switch, and record each block's ports
proc ::dancap::cell::tco_bal::size {design} {
    variable blocks
    set ports [dict create]
    foreach block $blocks {
        set space [::dancap::cell $block]
        set text [${space}::netlist [::dancap::sizing $block $design]]
        dict set ports $block [ports $text $block]
    }
    set length [dict get $design switch_l]
    return [dict create cell tco_bal ports $ports \
        driver [dict create wn [dict get $design driver_wn] wp [dict get $design driver_wp] l $length] \
        hold [dict create w 1.0 l $length]]
}

# Return the ports of tco_bal: supplies, controls, then the probed nodes
proc ::dancap::cell::tco_bal::outer {sizing} {
    set controls {}
    foreach port [dict get $sizing ports tco_rref] {
        set gated [net $port]
        if {[string match *_g $gated]} {
            lappend controls [outside $gated]
        }
    }
    set s [lsort [lsearch -all -inline $controls S*]]
    set b [lsearch -all -inline $controls B*]
    return [list VDD VSS EN PHA PHB {*}$s SEL1 SEL2 SEL3 {*}$b VFB VREF VBUF]
}

# Write the tco_bal subcircuit from its sizing
proc ::dancap::cell::tco_bal::netlist {sizing} {
    variable blocks
    set nfet [::dancap::kit::device nfet]
    set pfet [::dancap::kit::device pfet]
    set driver [dict get $sizing driver]
    set wn [dict get $driver wn]
    set wp [dict get $driver wp]
    set l [dict get $driver l]
    set lines [list "* tco_bal: balance network, written by dancap_sizer netlist" \
        ".subckt tco_bal [join [outer $sizing]]"]

    # place the blocks
    foreach block $blocks {
        set nets [lmap port [dict get $sizing ports $block] {net $port}]
        lappend lines "X$block [join $nets] $block"
    }

    # gate every fine-leg and static-leg control with EN: NAND then inverter
    lappend lines [::dancap::netlist::mos MENN $nfet en_n EN VSS VSS $wn $l] \
        [::dancap::netlist::mos MENP $pfet en_n EN VDD VDD $wp $l]
    foreach port [dict get $sizing ports tco_rref] {
        set gated [net $port]
        if {![string match *_g $gated]} continue
        set in [outside $gated]
        set name [string map {[ _ ] {}} $in]
        set mid ${gated}_n
        lappend lines \
            [::dancap::netlist::mos MG${name}A $nfet $mid $in x${name} VSS $wn $l] \
            [::dancap::netlist::mos MG${name}B $nfet x${name} EN VSS VSS $wn $l] \
            [::dancap::netlist::mos MG${name}C $pfet $mid $in VDD VDD $wp $l] \
            [::dancap::netlist::mos MG${name}D $pfet $mid EN VDD VDD $wp $l] \
            [::dancap::netlist::mos MG${name}N $nfet $gated $mid VSS VSS $wn $l] \
            [::dancap::netlist::mos MG${name}P $pfet $gated $mid VDD VDD $wp $l]
    }

    # hold V_FB at V_REF while EN is low
    set hold [dict get $sizing hold]
    lappend lines [::dancap::netlist::mos MHOLD $nfet VFB en_n VREF VSS [dict get $hold w] [dict get $hold l]]
    lappend lines ".ends tco_bal"
    return "[join $lines \n]\n"
}

namespace eval ::dancap::cell::tco_bal {
    # periods before each measured sequence, the sequence, and toggle instants sampled in it
    variable settle 96
    variable sequence 256
    variable samples 32
    variable step_ns 0.5
}

# Return the static code and 8-bit fine word of every path for a set of shares
proc ::dancap::cell::tco_bal::setting {rref alphas} {
    set result {}
    foreach name {R1 R2 R3} alpha $alphas {
        set path [dict get $rref paths $name]
        set word [::dancap::model::trim::word $alpha [list $name [dict get $path fine] [dict get $path cmax]]]
        # Round the fine word to 8 bits and carry into the static code, as the trim does
        set code [expr {[dict get $word c] * 256 + round([dict get $word d] / 512.0)}]
        set cmax [dict get $path cmax]
        if {$code > ($cmax + 1) * 256 - 1} {
            set code [expr {($cmax + 1) * 256 - 1}]
        }
        lappend result [dict create sel [dict get $word sel] c [expr {$code / 256}] d8 [expr {$code % 256}]]
    }
    return $result
}

# Return the testbench around the extracted cell, its controls as parameters
proc ::dancap::cell::tco_bal::testbench {design sizing library} {
    set vdd [dict get $design vdd]
    set period [::dancap::design::period $design]
    set clock [expr {1.0 / [dict get $design f_out]}]
    set edge 100e-12
    set params {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            lappend params [string map {[ _ ] {}} [string tolower $port]]=0
        }
    }
    set lines [list ".param vdd=$vdd [join $params]" \
        "Vdd vdd 0 {vdd}" \
        [format "Vclock ckext 0 PULSE(0 {vdd} %.6g %g %g %.6g %.6g)" [expr {$clock / 2 - $edge / 2}] \
            $edge $edge [expr {$clock / 2 - $edge}] $clock] \
        [format "Ven en 0 PWL(0 0 %.6g 0 %.6g {vdd})" [expr {2 * $period}] [expr {2 * $period + $edge}]]]
    lappend lines {*}[::dancap::digital::lines $design $library \
        {clock ckext en en pha pha phb phb chop chop s1 s1 s2 s2 s3 s3} {0 0 0} $edge]
    set nets {}
    foreach port [outer $sizing] {
        switch -regexp -- $port {
            {^(SEL[123]|B[123]\[\d+\])$} {
                set param [string map {[ _ ] {}} [string tolower $port]]
                set node c_$param
                lappend lines "V$param $node 0 {vdd*$param}"
                lappend nets $node
            }
            {^VDD$} { lappend nets vdd }
            {^VSS$} { lappend nets 0 }
            default { lappend nets [string tolower $port] }
        }
    }
    lappend lines "Xdut [join $nets] tco_bal"
    return $lines
}

# Return the control lines of one run: set the paths and words, run, and print the
# mean of V_FB and V_REF over whole periods, and V_BUF - V_FB at sampled toggle instants
proc ::dancap::cell::tco_bal::run {tag design sizing setting words length sample} {
    variable settle
    variable samples
    variable step_ns
    set period [::dancap::design::period $design]
    set start [expr {0.5 / [dict get $design f_out]}]
    set lines {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            set param [string map {[ _ ] {}} [string tolower $port]]
            set value 0
            if {[regexp {^sel([123])$} $param -> path]} {
                set value [dict get [lindex $setting $path-1] sel]
            } elseif {[regexp {^b([123])_(\d+)$} $param -> path leg]} {
                set value [expr {([dict get [lindex $setting $path-1] c] >> $leg) & 1}]
            }
            lappend lines "alterparam $param=$value"
        }
    }
    foreach index {1 2 3} word $words {
        lappend lines "alterparam dsm_word$index=$word"
    }
    set from [expr {$start + (2 + $settle) * $period + 0.5 * $period}]
    set to [expr {$from + $length * $period}]
    lappend lines "reset" [format "tran %gn %.6g 0 %gn" $step_ns $to $step_ns] \
        [format "meas tran vfb_$tag avg v(vfb) from=%.6g to=%.6g" $from $to] \
        [format "meas tran vref_$tag avg v(vref) from=%.6g to=%.6g" $from $to] \
        "echo \"dancap $tag.vfb = \$&vfb_$tag\"" \
        "echo \"dancap $tag.vref = \$&vref_$tag\""
    set figures [list $tag.vfb $tag.vref]
    if {$sample} {
        set every [expr {$length / $samples}]
        for {set k 0} {$k < $samples} {incr k} {
            # the toggle instant: just after the clock edge, before the share
            set at [expr {$start + (2 + $settle + $k * $every + 1) * $period + 50e-12}]
            lappend lines [format "meas tran e${k}_$tag find v(vbuf,vfb) at=%.6g" $at] \
                "echo \"dancap $tag.e$k = \$&e${k}_$tag\""
            lappend figures $tag.e$k
        }
    }
    return [list $lines $figures]
}

# Return the balance frequency of a test-clock reading: the clock scaled so that the
# mean of V_FB would sit at V_REF, from V = VDD x/(1 + x) with x = C_R F/G
proc ::dancap::cell::tco_bal::balance {f_test vdd vfb vref} {
    foreach value [list $vfb $vref] {
        if {![string is double -strict $value] || $value <= 0 || $value >= $vdd} {
            error "tco_bal: a mean of '$value' V lies outside the supply"
        }
    }
    return [expr {$f_test * ($vref / ($vdd - $vref)) / ($vfb / ($vdd - $vfb))}]
}

# Return the static V_FB of a setting from its fine legs off and each alone on, linear
# in the node current: I_off(V) = -K (V - V_off), fine leg i adds G_i (V_on,i - V) more
proc ::dancap::cell::tco_bal::static_vfb {off ons fractions slope fines} {
    set top [expr {$slope * $off}]
    set bottom $slope
    foreach on $ons d $fractions g $fines {
        set top [expr {$top + $d * ($slope * ($on - $off) + $g * $on)}]
        set bottom [expr {$bottom + $d * $g}]
    }
    return [expr {$top / $bottom}]
}

# Return the balance figure in ppm of a mean V_FB, as the period model gives it
proc ::dancap::cell::tco_bal::figure {vdd vfb vref} {
    return [expr {1e6 * ($vfb - $vref) / (3.0 * $vdd / 16.0)}]
}
