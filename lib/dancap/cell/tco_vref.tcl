# tco_vref: V_REF divider

namespace eval ::dancap::cell::tco_vref {
    # divider current at the nominal supply, A
    variable current 0.9e-6

    # decoupling capacitance aimed at, F
    variable decoupling 3.5e-12

    # largest error of V_REF/VDD from a quarter, %
    variable ratio_tolerance_pct 0.1

    # largest MIM unit side, um
    variable unit_max 30.0

    # lengths of the two fitting units, um
    variable fit_lengths {10.0 40.0}

    # Row of ten bars from left to right: a dummy at each end, and the 3R_D
    # units (A) around the R_D units (B). A sits at slots 1 3 4 5 6 8 and B
    # at 2 and 7, so both centroids lie at 4.5, and B's mean squared distance
    # from the centre (6.25) is close to the row's (5.25), so a quadratic
    # gradient moves the ratio little.
    variable slots {RX1 RA1 RB2 RA2 RA3 RA4 RA5 RB1 RA6 RX2}

    # Drawing run inside Magic once cell and sizing are set
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set wire [rule wire]
        set half_wire [expr {$wire / 2}]
        set rail_half [rule rail_half]
        set tap_half [rule tap_half]
        set stack_half [rule stack_half]

        # Generate the row of bars, no guard ring: the tap rails tie the substrate
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 RD \
            l [dict get $sizing unit l] nx [llength $slots] guard 0
        set area {-100.0 -100.0 200.0 200.0}
        lassign [extent xpres $area] x0 y0 x1 y1
        lassign [extent xpc $area] - c0 - c1
        set count [llength $slots]
        set pitch [expr {($x1 - $x0 - 0.35) / ($count - 1)}]
        set bar_x {}
        for {set index 0} {$index < $count} {incr index} {
            lappend bar_x [expr {$x0 + 0.175 + $index * $pitch}]
        }
        set top_head [expr {($y1 + $c1) / 2}]
        set bottom_head [expr {($c0 + $y0) / 2}]

        proc x_of {slot} {
            return [lindex $::bar_x $slot]
        }

        # Join two neighbouring heads with metal1 across the gap
        proc bridge {first second y} {
            rect m1 [x_of $first] [expr {$y - 0.15}] [x_of $second] [expr {$y + 0.15}]
        }

        # Join two heads with metal2 over the heads between them
        proc hop {first second y} {
            via1 [x_of $first] $y
            via1 [x_of $second] $y
            rect m2 [expr {[x_of $first] - 0.16}] [expr {$y - 0.13}] [expr {[x_of $second] + 0.16}] [expr {$y + 0.13}]
        }

        # Set the substrate tap rails above and below the heads
        set left [expr {$x0 - 1.0}]
        set right [expr {$x1 + 1.0}]
        set top_rail [expr {$c1 + 0.75 + $tap_half}]
        set bottom_rail [expr {$c0 - 0.75 - $tap_half}]

        # Wire the 3R_D chain from VDD to VREF, then the R_D chain from VREF to VSS
        set upper [expr {$bottom_head + 0.45}]
        set lower [expr {$bottom_head - 0.45}]
        hop 1 3 $upper
        bridge 3 4 $top_head
        bridge 4 5 $bottom_head
        bridge 5 6 $top_head
        hop 6 8 $upper
        bridge 7 8 $top_head
        hop 2 7 $lower

        # Tie the dummies and the bottom of the R_D chain to the rails
        foreach slot {0 2 9} {
            set x [x_of $slot]
            rect m1 [expr {$x - 0.125}] $top_head [expr {$x + 0.125}] $top_rail
        }
        foreach slot {0 9} {
            set x [x_of $slot]
            rect m1 [expr {$x - 0.125}] $bottom_head [expr {$x + 0.125}] $bottom_rail
        }
        tap psd psc $left $right $top_rail
        tap psd psc $left $right $bottom_rail

        # Place the decoupling capacitors in a column right of the row
        set units [dict get $sizing decoupling units]
        set side [dict get $sizing decoupling side]
        set scratch 1000.0
        set plates {}
        set coverage [format %.3f [expr {100.0 * 1.0 / ($side - 2 * 0.2)}]]
        set column_left [expr {$right + 1.5}]
        set floor [expr {$bottom_rail + $rail_half + 1.5}]
        for {set index 1} {$index <= $units} {incr index} {
            set name CD$index
            box values [u $scratch] [u $scratch] [u $scratch] [u $scratch]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side ccov $coverage
            set area [list [expr {$scratch - 40}] [expr {$scratch - 40}] [expr {$scratch + 40}] [expr {$scratch + 40}]]
            lassign [extent m3 $area] m0 n0 m1 n1
            lassign [extent mimcap $area] p0 q0 p1 q1
            set dx [expr {$column_left - $m0}]
            set dy [expr {$floor - $n0}]
            shift $name $dx $dy
            lappend plates [list [expr {$m0 + $dx}] [expr {$n0 + $dy}] [expr {$m1 + $dx}] [expr {$n1 + $dy}] \
                [expr {($p0 + $p1) / 2 + $dx}] [expr {$q0 + $dy}] [expr {$q1 + $dy}]]
            set floor [expr {$n1 + $dy + 1.2}]
            set scratch [expr {$scratch + 100.0}]
        }

        # Join the bottom plates and tie them down to the lower rail
        lassign [lindex $plates 0] m0 n0 m1 n1 plate_x
        lassign [lindex $plates end] - - - top_n1
        rect m3 $m0 $n0 [expr {$m0 + 1.0}] $top_n1
        set tie_x [expr {$m0 + 0.5}]
        rect m3 [expr {$tie_x - $stack_half}] $bottom_rail [expr {$tie_x + $stack_half}] $n0
        via2 $tie_x $bottom_rail
        via1 $tie_x $bottom_rail
        rect m1 $right [expr {$bottom_rail - $rail_half}] [expr {$tie_x + 0.2}] [expr {$bottom_rail + $rail_half}]

        # Join the top plates with metal4 and bring VREF down beyond the column
        lassign [lindex $plates end] - - - - - - q1
        set stack_y [expr {$top_n1 + 1.7}]
        rect m4 [expr {$plate_x - 0.5}] [lindex [lindex $plates 0] 5] [expr {$plate_x + 0.5}] $stack_y
        via3 $plate_x $stack_y
        via2 $plate_x $stack_y
        set vref_x [x_of 8]
        set vref_y [expr {$top_rail + $rail_half + 0.6}]
        set edge [expr {max($stack_y, $vref_y) + 0.6}]
        via1 $vref_x $top_head
        rect m2 [expr {$vref_x - $half_wire}] $top_head [expr {$vref_x + $half_wire}] $edge
        rect m2 $vref_x [expr {$vref_y - $half_wire}] $plate_x [expr {$vref_y + $half_wire}]
        rect m2 [expr {$plate_x - $half_wire}] $vref_y [expr {$plate_x + $half_wire}] $stack_y

        # Bring VDD up from the first unit
        set vdd_x [x_of 1]
        via1 $vdd_x $top_head
        rect m2 [expr {$vdd_x - $half_wire}] $top_head [expr {$vdd_x + $half_wire}] $edge

        # Label the ports in the order of the schematic
        pin VDD 1 m2 [expr {$vdd_x - $half_wire}] [expr {$edge - 0.5}] [expr {$vdd_x + $half_wire}] $edge
        pin VSS 2 m1 $left [expr {$top_rail - $rail_half}] [expr {$left + 1.0}] [expr {$top_rail + $rail_half}] ground
        pin VREF 3 m2 [expr {$vref_x - $half_wire}] [expr {$edge - 0.5}] [expr {$vref_x + $half_wire}] $edge

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

# Return the decoupling array, {units side capacitance}, for a target capacitance
proc ::dancap::cell::tco_vref::decoupling_units {target} {
    variable unit_max
    if {![string is double -strict $target] || $target <= 0} {
        error "decoupling capacitance must be a positive number, not '$target'"
    }
    set largest [expr {2e-15 * ($unit_max + 0.15) ** 2}]
    set units [expr {int(ceil($target / $largest - 1e-9))}]
    set side [format %.2f [::dancap::tables::mim_side [expr {$target / $units}]]]
    return [dict create units $units side $side capacitance [expr {$units * 2e-15 * ($side + 0.15) ** 2}]]
}

# Return the resistor line of one unit
proc ::dancap::cell::tco_vref::unit {name r0 r1 length} {
    return "X$name $r0 $r1 VSS [::dancap::kit::device xhigh] L=[::dancap::netlist::fmt $length]"
}

# Return the deck that measures one unit at two lengths across its share of the supply
proc ::dancap::cell::tco_vref::fit_deck {design} {
    variable fit_lengths
    set across [expr {[dict get $design vdd] / 8.0}]
    set lines [list "* res_xhigh_po unit fit" [::dancap::kit::models [dict get $design kit] tt] ".temp 27"]
    set index 0
    foreach length $fit_lengths {
        incr index
        lappend lines "V$index a$index 0 $across" "XR$index a$index 0 0 [::dancap::kit::device xhigh] L=$length"
    }
    lappend lines ".control" "op"
    set index 0
    foreach length $fit_lengths {
        incr index
        lappend lines "let r$index = v(a$index)/(-i(v$index))" "echo \"dancap r$index = \$&r$index\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the unit length on the 0.01 um grid for a unit resistance, from two fitted points
proc ::dancap::cell::tco_vref::unit_length {target points} {
    lassign $points first second
    lassign $first l1 r1
    lassign $second l2 r2
    foreach value [list $target $l1 $r1 $l2 $r2] {
        if {![string is double -strict $value]} {
            error "unit length needs numbers, not '$value'"
        }
    }
    if {$l2 == $l1 || $r2 <= $r1} {
        error "the fitted resistances $r1 and $r2 ohm do not grow with length"
    }
    set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
    set length [expr {$l1 + ($target - $r1) / $slope}]
    if {$length < 0.5} {
        error "a unit of [format %.4g $target] ohm would be [format %.3f $length] um long, below the 0.5 um least length"
    }
    return [format %.2f $length]
}

# Size the divider units and the decoupling capacitor
proc ::dancap::cell::tco_vref::size {design} {
    variable current
    variable decoupling
    variable fit_lengths
    set vdd [dict get $design vdd]
    set target [expr {$vdd / (8.0 * $current)}]

    set figures [::dancap::runner::run vref_fit [fit_deck $design] {r1 r2}]
    set points [list [list [lindex $fit_lengths 0] [dict get $figures r1]] [list [lindex $fit_lengths 1] [dict get $figures r2]]]
    set length [unit_length $target $points]
    set slope [expr {([dict get $figures r2] - [dict get $figures r1]) / ([lindex $fit_lengths 1] - [lindex $fit_lengths 0])}]
    set unit_r [expr {[dict get $figures r1] + ($length - [lindex $fit_lengths 0]) * $slope}]
    ::dancap::say "size: res_xhigh_po_0p35 [format %.5g [dict get $figures r1]] ohm at [lindex $fit_lengths 0] um, [format %.5g [dict get $figures r2]] ohm at [lindex $fit_lengths 1] um; unit of [format %.4g $target] ohm is $length um"

    set decouple [decoupling_units $decoupling]
    set thevenin [expr {1.5 * $unit_r}]
    set corner [expr {1.0 / (2 * acos(-1) * $thevenin * [dict get $decouple capacitance])}]
    return [dict create cell tco_vref vdd $vdd \
        unit [dict create l $length r $unit_r] \
        fit $points \
        current [expr {$vdd / (8.0 * $unit_r)}] \
        decoupling $decouple \
        thevenin $thevenin corner_hz $corner]
}

# Print the unit, the divider current and the decoupling
proc ::dancap::cell::tco_vref::report {sizing} {
    set decouple [dict get $sizing decoupling]
    return [join [list \
        [format "unit          res_xhigh_po_0p35 l = %s um, %.1f kohm at tt, 27 C" [dict get $sizing unit l] [expr {[dict get $sizing unit r] / 1e3}]] \
        [format "divider       8 units, %.3f uA at %.2f V" [expr {[dict get $sizing current] * 1e6}] [dict get $sizing vdd]] \
        [format "decoupling    %d x %.2f um MIM, %.3f pF" [dict get $decouple units] [dict get $decouple side] [expr {[dict get $decouple capacitance] * 1e12}]] \
        [format "corner        %.1f kHz with the divider's %.1f kohm" [expr {[dict get $sizing corner_hz] / 1e3}] [expr {[dict get $sizing thevenin] / 1e3}]]] \n]
}

# Write the tco_vref subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_vref::netlist {sizing} {
    set length [dict get $sizing unit l]
    set lines [list "* tco_vref: V_REF divider, written by dancap_sizer netlist" \
        ".subckt tco_vref VDD VSS VREF"]

    # 3R_D chain
    set from VDD
    for {set index 1} {$index <= 6} {incr index} {
        set to [expr {$index == 6 ? "VREF" : "a$index"}]
        lappend lines [unit RA$index $from $to $length]
        set from $to
    }

    # R_D chain
    lappend lines [unit RB1 VREF b1 $length] [unit RB2 b1 VSS $length]

    # dummies at the row ends
    lappend lines [unit RX1 VSS VSS $length] [unit RX2 VSS VSS $length]

    # decoupling
    set decouple [dict get $sizing decoupling]
    for {set index 1} {$index <= [dict get $decouple units]} {incr index} {
        lappend lines [::dancap::netlist::mim CD$index VREF VSS [dict get $decouple side] [dict get $decouple side]]
    }
    lappend lines ".ends tco_vref"
    return "[join $lines \n]\n"
}

# Draw tco_vref in Magic and return its LEF
proc ::dancap::cell::tco_vref::draw {design sizing outdir} {
    variable drawing
    variable slots
    return [::dancap::magic::draw tco_vref [list sizing $sizing slots $slots] $drawing $outdir]
}

# Return the deck that measures V_REF/VDD of a netlist at one corner and
# temperature, at the low, nominal and high supply
proc ::dancap::cell::tco_vref::bench_deck {design netlist corner temp supplies} {
    set lines [list "* V_REF/VDD at $corner, $temp C" [::dancap::kit::models [dict get $design kit] $corner] \
        ".option seed=1" ".temp $temp" $netlist \
        "Vdd vdd 0 [lindex $supplies 0]" "Xdut vdd 0 vref tco_vref" ".control"]
    set index 0
    foreach supply $supplies {
        lappend lines "alter vdd dc=$supply" "op" \
            "let ratio$index = v(vref)/v(vdd)" "echo \"dancap ratio$index = \$&ratio$index\"" \
            "let current$index = -i(vdd)" "echo \"dancap current$index = \$&current$index\""
        incr index
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Measure V_REF/VDD and the divider current of a netlist at each corner,
# temperature and supply; return a list of {corner temp vdd ratio current}
proc ::dancap::cell::tco_vref::bench {design netlist name corners temps supplies {folder ""}} {
    set runs {}
    foreach corner $corners {
        foreach temp $temps {
            set run_folder [expr {$folder eq "" ? "" : [file join $folder $corner-$temp]}]
            set figures {}
            for {set index 0} {$index < [llength $supplies]} {incr index} {
                lappend figures ratio$index current$index
            }
            lappend runs [list vref-$name-$corner-$temp [bench_deck $design $netlist $corner $temp $supplies] $figures $run_folder]
        }
    }
    set results {}
    set outcomes [::dancap::runner::run_many $runs 2]
    set point 0
    foreach corner $corners {
        foreach temp $temps {
            set figures [lindex $outcomes $point]
            incr point
            set index 0
            foreach supply $supplies {
                lappend results [list $corner $temp $supply [dict get $figures ratio$index] [dict get $figures current$index]]
                incr index
            }
        }
    }
    return $results
}

# Return the point whose ratio lies farthest from a quarter, {corner temp vdd ratio current}
proc ::dancap::cell::tco_vref::farthest {results} {
    set worst {}
    foreach result $results {
        set ratio [lindex $result 3]
        if {![string is double -strict $ratio]} {
            error "V_REF/VDD at [lrange $result 0 2] is no number ('$ratio')"
        }
        if {$worst eq "" || abs($ratio - 0.25) > abs([lindex $worst 3] - 0.25)} {
            set worst $result
        }
    }
    if {$worst eq ""} {
        error "V_REF/VDD: no results"
    }
    return $worst
}

# Print the bench results, one line a point
proc ::dancap::cell::tco_vref::table {results} {
    set lines [list [format "%-6s %6s %6s %10s %10s %9s" corner temp vdd ratio error_% current_uA]]
    foreach result $results {
        lassign $result corner temp vdd ratio current
        lappend lines [format "%-6s %6s %6s %10.6f %10.4f %9.4f" $corner $temp $vdd $ratio \
            [expr {100.0 * ($ratio / 0.25 - 1.0)}] [expr {$current * 1e6}]]
    }
    return [join $lines \n]
}

# Run the bench on the extracted cell at every corner, temperature and
# supply, and fail where V_REF/VDD leaves a quarter by more than the tolerance
proc ::dancap::cell::tco_vref::crossings {design} {
    variable ratio_tolerance_pct
    set sizing [::dancap::sizing tco_vref $design]
    set path [::dancap::build extracted tco_vref.spice]
    if {![file readable $path]} {
        error "no extracted netlist at $path: run 'signoff extract signoff/tco.toml tco_vref' first"
    }
    set vdd [dict get $design vdd]
    set supplies [lmap scale {0.9 1.0 1.1} {format %.3g [expr {$scale * $vdd}]}]
    set results [bench $design [::dancap::slurp $path] extracted [::dancap::kit::corner_names] \
        [::dancap::design::temps $design] $supplies [::dancap::build crossings tco_vref]]
    set report [table $results]
    lassign [farthest $results] corner temp supply ratio
    set error_pct [expr {100.0 * ($ratio / 0.25 - 1.0)}]
    set ratios [lmap result $results {lindex $result 3}]
    set spread_pct [expr {100.0 * ([tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]) / 0.25}]
    append report \n [format "farthest: %s at %s C, %s V, %+.4f %% (%+.0f ppm of frequency); spread %.4f %%" \
        $corner $temp $supply $error_pct [expr {1e4 * $error_pct * 0.25 * $vdd / (3.0 * $vdd / 16.0)}] $spread_pct]
    ::dancap::say $report
    ::dancap::spit [::dancap::build crossings tco_vref.txt] "$report\n"
    if {abs($error_pct) > $ratio_tolerance_pct} {
        error "crossings fail: V_REF/VDD is [format %.6f $ratio] at $corner, $temp C, $supply V, [format %+.4f $error_pct] % from a quarter"
    }
    ::dancap::say "crossings: tco_vref holds V_REF/VDD within $ratio_tolerance_pct % of a quarter"
}
