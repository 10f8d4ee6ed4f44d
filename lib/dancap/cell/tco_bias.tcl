# Bias cell tco_bias

# The cell sinks its reference current at IBIAS: current flows from VDD through
# the user's diode-connected PMOS, out of the user's IBIAS pin and into this
# cell's IBIAS pin, to VSS. tco_buf draws its bias that way.

namespace eval ::dancap::cell::tco_bias {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable res sky130_fd_pr__res_xhigh_po_0p35
    variable mim sky130_fd_pr__cap_mim_m3_1

    # reference current, beta-multiplier ratio and the resistor's kit figure
    variable i_ref 1e-6
    variable ratio 4
    variable ohm_per_um 7350.0
    # source-gate step of the PMOS pair at i_ref, fitted to the tt run at 27 C
    variable delta_vgs 0.105
    variable segment_l 10.0
    variable pull_stack 6

    variable ports {VDD VSS EN IBIAS}
}

# Return the sizing of the cell: every device's model, w, l and fingers
proc ::dancap::cell::tco_bias::size {design} {
    variable i_ref
    variable ratio
    variable ohm_per_um
    variable delta_vgs
    variable segment_l
    foreach key {vdd kit} {
        if {![dict exists $design $key]} {
            error "tco_bias sizing: the design has no $key"
        }
    }

    # Set the resistor from the pair's step at the reference current
    set r [expr {$delta_vgs / $i_ref}]
    set segments [expr {max(1, int(ceil($r / $ohm_per_um / $segment_l)))}]
    set length [expr {round(100.0 * $r / $ohm_per_um / $segments) / 100.0}]

    set devices [dict create \
        MP1 {model plvt w 4.0 l 1.0 fingers 1} \
        MP2 [list model plvt w 4.0 l 1.0 fingers $ratio] \
        MN1 {model nfet w 1.0 l 4.0 fingers 1} \
        MN2 {model nfet w 1.0 l 4.0 fingers 1} \
        MOUT {model nfet w 1.0 l 4.0 fingers 1} \
        RREF [list model res w 0.35 l $length fingers $segments] \
        MSENSE {model nfet w 1.0 l 1.0 fingers 1} \
        MKICK {model nfet w 0.42 l 0.5 fingers 1} \
        MSTOP {model nfet w 0.42 l 0.15 fingers 1} \
        MOFFP {model pfet w 0.42 l 0.15 fingers 1} \
        MOFFN {model nfet w 0.42 l 0.15 fingers 1} \
        MINVP {model pfet w 0.84 l 0.15 fingers 1} \
        MINVN {model nfet w 0.42 l 0.15 fingers 1}]

    # Stack the start-up pull-up to keep its current near 0.1 uA
    variable pull_stack
    for {set index 1} {$index <= $pull_stack} {incr index} {
        dict set devices MPULL$index {model pfet w 0.42 l 8.0 fingers 1}
    }
    return [dict create cell tco_bias i_ref $i_ref r_ref $r devices $devices]
}

# Return one device's sizing entry and kit model; the other cells share these writers
proc ::dancap::cell::tco_bias::entry {sizing name} {
    set cell [expr {[dict exists $sizing cell] ? [dict get $sizing cell] : "cell"}]
    if {![dict exists $sizing devices $name]} {
        error "$cell sizing: device $name is missing"
    }
    set entry [dict get $sizing devices $name]
    foreach key {model w l fingers} {
        if {![dict exists $entry $key]} {
            error "$cell sizing: device $name has no $key"
        }
    }
    set kind [dict get $entry model]
    if {$kind ni {nfet pfet plvt res mim}} {
        error "$cell sizing: device $name has no kit model '$kind'"
    }
    set fingers [dict get $entry fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$cell sizing: device $name has $fingers fingers"
    }
    return [list $entry [set [namespace current]::$kind]]
}

# Return the lines of a resistor, its fingers written as series segments
proc ::dancap::cell::tco_bias::resistor {sizing name a b body} {
    lassign [entry $sizing $name] entry model
    set fingers [dict get $entry fingers]
    set lines {}
    set from $a
    for {set index 1} {$index <= $fingers} {incr index} {
        set to [expr {$index == $fingers ? $b : "${name}_$index"}]
        lappend lines "X${name}_$index $from $to $body $model l=[::dancap::netlist::fmt [dict get $entry l]]"
        set from $to
    }
    return $lines
}

# Return the lines of a MIM capacitor, its fingers written as parallel instances
proc ::dancap::cell::tco_bias::capacitor {sizing name top bottom} {
    lassign [entry $sizing $name] entry model
    set lines {}
    for {set index 1} {$index <= [dict get $entry fingers]} {incr index} {
        lappend lines "X${name}_$index $top $bottom $model W=[::dancap::netlist::fmt [dict get $entry w]] L=[::dancap::netlist::fmt [dict get $entry l]]"
    }
    return $lines
}

# Return the lines of a transistor, its fingers written as parallel instances
proc ::dancap::cell::tco_bias::device {sizing name d g s b} {
    lassign [entry $sizing $name] entry model
    set fingers [dict get $entry fingers]
    set lines {}
    for {set index 1} {$index <= $fingers} {incr index} {
        set tag [expr {$fingers == 1 ? $name : "${name}_$index"}]
        lappend lines [::dancap::netlist::mos $tag $model $d $g $s $b [dict get $entry w] [dict get $entry l]]
    }
    return $lines
}

# Write the subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_bias::netlist {sizing} {
    variable ports
    set lines [list "* tco_bias: beta-multiplier bias with start-up, written by dancap_sizer" \
        ".subckt tco_bias [join $ports]"]

    # enable inverter
    lappend lines {*}[device $sizing MINVP enb EN VDD VDD]
    lappend lines {*}[device $sizing MINVN enb EN VSS VSS]

    # beta multiplier: MP1 diode, MP2 degenerated by RREF, NMOS mirror
    lappend lines {*}[device $sizing MP1 vp vp VDD VDD]
    lappend lines {*}[resistor $sizing RREF VDD vr VSS]
    lappend lines {*}[device $sizing MP2 vn vp vr vr]
    lappend lines {*}[device $sizing MN2 vn vn VSS VSS]
    lappend lines {*}[device $sizing MN1 vp vn VSS VSS]
    lappend lines {*}[device $sizing MOUT IBIAS vn VSS VSS]

    # power-down: gates to their off rails
    lappend lines {*}[device $sizing MOFFP vp EN VDD VDD]
    lappend lines {*}[device $sizing MOFFN vn enb VSS VSS]

    # start-up: a weak pull-up holds the kick device on until the mirror runs
    set from VDD
    for {set index 1} {[dict exists $sizing devices MPULL$index]} {incr index} {
        set to [expr {[dict exists $sizing devices MPULL[expr {$index + 1}]] ? "pull$index" : "kick"}]
        lappend lines {*}[device $sizing MPULL$index $to enb $from VDD]
        set from $to
    }
    lappend lines {*}[device $sizing MSENSE kick vn VSS VSS]
    lappend lines {*}[device $sizing MSTOP kick enb VSS VSS]
    lappend lines {*}[device $sizing MKICK vp kick vn VSS]
    lappend lines ".ends tco_bias"
    return "[join $lines \n]\n"
}

# Return the deck of the bias bench at one corner and temperature: a copy at each
# supply, loaded by a PMOS diode, with EN low until 1 us and high after it
proc ::dancap::cell::tco_bias::bench_deck {design sizing corner temp supplies} {
    set lines [list "* tco_bias bench, $corner, $temp C" \
        [::dancap::kit::models [dict get $design kit] $corner] [netlist $sizing] \
        ".option temp=$temp"]
    set index 0
    foreach supply $supplies {
        incr index
        lappend lines "Vdd$index vdd$index 0 $supply" \
            "Ven$index en$index 0 PWL(0 0 1u 0 1.05u $supply)" \
            "Xbias$index vdd$index 0 en$index ibias$index tco_bias" \
            "Vm$index vdd$index sense$index 0" \
            "Xload$index ibias$index ibias$index sense$index vdd$index sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1"
    }
    lappend lines ".control" "tran 5n 11u"
    for {set index 1} {$index <= [llength $supplies]} {incr index} {
        lappend lines "meas tran off_$index find i(vm$index) at=0.95u" \
            "meas tran on_$index find i(vm$index) at=11u" \
            "let half_$index = 0.9 * on_$index" \
            "meas tran start_$index when i(vm$index)=half_$index rise=1" \
            "let start_$index = start_$index - 1u" \
            "meas tran idd_$index find i(vdd$index) at=11u" \
            "let idd_$index = -idd_$index"
        foreach name {off on start idd} {
            lappend lines "echo \"dancap ${name}_$index = \$&${name}_$index\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Run the bias bench at every corner, temperature and supply;
# return {corner_temp {supply {off on start idd}}}
proc ::dancap::cell::tco_bias::bench {design sizing {jobs 2}} {
    set vdd [dict get $design vdd]
    set supplies [list [expr {0.9 * $vdd}] $vdd [expr {1.1 * $vdd}]]
    set runs {}
    set names {}
    foreach corner {tt ss ff} {
        foreach temp [::dancap::design::temps $design] {
            set name ${corner}_[string map {- m} $temp]
            set figures {}
            for {set index 1} {$index <= [llength $supplies]} {incr index} {
                lappend figures off_$index on_$index start_$index idd_$index
            }
            lappend runs [list bias-$name [bench_deck $design $sizing $corner $temp $supplies] $figures]
            lappend names $name
        }
    }
    set results {}
    foreach name $names figures [::dancap::runner::run_many $runs $jobs] {
        set index 0
        foreach supply $supplies {
            incr index
            set row [dict create]
            foreach key {off on start idd} {
                dict set row $key [dict get $figures ${key}_$index]
            }
            ::dancap::say "bias: $name at [format %.2f $supply] V, IBIAS [format %.3f [expr {1e6 * [dict get $row on]}]] uA on, [format %.2g [dict get $row off]] A off, start [format %.0f [expr {1e9 * [dict get $row start]}]] ns, supply [format %.2f [expr {1e6 * [dict get $row idd]}]] uA"
            dict set results $name [format %.2f $supply] $row
        }
    }
    return $results
}
