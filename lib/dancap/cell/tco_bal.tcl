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
