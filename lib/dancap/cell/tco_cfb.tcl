# tco_cfb: C_FB capacitor array

namespace eval ::dancap::cell::tco_cfb {
    # largest and least MIM unit side, um
    variable unit_max 30.0
    variable unit_min 2.0

    # space between the bottom plates of neighbouring units, um
    variable gap 1.2

    # Drawing run inside Magic once cell and sizing are set. The bottom
    # plates merge into one metal3 plane, and a metal4 strap down each
    # column joins the top plates to a metal3 and metal4 bar along the top.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set side [dict get $sizing side]
        set rows [dict get $sizing rows]
        set columns [dict get $sizing columns]

        # Contact only a 1 um strip down the middle of each top plate, since
        # Magic extracts the metal4 over a plate as wiring to the bottom plate
        set coverage [format %.3f [expr {100.0 * 1.0 / ($side - 2 * 0.2)}]]

        # Generate one unit apart and measure it
        set scratch 2000.0
        set area [list [expr {$scratch - 40}] [expr {$scratch - 40}] [expr {$scratch + 40}] [expr {$scratch + 40}]]
        box values [u $scratch] [u $scratch] [u $scratch] [u $scratch]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w $side l $side ccov $coverage
        lassign [extent m3 $area] m0 n0 m1 n1
        lassign [extent mimcap $area] p0 q0 p1 q1
        set pitch_x [expr {$m1 - $m0 + $gap}]
        set pitch_y [expr {$n1 - $n0 + $gap}]
        set plate_dx [expr {($p0 + $p1) / 2 - $m0}]
        shift C1 [expr {-$m0}] [expr {-$n0}]

        # Place the other units row by row from the lower left
        for {set index 2} {$index <= $rows * $columns} {incr index} {
            set name C$index
            set column [expr {($index - 1) % $columns}]
            set row [expr {($index - 1) / $columns}]
            box values [u $scratch] [u $scratch] [u $scratch] [u $scratch]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side ccov $coverage
            shift $name [expr {$column * $pitch_x - $m0}] [expr {$row * $pitch_y - $n0}]
        }

        # Merge the bottom plates
        set width [expr {$columns * $pitch_x - $gap}]
        set height [expr {$rows * $pitch_y - $gap}]
        rect m3 0 0 $width $height

        # Strap each column's top plates up to the bar along the top
        set bar_y [expr {$height + 1.7}]
        set strap_half 0.5
        set first_x $plate_dx
        set last_x [expr {($columns - 1) * $pitch_x + $plate_dx}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x + $plate_dx}]
            rect m4 [expr {$x - $strap_half}] [expr {$q0 - $n0}] [expr {$x + $strap_half}] $bar_y
            via3 $x $bar_y
        }
        rect m4 [expr {$first_x - $strap_half}] [expr {$bar_y - 0.4}] [expr {$last_x + $strap_half}] [expr {$bar_y + 0.4}]
        rect m3 [expr {$first_x - 0.25}] [expr {$bar_y - 0.25}] [expr {$last_x + 0.25}] [expr {$bar_y + 0.25}]

        # Label the ports in the order of the schematic
        pin VFB 1 m3 [expr {$first_x - 0.25}] [expr {$bar_y - 0.25}] [expr {$first_x + 0.75}] [expr {$bar_y + 0.25}]
        pin VSS 2 m3 0 0 1.0 1.0 ground

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

# Return C_R and where it came from: the tco_scr sizing's C_R at tt, 27 C
# where one was written, else the target of eq. 2.2
proc ::dancap::cell::tco_cfb::cr {design} {
    if {[file exists [::dancap::build sizing tco_scr.tcl]]} {
        set sizing [::dancap::sizing tco_scr $design]
        if {![dict exists $sizing corners tt 27 ceff]} {
            error "the tco_scr sizing has no C_R at tt, 27 C"
        }
        return [list [dict get $sizing corners tt 27 ceff] "tco_scr sizing, tt 27 C"]
    }
    return [list [::dancap::design::cr_target $design] "target T/(3 R_REF)"]
}

# Return the array of equal units, as square as the count allows, for a capacitance
proc ::dancap::cell::tco_cfb::units_for {capacitance} {
    variable unit_max
    variable unit_min
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        error "C_FB must be a positive capacitance, not '$capacitance': the ratio gives no units"
    }
    set largest [expr {2e-15 * ($unit_max + 0.15) ** 2}]
    set least_count [expr {int(ceil($capacitance / $largest - 1e-9))}]
    set columns [expr {int(ceil(sqrt($least_count) - 1e-9))}]
    set rows [expr {int(ceil($least_count / double($columns) - 1e-9))}]
    set units [expr {$rows * $columns}]
    set side [format %.2f [::dancap::tables::mim_side [expr {$capacitance / $units}]]]
    if {$side < $unit_min} {
        error "C_FB of [format %.4g $capacitance] F needs a unit of $side um, below the least MIM side of $unit_min um"
    }
    return [dict create units $units rows $rows columns $columns side $side \
        cfb [expr {$units * 2e-15 * ($side + 0.15) ** 2}]]
}

# Size C_FB from the ratio of the design input and C_R
proc ::dancap::cell::tco_cfb::size {design {ratio ""}} {
    # take the ratio that the period model picked with the reference paths
    if {$ratio eq ""} {
        set ratio [dict get [::dancap::sizing tco_rref $design] ratio]
    }
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "the C_FB/C_R ratio must be a positive number, not '$ratio'"
    }
    lassign [cr $design] cr source
    set target [expr {$ratio * $cr}]
    set layout [units_for $target]
    ::dancap::say "size: C_R [format %.2f [expr {$cr * 1e15}]] fF from the $source, C_FB target [format %.3f [expr {$target * 1e12}]] pF at ratio $ratio"
    return [dict merge $layout [dict create cell tco_cfb ratio $ratio cr $cr cr_source $source target $target]]
}

# Print C_FB, the unit array and the ratio
proc ::dancap::cell::tco_cfb::report {sizing} {
    set cfb [dict get $sizing cfb]
    return [join [list \
        [format "C_FB          %.3f pF (target %.3f pF)" [expr {$cfb * 1e12}] [expr {[dict get $sizing target] * 1e12}]] \
        [format "units         %d, %d rows of %d, %.2f x %.2f um cap_mim_m3_1" [dict get $sizing units] \
            [dict get $sizing rows] [dict get $sizing columns] [dict get $sizing side] [dict get $sizing side]] \
        [format "ratio         %s set, C_FB/C_R %.3f with C_R %.2f fF (%s)" [dict get $sizing ratio] \
            [expr {$cfb / [dict get $sizing cr]}] [expr {[dict get $sizing cr] * 1e15}] [dict get $sizing cr_source]]] \n]
}

# Write the tco_cfb subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_cfb::netlist {sizing} {
    set side [dict get $sizing side]
    set lines [list "* tco_cfb: C_FB array, written by dancap_sizer netlist" ".subckt tco_cfb VFB VSS"]
    for {set index 1} {$index <= [dict get $sizing units]} {incr index} {
        lappend lines [::dancap::netlist::mim C$index VFB VSS $side $side]
    }
    lappend lines ".ends tco_cfb"
    return "[join $lines \n]\n"
}

# Draw tco_cfb in Magic and return its LEF
proc ::dancap::cell::tco_cfb::draw {design sizing outdir} {
    variable drawing
    variable gap
    return [::dancap::magic::draw tco_cfb [list sizing $sizing gap $gap] $drawing $outdir]
}

namespace eval ::dancap::cell::tco_cfb {
    # frequency of the capacitance bench's AC point, Hz
    variable bench_f 1e6
}

# Return the deck that reads the array's capacitance at a corner from the
# current of a 1 V AC source on VFB, VSS grounded
proc ::dancap::cell::tco_cfb::bench_deck {design netlist corner} {
    variable bench_f
    return [join [list "* tco_cfb capacitance bench, $corner" \
        [::dancap::kit::models [dict get $design kit] $corner] $netlist \
        "Vt vfb 0 dc 0 ac 1" "Xdut vfb 0 tco_cfb" ".control" \
        "ac lin 1 $bench_f $bench_f" \
        "let cap = abs(imag(i(vt)))/(2*pi*$bench_f)" \
        "let loss = abs(real(i(vt)))/abs(imag(i(vt)))" \
        "echo \"dancap cfb = \$&cap\"" "echo \"dancap loss = \$&loss\"" ".endc" ".end"] \n]
}

# Return C_FB of a run's figures; no number, a non-positive value or a lossy
# reading (the array is not a capacitor at the bench frequency) is an error
proc ::dancap::cell::tco_cfb::reading {figures} {
    foreach name {cfb loss} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "tco_cfb bench: figure $name is missing or has no number"
        }
    }
    set cfb [dict get $figures cfb]
    if {$cfb <= 0} {
        error "tco_cfb bench: C_FB reads [format %.4g $cfb] F, not a capacitance"
    }
    if {[dict get $figures loss] > 0.01} {
        error "tco_cfb bench: the array's current is [format %.3g [dict get $figures loss]] resistive to reactive, not a capacitor"
    }
    return $cfb
}

# Run the capacitance bench at each corner on a netlist of the cell (the
# schematic or the extracted one) and return {corner C_FB}; the tt reading is
# the second simulation of the C_FB that the sizing reports
proc ::dancap::cell::tco_cfb::bench {design netlist {corners {tt ss ff}}} {
    set runs [lmap corner $corners {
        list cfb-$corner [bench_deck $design $netlist $corner] {cfb loss}
    }]
    set result [dict create]
    foreach corner $corners figures [::dancap::runner::run_many $runs] {
        set cfb [reading $figures]
        ::dancap::say "cfb bench: $corner, C_FB [format %.3f [expr {1e12 * $cfb}]] pF"
        dict set result $corner $cfb
    }
    return $result
}
