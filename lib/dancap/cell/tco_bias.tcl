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

namespace eval ::dancap::cell::tco_bias {
    # gaps between parts along a row, the widest aspect and width before an
    # estimate counts as larger, um
    variable gaps {n 0.4 p 0.4 res 1.0 mim 1.5}
    variable aspect_limit 1.3
    variable width_limit 90.0

    # Drawing run inside Magic once cell, rows, side, ports, gaps, the risers
    # from the risers proc and helpers (the slots and spans procs) are set.
    # Every row lies on a tap rail, above a channel of metal2 tracks for its
    # lower terminals (drains, sources, resistor bottoms, MIM plates) and below
    # a channel for its upper terminals (gates, resistor tops). Metal1 stubs
    # drop from each terminal to its net's track. The side rows (a block of MIM
    # fingers) stand at the left, then the side risers, the main risers and the
    # main rows. Metal3 risers join the tracks and rails of a net in their
    # column, metal2 tracks along the bottom join a net's two risers, and the
    # main risers carry the ports to the bottom edge.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        eval $helpers

        # Take the rule values
        set column_half [expr {[rule contact_size] / 2 + 0.03}]
        set wire [rule wire]
        set half_wire [expr {$wire / 2}]
        set via_reach [rule via_reach]
        set stack_half [rule stack_half]

        # Set the pitches and clearances
        set track_pitch 0.48
        set riser_pitch 0.9
        set riser_half 0.2
        set well_clear 1.4
        set scratch -2000.0

        # Return the terminals of a placed device: {net x y side half}
        proc terminals {part box} {
            lassign $box x0 y0 x1 y1
            set nets [dict get $part nets]
            switch -- [dict get $part kind] {
                n - p {
                    set diff [dict get $part kind]diff
                    lassign [extent $diff $box] d0 e0 d1 e1
                    set middle [expr {($d0 + $d1) / 2}]
                    set y [expr {($e0 + $e1) / 2}]
                    lassign [extent ${diff}c [list $d0 $e0 $middle $e1]] a0 - a1
                    lassign [extent ${diff}c [list $middle $e0 $d1 $e1]] b0 - b1
                    lassign [extent polycont $box] g0 h0 g1 h1
                    lassign $nets drain gate source
                    return [list \
                        [list $drain [expr {($a0 + $a1) / 2}] $y down $::column_half] \
                        [list $source [expr {($b0 + $b1) / 2}] $y down $::column_half] \
                        [list $gate [expr {($g0 + $g1) / 2}] [expr {($h0 + $h1) / 2}] up $::half_wire]]
                }
                res {
                    if {[dict get $part turn]} {
                        lassign [extent m1 [list $x0 $y0 [expr {$x0 + 2.0}] $y1]] a0 b0 a1 b1
                        lassign [extent m1 [list [expr {$x1 - 2.0}] $y0 $x1 $y1]] c0 d0 c1 d1
                    } else {
                        lassign [extent m1 [list $x0 $y0 $x1 [expr {$y0 + 2.0}]]] a0 b0 a1 b1
                        lassign [extent m1 [list $x0 [expr {$y1 - 2.0}] $x1 $y1]] c0 d0 c1 d1
                    }
                    lassign [dict get $part sides] bottom - top
                    return [list \
                        [list $bottom [expr {($a0 + $a1) / 2}] [expr {($b0 + $b1) / 2}] down $::half_wire] \
                        [list $top [expr {($c0 + $c1) / 2}] [expr {($d0 + $d1) / 2}] up $::half_wire]]
                }
                mim {
                    lassign [extent m3 $box] m0 n0 m1 n1
                    lassign [extent mimcap $box] c0 d0 c1 d1
                    lassign $nets top bottom

                    # Tie the bottom plate on its wider margin, the top plate on the other side
                    if {$m1 - $c1 >= $c0 - $m0} {
                        set tie_x [expr {($c1 + $m1) / 2}]
                        set top_x [expr {$c0 + 1.0}]
                    } else {
                        set tie_x [expr {($m0 + $c0) / 2}]
                        set top_x [expr {$c1 - 1.0}]
                    }
                    set tie_y [expr {$n0 + 0.4}]
                    via2 $tie_x $tie_y
                    via1 $tie_x $tie_y

                    # Bring the top plate out below the bottom plate on metal4, its
                    # stack 1.2 um clear of the bottom plate (capm.2b)
                    set top_y [expr {$n0 - 1.5}]
                    rect m4 [expr {$top_x - 0.2}] [expr {$top_y - 0.165}] [expr {$top_x + 0.2}] [expr {$d0 + 0.6}]
                    via3 $top_x $top_y
                    via2 $top_x $top_y
                    via1 $top_x $top_y
                    return [list \
                        [list $top $top_x $top_y down $::half_wire] \
                        [list $bottom $tie_x $tie_y down $::half_wire]]
                }
            }
        }

        # Place a device from its generator with its lower left corner at x, y
        proc place {part x y} {
            set name [dict get $part name]
            set model [dict get $part model]
            box values [u $::scratch] [u -2000.0] [u $::scratch] [u -2000.0]
            switch -- [dict get $part kind] {
                n - p {
                    magic::gencell sky130::$model $name w [dict get $part w] l [dict get $part l] \
                        nf 1 guard 0 topc 1 botc 0
                }
                res {
                    magic::gencell sky130::$model $name l [dict get $part l] guard 0
                    if {[dict get $part turn]} {
                        select clear
                        select cell $name
                        clockwise 90
                    }
                }
                mim {
                    magic::gencell sky130::$model $name w [dict get $part w] l [dict get $part l]
                }
            }
            set ::scratch [expr {$::scratch + 100.0}]
            select clear
            select cell $name
            lassign [lmap value [select bbox] {expr {$value * $::dancap::draw::grid}}] x0 y0 x1 y1
            select clear
            shift $name [expr {$x - $x0}] [expr {$y - $y0}]
            return [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
        }

        # Lay the joining tracks along the bottom
        set joins [dict create]
        set y 0.6
        foreach net $joined {
            dict set joins $net $y
            set y [expr {$y + $track_pitch}]
        }
        set start [expr {[llength $joined] ? $y - $track_pitch + 0.5 : 0.4}]

        # Stack the rows of each column from the bottom
        set terminals {}
        set tracks [dict create]
        set taps {}
        set wells {}
        set riser_x [dict create]
        set side_right 0.0
        set tap_left 0.0
        set right 0.0
        set index 0
        foreach column {side main} list [list $side $rows] {
            if {$column eq "side"} {
                set left 0.4
            } else {
                # Place the risers between the columns
                set x [expr {[llength $side] ? $side_right + 1.2 : 0.6}]
                foreach net $side_risers {
                    dict set riser_x [list side $net] $x
                    set x [expr {$x + $riser_pitch}]
                }
                if {[llength $side]} {
                    set tap_left [expr {$x - 0.6}]
                }
                foreach net $risers {
                    dict set riser_x [list main $net] $x
                    set x [expr {$x + $riser_pitch}]
                }
                set left [expr {$x + 0.8}]
            }
            set y $start
            set clear -100.0
            set column_right $left
            foreach row $list {
                set kind [dict get $row kind]
                if {$kind eq "mim"} {
                    set first [expr {max($y, $clear) + 0.5}]
                } else {
                    set tap_y [expr {max($y + 0.6, $clear + 0.6)}]
                    lappend taps [list $kind $tap_y [dict get $row body]]
                    set first [expr {$tap_y + 0.85}]
                }

                # Place the devices in their order along the row
                set parts [dict get $row parts]
                set risen [expr {$column eq "side" ? $side_risers : $risers}]
                set boxes {}
                set x $left
                set edge ""
                set before 0.0
                foreach part $parts {
                    set gap [dict get $gaps [dict get $part kind]]
                    if {$edge ne ""} {
                        set x [expr {$edge + max($gap, $before)}]
                    }
                    set before $gap
                    set box [place $part $x $first]
                    lappend boxes $box
                    set edge [lindex $box 2]
                }
                set column_right [expr {max($column_right, $edge)}]

                # Lay the lower tracks, nets apart along the row sharing one
                set lower [slots [spans $parts $boxes down $column $risen]]
                set count [expr {[dict size $lower] ? [tcl::mathfunc::max {*}[dict values $lower]] + 1 : 0}]
                dict for {net slot} $lower {
                    dict set tracks $index/down $net [expr {$first + $slot * $track_pitch}]
                }

                # Raise the devices over the lower tracks
                set base [expr {$first + ($count - 1) * $track_pitch + ($kind eq "mim" ? 2.2 : 0.55)}]
                set top $base
                set raised {}
                foreach part $parts box $boxes {
                    set rise [expr {$base - $first}]
                    shift [dict get $part name] 0.0 $rise
                    lassign $box x0 y0 x1 y1
                    set box [list $x0 [expr {$y0 + $rise}] $x1 [expr {$y1 + $rise}]]
                    lappend raised $box
                    lappend terminals {*}[lmap terminal [terminals $part $box] {linsert $terminal 0 $index $column}]
                    set top [expr {max($top, [lindex $box 3])}]
                }

                # Lay the upper tracks
                set y $top
                set upper [slots [spans $parts $raised up $column $risen]]
                if {[dict size $upper]} {
                    dict for {net slot} $upper {
                        dict set tracks $index/up $net [expr {$top + 0.55 + $slot * $track_pitch}]
                    }
                    set y [expr {$top + 0.55 + ([tcl::mathfunc::max {*}[dict values $upper]] + 1) * $track_pitch}]
                }
                if {$kind eq "p"} {
                    lappend wells [list [expr {$tap_y - 0.5}] [expr {$top + 0.1}]]
                    set clear [expr {$top + 0.1 + $well_clear}]
                }
                incr index
            }
            if {$column eq "side"} {
                set side_right $column_right
            } else {
                set right $column_right
            }
        }

        # Drop a metal1 stub from every terminal to its track
        set reached [dict create]
        foreach terminal $terminals {
            lassign $terminal index column net x y side half
            set track_y [dict get $tracks $index/$side $net]
            rect m1 [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]
            via1 $x $track_y
            dict lappend reached [list $index/$side $column $net] $x
        }

        # Draw the tracks out to the risers of their column
        set riser_y [dict create]
        dict for {key xs} $reached {
            lassign $key channel column net
            set riser [list $column $net]
            if {[dict exists $riser_x $riser]} {
                lappend xs [dict get $riser_x $riser]
            } elseif {[llength $xs] < 2} {
                continue
            }
            set track_y [dict get $tracks $channel $net]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - $via_reach}] [expr {$track_y - $half_wire}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $via_reach}] [expr {$track_y + $half_wire}]
            if {[dict exists $riser_x $riser]} {
                via2 [dict get $riser_x $riser] $track_y
                dict lappend riser_y $riser $track_y
            }
        }

        # Join the side and main risers of a net along the bottom
        dict for {net track_y} $joins {
            set from [dict get $riser_x [list side $net]]
            set to [dict get $riser_x [list main $net]]
            rect m2 [expr {$from - $via_reach}] [expr {$track_y - $half_wire}] \
                [expr {$to + $via_reach}] [expr {$track_y + $half_wire}]
            foreach column {side main} x [list $from $to] {
                via2 $x $track_y
                dict lappend riser_y [list $column $net] $track_y
            }
        }

        # Draw the taps with their rails, and the n-wells
        set right [expr {$right + 0.4}]
        foreach tap $taps {
            lassign $tap kind tap_y net
            if {$kind eq "p"} {
                tap nsd nsc $tap_left $right $tap_y
            } else {
                tap psd psc $tap_left $right $tap_y
            }
            if {[dict exists $riser_x [list main $net]]} {
                set x [dict get $riser_x [list main $net]]
                via1 $x $tap_y
                via2 $x $tap_y
                dict lappend riser_y [list main $net] $tap_y
            }
        }
        foreach well $wells {
            lassign $well y0 y1
            rect nwell $tap_left $y0 $right $y1
        }

        # Run the risers, the ports down to the bottom edge
        dict for {riser x} $riser_x {
            lassign $riser column net
            set ys [expr {[dict exists $riser_y $riser] ? [dict get $riser_y $riser] : {}}]
            if {![llength $ys]} {
                error "riser of $net in the $column column reaches nothing"
            }
            set low [expr {[tcl::mathfunc::min {*}$ys] - $stack_half}]
            if {$column eq "main" && $net in $ports} {
                set low 0.0
            }
            rect m3 [expr {$x - $riser_half}] $low [expr {$x + $riser_half}] [expr {[tcl::mathfunc::max {*}$ys] + $stack_half}]
        }

        # Label the ports in the order of the schematic
        set number 0
        foreach net $ports {
            set x [dict get $riser_x [list main $net]]
            pin $net [incr number] m3 [expr {$x - $riser_half}] 0.0 [expr {$x + $riser_half}] 0.6 \
                [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : ""}]
        }

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

# Return the devices of a subcircuit's text as dicts: name group kind model nets sides w l
proc ::dancap::cell::tco_bias::parts {text} {
    set parts {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match {[Xx]*} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set at [lsearch -glob $words sky130_fd_pr__*]
        if {$at < 0} {
            error "layout: no kit device in '$line'"
        }
        set model [lindex $words $at]
        set nets [lrange $words 1 [expr {$at - 1}]]
        set values [dict create]
        foreach word [lrange $words [expr {$at + 1}] end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        set name [string range [lindex $words 0] 1 end]
        switch -glob -- $model {
            *nfet* { set kind n ; set count 4 }
            *pfet* { set kind p ; set count 4 }
            *res_xhigh_po* { set kind res ; set count 3 }
            *cap_mim* { set kind mim ; set count 2 }
            default { error "layout: no generator for $model in '$line'" }
        }
        if {[llength $nets] != $count} {
            error "layout: $name has [llength $nets] nets, not $count"
        }
        if {[dict exists $values nf] && [dict get $values nf] != 1} {
            error "layout: $name has nf=[dict get $values nf]; each finger must be its own instance"
        }
        set w [expr {$kind eq "res" ? 0.35 : [dict get $values w]}]
        set l [dict get $values l]

        # Send each terminal to the channel below or above the row
        switch -- $kind {
            n - p { set sides [list [lindex $nets 0] down [lindex $nets 2] down [lindex $nets 1] up] }
            res { set sides [list [lindex $nets 0] down [lindex $nets 1] up] }
            mim { set sides [list [lindex $nets 0] down [lindex $nets 1] down] }
        }
        set group $name
        regexp {^(.*)_[0-9]+$} $name -> group
        lappend parts [dict create name $name group $group kind $kind model $model \
            nets $nets sides $sides w $w l $l body [lindex $nets end]]
    }
    return $parts
}

# Fail unless the parts hold every device of the sizing at its size and finger count
proc ::dancap::cell::tco_bias::check_parts {sizing parts} {
    set cell [dict get $sizing cell]
    set found [dict create]
    foreach part $parts {
        set group [dict get $part group]
        if {![dict exists $sizing devices $group]} {
            set group [dict get $part name]
        }
        if {![dict exists $sizing devices $group]} {
            error "$cell layout: netlist device [dict get $part name] is not in the sizing"
        }
        set entry [dict get $sizing devices $group]
        foreach key {w l} {
            if {[dict get $part kind] eq "res" && $key eq "w"} continue
            if {abs([dict get $part $key] - [dict get $entry $key]) > 1e-6} {
                error "$cell layout: [dict get $part name] has $key [dict get $part $key], the sizing [dict get $entry $key]"
            }
        }
        dict incr found $group
    }
    dict for {name entry} [dict get $sizing devices] {
        set count [expr {[dict exists $found $name] ? [dict get $found $name] : 0}]
        if {$count != [dict get $entry fingers]} {
            error "$cell layout: $name has $count instances in the netlist, [dict get $entry fingers] fingers in the sizing"
        }
    }
}

# Return the width and height of a part as its generator draws it, um; a
# turned resistor lies along its row
proc ::dancap::cell::tco_bias::part_size {part} {
    set w [dict get $part w]
    set l [dict get $part l]
    switch -- [dict get $part kind] {
        n { return [list [expr {$l + 0.58}] [expr {$w + 0.57}]] }
        p { return [list [expr {$l + 0.94}] [expr {$w + 0.81}]] }
        res {
            if {[dict exists $part turn] && [dict get $part turn]} {
                return [list [expr {$l + 4.16}] 0.6]
            }
            return [list 0.35 [expr {$l + 4.16}]]
        }
        mim { return [list [expr {$w + 1.86}] [expr {$l + 0.4}]] }
    }
}

# Return the width of a run of parts placed side by side, um
proc ::dancap::cell::tco_bias::run_width {parts} {
    set width 0.0
    set before ""
    foreach part $parts {
        set width [expr {$width + [step $before $part]}]
        set before $part
    }
    return $width
}

# Return the width a part adds to a run after another part (none for the first)
proc ::dancap::cell::tco_bias::step {before part} {
    variable gaps
    set size [lindex [part_size $part] 0]
    if {$before eq ""} {
        return $size
    }
    return [expr {$size + max([dict get $gaps [dict get $part kind]], [dict get $gaps [dict get $before kind]])}]
}

# Return the parts in clusters of one size, the fingers of each cluster spread
# evenly among each other so that mirrors and pairs interleave
proc ::dancap::cell::tco_bias::clusters {parts} {
    set clusters [dict create]
    foreach part $parts {
        dict lappend clusters [list [dict get $part model] [dict get $part w] [dict get $part l]] $part
    }
    set ordered {}
    dict for {size members} $clusters {
        set groups [dict create]
        foreach part $members {
            dict lappend groups [dict get $part group] $part
        }
        set places {}
        set rank 0
        dict for {group fingers} $groups {
            set count [llength $fingers]
            set index 0
            foreach part $fingers {
                lappend places [list [expr {($index + 0.5) / $count}] $rank $part]
                incr index
            }
            incr rank
        }
        lappend ordered [lmap place [lsort -real -index 0 [lsort -integer -index 1 $places]] {lindex $place 2}]
    }
    return $ordered
}

# Turn the resistors of a row so that each joint of a series string lies in
# one channel, the string folding up and down along the row
proc ::dancap::cell::tco_bias::fold {parts} {
    set above ""
    set below ""
    set folded {}
    foreach part $parts {
        if {[dict get $part kind] eq "res"} {
            lassign [dict get $part nets] first second
            if {$first eq $above || $second eq $below} {
                set below $second
                set above $first
            } else {
                set below $first
                set above $second
            }
            dict set part sides [list $below down $above up]
        }
        lappend folded $part
    }
    return $folded
}

# Return the rows from the bottom: NMOS (with turned resistors), upright
# resistors, PMOS by well, MIM; each row is a dict of kind, body and parts.
# Parts of one size stay together in their order, on a row of their own where
# they fit one, and a row is closed where the next part would pass the limit.
proc ::dancap::cell::tco_bias::rows {parts limit} {
    set substrate ""
    set kinds [dict create]
    foreach part $parts {
        set kind [dict get $part kind]
        set body [dict get $part body]
        if {$kind in {n res}} {
            if {$substrate eq ""} {
                set substrate $body
            } elseif {$body ne $substrate} {
                error "layout: [dict get $part name] has its body on $body, not on the substrate net $substrate"
            }
        }
        if {$kind eq "mim"} {
            set body ""
        }
        if {$kind eq "res" && [dict exists $part turn] && [dict get $part turn]} {
            set kind n
        }
        dict lappend kinds [list $kind $body] $part
    }

    set rows {}
    foreach kind {n res p mim} {
        foreach key [lsort -index 1 [lsearch -all -inline -index 0 [dict keys $kinds] $kind]] {
            set row {}
            set width 0.0
            foreach cluster [clusters [dict get $kinds $key]] {
                # Start a cluster that fits a row of its own on a new row, to keep pairs and mirrors together
                set whole [run_width $cluster]
                if {[llength $row] && $whole <= $limit && $width + [step [lindex $row end] [lindex $cluster 0]] - [step "" [lindex $cluster 0]] + $whole > $limit} {
                    lappend rows [dict create kind $kind body [lindex $key 1] parts [fold $row]]
                    set row {}
                    set width 0.0
                }
                foreach part $cluster {
                    set next [expr {$width + [step [lindex $row end] $part]}]
                    if {[llength $row] && $next > $limit} {
                        lappend rows [dict create kind $kind body [lindex $key 1] parts [fold $row]]
                        set row {}
                        set next [step "" $part]
                    }
                    lappend row $part
                    set width $next
                }
            }
            lappend rows [dict create kind $kind body [lindex $key 1] parts [fold $row]]
        }
    }
    return $rows
}

# Return the risers {side_risers risers joined}. A net met in two places
# of a column (channels and rails) rises in that column's stripe; a net of
# the side column that also has a main riser is joined to it along the bottom.
proc ::dancap::cell::tco_bias::risers {side rows ports} {
    set reach [dict create side {} main {}]
    foreach column {side main} list [list $side $rows] {
        foreach row $list {
            set nets [dict create]
            foreach part [dict get $row parts] {
                foreach {net way} [dict get $part sides] {
                    dict set nets $way $net 1
                }
            }
            dict for {way found} $nets {
                foreach net [dict keys $found] {
                    dict update reach $column counts {
                        dict incr counts $net
                    }
                }
            }
            if {[dict get $row kind] ne "mim"} {
                dict update reach $column counts {
                    dict incr counts [dict get $row body]
                }
            }
        }
    }
    set main [dict get $reach main]
    set side_reach [dict get $reach side]

    set side_risers {}
    foreach net [lsort [dict keys $side_reach]] {
        if {[dict get $side_reach $net] > 1 || [dict exists $main $net] || $net in $ports} {
            lappend side_risers $net
        }
    }
    set risers $ports
    foreach net [lsort [dict keys $main]] {
        if {[dict get $main $net] > 1 && $net ni $risers} {
            lappend risers $net
        }
    }
    set joined {}
    foreach net $side_risers {
        if {$net in $ports || [dict exists $main $net]} {
            if {$net ni $risers} {
                lappend risers $net
            }
            lappend joined $net
        }
    }
    return [list $side_risers $risers $joined]
}

# Return each net's track in a channel, dict net slot, from its spans
# {net low high}: a net takes the lowest track whose last span ends 0.6 um
# before its own begins, so nets that do not overlap along the row share one
proc ::dancap::cell::tco_bias::slots {spans} {
    set reach [dict create]
    foreach span $spans {
        lassign $span net low high
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] from to
            set low [expr {min($low, $from)}]
            set high [expr {max($high, $to)}]
        }
        dict set reach $net [list $low $high]
    }
    set order {}
    dict for {net span} $reach {
        lappend order [list $net {*}$span]
    }
    set ends {}
    set slots [dict create]
    foreach span [lsort -real -index 1 [lsort -index 0 $order]] {
        lassign $span net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.6 > $low} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $slot $high
        }
        dict set slots $net $slot
    }
    return $slots
}

# Return the spans {net low high} of one channel of a row from its parts'
# boxes; a net with a riser in the column reaches out to the column's stripe
proc ::dancap::cell::tco_bias::spans {parts boxes way column risen} {
    set spans {}
    foreach part $parts box $boxes {
        lassign $box x0 - x1
        foreach {net side} [dict get $part sides] {
            if {$side ne $way} continue
            if {$net in $risen} {
                if {$column eq "side"} {
                    set x1 1e9
                } else {
                    set x0 -1e9
                }
            }
            lappend spans [list $net $x0 $x1]
        }
    }
    return $spans
}

# Return the estimated {width height} of a cell drawn from side and main rows;
# the sums follow the drawing's pitches
proc ::dancap::cell::tco_bias::estimate {side rows ports} {
    lassign [risers $side $rows $ports] side_risers risers joined
    set pitch 0.48
    set start [expr {[llength $joined] ? 0.6 + 0.48 * ([llength $joined] - 1) + 0.5 : 0.4}]
    set heights {}
    set widths {}
    foreach list [list $side $rows] column {side main} risen [list $side_risers $risers] {
        set y $start
        set clear -100.0
        set widest 0.0
        foreach row $list {
            set kind [dict get $row kind]
            set tall 0.0
            set boxes {}
            set x 0.0
            set before ""
            foreach part [dict get $row parts] {
                set x [expr {$x + [step $before $part]}]
                set before $part
                lassign [part_size $part] across high
                lappend boxes [list [expr {$x - $across}] 0.0 $x $high]
                set tall [expr {max($tall, $high)}]
            }
            set counts {}
            foreach way {down up} {
                set found [slots [spans [dict get $row parts] $boxes $way $column $risen]]
                lappend counts [expr {[dict size $found] ? [tcl::mathfunc::max {*}[dict values $found]] + 1 : 0}]
            }
            lassign $counts down up
            if {$kind eq "mim"} {
                set base [expr {max($y, $clear) + 0.5 + $pitch * ($down - 1) + 2.2}]
            } else {
                set base [expr {max($y, $clear) + 1.45 + $pitch * ($down - 1) + 0.55}]
            }
            set top [expr {$base + $tall}]
            set y [expr {$up ? $top + 0.55 + $pitch * $up : $top}]
            if {$kind eq "p"} {
                set clear [expr {$top + 1.5}]
            }
            set widest [expr {max($widest, $x)}]
        }
        lappend heights $y
        lappend widths $widest
    }
    lassign $widths side_width main_width
    set x [expr {[llength $side] ? 0.4 + $side_width + 1.2 : 0.6}]
    set x [expr {$x + 0.9 * ([llength $side_risers] + [llength $risers]) + 0.8}]
    return [list [expr {$x + $main_width + 0.4}] [tcl::mathfunc::max {*}$heights]]
}

# Return the rows of a cell, {side rows}: the largest MIM capacitor may stand
# as a block of fingers beside the main rows, the other capacitors in rows
# under it or among the main rows. Every block shape, resistor direction and
# row limit is estimated, and the least area wins, an area stretched past the
# aspect or the width limit counting as larger.
proc ::dancap::cell::tco_bias::plan {parts ports} {
    variable aspect_limit
    variable width_limit
    set mims {}
    set turns {0}
    foreach part $parts {
        switch -- [dict get $part kind] {
            mim { lappend mims $part }
            res { set turns {0 1} }
        }
    }
    set largest {}
    set most 0.0
    foreach cluster [clusters $mims] {
        set area 0.0
        foreach part $cluster {
            set area [expr {$area + [dict get $part w] * [dict get $part l]}]
        }
        if {$area > $most} {
            set most $area
            set largest [lmap part $cluster {dict get $part name}]
        }
    }

    # List the block shapes: none, or a column count and whether the other capacitors join
    set shapes {{0 0}}
    for {set columns 1} {$columns <= [llength $largest]} {incr columns} {
        lappend shapes [list $columns 0]
        if {[llength $mims] > [llength $largest]} {
            lappend shapes [list $columns 1]
        }
    }

    set best {}
    set least Inf
    foreach turn $turns {
        foreach shape $shapes {
            lassign $shape columns all

            # Split the parts between the block and the main rows
            set block {}
            set others {}
            set rest {}
            foreach part $parts {
                dict set part turn $turn
                if {$columns > 0 && [dict get $part name] in $largest} {
                    lappend block $part
                } elseif {$columns > 0 && $all && [dict get $part kind] eq "mim"} {
                    lappend others $part
                } else {
                    lappend rest $part
                }
            }
            set side {}
            for {set first 0} {$first < [llength $block]} {incr first $columns} {
                lappend side [dict create kind mim body "" parts [lrange $block $first [expr {$first + $columns - 1}]]]
            }
            if {[llength $others]} {
                lappend side {*}[rows $others [run_width [dict get [lindex $side 0] parts]]]
            }
            if {![llength $rest]} continue

            # Estimate every row limit from the widest part to one row
            set narrowest 0.0
            foreach part $rest {
                set narrowest [expr {max($narrowest, [lindex [part_size $part] 0])}]
            }
            set total [run_width $rest]
            set pace [expr {max(0.5, ($total - $narrowest) / 80.0)}]
            for {set limit $narrowest} {$limit <= $total + $pace} {set limit [expr {$limit + $pace}]} {
                set rows [rows $rest $limit]
                lassign [estimate $side $rows $ports] width height
                set area [expr {$width * $height}]
                set stretch [expr {max($width, $height) / min($width, $height)}]
                if {$stretch > $aspect_limit} {
                    set area [expr {$area * ($stretch / $aspect_limit) ** 2}]
                }
                if {$width > $width_limit} {
                    set area [expr {$area * ($width / $width_limit) ** 2}]
                }
                if {$area < $least} {
                    set least $area
                    set best [list $side $rows]
                }
            }
        }
    }
    return $best
}

# Draw a cell from its sizing and netlist text with the shared row drawing; return the LEF text
proc ::dancap::cell::tco_bias::layout {cell sizing text outdir} {
    variable drawing
    variable gaps
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "$cell layout: the netlist has no .subckt line"
    }
    set parts [parts $text]
    check_parts $sizing $parts
    set ports [string trim $ports]
    lassign [plan $parts $ports] side rows
    lassign [estimate $side $rows $ports] width height
    ::dancap::say [format "layout: %s has %d devices in %d rows and %d block rows, about %.1f x %.1f um" \
        $cell [llength $parts] [llength $rows] [llength $side] $width $height]
    lassign [risers $side $rows $ports] side_risers risers joined
    set helpers {}
    foreach name {slots spans} {
        set arguments [info args [namespace current]::$name]
        lappend helpers [list proc $name $arguments [info body [namespace current]::$name]]
    }
    set settings [list rows $rows side $side ports $ports gaps $gaps side_risers $side_risers \
        risers $risers joined $joined helpers [join $helpers \n]]
    return [::dancap::magic::draw $cell $settings $drawing $outdir]
}

# Draw tco_bias in Magic and return its LEF text
proc ::dancap::cell::tco_bias::draw {design sizing outdir} {
    return [layout tco_bias $sizing [netlist $sizing] $outdir]
}
