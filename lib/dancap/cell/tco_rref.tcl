# tco_rref: switched reference paths

namespace eval ::dancap::cell::tco_rref {
    # Hand switch R_on at 125 C, tt, ohm um: ngspice gives 1.67 k for an nfet
    # at V_FB with its body at VSS and 3.60 k for a pfet at VDD, so the nfet
    # value sits above the plain 1.6 k to leave the pfet side its half
    variable ron {n 1.7e3 p 3.6e3}

    # switch R_on as a share of its leg
    variable budget 0.0005

    # start values per path: device kind, unit length (um), bars per unit, fine-leg units, static legs
    variable start {
        1 {device xhigh l 13.6 segments 1 fine 16 legs 5}
        2 {device nd l 350.0 segments 8 fine 8 legs 4}
        3 {device pd l 213.2 segments 5 fine 8 legs 4}
    }

    # steering buffers: the last inverter's nfet is the switch width over this ratio
    variable gate {ratio 8}

    # widest finger of a drawn switch, um
    variable finger {n 12.0 p 12.0}

    # Drawing run inside Magic with the plan, the guarded and noisy nets, the
    # mirrored switches and the helper procs (riser_slots, quiet_near,
    # pack_tracks) set. The three arrays sit side by side on top, their bars
    # joined into legs by metal2 tracks in a channel above (T) and one below
    # (A). Below them lie the PMOS row with its drain channel (B) above it,
    # the gate channel (G), and the NMOS row with its drain channel (N) below
    # it. A net in several channels is joined by one metal3 riser at a slot
    # of its own.
    # The top of each fine leg floats between its two switches while their
    # gates swing, so any uneven coupling to the two gates pumps charge into
    # V_FB. Its tracks therefore have no toggling neighbour, its riser is
    # flanked by VSS, and the V_BUF switch is mirrored so that no gate strap
    # faces the leg top's drain columns.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set grid $::dancap::draw::grid

        # Set the pitches and clearances, um
        eval $helpers
        set guard_reach 1.0
        set track_pitch 0.42
        set track_margin 0.35
        set slot_pitch 0.8
        set device_gap 0.6
        set array_gap 3.0
        set stub_half 0.13
        set mirror_gap 0.45
        set interval_gap 0.2
        set bar_pitch {xhigh 0.83 nd 0.72 pd 0.69}

        proc snap_up {value} {
            return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
        }

        # Return the x of a switch's gate contact, left of it or right of a mirrored one
        proc gate_at {device left shape} {
            if {[dict get $device name] in $::mirrored} {
                return [expr {$left + [dict get $shape x1] - [dict get $shape x0] + 0.28}]
            }
            return [expr {$left - 0.28}]
        }

        # Generate one device apart, measure it against the box point and delete it
        set probes [dict create]
        set scratch -2000.0
        proc probe {signature command kind} {
            if {[dict exists $::probes $signature]} {
                return [dict get $::probes $signature]
            }
            set x $::scratch
            set y -2000.0
            box values [u $x] [u $y] [u $x] [u $y]
            magic::gencell {*}[lreplace $command 1 1 probe_cell]
            set area [list [expr {$x - 40}] [expr {$y - 400}] [expr {$x + 40}] [expr {$y + 400}]]
            set found [dict create]
            if {$kind eq "bar"} {
                lassign [extent m1 $area] x0 y0 x1 y1
                dict set found mid [expr {($x0 + $x1) / 2 - $x}]
                dict set found low [expr {$y0 - $y}]
                dict set found high [expr {$y1 - $y}]
            } else {
                set diff [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
                lassign [extent $diff $area] x0 y0 x1 y1
                lassign [extent ${diff}c $area] c0 - c1
                lassign [extent polycont $area] - g0 - g1
                foreach key {x0 x1} value [list $x0 $x1] {
                    dict set found $key [expr {$value - $x}]
                }
                foreach key {y0 y1 g0 g1} value [list $y0 $y1 $g0 $g1] {
                    dict set found $key [expr {$value - $y}]
                }
                dict set found first [expr {$c0 + 0.085 - $x}]
                dict set found last [expr {$c1 - 0.085 - $x}]
            }
            select clear
            select cell probe_cell
            delete
            select clear
            dict set ::probes $signature $found
            set ::scratch [expr {$::scratch + 100.0}]
            return $found
        }

        # Return the generator call of a bar or a switch
        proc bar_command {bar name} {
            set kind [dict get $bar kind]
            set generator sky130::[dict get $bar model]
            if {$kind eq "xhigh"} {
                return [list $generator $name l [dict get $bar l] guard 0]
            }
            return [list $generator $name w [dict get $bar w] l [dict get $bar l] guard 0]
        }
        proc device_command {device name} {
            return [list sky130::[dict get $device model] $name w [dict get $device w] \
                l [dict get $device l] nf [dict get $device nf] guard 0 topc 1 botc 1 viagate 0]
        }

        # Place the bars along x and measure one of each kind
        set x 0.0
        set bar_places {}
        set array_top 0.0
        set array_spans {}
        foreach array [dict get $plan arrays] {
            set kind [dict get $array kind]
            set pitch [dict get $bar_pitch $kind]
            set first [lindex [dict get $array bars] 0]
            set shape [probe "bar [dict get $array model] [dict get $first l]" \
                [bar_command [dict merge $array $first] probe_cell] bar]
            set x_first $x
            foreach bar [dict get $array bars] {
                lappend bar_places [list $array $bar $x $shape]
                set x [expr {$x + $pitch}]
            }
            lappend array_spans [list $kind $x_first [expr {$x - $pitch}] $shape]
            set array_top [expr {max($array_top, [dict get $shape high] - [dict get $shape low])}]
            set x [expr {$x - $pitch + $array_gap}]
        }

        # Place the switches along x, keeping PMOS gate stubs clear of NMOS ones
        set device_places {}
        set gate_x {N {} P {}}
        set row_end {N 0.0 P 0.0}
        set widest {N 0.0 P 0.0}
        foreach row {N P} {
            set cursor 0.0
            foreach device [dict get $plan devices] {
                if {[dict get $device row] ne $row} continue
                set kind [dict get $device kind]
                set shape [probe "$kind [dict get $device w] [dict get $device nf]" \
                    [device_command $device probe_cell] $kind]
                set left $cursor
                if {$row eq "P"} {
                    set clear 0
                    while {!$clear} {
                        set clear 1
                        foreach other [dict get $gate_x N] {
                            if {abs($left - 0.28 - $other) < 0.5} {
                                set left [expr {$left + 0.05}]
                                set clear 0
                                break
                            }
                        }
                    }
                }
                lappend device_places [list $device $left $shape]
                dict lappend gate_x $row [gate_at $device $left $shape]
                set width [expr {[dict get $shape x1] - [dict get $shape x0]}]
                dict set widest $row [expr {max([dict get $widest $row], [dict get $shape y1] - [dict get $shape y0])}]
                set gap [expr {[dict get $device name] in $mirrored ? $device_gap + $mirror_gap : $device_gap}]
                set cursor [snap_up [expr {$left + $width + $gap}]]
            }
            dict set row_end $row $cursor
        }

        # Collect the pins: net channel x side, side being where the pin lies
        # against its channel; the y of each pin follows once the rows are set
        set pins {}
        foreach place $bar_places {
            lassign $place array bar x shape
            lappend pins [list [dict get $bar top] T $x below \
                [list bar_top [expr {[dict get $shape high] - [dict get $shape low]}]]]
            lappend pins [list [dict get $bar bottom] A $x above [list bar_bottom $x]]
        }
        foreach place $device_places {
            lassign $place device left shape
            set row [dict get $device row]
            set first [expr {$left - [dict get $shape x0] + [dict get $shape first]}]
            set last [expr {$left - [dict get $shape x0] + [dict get $shape last]}]
            set nf [dict get $device nf]
            set flip [expr {[dict get $device name] in $mirrored}]
            for {set column 0} {$column <= $nf} {incr column} {
                set cx [expr {$first + $column * ($last - $first) / $nf}]
                set net [dict get $device [expr {($column + $flip) % 2 ? "drain" : "source"}]]
                if {$row eq "N"} {
                    lappend pins [list $net N $cx above [list n_column $cx $shape]]
                } else {
                    lappend pins [list $net B $cx below [list p_column $cx $shape]]
                }
            }
            set gx [gate_at $device $left $shape]
            lappend pins [list [dict get $device gate] G $gx [expr {$row eq "N" ? "below" : "above"}] \
                [list ${row}_gate $gx $shape]]
        }

        # Tie the taps at the right end of each row and of the pd array
        set n_tap_end [expr {[dict get $row_end P] + 0.7}]
        set p_tap_end [expr {[dict get $row_end N] + 0.7}]
        lappend pins [list VSS N $p_tap_end above [list p_tap $p_tap_end]]
        lappend pins [list VDD B $n_tap_end below [list n_tap $n_tap_end]]
        # Tap the diffusion arrays above and below their bars, n-taps to VDD in the pd well
        set tapped_arrays {}
        foreach span $array_spans {
            lassign $span kind x0 x1 shape
            if {$kind eq "xhigh"} continue
            set net [expr {$kind eq "pd" ? "VDD" : "VSS"}]
            set end [expr {$x1 + 1.0}]
            set height [expr {[dict get $shape high] - [dict get $shape low]}]
            lappend pins [list $net A $end above [list array_tap 0.0]]
            lappend pins [list $net T $end below [list array_tap $height]]
            lappend tapped_arrays [list $kind $x0 $x1 $end $height]
        }

        # Give each net in more than one channel a riser slot near its pins
        set channels_of [dict create]
        set xs_of [dict create]
        foreach pin $pins {
            lassign $pin net channel x
            dict lappend xs_of $net $x
            if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
                dict lappend channels_of $net $channel
            }
        }
        set wants [dict create]
        dict for {net channels} $channels_of {
            if {[llength $channels] < 2} continue
            set xs [lsort -real [dict get $xs_of $net]]
            dict set wants $net [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $slot_pitch)}]
        }
        lassign [riser_slots $wants $guarded] slot_index shield_index
        set slots [dict create]
        dict for {net index} $slot_index {
            dict set slots $net [expr {$index * $slot_pitch}]
        }
        set shields [dict create]
        dict for {net indices} $shield_index {
            dict set shields $net [lmap index $indices {expr {$index * $slot_pitch}}]
        }

        # Set the left edge and run every port to it
        set left_edge 0.0
        foreach pin $pins {
            set left_edge [expr {min($left_edge, [lindex $pin 2])}]
        }
        dict for {net slot} $slots {
            set left_edge [expr {min($left_edge, $slot)}]
        }
        set left_edge [expr {floor(($left_edge - 1.5) / 0.05) * 0.05}]
        set port_channel [dict create VDD B VSS N VFB N VBUF N]
        foreach port [dict get $plan ports] {
            if {![dict exists $port_channel $port]} {
                dict set port_channel $port G
            }
        }

        # Make one interval per net and channel, and stack them onto tracks
        set spans [dict create]
        foreach pin $pins {
            lassign $pin net channel x
            set key [list $channel $net]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] low high
                dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $key [list $x $x]
            }
        }
        dict for {key span} $spans {
            lassign $key channel net
            lassign $span low high
            if {[dict exists $slots $net]} {
                set low [expr {min($low, [dict get $slots $net])}]
                set high [expr {max($high, [dict get $slots $net])}]
            }
            if {$net eq "VSS" && $channel eq "N"} {
                dict for {guard xs} $shields {
                    set low [tcl::mathfunc::min $low {*}$xs]
                    set high [tcl::mathfunc::max $high {*}$xs]
                }
            }
            set low [expr {$low - 0.2}]
            if {[dict exists $port_channel $net] && [dict get $port_channel $net] eq $channel} {
                set low $left_edge
            }
            dict set spans $key [list $low [expr {$high + 0.2}]]
        }
        set tracks [dict create]
        set track_count [dict create T 0 A 0 B 0 G 0 N 0]
        foreach channel {T A B G N} {
            set entries {}
            dict for {key span} $spans {
                if {[lindex $key 0] eq $channel} {
                    lappend entries [list [lindex $key 1] {*}$span]
                }
            }
            lassign [pack_tracks $entries $interval_gap $guarded $noisy $guard_reach] count indices
            dict for {net index} $indices {
                dict set tracks [list $channel $net] $index
            }
            dict set track_count $channel $count
        }

        # Stack the channels and rows from the bottom
        proc channel_height {channel} {
            return [expr {2 * $::track_margin + max(0, [dict get $::track_count $channel] - 1) * $::track_pitch}]
        }
        set base [dict create N 0.0]
        set p_tap_y [expr {[channel_height N] + 0.3}]
        set n_row [expr {$p_tap_y + 0.9}]
        dict set base G [expr {$n_row + [dict get $widest N] + 0.74}]
        set p_row [expr {[dict get $base G] + [channel_height G] + 0.74}]
        set n_tap_y [expr {$p_row + [dict get $widest P] + 0.9}]
        dict set base B [expr {$n_tap_y + 0.3}]
        dict set base A [expr {[dict get $base B] + [channel_height B]}]
        set bar_bottom [expr {[dict get $base A] + [channel_height A] + 1.2}]
        dict set base T [expr {$bar_bottom + $array_top + 1.0}]

        proc track_y {channel net} {
            return [expr {[dict get $::base $channel] + $::track_margin \
                + [dict get $::tracks [list $channel $net]] * $::track_pitch}]
        }

        # Generate the bars in place
        foreach place $bar_places {
            lassign $place array bar x shape
            set bx [expr {$x - [dict get $shape mid]}]
            set by [expr {$bar_bottom - [dict get $shape low]}]
            box values [u $bx] [u $by] [u $bx] [u $by]
            magic::gencell {*}[bar_command [dict merge $array $bar] [dict get $bar name]]
        }

        # Generate the switches in place, strap their gates on li and contact them
        foreach place $device_places {
            lassign $place device left shape
            set row [dict get $device row]
            set bx [expr {$left - [dict get $shape x0]}]
            set by [expr {($row eq "N" ? $n_row : $p_row) - [dict get $shape y0]}]
            box values [u $bx] [u $by] [u $bx] [u $by]
            magic::gencell {*}[device_command $device [dict get $device name]]
            set x0 [expr {$bx + [dict get $shape x0]}]
            set x1 [expr {$bx + [dict get $shape x1]}]
            set g0 [expr {$by + [dict get $shape g0]}]
            set g1 [expr {$by + [dict get $shape g1]}]
            if {[dict get $device name] in $mirrored} {
                rect li [expr {$x1 + 0.11}] $g0 [expr {$x1 + 0.37}] $g1
                rect li [expr {$x0 + 0.1}] $g0 [expr {$x1 + 0.37}] [expr {$g0 + 0.17}]
                rect li [expr {$x0 + 0.1}] [expr {$g1 - 0.17}] [expr {$x1 + 0.37}] $g1
            } else {
                rect li [expr {$x0 - 0.37}] $g0 [expr {$x0 - 0.11}] $g1
                rect li [expr {$x0 - 0.37}] $g0 [expr {$x1 - 0.1}] [expr {$g0 + 0.17}]
                rect li [expr {$x0 - 0.37}] [expr {$g1 - 0.17}] [expr {$x1 - 0.1}] $g1
            }
            set pad_y [expr {$row eq "N" ? $g1 - 0.085 : $g0 + 0.085}]
            set pad_x [gate_at $device $left $shape]
            rect mcon [expr {$pad_x - 0.085}] [expr {$pad_y - 0.085}] [expr {$pad_x + 0.085}] [expr {$pad_y + 0.085}]
            rect m1 [expr {$pad_x - 0.115}] [expr {$pad_y - 0.145}] [expr {$pad_x + 0.115}] [expr {$pad_y + 0.145}]
        }

        # Return the y of the tap strip below an array, or above one of the given height
        proc array_tap_y {height} {
            if {$height == 0.0} {
                return [expr {$::bar_bottom - 0.8}]
            }
            return [expr {$::bar_bottom + $height + 0.6}]
        }

        # Return the y where a pin's stub starts
        proc pin_y {pin} {
            lassign $pin net channel x side where
            lassign $where what
            switch -- $what {
                bar_top { return [expr {$::bar_bottom + [lindex $where 1] - 0.05}] }
                bar_bottom { return [expr {$::bar_bottom + 0.05}] }
                n_column { return [expr {$::n_row + 0.05}] }
                p_column {
                    set shape [lindex $where 2]
                    return [expr {$::p_row + [dict get $shape y1] - [dict get $shape y0] - 0.05}]
                }
                N_gate {
                    set shape [lindex $where 2]
                    return [expr {$::n_row - [dict get $shape y0] + [dict get $shape g1] - 0.085}]
                }
                P_gate {
                    set shape [lindex $where 2]
                    return [expr {$::p_row - [dict get $shape y0] + [dict get $shape g0] + 0.085}]
                }
                p_tap { return $::p_tap_y }
                n_tap { return $::n_tap_y }
                array_tap { return [array_tap_y [lindex $where 1]] }
            }
            error "no pin kind $what"
        }

        # Draw every stub down or up to its track
        foreach pin $pins {
            lassign $pin net channel x side
            set from [pin_y $pin]
            set to [track_y $channel $net]
            rect m1 [expr {$x - $stub_half}] [expr {min($from, $to)}] [expr {$x + $stub_half}] [expr {max($from, $to)}]
            via1 $x $to
        }

        # Draw the tracks
        dict for {key span} $spans {
            lassign $key channel net
            lassign $span low high
            set y [track_y $channel $net]
            rect m2 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
        }

        # Draw the risers
        dict for {net slot} $slots {
            set ys {}
            foreach channel [dict get $channels_of $net] {
                set y [track_y $channel $net]
                lappend ys $y
                via2 $slot $y
            }
            set ys [lsort -real $ys]
            rect m3 [expr {$slot - 0.15}] [lindex $ys 0] [expr {$slot + 0.15}] [lindex $ys end]
        }

        # Flank each guarded riser with VSS from the VSS track to its top
        set vss_y [track_y N VSS]
        dict for {net xs} $shields {
            set ys [list $vss_y]
            foreach channel [dict get $channels_of $net] {
                lappend ys [track_y $channel $net]
            }
            set ys [lsort -real $ys]
            foreach x $xs {
                via2 $x $vss_y
                rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
            }
        }

        # Draw a tap strip of li, tied at its right end
        proc strip {diff contact x0 x1 y} {
            rect $diff $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
            rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
            rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
            set pad [expr {$x1 - 0.3}]
            rect mcon [expr {$pad - 0.085}] [expr {$y - 0.085}] [expr {$pad + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$pad - 0.145}] [expr {$y - 0.115}] [expr {$pad + 0.145}] [expr {$y + 0.115}]
        }

        # Draw the substrate taps, the n-wells and their taps
        strip psd psc -0.6 [expr {$p_tap_end + 0.3}] $p_tap_y
        set p_first [expr {-0.6}]
        foreach place $device_places {
            lassign $place device left shape
            if {[dict get $device row] eq "P"} {
                set p_first [expr {min($p_first, $left - 0.6)}]
            }
        }
        strip nsd nsc $p_first [expr {$n_tap_end + 0.3}] $n_tap_y
        # Cover the wells that the pfet generator draws around each device
        rect nwell [expr {$p_first - 0.3}] [expr {$p_row - 0.6}] [expr {$n_tap_end + 0.7}] [expr {$n_tap_y + 0.4}]
        foreach tapped $tapped_arrays {
            lassign $tapped kind x0 x1 end height
            set low [array_tap_y 0.0]
            set high [array_tap_y $height]
            if {$kind eq "pd"} {
                strip nsd nsc [expr {$x0 - 0.6}] [expr {$end + 0.3}] $low
                strip nsd nsc [expr {$x0 - 0.6}] [expr {$end + 0.3}] $high
                rect nwell [expr {$x0 - 0.9}] [expr {$low - 0.4}] [expr {$end + 0.7}] [expr {$high + 0.4}]
            } else {
                strip psd psc [expr {$x0 - 0.6}] [expr {$end + 0.3}] $low
                strip psd psc [expr {$x0 - 0.6}] [expr {$end + 0.3}] $high
            }
        }

        # Label the ports at the left edge in the order of the schematic
        set index 0
        foreach port [dict get $plan ports] {
            incr index
            set y [track_y [dict get $port_channel $port] $port]
            set use [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : ""}]
            pin $port $index m2 $left_edge [expr {$y - 0.13}] [expr {$left_edge + 0.5}] [expr {$y + 0.13}] $use
        }

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

# Return the kit device of a path's resistor kind
proc ::dancap::cell::tco_rref::model {kind} {
    if {$kind ni {xhigh nd pd}} {
        error "tco_rref: unknown resistor kind '$kind' (known: xhigh, nd, pd)"
    }
    return [::dancap::kit::device $kind]
}

# Return a width that meets the R_on budget for a switch in a leg of resistance r, on a 0.01 um grid
proc ::dancap::cell::tco_rref::switch_w {ron_um r} {
    variable budget
    set width [expr {2.0 * $ron_um / ($budget * $r)}]
    set width [expr {max($width, [::dancap::kit::min_width nfet])}]
    return [format %.2f [expr {ceil($width * 100.0 - 1e-6) / 100.0}]]
}

# Return the units of static leg k of a path
proc ::dancap::cell::tco_rref::leg_units {fine count} {
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [expr {$fine >> $k}]
    }
    return $units
}

# Size the paths from the tables and the period model, in the drawn form
proc ::dancap::cell::tco_rref::size {design} {
    set sized [::dancap::model::paths::sizing $design]
    set sizing [start $design]
    dict for {path values} [dict get $sized paths] {
        dict set sizing paths $path [dict merge [dict get $sizing paths $path] $values]
    }
    check $sizing

    # measure the fine legs' switching charge on this netlist, then pick C_FB/C_R with it
    set model [dict get $sized model]
    dict set model toggles [::dancap::model::paths::toggles $design [netlist $sizing] [ports $sizing]]
    dict set sizing model $model
    set picked [::dancap::model::paths::finish $design $model]
    foreach key {ratio pick wander_ppm wander_strict_ppm lock_model_s report} {
        dict set sizing $key [dict get $picked $key]
    }
    return $sizing
}

# Print the path sizing, the ratio pick and the closed-loop runs of the period model
proc ::dancap::cell::tco_rref::report {sizing} {
    return [dict get $sizing report]
}

# Size the paths with the start values and the hand R_on rule
proc ::dancap::cell::tco_rref::start {design} {
    variable start
    variable ron
    variable finger
    set unit_r [dict get $design r_ref]
    set length [dict get $design switch_l]
    set paths [dict create]
    dict for {path values} $start {
        set kind [dict get $values device]
        set fine [dict get $values fine]
        set legs [leg_units $fine [dict get $values legs]]
        set switches [dict create near {} pass_n {} pass_p {}]
        set conductance [expr {1.0 / ($fine * $unit_r)}]
        foreach units $legs {
            set r [expr {$units * $unit_r}]
            set conductance [expr {$conductance + 1.0 / $r}]
            dict lappend switches near [switch_w [dict get $ron n] $r]
            dict lappend switches pass_n [switch_w [dict get $ron n] $r]
            dict lappend switches pass_p [switch_w [dict get $ron p] $r]
        }
        set r_fine [expr {$fine * $unit_r}]
        dict set switches steer [switch_w [dict get $ron n] $r_fine]
        dict set switches bypass [switch_w [dict get $ron n] $r_fine]
        # keep the hold width in the form; the steering draws no hold switch
        dict set switches hold [::dancap::kit::min_width nfet]
        dict set switches sel_n [switch_w [dict get $ron n] [expr {1.0 / $conductance}]]
        dict set switches sel_p [switch_w [dict get $ron p] [expr {1.0 / $conductance}]]
        dict set paths $path [dict create device $kind w [::dancap::kit::min_width $kind] \
            l [dict get $values l] segments [dict get $values segments] \
            fine $fine legs $legs switch $switches]
    }
    return [dict create cell tco_rref unit_r $unit_r switch_l $length \
        driver [dict create wn [dict get $design driver_wn] wp [dict get $design driver_wp] l $length] \
        finger $finger paths $paths]
}

# Return the R_on of each leg's switches as a share of the leg, from hand
# on-resistances per um (near: nfet at V_FB, low: nfet at VSS, high: pfet at VDD):
# a list of {path leg share} with far ends at VSS and at VDD, the worse taken
proc ::dancap::cell::tco_rref::ron_shares {sizing hand} {
    check $sizing
    foreach key {near low high} {
        if {![dict exists $hand $key] || ![string is double -strict [dict get $hand $key]] || [dict get $hand $key] <= 0} {
            error "tco_rref R_on check needs a positive hand value '$key'"
        }
    }
    lassign [lmap key {near low high} {dict get $hand $key}] near low high
    set unit_r [dict get $sizing unit_r]
    set shares {}
    dict for {path values} [dict get $sizing paths] {
        set switch [dict get $values switch]
        set conductance 0.0
        set k 0
        foreach units [dict get $values legs] w_near [dict get $switch near] \
            w_n [dict get $switch pass_n] w_p [dict get $switch pass_p] {
            set r [expr {$units * $unit_r}]
            set conductance [expr {$conductance + 1.0 / $r}]
            set to_vss [expr {($near / $w_near + $low / $w_n) / $r}]
            set to_vdd [expr {($near / $w_near + $high / $w_p) / $r}]
            lappend shares [list $path s$k [expr {max($to_vss, $to_vdd)}]]
            incr k
        }
        set r_fine [expr {[dict get $values fine] * $unit_r}]
        set conductance [expr {$conductance + 1.0 / $r_fine}]
        # one switch between the fine leg and V_FB
        lappend shares [list $path f [expr {$near / [dict get $switch steer] / $r_fine}]]
        set r_all [expr {1.0 / $conductance}]
        set to_vss [expr {$low / [dict get $switch sel_n] / $r_all}]
        set to_vdd [expr {$high / [dict get $switch sel_p] / $r_all}]
        lappend shares [list $path sel [expr {max($to_vss, $to_vdd)}]]
    }
    return $shares
}

# Return the greatest share of {path leg share} entries
proc ::dancap::cell::tco_rref::worst_share {shares} {
    set worst {}
    foreach entry $shares {
        lassign $entry path leg share
        if {![string is double -strict $share]} {
            error "R_on share of path $path leg $leg is no number ('$share')"
        }
        if {$worst eq "" || $share > [lindex $worst 2]} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        error "R_on check: no shares"
    }
    return $worst
}

# Fail unless a sizing dict has every key, whole legs halving down to one unit, and positive sizes
proc ::dancap::cell::tco_rref::check {sizing} {
    foreach key {unit_r switch_l driver finger paths} {
        if {![dict exists $sizing $key]} {
            error "tco_rref sizing has no '$key'"
        }
    }
    foreach key {wn wp l} {
        if {![dict exists $sizing driver $key]} {
            error "tco_rref sizing has no driver '$key'"
        }
    }
    foreach key {n p} {
        if {![dict exists $sizing finger $key]} {
            error "tco_rref sizing has no finger '$key'"
        }
    }
    if {[dict keys [dict get $sizing paths]] ne {1 2 3}} {
        error "tco_rref sizing must have paths 1, 2 and 3, not '[dict keys [dict get $sizing paths]]'"
    }
    dict for {path values} [dict get $sizing paths] {
        foreach key {device w l segments fine legs switch} {
            if {![dict exists $values $key]} {
                error "tco_rref path $path has no '$key'"
            }
        }
        model [dict get $values device]
        set fine [dict get $values fine]
        set legs [dict get $values legs]
        if {![string is integer -strict $fine] || $fine < 1 || ($fine & ($fine - 1))} {
            error "tco_rref path $path: fine leg of '$fine' units is not a power of two"
        }
        if {![llength $legs] || [join $legs] ne [join [leg_units $fine [llength $legs]]] || [lindex $legs end] != 1} {
            error "tco_rref path $path: static legs '$legs' do not halve from $fine units down to 1"
        }
        set segments [dict get $values segments]
        if {![string is integer -strict $segments] || $segments < 1} {
            error "tco_rref path $path: '$segments' bars per unit is not a whole number of 1 or more"
        }
        foreach key {w l} {
            set value [dict get $values $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "tco_rref path $path: $key = '$value' is not a positive number"
            }
        }
        foreach key {near pass_n pass_p steer bypass hold sel_n sel_p} {
            if {![dict exists $values switch $key]} {
                error "tco_rref path $path has no switch '$key'"
            }
            set widths [dict get $values switch $key]
            if {$key in {near pass_n pass_p} && [llength $widths] != [llength $legs]} {
                error "tco_rref path $path: [llength $widths] $key widths for [llength $legs] legs"
            }
            foreach width $widths {
                if {![string is double -strict $width] || $width < [::dancap::kit::min_width nfet]} {
                    error "tco_rref path $path: switch $key width '$width' is not a number of at least [::dancap::kit::min_width nfet] um"
                }
            }
        }
    }
}

# Return the ports in order
proc ::dancap::cell::tco_rref::ports {sizing} {
    set ports {VDD VSS VFB VBUF S1 S2 S3 SEL1 SEL2 SEL3}
    dict for {path values} [dict get $sizing paths] {
        for {set k 0} {$k < [llength [dict get $values legs]]} {incr k} {
            lappend ports B${path}_$k
        }
    }
    return $ports
}

# Return the order of legs over the slots of an array, dummies left out.
# Half of each leg's units are spread evenly over the left half, each unit
# at the earliest free slot after its ideal place, and mirrored onto the
# right half; a leg with an odd count puts its last unit in the middle. So
# the centroid of every even leg falls exactly on the centre of the array.
proc ::dancap::cell::tco_rref::arrangement {counts} {
    set halves [dict create]
    set middle {}
    set total 0
    dict for {leg count} $counts {
        dict set halves $leg [expr {$count / 2}]
        incr total [expr {$count / 2}]
        if {$count % 2} {
            lappend middle $leg
        }
    }
    set wanted {}
    dict for {leg half} $halves {
        for {set unit 0} {$unit < $half} {incr unit} {
            lappend wanted [list [expr {($unit + 0.5) * $total / double($half)}] $leg]
        }
    }
    set left [lmap entry [lsort -real -index 0 $wanted] {lindex $entry 1}]
    return [concat $left $middle [lreverse $left]]
}

# Return the layout plan that both the netlist and the drawing follow: ports,
# arrays of bars with their end nets, and switches with their fingers
proc ::dancap::cell::tco_rref::plan {sizing} {
    check $sizing
    set length [dict get $sizing switch_l]
    set arrays {}
    set devices {}
    dict for {path values} [dict get $sizing paths] {
        set kind [dict get $values device]
        set body [expr {$kind eq "pd" ? "VDD" : "VSS"}]
        set segments [dict get $values segments]
        set bar_l [format %.3f [expr {[dict get $values l] / $segments}]]
        set legs [dict get $values legs]

        # Order the units and name each leg's ends
        set counts [dict create f [dict get $values fine]]
        set ends [dict create f [list ft$path p$path]]
        for {set k 0} {$k < [llength $legs]} {incr k} {
            dict set counts s$k [lindex $legs $k]
            dict set ends s$k [list n${path}_$k f${path}_$k]
        }
        set order [arrangement $counts]

        # Chain each leg's bars from left to right, first bar entered at its bottom
        set bars [list [dict create name RD${path}_0 top $body bottom $body l $bar_l]]
        set position [dict create]
        foreach leg $order {
            dict incr position $leg 0
        }
        foreach leg $order {
            set unit [dict get $position $leg]
            dict incr position $leg
            set total [expr {[dict get $counts $leg] * $segments}]
            lassign [dict get $ends $leg] near far
            for {set segment 0} {$segment < $segments} {incr segment} {
                set j [expr {$unit * $segments + $segment + 1}]
                set before [expr {$j == 1 ? $near : "r${path}${leg}_[expr {$j - 1}]"}]
                set after [expr {$j == $total ? $far : "r${path}${leg}_$j"}]
                if {$j % 2} {
                    set bottom $before
                    set top $after
                } else {
                    set bottom $after
                    set top $before
                }
                lappend bars [dict create name R${path}${leg}_$j top $top bottom $bottom l $bar_l]
            }
        }
        lappend bars [dict create name RD${path}_1 top $body bottom $body l $bar_l]
        lappend arrays [dict create path $path kind $kind model [model $kind] \
            w [dict get $values w] body $body bars $bars]

        # Switches of the static legs, the fine leg's pair with its gates, and the SEL pair
        set switch [dict get $values switch]
        set inputs {}
        for {set k 0} {$k < [llength $legs]} {incr k} {
            set bit B${path}_$k
            lappend inputs $bit
            lappend devices \
                [list MN${path}_$k N n${path}_$k $bit VFB [lindex [dict get $switch near] $k]] \
                [list MT${path}_${k}N N f${path}_$k $bit p$path [lindex [dict get $switch pass_n] $k]] \
                [list MT${path}_${k}P P f${path}_$k b${path}_${k}_n p$path [lindex [dict get $switch pass_p] $k]]
        }
        lappend devices \
            [list MF${path}B N ft$path s${path}_on VFB [dict get $switch steer]] \
            [list MF${path}C N ft$path s${path}_off VBUF [dict get $switch bypass]] \
            {*}[steering $sizing $path] \
            [list MS${path}N N p$path sel${path}_n VSS [dict get $switch sel_n]] \
            [list MS${path}P P p$path sel${path}_n VDD [dict get $switch sel_p]]
        lappend inputs S$path SEL$path

        # Local inverters for the complements
        foreach input $inputs {
            set output [string tolower $input]_n
            set driver [dict get $sizing driver]
            lappend devices \
                [list MI${input}N N $output $input VSS [dict get $driver wn]] \
                [list MI${input}P P $output $input VDD [dict get $driver wp]]
        }
    }

    # Split each switch into equal fingers no wider than the row allows
    set drawn {}
    foreach entry $devices {
        lassign $entry name row drain gate source width
        set kind [expr {$row eq "N" ? "nfet" : "pfet"}]
        set widest [dict get $sizing finger [string tolower $row]]
        set nf [expr {max(1, int(ceil($width / $widest - 1e-9)))}]
        set finger_w [expr {ceil($width / $nf * 100.0 - 1e-6) / 100.0}]
        set finger_w [format %.2f [expr {max($finger_w, [::dancap::kit::min_width $kind])}]]
        lappend drawn [dict create name $name row $row kind $kind model [::dancap::kit::device $kind] \
            drain $drain gate $gate source $source body [expr {$row eq "N" ? "VSS" : "VDD"}] \
            w $finger_w nf $nf l $length]
    }
    return [dict create ports [ports $sizing] arrays $arrays devices $drawn]
}

# Return the switches of a path's steering gates: two NOR gates crossed
# through delay pairs, so that the V_FB switch (gate s_on) and the V_BUF
# switch (gate s_off) are never on together, each driven by a buffer of two
# inverters of the same size. Both switches then turn off into the floating
# leg end with a held node on their far side and move equal charge, so what
# the V_FB switch leaves on the leg end at turn-off is what the V_BUF switch
# left there before it turned on.
proc ::dancap::cell::tco_rref::steering {sizing path} {
    variable gate
    set driver [dict get $sizing driver]
    set wn [dict get $driver wn]
    set wp [dict get $driver wp]
    set steer [dict get $sizing paths $path switch steer]
    set big_n [format %.2f [expr {max($wn, ceil($steer / [dict get $gate ratio] * 100.0 - 1e-6) / 100.0)}]]
    set big_p [format %.2f [expr {2.0 * $big_n}]]
    set devices {}
    # NOR of S complement and the delayed s_off gives the V_FB side; NOR of S
    # and the delayed s_on the V_BUF side
    foreach side {on off} input [list s${path}_n S$path] back [list off on] {
        set out ${side}${path}_x
        set stack ${side}${path}_p
        set late ${back}${path}_d
        lappend devices \
            [list MG${path}${side}NA N $out $input VSS $wn] \
            [list MG${path}${side}NB N $out $late VSS $wn] \
            [list MG${path}${side}PA P $stack $input VDD $wp] \
            [list MG${path}${side}PB P $out $late $stack $wp] \
            [list MG${path}${side}N1 N ${side}${path}_y $out VSS $wn] \
            [list MG${path}${side}P1 P ${side}${path}_y $out VDD $wp] \
            [list MG${path}${side}N2 N s${path}_$side ${side}${path}_y VSS $big_n] \
            [list MG${path}${side}P2 P s${path}_$side ${side}${path}_y VDD $big_p] \
            [list MG${path}${side}N3 N ${side}${path}_z s${path}_$side VSS $wn] \
            [list MG${path}${side}P3 P ${side}${path}_z s${path}_$side VDD $wp] \
            [list MG${path}${side}N4 N ${side}${path}_d ${side}${path}_z VSS $wn] \
            [list MG${path}${side}P4 P ${side}${path}_d ${side}${path}_z VDD $wp]
    }
    return $devices
}

# Return one resistor line; res_xhigh_po has its width in its name
proc ::dancap::cell::tco_rref::resistor {name model a b body w l} {
    if {[string match *xhigh* $model]} {
        return "X$name $a $b $body $model L=[::dancap::netlist::fmt $l]"
    }
    return "X$name $a $b $body $model W=[::dancap::netlist::fmt $w] L=[::dancap::netlist::fmt $l]"
}

# Write the tco_rref subcircuit from a sizing dict and return its text; with
# a path given, only that path's fine leg, its steering and its SEL switch
proc ::dancap::cell::tco_rref::netlist {sizing {only ""}} {
    set plan [plan $sizing]
    set lines [list "* tco_rref: switched reference paths, written by dancap_sizer netlist" \
        ".subckt tco_rref [join [dict get $plan ports]]"]
    if {$only ne ""} {
        if {$only ni {1 2 3}} {
            error "tco_rref: no path '$only' (known: 1, 2, 3)"
        }
        set lines [lreplace $lines 0 0 "* tco_rref: fine leg of path $only alone, written by dancap_sizer"]
    }
    foreach array [dict get $plan arrays] {
        if {$only ne ""} {
            if {[dict get $array path] != $only} continue
            dict set array bars [lsearch -all -inline -glob [dict get $array bars] "name R${only}f_*"]
        }
        lappend lines "* path [dict get $array path] array, dummies at both ends"
        foreach bar [dict get $array bars] {
            lappend lines [resistor [dict get $bar name] [dict get $array model] \
                [dict get $bar bottom] [dict get $bar top] [dict get $array body] \
                [dict get $array w] [dict get $bar l]]
        }
    }
    lappend lines "* switches and local inverters, one line per finger"
    foreach device [dict get $plan devices] {
        if {$only ne "" && ![regexp "^M(F|G|IS|S|ISEL)$only\[A-Zo_\]" [dict get $device name]]} continue
        for {set finger 1} {$finger <= [dict get $device nf]} {incr finger} {
            lappend lines [::dancap::netlist::mos [dict get $device name]_$finger [dict get $device model] \
                [dict get $device drain] [dict get $device gate] [dict get $device source] \
                [dict get $device body] [dict get $device w] [dict get $device l]]
        }
    }
    lappend lines ".ends tco_rref"
    return "[join $lines \n]\n"
}

# Return the nets that swing while a fine leg's top floats: the S inputs, their
# complements and every net of the steering gates but the supplies
proc ::dancap::cell::tco_rref::noisy {plan} {
    set nets {}
    foreach path {1 2 3} {
        lappend nets S$path s${path}_n
    }
    foreach device [dict get $plan devices] {
        if {![regexp {^MG\d} [dict get $device name]]} continue
        foreach key {drain gate source} {
            set net [dict get $device $key]
            if {$net ni {VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Return {guarded noisy}: the fine-leg tops and the nets that swing beside
# them, failing when a path's steering gates are not among the latter
proc ::dancap::cell::tco_rref::guards {plan} {
    set noisy [noisy $plan]
    set guarded {}
    foreach array [dict get $plan arrays] {
        set path [dict get $array path]
        if {"s${path}_on" ni $noisy || "s${path}_off" ni $noisy} {
            error "tco_rref layout: the steering gates of path $path are not among the noisy nets"
        }
        lappend guarded ft$path
    }
    return [list $guarded $noisy]
}

# Return {slots shields} for the risers: each net of wants (net and wanted
# slot index, taken in order) gets the free index nearest its wish, the
# higher one first on a tie. A guarded net is placed first on an index whose
# two neighbours are free too, and those become its shields.
proc ::dancap::cell::tco_rref::riser_slots {wants guarded} {
    dict for {net want} $wants {
        if {![string is integer -strict $want]} {
            error "riser slots: wanted slot '$want' of $net is no whole number"
        }
    }
    set order {}
    foreach net $guarded {
        if {[dict exists $wants $net]} {
            lappend order $net
        }
    }
    foreach net [dict keys $wants] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    set taken [dict create]
    set slots [dict create]
    set shields [dict create]
    foreach net $order {
        set want [dict get $wants $net]
        set flanked [expr {$net in $guarded}]
        for {set step 0} {1} {incr step} {
            set found ""
            foreach candidate [list [expr {$want + $step}] [expr {$want - $step}]] {
                set free 1
                foreach index [expr {$flanked ? [list [expr {$candidate - 1}] $candidate [expr {$candidate + 1}]] : $candidate}] {
                    if {[dict exists $taken $index]} {
                        set free 0
                    }
                }
                if {$free} {
                    set found $candidate
                    break
                }
            }
            if {$found ne ""} break
        }
        dict set taken $found $net
        dict set slots $net $found
        if {$flanked} {
            dict set taken [expr {$found - 1}] $net
            dict set taken [expr {$found + 1}] $net
            dict set shields $net [list [expr {$found - 1}] [expr {$found + 1}]]
        }
    }
    return [list $slots $shields]
}

# Return whether a track's intervals hold no noisy net within reach of low to high
proc ::dancap::cell::tco_rref::quiet_near {track low high noisy reach} {
    foreach other $track {
        lassign $other net from to
        if {$net in $noisy && $from < $high + $reach && $to > $low - $reach} {
            return 0
        }
    }
    return 1
}

# Return {count indices}: the tracks of a channel's intervals {net low high},
# each stacked onto the lowest track where it clears the last one by gap.
# A guarded net goes only where no noisy net lies on the track below or above
# within reach of its interval; a new track is put in where there is none,
# the highest such place taken, and an error raised if there is none at all.
proc ::dancap::cell::tco_rref::pack_tracks {entries gap guarded noisy reach} {
    foreach entry $entries {
        lassign $entry net low high
        if {[llength $entry] != 3 || ![string is double -strict $low] || ![string is double -strict $high] || $high < $low} {
            error "track packing: interval '$entry' is not a net with a low and a high end"
        }
    }
    # stack the other nets first
    set tracks {}
    foreach entry [lsort -real -index 1 $entries] {
        if {[lindex $entry 0] in $guarded} continue
        set low [lindex $entry 1]
        set placed 0
        for {set track 0} {$track < [llength $tracks]} {incr track} {
            set last [lindex $tracks $track end]
            if {[lindex $last 2] + $gap <= $low} {
                lset tracks $track [linsert [lindex $tracks $track] end $entry]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $entry]
        }
    }

    # guarded nets on a free stretch between quiet neighbours, else on a new track
    foreach entry [lsort -real -index 1 $entries] {
        lassign $entry net low high
        if {$net ni $guarded} continue
        set count [llength $tracks]
        set placed 0
        for {set track [expr {$count - 1}]} {$track >= 0} {incr track -1} {
            set clear 1
            foreach other [lindex $tracks $track] {
                if {[lindex $other 1] < $high + $gap && [lindex $other 2] + $gap > $low} {
                    set clear 0
                }
            }
            if {!$clear} continue
            if {$track > 0 && ![quiet_near [lindex $tracks $track-1] $low $high $noisy $reach]} continue
            if {$track < $count - 1 && ![quiet_near [lindex $tracks $track+1] $low $high $noisy $reach]} continue
            lset tracks $track [lsort -real -index 1 [linsert [lindex $tracks $track] end $entry]]
            set placed 1
            break
        }
        if {$placed} continue
        for {set place $count} {$place >= 0} {incr place -1} {
            if {$place > 0 && ![quiet_near [lindex $tracks $place-1] $low $high $noisy $reach]} continue
            if {$place < $count && ![quiet_near [lindex $tracks $place] $low $high $noisy $reach]} continue
            set tracks [linsert $tracks $place [list $entry]]
            set placed 1
            break
        }
        if {!$placed} {
            error "track packing: no track for $net without a noisy neighbour"
        }
    }

    set indices [dict create]
    for {set track 0} {$track < [llength $tracks]} {incr track} {
        foreach entry [lindex $tracks $track] {
            dict set indices [lindex $entry 0] $track
        }
    }
    return [list [llength $tracks] $indices]
}

# Draw tco_rref in Magic and return its LEF
proc ::dancap::cell::tco_rref::draw {design sizing outdir} {
    variable drawing
    set plan [plan $sizing]
    lassign [guards $plan] guarded noisy
    set helpers {}
    foreach name {riser_slots quiet_near pack_tracks} {
        lappend helpers [list proc $name [info args [namespace current]::$name] [info body [namespace current]::$name]]
    }
    set mirrored [lmap array [dict get $plan arrays] {string cat MF [dict get $array path] C}]
    return [::dancap::magic::draw tco_rref [list plan $plan guarded $guarded noisy $noisy \
        mirrored $mirrored helpers [join $helpers \n]] $drawing $outdir]
}

namespace eval ::dancap::cell::tco_rref {
    # toggle bench: whole cycles of the fine leg, the edge of the ideal source
    # ahead of the two-inverter gate that drives S in the balance network, and
    # the time step, s
    variable toggle {cycles 4 edge 100e-12 step 0.05e-9}
}

# Return the ngspice deck and its figures that toggle the fine leg of one path
# of the cell for whole cycles of two periods, with V_FB and V_BUF held at
# VDD/4, every static leg off and the far ends at VSS (sel 0) or VDD (sel 1).
# It holds S low and then high for a window each to read the static currents.
proc ::dancap::cell::tco_rref::toggle_deck {design sizing corner temp path sel {netlist ""}} {
    variable toggle
    if {$path ni {1 2 3}} {
        error "tco_rref toggle bench: no path '$path' (known: 1, 2, 3)"
    }
    if {$sel ni {0 1}} {
        error "tco_rref toggle bench: SEL must be 0 or 1, not '$sel'"
    }
    if {$netlist eq ""} {
        set netlist [netlist $sizing]
    }
    set pd {}
    foreach {line name} [regexp -all -inline -line -nocase "^x(\\S+)\\s.*\\y[::dancap::kit::device pd]\\y" $netlist] {
        lappend pd dut.x$name
    }
    set vdd [dict get $design vdd]
    set period [::dancap::design::period $design]
    set cycles [dict get $toggle cycles]
    set edge [dict get $toggle edge]
    set cycle [expr {2 * $period}]

    # times: low window, high window, then the cycles from start, each high first
    set low_from [expr {2 * $period}]
    set low_to [expr {4 * $period}]
    set high_at $low_to
    set high_from [expr {5 * $period}]
    set high_to [expr {7 * $period}]
    set start [expr {8 * $period}]
    set from [expr {$start - $period / 2}]
    set to [expr {$from + $cycles * $cycle}]
    set points [list 0 0 $high_at 0 [expr {$high_at + $edge}] $vdd $high_to $vdd [expr {$high_to + $edge}] 0]
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {$start + $k * $cycle}]
        set fall [expr {$rise + $period}]
        lappend points $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
    }
    set wave [join [lmap value $points {format %.6g $value}]]

    # drive S as the balance network does, through a gate of two driver inverters
    set driver [dict get $sizing driver]
    set nfet [::dancap::kit::device nfet]
    set pfet [::dancap::kit::device pfet]
    set nets {}
    foreach port [ports $sizing] {
        switch -regexp -matchvar match -- $port {
            {^VDD$} { lappend nets vdd }
            {^VSS$} { lappend nets 0 }
            {^VFB$} { lappend nets vfb }
            {^VBUF$} { lappend nets vbuf }
            {^S(\d)$} { lappend nets [expr {[lindex $match 1] == $path ? "s" : 0}] }
            {^SEL\d$} { lappend nets [expr {$sel ? "vdd" : 0}] }
            default { lappend nets 0 }
        }
    }
    set lines [list "* tco_rref toggle bench, path $path, SEL $sel, $corner at $temp C" \
        [::dancap::kit::models [dict get $design kit] $corner] ".temp $temp" \
        ".option reltol=1e-5" $netlist \
        "Vdd vdd 0 $vdd" "Vfb vfb 0 [expr {$vdd / 4.0}]" "Vbuf vbuf 0 [expr {$vdd / 4.0}]" \
        "Vin in 0 PWL($wave)" \
        [::dancap::netlist::mos GN1 $nfet mid in 0 0 [dict get $driver wn] [dict get $driver l]] \
        [::dancap::netlist::mos GP1 $pfet mid in vdd vdd [dict get $driver wp] [dict get $driver l]] \
        [::dancap::netlist::mos GN2 $nfet s mid 0 0 [dict get $driver wn] [dict get $driver l]] \
        [::dancap::netlist::mos GP2 $pfet s mid vdd vdd [dict get $driver wp] [dict get $driver l]] \
        "Xdut [join $nets] tco_rref" \
        "* rref_pd_model: the run clears the series resistance of the res_generic_pd body diodes" \
        ".control" {*}[::dancap::resistors::clear_pd $pd] [format "tran %g %.6g 0 %g" [dict get $toggle step] $to [dict get $toggle step]] \
        [format "meas tran q integ i(vfb) from=%.6g to=%.6g" $from $to] \
        [format "meas tran il avg i(vfb) from=%.6g to=%.6g" $low_from $low_to] \
        [format "meas tran ih avg i(vfb) from=%.6g to=%.6g" $high_from $high_to] \
        [format "meas tran bq integ i(vbuf) from=%.6g to=%.6g" $from $to] \
        [format "meas tran bil avg i(vbuf) from=%.6g to=%.6g" $low_from $low_to] \
        [format "meas tran bih avg i(vbuf) from=%.6g to=%.6g" $high_from $high_to]]
    set figures {q il ih bq bil bih}
    for {set k 1} {$k <= $cycles} {incr k} {
        set crossing [expr {$k + 1}]
        lappend lines [format "meas tran on$k trig v(s) val=%g rise=$crossing targ v(s) val=%g fall=$crossing" \
            [expr {$vdd / 2}] [expr {$vdd / 2}]]
        lappend figures on$k
    }
    foreach figure $figures {
        lappend lines "echo \"dancap $figure = \$&$figure\""
    }
    lappend lines ".endc" ".end"
    set deck "[join $lines \n]\n"
    return [list $deck $figures]
}

# Return the charge that one cycle of the fine leg takes out of V_FB beyond
# its static currents, C, from the toggle bench's figures: the integral of
# i(Vfb) over whole cycles against the high current over the time S is high
# and the low current over the rest. With node vbuf, the same for V_BUF.
proc ::dancap::cell::tco_rref::toggle_charge {figures cycles cycle {node vfb}} {
    set prefix [dict get {vfb "" vbuf b} $node]
    foreach name {q il ih} {
        if {![dict exists $figures $prefix$name] || ![string is double -strict [dict get $figures $prefix$name]]} {
            error "tco_rref toggle charge: figure '$prefix$name' is missing or no number"
        }
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "tco_rref toggle charge: '$cycles' is no whole number of cycles"
    }
    set high 0.0
    for {set k 1} {$k <= $cycles} {incr k} {
        if {![dict exists $figures on$k] || ![string is double -strict [dict get $figures on$k]]} {
            error "tco_rref toggle charge: high time 'on$k' is missing or no number"
        }
        set on [dict get $figures on$k]
        if {$on <= 0 || $on >= $cycle} {
            error "tco_rref toggle charge: high time $on s of cycle $k lies outside the cycle of $cycle s"
        }
        set high [expr {$high + $on}]
    }
    # i(Vfb) is the current into the source from V_FB, so what leaves V_FB is its negative
    set static [expr {-$high * [dict get $figures ${prefix}ih] - ($cycles * $cycle - $high) * [dict get $figures ${prefix}il]}]
    return [expr {(-[dict get $figures ${prefix}q] - $static) / $cycles}]
}

# Run the toggle bench of one path and return the charge per cycle taken out
# of V_FB and out of V_BUF, C
proc ::dancap::cell::tco_rref::toggle_run {design sizing corner temp path sel {netlist ""} {name ""}} {
    variable toggle
    lassign [toggle_deck $design $sizing $corner $temp $path $sel $netlist] deck figures
    if {$name eq ""} {
        set name rref-toggle-$path-$sel-$corner-$temp
    }
    set found [::dancap::runner::run $name $deck $figures]
    set cycle [expr {2 * [::dancap::design::period $design]}]
    return [list [toggle_charge $found [dict get $toggle cycles] $cycle vfb] \
        [toggle_charge $found [dict get $toggle cycles] $cycle vbuf]]
}

# Run the toggle bench of every path's fine leg at a corner and temperature, far
# ends at VSS, and return {path {vfb vbuf}}: the charge per cycle out of V_FB and V_BUF, C
proc ::dancap::cell::tco_rref::bench {design sizing corner temp {netlist ""}} {
    set result [dict create]
    foreach path {1 2 3} {
        set charges [toggle_run $design $sizing $corner $temp $path 0 $netlist]
        ::dancap::say [format "rref bench: path %d at %s, %s C: %+.3f fC out of V_FB, %+.3f fC out of V_BUF a cycle" \
            $path $corner $temp {*}[lmap q $charges {expr {1e15 * $q}}]]
        dict set result $path $charges
    }
    return $result
}
