# SPICE netlist writer

namespace eval ::dancap::netlist {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable mim sky130_fd_pr__cap_mim_m3_1
}

# Format a size, or brace a parameter expression for ngspice
proc ::dancap::netlist::fmt {value} {
    if {![string is double -strict $value]} {
        return "{$value}"
    }
    return [format %.4g $value]
}

# Return the diffusion areas and perimeters of a one-finger device, 0.29 um long
# on each side, so that schematic runs carry the junctions that extraction adds
proc ::dancap::netlist::diffusion {w} {
    if {[string is double -strict $w]} {
        set area [fmt [expr {$w * 0.29}]]
        set perimeter [fmt [expr {2 * ($w + 0.29)}]]
    } else {
        set area [fmt "$w*0.29"]
        set perimeter [fmt "2*($w+0.29)"]
    }
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc ::dancap::netlist::mos {name model d g s b w l} {
    return "X$name $d $g $s $b $model W=[fmt $w] L=[fmt $l] nf=1 [diffusion $w]"
}

# Write the tco_scr subcircuit from a sizing dict and return its text
proc ::dancap::netlist::scr {sizing} {
    variable nfet
    variable pfet
    variable mim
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
            lappend lines [mos MD${phase}${stage}N $nfet $to $from VSS VSS \
                [dict get $driver wn] [dict get $driver l]]
            lappend lines [mos MD${phase}${stage}P $pfet $to $from VDD VDD \
                [dict get $driver wp] [dict get $driver l]]
        }
    }

    # halves: half 1 charges on PHA and shares on PHB, half 2 the other way
    foreach half {1 2} on {a b} off {b a} {
        set top top$half
        set mc mc$half
        set ms ms$half
        lappend lines "* half $half"
        lappend lines [mos MC${half}A $pfet $mc ph${on}_n VDD VDD \
            [dict get $charge w] [dict get $charge l]]
        lappend lines [mos MC${half}B $pfet $top ph${on}_n $mc VDD \
            [dict get $charge w] [dict get $charge l]]
        lappend lines [mos MC${half}S $nfet $mc ph${off}_p VBUF VSS \
            [dict get $steer w] [dict get $steer l]]
        lappend lines [mos MS${half}A $nfet $top ph${off}_p $ms VSS \
            [dict get $share w] [dict get $share l]]
        lappend lines [mos MS${half}B $nfet $ms ph${off}_p VFB VSS \
            [dict get $share w] [dict get $share l]]
        lappend lines [mos MS${half}S $nfet $ms ph${on}_p VBUF VSS \
            [dict get $steer w] [dict get $steer l]]
        lappend lines [mos MX${half}P $pfet $top ph${on}_p $top VDD \
            [dict get $dummy_charge w] [dict get $dummy_charge l]]
        lappend lines [mos MX${half}N $nfet $top ph${off}_n $top VSS \
            [dict get $dummy_share w] [dict get $dummy_share l]]
        lappend lines "XC$half $top VSS $mim W=[fmt [dict get $cr w]] L=[fmt [dict get $cr l]]"
    }
    lappend lines ".ends tco_scr"
    return "[join $lines \n]\n"
}
