# tco_bal: balance network

namespace eval ::dancap::cell::tco_bal {
    # the blocks, in netlist order
    variable blocks {tco_scr tco_cfb tco_rref tco_vref tco_buf tco_bias}

    # Drawing run inside Magic once cell, sizing, placed, gates and outer are
    # set. tco_rref stands on top and brings its ports out on its left side,
    # where a fan of metal2 joins them to a column of switch drivers at the
    # cell's left edge. The other blocks hang below a channel of metal3
    # tracks, one per net, and lead their ports up to it. A block may stand
    # under another and lead its ports up beside it.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set grid $::dancap::draw::grid
        set space [rule mmetal_spacing]
        set wire [rule wire]
        set half_wire [expr {$wire / 2}]
        set rail_half [rule rail_half]
        set tap_half [rule tap_half]
        set contact [rule contact_size]
        set column_half [expr {$contact / 2 + 0.03}]

        # Set the routing pitches and clearances
        set track_half 0.25
        set rail_width 1.2
        set track_gap 0.3
        set drop_pitch 0.8
        set fan_pitch 0.46
        set riser_pitch 0.6
        set upper_pitch 0.7
        set out 0.6
        set margin 2.0
        set block_gap 1.4
        set lower_margin 1.2
        set upper_margin 1.0
        set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
        set names {metal1 m1 metal2 m2 metal3 m3 metal4 m4}

        # Set the blocks under the channel, left to right, and the channel's
        # nets from top to bottom; VBUF and VSS flank VFB. The phase clocks
        # leave tco_scr on metal1 for the left edge and stay out of the channel.
        set lower {
            tco_bias {flip 1 under tco_scr}
            tco_scr {flip 1}
            tco_buf {flip 1}
            tco_cfb {flip 0}
            tco_vref {flip 0}
        }
        set channel_nets {VDD EN VREF ibias VBUF VFB VSS}
        set edge_nets {PHA PHB}


        # Return 1 when no paint of a layer lies in an area, but for the net
        # under a label
        proc free {label layer x0 y0 x1 y1} {
            if {$x1 - $x0 < 0.001 || $y1 - $y0 < 0.001} {
                return 1
            }
            rect_box $x0 $y0 $x1 $y1
            select clear
            select area $layer
            rect_box {*}$label
            select less net
            set found [select bbox]
            select clear
            return [expr {$found eq {0 0 1 1}}]
        }

        # Step from a layer to metal2 with a via stack at a point
        proc stack {layer x y} {
            switch -- $layer {
                m1 { via1 $x $y }
                m2 { }
                m3 { via2 $x $y }
                m4 { via3 $x $y; via2 $x $y }
                default { error "no via stack from $layer" }
            }
        }

        # Draw a wire of a layer at least its least width
        proc wire_rect {layer x0 y0 x1 y1} {
            set least [expr {$layer eq "m3" || $layer eq "m4" ? 0.3 : 0.26}]
            if {abs($x1 - $x0) < $least} {
                set middle [expr {($x0 + $x1) / 2}]
                set x0 [expr {$middle - $least / 2}]
                set x1 [expr {$middle + $least / 2}]
            }
            if {abs($y1 - $y0) < $least} {
                set middle [expr {($y0 + $y1) / 2}]
                set y0 [expr {$middle - $least / 2}]
                set y1 [expr {$middle + $least / 2}]
            }
            rect $layer $x0 $y0 $x1 $y1
        }

        # Draw a metal2 vertical at x between two heights and record it
        proc vertical {net x y0 y1} {
            rect m2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
            lappend ::verticals [list $net $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }

        # Load a block and turn it upside down where asked
        proc load_block {block flip far} {
            if {![file exists $block.mag]} {
                error "no layout of $block: run 'dancap_sizer layout $block' first"
            }
            box values [u $far] [u 5000.0] [u $far] [u 5000.0]
            getcell $block
            identify X$block
            select clear
            select cell X$block
            if {$flip} {
                upsidedown
            }
            expand
            select clear
        }

        # Load every block far from the cell, clear of the gate row drawn below
        set connected [dict create]
        set far 5000.0
        foreach {block connections} $placed {
            set flip [expr {[dict exists $lower $block] ? [dict get $lower $block flip] : 0}]
            load_block $block $flip $far
            dict set connected $block $connections
            set far [expr {$far + 1000.0}]
        }
        set before [cellname list allcells]

        # Set the gate column's cross-section, N diffusion tops at gy. The
        # gates are drawn as a row along x and turned clockwise about the
        # origin, so that row y becomes cell x and row x becomes cell -y.
        set driver [dict get $sizing driver]
        set hold [dict get $sizing hold]
        set widest_n [expr {max([dict get $driver wn], [dict get $hold w])}]
        set n_band -0.21
        set band_half 0.13
        set y_in 0.75
        set y_mid 1.23
        set y_en 1.71
        set y_out 2.19
        set p_bottom 3.25
        set p_band [expr {$p_bottom + 0.21}]
        set vss_local [expr {-$widest_n - 0.55}]
        set vdd_local [expr {$p_bottom + [dict get $driver wp] + 0.55}]
        set well_top [expr {$vdd_local + $tap_half + 0.25}]
        set input_end [expr {$vss_local - $rail_half - 0.3}]
        set gy [expr {-$input_end}]
        set column_right [expr {$gy + $well_top}]

        # Set the fan's places, left to right: the column's supply, VREF and
        # VFB risers, the gated controls, then the SEL and EN drops on metal3
        set riser_x [dict create]
        set x [expr {$column_right + 0.2}]
        foreach net {VDD VSS VREF VFB} {
            dict set riser_x $net $x
            set x [expr {$x + $riser_pitch}]
        }
        set x [expr {$x - $riser_pitch + $fan_pitch}]
        set fan_x {}
        foreach gate $gates {
            lappend fan_x $x
            set x [expr {$x + $fan_pitch}]
        }
        set upper_x [dict create]
        foreach net {SEL1 SEL2 SEL3 EN} {
            dict set upper_x $net $x
            set x [expr {$x + $upper_pitch}]
        }
        set vdd_x $x

        # Place tco_rref with its VDD label over the last place
        lassign [bounds Xtco_rref] rx0 ry0 rx1 ry1
        set vdd_box [label_box Xtco_rref VDD]
        shift Xtco_rref [expr {$vdd_x - ([lindex $vdd_box 0] + [lindex $vdd_box 2]) / 2}] [expr {-$ry0}]
        lassign [bounds Xtco_rref] rx0 ry0 rx1 ry1
        set rref_labels [dict create]
        foreach {port net} [dict get $connected tco_rref] {
            set found [label_box Xtco_rref $port]
            if {abs([lindex $found 0] - $rx0) > 0.01} {
                error "tco_rref: port $port is not on its left side"
            }
            dict set rref_labels $net $found
        }

        # Order the gates as their controls stand on tco_rref, highest first
        set order {}
        foreach gate $gates {
            lassign $gate in gated
            if {![dict exists $rref_labels $gated]} {
                error "tco_rref has no port on $gated"
            }
            lassign [dict get $rref_labels $gated] - y0 - y1
            lappend order [list $gate [expr {($y0 + $y1) / 2}]]
        }
        set gates [lmap item [lsort -real -decreasing -index 1 $order] {lindex $item 0}]

        # List the devices: name row slot width gate left right
        set devices {}
        set slot 0
        foreach gate $gates {
            lassign $gate in gated
            set tag [string map {[ _ ] {}} $in]
            set mid ${gated}_n
            set x x$tag
            lappend devices \
                [list MG${tag}B N $slot wn EN VSS $x] [list MG${tag}D P $slot wp EN VDD $mid] \
                [list MG${tag}A N [expr {$slot + 1}] wn $in $x $mid] [list MG${tag}C P [expr {$slot + 1}] wp $in $mid VDD] \
                [list MG${tag}N N [expr {$slot + 2}] wn $mid VSS $gated] [list MG${tag}P P [expr {$slot + 2}] wp $mid VDD $gated]
            incr slot 3
        }
        set inverter_slot $slot
        set hold_slot [expr {$slot + 1}]
        lappend devices [list MENN N $inverter_slot wn EN VSS en_n] [list MENP P $inverter_slot wp EN VDD en_n] \
            [list MHOLD N $hold_slot hold en_n VFB VREF]

        # Generate each device apart and measure it
        set measured [dict create]
        set scratch -2000.0
        foreach entry $devices {
            lassign $entry name row slot size gate left right
            set model [expr {$row eq "N" ? "nfet" : "pfet"}]
            set width [expr {$size eq "hold" ? [dict get $hold w] : [dict get $driver $size]}]
            set length [expr {$size eq "hold" ? [dict get $hold l] : [dict get $driver l]}]
            set top [expr {$row eq "N"}]
            box values [u $scratch] [u -2000.0] [u $scratch] [u -2000.0]
            magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name \
                w $width l $length nf 1 guard 0 topc $top botc [expr {!$top}]
            set area [list [expr {$scratch - 3}] -2003.0 [expr {$scratch + 3}] -1997.0]
            lassign [extent [string index $model 0]diff $area] x0 y0 x1 y1
            lassign [extent [string index $model 0]diffc $area] c0 - c1
            lassign [extent polycont $area] p0 g0 p1 g1
            dict set measured $name [list $x0 $y0 $x1 $y1 $c0 $c1 $p0 $g0 $p1 $g1]
            set scratch [expr {$scratch + 20.0}]
        }

        # Set the row's start so that every gated output stands above its
        # control's label on tco_rref
        set pitch 1.1
        set start 0.0
        set index 0
        foreach gate $gates {
            lassign $gate in gated
            set tag [string map {[ _ ] {}} $in]
            lassign [dict get $measured MG${tag}N] - - - - - - p0 - p1 -
            set reach [expr {(3 * $index + 2) * $pitch + ($p1 - $p0) / 2 + 0.06 + $space + $half_wire}]
            lassign [dict get $rref_labels $gated] - y0 - y1
            set start [expr {max($start, $y1 + 0.6 + $reach)}]
            incr index
        }
        set gx [expr {-$start}]

        # Move each device to its slot
        set geometry [dict create]
        foreach entry $devices {
            lassign $entry name row slot size gate left right
            lassign [dict get $measured $name] x0 y0 x1 y1 c0 c1 p0 g0 p1 g1
            set x [expr {$gx + $slot * $pitch}]
            set dy [expr {$row eq "N" ? $gy - $y1 : $gy + $p_bottom - $y0}]
            shift $name [expr {$x - ($x0 + $x1) / 2}] $dy
            dict set geometry $name [dict create row $row x $x bottom [expr {$y0 + $dy}] top [expr {$y1 + $dy}] \
                offset [expr {($c1 - $c0 - $contact) / 2}] gate_y [expr {($g0 + $g1) / 2 + $dy}] \
                pad_x [expr {($p1 - $p0) / 2 + 0.06}] slot $slot gate $gate left $left right $right]
        }
        proc at {name key} {
            return [dict get $::geometry $name $key]
        }
        proc side {name which} {
            set sign [expr {$which eq "left" ? -1 : 1}]
            return [expr {[at $name x] + $sign * [at $name offset]}]
        }
        proc bar {row first second} {
            set middle [expr {$row eq "N" ? $::gy + $::n_band : $::gy + $::p_band}]
            rect m1 [expr {min($first, $second) - $::column_half}] [expr {$middle - $::band_half}] \
                [expr {max($first, $second) + $::column_half}] [expr {$middle + $::band_half}]
        }
        proc extend {name which y} {
            set x [side $name $which]
            set from [expr {$y < [at $name bottom] ? [at $name bottom] : [at $name top]}]
            rect m1 [expr {$x - $::column_half}] $from [expr {$x + $::column_half}] $y
        }
        # Return the x of a metal1 strip beside a gate pad, towards a side
        proc beside {name which} {
            set sign [expr {$which eq "left" ? -1 : 1}]
            return [expr {[at $name x] + $sign * ([at $name pad_x] + $::space + $::half_wire)}]
        }
        proc strip {x y0 y1} {
            rect m1 [expr {$x - $::half_wire}] [expr {min($y0, $y1)}] [expr {$x + $::half_wire}] [expr {max($y0, $y1)}]
        }
        proc level {value} {
            return [expr {$::gy + $value}]
        }
        set vss_y [level $vss_local]
        set vdd_y [level $vdd_local]
        set bottom_edge [level $input_end]

        # Wire each gate
        set risers {}
        set inputs {}
        set en_x {}
        foreach gate $gates {
            lassign $gate in gated
            set tag [string map {[ _ ] {}} $in]
            foreach {n p} [list MG${tag}B MG${tag}D MG${tag}A MG${tag}C MG${tag}N MG${tag}P] {
                strip [at $n x] [at $n gate_y] [at $p gate_y]
            }
            # Tie the sources to the rails and join the NAND's series node and the PMOS drains
            extend MG${tag}B left $vss_y
            extend MG${tag}N left $vss_y
            extend MG${tag}D left $vdd_y
            extend MG${tag}C right $vdd_y
            extend MG${tag}P left $vdd_y
            bar N [side MG${tag}B right] [side MG${tag}A left]
            bar P [side MG${tag}D right] [side MG${tag}C left]

            # Join the NAND output from both rows to the inverter gate
            set p_stub [expr {([at MG${tag}D x] + [at MG${tag}C x]) / 2}]
            # Keep the PMOS stub narrow where it passes between the drain columns
            rect m1 [expr {$p_stub - 0.07}] [expr {[level $y_mid] - 0.16}] [expr {$p_stub + 0.07}] [level $p_band]
            set n_stub [beside MG${tag}A right]
            strip $n_stub [level $n_band] [expr {[level $y_mid] + 0.16}]
            bar N [side MG${tag}A right] $n_stub
            rect m1 $n_stub [expr {[level $y_mid] - $half_wire}] [expr {[at MG${tag}N x] + $half_wire}] [expr {[level $y_mid] + $half_wire}]
            via1 $p_stub [level $y_mid]
            via1 $n_stub [level $y_mid]
            rect m2 [expr {$p_stub - 0.16}] [expr {[level $y_mid] - 0.13}] [expr {$n_stub + 0.16}] [expr {[level $y_mid] + 0.13}]

            # Join the inverter's drains and mark the gated control's riser
            set out_x [beside MG${tag}N right]
            strip $out_x [expr {[level $n_band] - $band_half}] [expr {[level $p_band] + $band_half}]
            bar N [side MG${tag}N right] $out_x
            bar P [side MG${tag}P right] $out_x
            via1 $out_x [level $y_out]
            lappend risers [list $gated $out_x [level $y_out]]

            # Land EN and lead the input to the row's lower edge
            via1 [at MG${tag}B x] [level $y_en]
            lappend en_x [at MG${tag}B x]
            set x [at MG${tag}A x]
            via1 $x [level $y_in]
            rect m2 [expr {$x - 0.13}] $bottom_edge [expr {$x + 0.13}] [level $y_in]
            lappend inputs [list $in $x]
        }

        # Wire the EN inverter and the hold switch
        strip [at MENN x] [at MENN gate_y] [at MENP gate_y]
        extend MENN left $vss_y
        extend MENP left $vdd_y
        set en_n_x [beside MENN right]
        strip $en_n_x [expr {[level $n_band] - $band_half}] [expr {[level $p_band] + $band_half}]
        bar N [side MENN right] $en_n_x
        bar P [side MENP right] $en_n_x
        via1 [at MENN x] [level $y_en]
        lappend en_x [at MENN x]
        strip [at MHOLD x] [at MHOLD gate_y] [expr {[level $y_out] + $half_wire}]
        rect m1 $en_n_x [expr {[level $y_out] - $half_wire}] [at MHOLD x] [expr {[level $y_out] + $half_wire}]
        set hold_bottom [at MHOLD bottom]
        set hold_top [at MHOLD top]
        set vfb_y [expr {$hold_bottom + 0.25 * ($hold_top - $hold_bottom)}]
        set vref_y [expr {$hold_bottom + 0.75 * ($hold_top - $hold_bottom)}]
        if {$vref_y - $vfb_y < 0.4} {
            error "the hold switch is too narrow for its two vias"
        }
        via1 [side MHOLD left] $vfb_y
        via1 [side MHOLD right] $vref_y
        # Step the VREF riser right, clear of the VFB one
        set vref_x [expr {[side MHOLD right] + $drop_pitch}]
        rect m2 [side MHOLD right] [expr {$vref_y - 0.13}] [expr {$vref_x + 0.13}] [expr {$vref_y + 0.13}]
        lappend risers [list VFB [side MHOLD left] $vfb_y] [list VREF $vref_x $vref_y]

        # Draw the EN track and mark the EN and supply risers
        set en_left [expr {$gx - 1.5 * $pitch}]
        rect m2 [expr {$en_left - 0.13}] [expr {[level $y_en] - 0.13}] [expr {[lindex $en_x end] + 0.16}] [expr {[level $y_en] + 0.13}]
        lappend risers [list EN $en_left [level $y_en]]
        set row_end [expr {$gx + $hold_slot * $pitch + [at MHOLD offset] + 2 * $drop_pitch}]
        via1 $row_end $vss_y
        lappend risers [list VSS $row_end $vss_y]
        via1 [expr {$row_end + $drop_pitch}] $vdd_y
        lappend risers [list VDD [expr {$row_end + $drop_pitch}] $vdd_y]

        # Draw the wells, taps and rails of the gate row
        set rail_left [expr {$en_left - 1.0}]
        set rail_right [expr {$row_end + $drop_pitch + 1.0}]
        rect nwell $rail_left [level 1.4] $rail_right [level $well_top]
        tap nsd nsc $rail_left $rail_right $vdd_y
        tap psd psc $rail_left $rail_right $vss_y

        # Turn the row into the column: its paint first, then each device
        rect_box [expr {$rail_left - 1.0}] [expr {$bottom_edge - 0.5}] [expr {$rail_right + 1.0}] [level [expr {$well_top + 0.5}]]
        select clear
        select area
        clockwise 90 -origin
        select clear
        foreach entry $devices {
            select cell [lindex $entry 0]
            clockwise 90 -origin
            select clear
        }
        proc turn {x y} {
            return [list $y [expr {-$x}]]
        }
        set column_bottom [expr {-$rail_right}]
        if {$column_bottom < 0.5} {
            error "the gate column reaches below tco_rref"
        }

        # Set the channel's tracks under tco_rref
        set track_y [dict create]
        set track_w [dict create]
        set y [expr {-$upper_margin}]
        foreach net $channel_nets {
            set width [expr {$net in {VDD VSS} ? $rail_width : 2 * $track_half}]
            dict set track_y $net [expr {$y - $width / 2}]
            dict set track_w $net $width
            set y [expr {$y - $width - $track_gap}]
        }
        set channel_bottom [expr {$y + $track_gap}]
        set lower_top [expr {$channel_bottom - $lower_margin}]
        set verticals {}
        set reach [dict create]
        proc land {net x} {
            set to [dict get $::track_y $net]
            via2 $x $to
            dict lappend ::reach $net $x
            return $to
        }

        # Join each gated control: a lead out of tco_rref, a vertical in its
        # place in the fan and the column's riser across
        set places [lreverse $fan_x]
        set index 0
        foreach gate $gates {
            lassign $gate in gated
            set x [lindex $places $index]
            lassign [dict get $rref_labels $gated] lx0 ly0 lx1 ly1
            set match [lsearch -exact -index 0 -inline $risers $gated]
            lassign [turn [lindex $match 1] [lindex $match 2]] ox oy
            rect m2 [expr {$x - 0.13}] $ly0 $lx1 $ly1
            rect m2 [expr {$x - 0.13}] $ly0 [expr {$x + 0.13}] [expr {$oy + 0.13}]
            rect m2 $ox [expr {$oy - 0.13}] [expr {$x + 0.13}] [expr {$oy + 0.13}]
            incr index
        }

        # Lead VFB, VBUF and VSS of tco_rref down to the channel from the
        # places nearest it, below the controls that share those places
        set lowest [tcl::mathfunc::min {*}[lmap gate $gates {lindex [dict get $rref_labels [lindex $gate 1]] 1}]]
        foreach net {VFB VBUF VSS} x [lrange $places 0 2] {
            lassign [dict get $rref_labels $net] lx0 ly0 lx1 ly1
            if {$ly1 + 0.5 > $lowest} {
                error "tco_rref: $net stands among the gated controls"
            }
            rect m2 [expr {$x - 0.13}] $ly0 $lx1 $ly1
            vertical $net $x $ly1 [land $net $x]
        }

        # Lead the SEL ports over to metal3 and up to the top edge
        set top_pins [dict create]
        foreach net {SEL1 SEL2 SEL3} {
            set x [dict get $upper_x $net]
            lassign [dict get $rref_labels $net] lx0 ly0 lx1 ly1
            set cy [expr {($ly0 + $ly1) / 2}]
            rect m2 [expr {$x - 0.185}] $ly0 $lx1 $ly1
            via2 $x $cy
            rect m3 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] $ry1
            dict set top_pins $net [list [expr {$x - 0.15}] [expr {$ry1 - 0.5}] [expr {$x + 0.15}] $ry1]
        }

        # Run VDD of tco_rref straight down on metal3 into the top track
        lassign [dict get $rref_labels VDD] lx0 ly0 lx1 ly1
        set cy [expr {($ly0 + $ly1) / 2}]
        via2 $vdd_x $cy
        rect m3 [expr {$vdd_x - 0.15}] [dict get $track_y VDD] [expr {$vdd_x + 0.15}] $cy
        dict lappend reach VDD $vdd_x

        # Lead the column's EN over the fan and down on metal3
        set match [lsearch -exact -index 0 -inline $risers EN]
        lassign [turn [lindex $match 1] [lindex $match 2]] ox oy
        set x [dict get $upper_x EN]
        rect m2 $ox [expr {$oy - 0.13}] [expr {$x + 0.185}] [expr {$oy + 0.13}]
        via2 $x $oy
        rect m3 [expr {$x - 0.15}] -0.45 [expr {$x + 0.15}] $oy
        via2 $x -0.45
        vertical EN $x -0.45 [land EN $x]

        # Lead the column's supply, VREF and VFB risers down beside it
        foreach net {VDD VSS VREF VFB} {
            set match [lsearch -exact -index 0 -inline $risers $net]
            lassign [turn [lindex $match 1] [lindex $match 2]] ox oy
            set x [dict get $riser_x $net]
            rect m2 $ox [expr {$oy - 0.13}] [expr {$x + 0.13}] [expr {$oy + 0.13}]
            vertical $net $x $oy [land $net $x]
        }

        # Place the lower blocks, each led out from its ports
        set edge_pins [dict create]
        set floor 1.0
        set clear_right 0.0
        foreach {block spec} $lower {
            lassign [bounds X$block] bx0 by0 bx1 by1
            set top $lower_top
            if {[dict exists $spec under]} {
                lassign [bounds X[dict get $spec under]] ax0 ay0 ax1 ay1
                set top [expr {$lower_top - ($ay1 - $ay0) - $margin}]
            }
            shift X$block [expr {$floor - $bx0}] [expr {$top - $by1}]
            lassign [bounds X$block] bx0 by0 bx1 by1
            set layers [label_layers $block]

            # Find each port's label and the shortest free path to the
            # channel: straight up, or out of a side and up beside the block
            set found {}
            set lefts 0
            foreach {port net} [dict get $connected $block] {
                if {![dict exists $layers $port]} {
                    error "$block has no label of port $port"
                }
                set layer [dict get $names [dict get $layers $port]]
                lassign [label_box X$block $port] lx0 ly0 lx1 ly1
                set gap [dict get $spacing $layer]
                set rise [expr {$by1 - $ly1}]
                set ways [lsort -real -index 1 [list \
                    [list left [expr {$lx0 - $bx0 + $rise + 0.01}] [list $bx0 [expr {$ly0 - $gap}] [expr {$lx0 - 0.005}] [expr {$ly1 + $gap}]]] \
                    [list right [expr {$bx1 - $lx1 + $rise + 0.01}] [list [expr {$lx1 + 0.005}] [expr {$ly0 - $gap}] $bx1 [expr {$ly1 + $gap}]]] \
                    [list up $rise [list [expr {$lx0 - $gap}] [expr {$ly1 + 0.005}] [expr {$lx1 + $gap}] $by1]]]]
                if {$net in $edge_nets} {
                    set ways [lsearch -all -inline -not -index 0 $ways up]
                }
                set way ""
                foreach candidate $ways {
                    if {[free [list $lx0 $ly0 $lx1 $ly1] $layer {*}[lindex $candidate 2]]} {
                        set way [lindex $candidate 0]
                        break
                    }
                }
                if {$way eq ""} {
                    error "$block: port $port on $layer has no free path to a side of the block"
                }
                if {$net in $edge_nets} {
                    if {$layer ne "m1"} {
                        error "$block: port $port must leave a side on metal1 to reach the left edge"
                    }
                    set way edge_$way
                }
                if {$way eq "left"} {
                    incr lefts
                }
                lappend found [dict create block $block port $port net $net layer $layer way $way \
                    x0 $lx0 y0 $ly0 x1 $lx1 y1 $ly1]
            }

            # Shift the block right to leave room for the drops on its left
            if {$lefts > 0} {
                set shift_x [expr {$out + ($lefts - 1) * $drop_pitch}]
                shift X$block $shift_x 0.0
                set found [lmap pin $found {
                    dict set pin x0 [expr {[dict get $pin x0] + $shift_x}]
                    dict set pin x1 [expr {[dict get $pin x1] + $shift_x}]
                    set pin
                }]
                set bx0 [expr {$bx0 + $shift_x}]
                set bx1 [expr {$bx1 + $shift_x}]
            }

            # Give the side drops their places, the highest port nearest the block
            set rights 0
            foreach side {left right} {
                set order [lsort -real -decreasing -index 1 [lmap pin $found {
                    expr {[dict get $pin way] in [dict get {left left right {right edge_right}} $side] ? [list $pin [dict get $pin y0]] : [continue]}
                }]]
                set index 0
                foreach item $order {
                    set pin [lindex $item 0]
                    incr index
                    if {$side eq "left"} {
                        set x [expr {$bx0 - $out - ($index - 1) * $drop_pitch}]
                    } else {
                        set x [expr {$bx1 + $out + ($index - 1) * $drop_pitch}]
                        incr rights
                    }
                    set found [lmap other $found {
                        expr {$other eq $pin ? [dict set other drop $x] : $other}
                    }]
                }
            }

            # Lead each port out and up to its track
            set widest $bx1
            foreach pin $found {
                dict with pin {
                    set cx [expr {($x0 + $x1) / 2}]
                    set cy [expr {($y0 + $y1) / 2}]
                    if {$way eq "up"} {
                        set vy [expr {$by1 + $out}]
                        wire_rect $layer $x0 $y0 $x1 $vy
                        stack $layer $cx $vy
                        vertical $net $cx $vy [land $net $cx]
                        set widest [expr {max($widest, $cx)}]
                    } elseif {$way eq "edge_left"} {
                        wire_rect m1 0.0 $y0 $x1 $y1
                        dict set edge_pins $net [list 0.0 $y0 0.5 $y1]
                    } elseif {$way eq "edge_right"} {
                        # Pass under the block, in the gap above the one below it
                        set under [expr {$by0 - $margin / 2}]
                        wire_rect m1 $x0 $y0 [expr {$drop + 0.13}] $y1
                        rect m1 [expr {$drop - 0.13}] [expr {$under - 0.13}] [expr {$drop + 0.13}] $y1
                        rect m1 0.0 [expr {$under - 0.13}] [expr {$drop + 0.13}] [expr {$under + 0.13}]
                        dict set edge_pins $net [list 0.0 [expr {$under - 0.13}] 0.5 [expr {$under + 0.13}]]
                        set widest [expr {max($widest, $drop)}]
                    } else {
                        if {$way eq "left"} {
                            wire_rect $layer $drop $y0 $x1 $y1
                        } else {
                            wire_rect $layer $x0 $y0 $drop $y1
                        }
                        stack $layer $drop $cy
                        vertical $net $drop $cy [land $net $drop]
                        set widest [expr {max($widest, $drop)}]
                    }
                }
            }

            # Keep the next block clear of this one; a block that stands
            # under another keeps only the risers beside it clear
            if {[dict exists $spec under]} {
                set risen [lmap pin $found {expr {[dict exists $pin drop] ? [dict get $pin drop] : ([dict get $pin x0] + [dict get $pin x1]) / 2}}]
                set floor [expr {[tcl::mathfunc::max {*}$risen] + $drop_pitch}]
                set clear_right $bx1
            } else {
                set floor [expr {max($widest, $clear_right) + $block_gap}]
                set clear_right 0.0
            }
        }

        # Check that no two metal2 verticals of different nets come close
        foreach first $verticals {
            foreach second $verticals {
                lassign $first net_a x_a low_a high_a
                lassign $second net_b x_b low_b high_b
                if {$net_a ne $net_b && abs($x_a - $x_b) < 0.45 && $low_a - 0.4 < $high_b && $low_b - 0.4 < $high_a} {
                    error "metal2 verticals of $net_a and $net_b meet at x [format %.2f $x_a]"
                }
            }
        }

        # Label the ports: the channel's, the phase clocks and the gate
        # inputs at the left edge, SEL at the top edge
        set index 0
        set labelled {}
        foreach port $outer {
            incr index
            set use [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : ""}]
            if {[dict exists $track_y $port]} {
                set y [dict get $track_y $port]
                set half [expr {[dict get $track_w $port] / 2}]
                pin $port $index m3 0.0 [expr {$y - $half}] 1.0 [expr {$y + $half}] $use
                lappend labelled $port
            } elseif {[dict exists $top_pins $port]} {
                pin $port $index m3 {*}[dict get $top_pins $port]
            } elseif {[dict exists $edge_pins $port]} {
                pin $port $index m1 {*}[dict get $edge_pins $port]
            } else {
                set match [lsearch -exact -index 0 -inline $inputs $port]
                if {$match eq ""} {
                    error "port $port of tco_bal has no track and no gate input"
                }
                lassign [turn [lindex $match 1] $bottom_edge] px py
                pin $port $index m2 $px [expr {$py - 0.13}] [expr {$px + 0.5}] [expr {$py + 0.13}]
            }
        }

        # Draw the tracks
        foreach net $channel_nets {
            if {![dict exists $reach $net]} {
                error "net $net reaches no block"
            }
            set places [dict get $reach $net]
            if {$net in $labelled} {
                lappend places 0.3
            }
            set y [dict get $track_y $net]
            set half [expr {[dict get $track_w $net] / 2}]
            rect m3 [expr {[tcl::mathfunc::min {*}$places] - 0.3}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$places] + 0.3}] [expr {$y + $half}]
        }

        # Save the top cell and the devices drawn here, and the abstract
        set own [lmap name [cellname list allcells] {expr {$name in $before ? [continue] : $name}}]
        writeall force $cell {*}$own
        lef write $cell
    }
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
    # Fine words are rounded to this many bits, so a modulated run repeats
    # every 2^bits periods
    variable bits 3

    # periods held at the preset, left to settle, and in each of the two
    # measured windows of a static run; a modulated window is one sequence.
    # A unit leg's run needs only 0.5 % (1.7 mV of V_FB), so its windows are short
    variable hold 1
    variable settle 2
    variable window 4
    variable unit_window 2
    # least model gap, ppm, at which a model off by a factor of 2 either way misses
    # the period_model row's 300 ppm
    variable gap_floor 600.0
    # rounds of the search that moves one static code or fine word a step at a
    # time while the model's gap stays under the floor
    variable search_rounds 4
    # share of a fine leg's junction current that its V_FB end supplies: spread
    # evenly along a leg held at both ends, it splits equally. An operating point of
    # the extracted R2 leg at tt, 125 C, reversed, read 0.52 of the table's leakage
    variable near_share 0.5
    variable samples 16
    variable step_ns 2
    variable edge 300e-12
}

# Return the static code and rounded fine word of every path for a set of shares
proc ::dancap::cell::tco_bal::setting {rref alphas} {
    variable bits
    set steps [expr {1 << $bits}]
    set result {}
    foreach name {R1 R2 R3} alpha $alphas {
        set path [dict get $rref model paths $name]
        set word [::dancap::model::trim::word $alpha [list $name [dict get $path fine] [dict get $path cmax]]]
        # Round the 17-bit fine word and carry into the static code, as the trim does
        set code [expr {[dict get $word c] * $steps + round([dict get $word d] / double(1 << (17 - $bits)))}]
        set cmax [dict get $path cmax]
        if {$code > ($cmax + 1) * $steps - 1} {
            set code [expr {($cmax + 1) * $steps - 1}]
        }
        lappend result [dict create sel [dict get $word sel] c [expr {$code / $steps}] d [expr {$code % $steps}]]
    }
    return $result
}

# Return the 17-bit modulator word of a rounded fine word
proc ::dancap::cell::tco_bal::word17 {d} {
    variable bits
    return [expr {$d << (17 - $bits)}]
}

# Return shares with their fine words rounded, as the bench runs them
proc ::dancap::cell::tco_bal::rounded {rref alphas} {
    variable bits
    set result {}
    foreach name {R1 R2 R3} item [setting $rref $alphas] {
        set fine [dict get $rref model paths $name fine]
        set units [expr {[dict get $item c] + [dict get $item d] / double(1 << $bits)}]
        lappend result [expr {([dict get $item sel] ? -3.0 : 1.0) * $units * $fine}]
    }
    return $result
}

# Return the testbench around the extracted cell, its controls as parameters. EN is
# high from the operating point on, so the bias and the buffer start settled, and
# for the first periods ideal switches hold V_FB and V_REF at the preset of each run
proc ::dancap::cell::tco_bal::testbench {design sizing library} {
    variable edge
    variable hold
    set vdd [dict get $design vdd]
    set period [::dancap::design::period $design]
    set clock [expr {1.0 / [dict get $design f_out]}]
    set release [expr {$hold * $period}]
    set params {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            lappend params [param $port]=0
        }
    }
    set lines [list ".param vdd=$vdd vfb0=[expr {$vdd / 4}] vref0=[expr {$vdd / 4}] [join $params]" \
        "Vdd vdd 0 {vdd}" \
        [format "Vclock ckext 0 PULSE(0 {vdd} %.6g %g %g %.6g %.6g)" [expr {$clock / 2 - $edge / 2}] \
            $edge $edge [expr {$clock / 2 - $edge}] $clock] \
        "Ven en 0 {vdd}" \
        [format "Vpreset preset 0 PWL(0 1 %.6g 1 %.6g 0)" $release [expr {$release + $edge}]] \
        ".model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e15" \
        "Vfb0 fb0 0 {vfb0}" "Sfb0 vfb fb0 preset 0 preset_switch" \
        "Vref0 ref0 0 {vref0}" "Sref0 vref ref0 preset 0 preset_switch"]
    lappend lines {*}[::dancap::digital::lines $design $library \
        {clock ckext en en pha pha phb phb chop chop s1 s1 s2 s2 s3 s3} {0 0 0} $edge]
    set nets {}
    foreach port [outer $sizing] {
        switch -regexp -- $port {
            {^(SEL[123]|B[123]\[\d+\])$} {
                set name [param $port]
                lappend lines "V$name c_$name 0 {vdd*$name}"
                lappend nets c_$name
            }
            {^VDD$} { lappend nets vdd }
            {^VSS$} { lappend nets 0 }
            default { lappend nets [string tolower $port] }
        }
    }
    lappend lines "Xdut [join $nets] tco_bal"
    return $lines
}

# Return the parameter name of a control port
proc ::dancap::cell::tco_bal::param {port} {
    return [string map {[ _ ] {}} [string tolower $port]]
}

# Return the control lines of one run and the figures it prints: set the paths, words
# and presets on their sources, run, and print the means of V_FB and V_REF over two
# windows of whole periods, and V_BUF - V_FB at sampled toggle instants. The runs
# change sources with alter and need no reset, which would expand the netlist again
proc ::dancap::cell::tco_bal::run {tag design sizing setting words length presets sample} {
    variable hold
    variable settle
    variable samples
    variable step_ns
    set period [::dancap::design::period $design]
    set start [expr {0.5 / [dict get $design f_out]}]
    set lines {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            set name [param $port]
            set value 0
            if {[regexp {^sel([123])$} $name -> path]} {
                set value [dict get [lindex $setting $path-1] sel]
            } elseif {[regexp {^b([123])_(\d+)$} $name -> path leg]} {
                set value [expr {([dict get [lindex $setting $path-1] c] >> $leg) & 1}]
            }
            lappend lines [format "alter v%s dc=%g" $name [expr {$value * [dict get $design vdd]}]]
        }
    }
    foreach index {1 2 3} word $words {
        lappend lines {*}[::dancap::digital::word_alters $index $word [dict get $design vdd]]
    }
    lassign $presets vfb0 vref0
    lappend lines [format "alter vfb0 dc=%.9g" $vfb0] [format "alter vref0 dc=%.9g" $vref0]

    # each window starts half a period after a clock edge
    set from [expr {$start + ($hold + $settle + 0.5) * $period}]
    set middle [expr {$from + $length * $period}]
    set to [expr {$middle + $length * $period}]
    lappend lines [format "tran %gn %.6g 0 %gn" $step_ns $to $step_ns]
    set figures {}
    foreach {window a b} [list 1 $from $middle 2 $middle $to] {
        foreach node {vfb vref} {
            lappend lines [format "meas tran ${node}${window}_$tag avg v($node) from=%.6g to=%.6g" $a $b] \
                "echo \"dancap $tag.$node$window = \$&${node}${window}_$tag\""
            lappend figures $tag.$node$window
        }
    }
    if {$sample} {
        lappend lines "let ebuf = v(vbuf) - v(vfb)"
        set every [expr {max(1, (2 * $length) / $samples)}]
        for {set k 0} {$k < 2 * $length} {incr k $every} {
            # the toggle instant: just after the clock edge, before the share
            set at [expr {$start + ($hold + $settle + 1 + $k) * $period + 50e-12}]
            lappend lines [format "meas tran e${k}_$tag find ebuf at=%.6g" $at] \
                "echo \"dancap $tag.e$k = \$&e${k}_$tag\""
            lappend figures $tag.e$k
        }
    }
    return [list $lines $figures]
}

# Return the settled mean of two equal windows of a single-exponential approach
# with time constant tau: m2 = v + a r, m1 = v + a with r = exp(-length/tau)
proc ::dancap::cell::tco_bal::settled {m1 m2 length tau} {
    foreach value [list $m1 $m2 $length $tau] {
        if {![string is double -strict $value]} {
            error "tco_bal: '$value' is no number to settle"
        }
    }
    if {$length <= 0 || $tau <= 0} {
        error "tco_bal: a window of $length s and a time constant of $tau s can't settle"
    }
    set r [expr {exp(-$length / $tau)}]
    return [expr {($m2 - $r * $m1) / (1.0 - $r)}]
}

# Return the time constant of V_FB: C_FB over the test clock's C_R F and every
# conductance on the node
proc ::dancap::cell::tco_bal::tau {cfb cr f_test conductance} {
    return [expr {($cfb + $cr) / ($cr * $f_test + $conductance)}]
}

# Return the altermod lines that clear the body diodes' series resistance of every
# res_generic_pd in the cell's netlist, which ngspice-45 reads off its card otherwise
proc ::dancap::cell::tco_bal::clear_pd {netlist} {
    set pd [::dancap::kit::device pd]
    set lines {}
    foreach {line name} [regexp -all -inline -line -nocase "^(x\\S+)\\s.*\\y$pd\\y" $netlist] {
        foreach diode {xd0 xd1} {
            lappend lines "altermod xdut.[string tolower $name].$diode:diodeint rs=0"
        }
    }
    return $lines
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

# Return V_FB where the test clock balances a conductance: V = VDD x/(1 + x)
proc ::dancap::cell::tco_bal::preset {f_test vdd cr conductance} {
    set x [expr {$cr * $f_test / $conductance}]
    return [expr {$vdd * $x / (1.0 + $x)}]
}

# Return the static V_FB of a setting from its fine legs off, linear in the node
# current: I_off(V) = -K (V - V_off), and fine leg i adds D_i (G_i (V_far,i - V) + I_i)
proc ::dancap::cell::tco_bal::static_vfb {off slope fractions fines fars leaks} {
    set top [expr {$slope * $off}]
    set bottom $slope
    foreach d $fractions g $fines far $fars leak $leaks {
        set top [expr {$top + $d * ($g * $far + $leak)}]
        set bottom [expr {$bottom + $d * $g}]
    }
    return [expr {$top / $bottom}]
}

# Return the balance figure in ppm of a mean V_FB, as the period model gives it
proc ::dancap::cell::tco_bal::figure {vdd vfb vref} {
    return [expr {1e6 * ($vfb - $vref) / (3.0 * $vdd / 16.0)}]
}

# Return the word set the bench runs, with the period model's figures: the words
# with the model's largest gap at this corner and temperature, {worst ENTRY}
proc ::dancap::cell::tco_bal::word_sets {design rref table temp params charges} {
    variable gap_floor
    set sets [dict create]
    set worst ""
    dict for {case corners} [dict get $rref model solutions] {
        dict for {name solution} $corners {
            set entry [word_entry $rref $table $temp $params $charges \
                [rounded $rref [dict get $solution alpha]] "$case $name"]
            if {$worst eq "" || abs([dict get $entry gap]) > abs([dict get $worst gap])} {
                set worst $entry
            }
        }
    }

    # where no trim solution reaches the gap floor, try the worst one's static codes
    # with other fine words
    if {abs([dict get $worst gap]) < $gap_floor} {
        foreach alphas [stretched $rref [dict get $worst alphas]] {
            set entry [word_entry $rref $table $temp $params $charges $alphas "[dict get $worst from], fine words moved"]
            if {abs([dict get $entry gap]) > abs([dict get $worst gap])} {
                set worst $entry
            }
        }
    }

    # where it is still short, move one static code or fine word a step at a time
    if {abs([dict get $worst gap]) < $gap_floor} {
        set worst [climb $rref $worst [list apply {{rref table temp params charges from alphas} {
            ::dancap::cell::tco_bal::word_entry $rref $table $temp $params $charges $alphas $from
        }} $rref $table $temp $params $charges "[dict get $worst from], codes moved"]]
    }
    dict set sets worst $worst
    return $sets
}

# Return the shares of a setting, each path's {sel c d} with d in steps of the bench's bits
proc ::dancap::cell::tco_bal::shares {rref setting} {
    variable bits
    set steps [expr {1 << $bits}]
    set result {}
    foreach name {R1 R2 R3} item $setting {
        set fine [dict get $rref model paths $name fine]
        set sign [expr {[dict get $item sel] ? -3.0 : 1.0}]
        lappend result [expr {$sign * ([dict get $item c] + [dict get $item d] / double($steps)) * $fine}]
    }
    return $result
}

# Return the settings one static code or one fine word away from a setting, every
# fine word kept between 1 and the top step so that each leg still modulates
proc ::dancap::cell::tco_bal::neighbours {rref setting} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    set result {}
    foreach name {R1 R2 R3} item $setting index {0 1 2} {
        set cmax [dict get $rref model paths $name cmax]
        foreach {dc dd} {-1 0 1 0 0 -1 0 1} {
            set c [expr {[dict get $item c] + $dc}]
            set d [expr {[dict get $item d] + $dd}]
            if {$c < 0 || $c > $cmax || $d < 1 || $d > $top} continue
            lappend result [lreplace $setting $index $index [dict replace $item c $c d $d]]
        }
    }
    return $result
}

# Climb from an entry to the neighbour of largest |gap| until the gap reaches the
# floor, no neighbour gains, or the rounds run out; evaluate takes the shares
proc ::dancap::cell::tco_bal::climb {rref start evaluate} {
    variable gap_floor
    variable search_rounds
    set best $start
    for {set round 0} {$round < $search_rounds && abs([dict get $best gap]) < $gap_floor} {incr round} {
        set step $best
        foreach setting [neighbours $rref [setting $rref [dict get $best alphas]]] {
            set entry [{*}$evaluate [shares $rref $setting]]
            if {![string is double -strict [dict get $entry gap]]} {
                error "tco_bal: the model's gap '[dict get $entry gap]' is no number"
            }
            if {abs([dict get $entry gap]) > abs([dict get $step gap])} {
                set step $entry
            }
        }
        if {$step eq $best} {
            break
        }
        set best $step
    }
    return $best
}

# Return a word set's entry: its shares, the model's gap, and the model's means
# modulated and with every fine leg off
proc ::dancap::cell::tco_bal::word_entry {rref table temp params charges alphas from} {
    set paths [::dancap::model::paths::model_paths [dict get $rref model] $table $alphas $temp flat $charges]
    set point [dict replace $params paths $paths]
    set gap [::dancap::model::period::gap $point]
    set off [::dancap::model::period::testclock [dict replace $point paths [off $paths]] static]
    return [dict create alphas $alphas from $from gap [dict get $gap gap_ppm] \
        modulated [dict get $gap mean_modulated] off [dict get $off mean_vfb] paths $paths]
}

# Return the shares of a set's static codes with every path's fine word at 1, 4
# or 7 eighths, 27 sets
proc ::dancap::cell::tco_bal::stretched {rref alphas} {
    variable bits
    set steps [expr {1 << $bits}]
    set choices [list 1 [expr {$steps / 2}] [expr {$steps - 1}]]
    set settings {{}}
    foreach item [setting $rref $alphas] {
        set next {}
        foreach partial $settings {
            foreach d $choices {
                lappend next [linsert $partial end [dict replace $item d $d]]
            }
        }
        set settings $next
    }
    return [lmap one $settings {shares $rref $one}]
}

# Return model paths with every fine leg off
proc ::dancap::cell::tco_bal::off {paths} {
    dict for {index path} $paths {
        dict set paths $index word 0.0
    }
    return $paths
}

# Return the SCR's settling entry with its wiring: the sizing's at a corner it was
# sized at, else a table swept at this corner and supply, as the SCR's crossings do
proc ::dancap::cell::tco_bal::scr_entry {design corner temp vdd} {
    set scr [::dancap::cell tco_scr]
    set sizing [::dancap::sizing tco_scr $design]
    if {[dict exists $sizing corners $corner [format %g $temp]] && $vdd == [dict get $design vdd]} {
        return [${scr}::entry $design $corner $temp]
    }
    set width [dict get $sizing charge w]
    set swept [dict merge $design [dict create vdd $vdd switch_w [list $width]]]
    set table [dict get [::dancap::tables::build $swept [dict get $sizing cr w] [list $corner]] $corner]
    return [${scr}::with_wiring [dict get $table [format %g $temp] $width] [${scr}::wiring $design]]
}

# Return the fine legs' switching charge at a corner and temperature, measured on
# tco_rref as extracted on its own (build/extracted/tco_rref.spice) at the supplied
# design's supply: the drawn cell moves several fC a cycle where its schematic, which
# the sizing measured, moves a few hundredths
proc ::dancap::cell::tco_bal::toggles {supplied corner temp} {
    set path [::dancap::build extracted tco_rref.spice]
    if {![file readable $path]} {
        error "bal bench: no extracted tco_rref at $path: run 'signoff extract signoff/tco.toml tco_rref' first"
    }
    set text [::dancap::slurp $path]
    set ports [ports $text tco_rref]
    return [dict get [::dancap::model::paths::toggles $supplied $text $ports [list $corner] [list $temp]] $corner]
}

# Run the balance bench on a netlist at one corner and return its figures
proc ::dancap::cell::tco_bal::bench {design corner temp header netlist folder {vdd ""}} {
    variable gap_floor
    variable window
    variable unit_window
    variable near_share
    variable bits
    if {$vdd eq ""} {
        set vdd [dict get $design vdd]
    }
    # sizings belong to the design input; the deck runs at the supply given
    set supplied [dict replace $design vdd $vdd]
    set f_test [dict get $design f_out]
    set period [::dancap::design::period $design]
    set sizing [::dancap::sizing tco_bal $design]
    set rref [::dancap::sizing tco_rref $design]
    set cfb_sizing [::dancap::sizing tco_cfb $design]
    set table [dict get [::dancap::resistors::build $design [list $corner]] $corner]
    set cr [dict get [scr_entry $design $corner $temp $vdd] ceff]
    set cfb [expr {[dict get $cfb_sizing ratio] * $cr}]
    set library [::dancap::digital::library]
    set params [::dancap::model::paths::model_params $design [::dancap::sizing tco_scr $design] [dict get $rref ratio]]
    dict set params cr $cr
    dict set params vdd $vdd
    set sets [word_sets $supplied $rref $table $temp $params [toggles $supplied $corner $temp]]
    set clear [clear_pd $netlist]
    if {![llength $clear]} {
        error "bal bench: the netlist holds no [::dancap::kit::device pd], so it is not the balance network"
    }
    set vref0 [expr {$vdd / 4.0}]
    set sequence [expr {1 << $bits}]

    # static F_i of each path's unit leg, the others off, from V_FB preset where the program puts it
    set lines [list "* balance bench, $corner at $temp C, $vdd V" $header $netlist \
        {*}[testbench $supplied $sizing $library] ".option reltol=1e-4 rshunt=1e15" \
        "* rshunt: a 1e15 ohm shunt on every node keeps the matrix off singular at ss -40 C, half the run time" \
        "* rref_pd_model: the runs clear the series resistance of the res_generic_pd body diodes, once" \
        ".control" {*}$clear]
    set figures {}
    set predicted [dict create]
    set taus [dict create]
    foreach name {R1 R2 R3} index {1 2 3} {
        set path [dict get $rref model paths $name]
        set unit_leg [expr {int(round(log([dict get $path fine_units]) / log(2)))}]
        set setting {}
        foreach other {1 2 3} {
            lappend setting [dict create sel 0 c [expr {$other == $index ? 1 << $unit_leg : 0}] d 0]
        }

        # the program's static F_i: the period model with this unit leg alone
        set g [expr {1.0 / ([::dancap::resistors::resistance $table $name $temp flat] + [dict get $rref model switch_r $name])}]
        set leak [expr {[::dancap::model::paths::interpolate [dict get $table $name leak] $temp]}]
        set paths [dict create]
        foreach other {1 2 3} {
            dict set paths $other [dict create g_static [expr {$other == $index ? $g : 0.0}] g_fine 0.0 sel 0 \
                word 0.0 leak [expr {$other == $index ? $leak : 0.0}] q_per_volt 0.0 q_fixed 0.0]
        }
        set model [dict get [::dancap::model::period::testclock [dict replace $params paths $paths] static] mean_vfb]
        dict set predicted $name [balance $f_test $vdd $model $vref0]
        dict set taus unit$index [tau $cfb $cr $f_test $g]
        lassign [run unit$index $supplied $sizing $setting {0 0 0} $unit_window [list $model $vref0] 0] more names
        lappend lines {*}$more
        lappend figures {*}$names
    }

    # each word set with its fine legs off, then modulated, each from the model's mean
    dict for {label set} $sets {
        set setting [setting $rref [dict get $set alphas]]
        set conductance 0.0
        dict for {index path} [dict get $set paths] {
            set conductance [expr {$conductance + [dict get $path g_static] + [dict get $path word] * [dict get $path g_fine]}]
        }
        dict set taus $label [tau $cfb $cr $f_test $conductance]
        lassign [run ${label}_off $supplied $sizing $setting {0 0 0} $window [list [dict get $set off] $vref0] 0] more names
        lappend lines {*}$more
        lappend figures {*}$names
        set words [lmap item $setting {word17 [dict get $item d]}]
        lassign [run ${label}_mod $supplied $sizing $setting $words $sequence [list [dict get $set modulated] $vref0] 1] more names
        lappend lines {*}$more
        lappend figures {*}$names
    }
    lappend lines ".endc" ".end"
    set raw [::dancap::runner::run bal-$corner [join $lines \n] $figures $folder]

    # settle each run's means from its two windows
    set means [dict create]
    foreach run [lsort -unique [lmap figure $figures {lindex [split $figure .] 0}]] {
        set label [lindex [split $run _] 0]
        set key [expr {[string match unit* $run] ? $run : $label}]
        set length [expr {[string match *_mod $run] ? $sequence : [string match unit* $run] ? $unit_window : $window}]
        foreach node {vfb vref} {
            dict set means $run $node [settled [dict get $raw $run.${node}1] [dict get $raw $run.${node}2] \
                [expr {$length * $period}] [dict get $taus $key]]
        }
    }

    # static F_i against the program's period model
    set results [dict create]
    set worst_static 0.0
    set units [dict create]
    foreach name {R1 R2 R3} index {1 2 3} {
        set measured [balance $f_test $vdd [dict get $means unit$index vfb] [dict get $means unit$index vref]]
        set error [expr {100.0 * ($measured / [dict get $predicted $name] - 1.0)}]
        ::dancap::say [format "bal bench: %s unit balances at %.6g Hz, the program gives %.6g Hz (%+.3f %%)" \
            $name $measured [dict get $predicted $name] $error]
        dict set results f_$name $measured
        dict set units $name [expr {3.0 * $cr * $measured / [dict get $design n]}]
        if {abs($error) > abs($worst_static)} {
            set worst_static $error
        }
    }
    dict set results static_error_pct $worst_static

    # the buffer at each toggle of every modulated run
    set worst_offset 0.0
    foreach figure [dict keys $raw *_mod.e*] {
        set error [dict get $raw $figure]
        if {abs($error) > abs($worst_offset)} {
            set worst_offset $error
        }
    }
    dict set results buffer_offset_mv [expr {1e3 * $worst_offset}]

    # modulated minus static in the period model's figure, where the point takes the gap
    dict for {label set} $sets {
        set vref [dict get $means ${label}_mod vref]
        set setting [setting $rref [dict get $set alphas]]
        set slope [expr {$cr * $f_test}]
        set fines {}
        set fars {}
        set leaks {}
        set fractions {}
        foreach name {R1 R2 R3} item $setting index {1 2 3} {
            set path [dict get $rref model paths $name]
            set g_unit [dict get $units $name]
            set slope [expr {$slope + [dict get $item c] * [dict get $path fine] * $g_unit}]
            lappend fines [expr {[dict get $path fine] * $g_unit}]
            lappend fars [expr {[dict get $item sel] ? $vdd : 0.0}]
            set leak [::dancap::model::paths::interpolate [dict get $table $name leak] $temp]
            lappend leaks [expr {$near_share * [dict get $path fine_units] * $leak}]
            lappend fractions [expr {[dict get $item d] / double($sequence)}]
        }
        set static [static_vfb [dict get $means ${label}_off vfb] $slope $fractions $fines $fars $leaks]
        set gap [expr {[figure $vdd [dict get $means ${label}_mod vfb] $vref] - [figure $vdd $static $vref]}]
        ::dancap::say [format "bal bench: %s words (%s, shares %s): modulated minus static %+.1f ppm, the model gives %+.1f ppm" \
            $label [dict get $set from] [join [lmap a [dict get $set alphas] {format %+.4f $a}] " "] $gap [dict get $set gap]]
        dict set results gap_$label $gap
        dict set results model_gap_$label [dict get $set gap]
    }

    # the model against the bench only where the model's gap would show a factor of 2;
    # else the figure is left out, so the row reads unmeasured
    set model [dict get $sets worst gap]
    if {abs($model) < $gap_floor} {
        ::dancap::say [format "bal bench: the period model's largest gap at %s is %.1f ppm, under the %g ppm that the comparison needs: model_error_ppm is not judged" \
            $corner $model $gap_floor]
    } else {
        dict set results model_error_ppm [expr {[dict get $results gap_worst] - $model}]
    }
    return $results
}

# Draw tco_bal in Magic from its blocks' layouts and return its LEF
proc ::dancap::cell::tco_bal::draw {design sizing outdir} {
    variable drawing
    variable blocks
    set placed {}
    foreach block $blocks {
        if {![file exists [file join $outdir $block.mag]]} {
            error "no layout of $block in $outdir: run 'dancap_sizer layout $block' first"
        }
        set connections {}
        foreach port [dict get $sizing ports $block] {
            lappend connections $port [net $port]
        }
        lappend placed $block $connections
    }
    set gates {}
    foreach port [dict get $sizing ports tco_rref] {
        set gated [net $port]
        if {[string match *_g $gated]} {
            lappend gates [list [outside $gated] $gated]
        }
    }
    return [::dancap::magic::draw tco_bal [list sizing $sizing placed $placed gates $gates outer [outer $sizing]] \
        $drawing $outdir]
}

# Return a figure of a result as text with one decimal, or a dash where it was not run
proc ::dancap::cell::tco_bal::figure_or {results name} {
    if {![dict exists $results $name]} {
        return -
    }
    return [format %.1f [dict get $results $name]]
}

# Run the balance bench on the extracted cell at the crossing corners, outside CI
proc ::dancap::cell::tco_bal::crossings {design} {
    set netlist_path [::dancap::build extracted tco_bal.spice]
    if {![file readable $netlist_path]} {
        error "no extracted netlist at $netlist_path: run 'signoff extract signoff/tco.toml tco_bal' first"
    }
    set netlist [::dancap::slurp $netlist_path]
    set bounds [dict create]
    set config [file join $::dancap::root signoff tco.toml]
    foreach {row figure} {balance_static static_error_pct period_model model_error_ppm buffer_offset buffer_offset_mv} {
        dict set bounds $figure [list [::dancap::limits::bound $row min $config] [::dancap::limits::bound $row max $config]]
    }
    set lines [list [format "%-7s %6s %6s %10s %10s %10s %10s" corner temp vdd static_% model_ppm buffer_mV gap_worst]]
    # model_ppm reads a dash where the model's gap is too small to judge
    set failures {}
    foreach crossing [::dancap::kit::crossings] {
        lassign $crossing corner temp vdd
        set header [::dancap::kit::header [dict get $design kit] $corner $temp]
        set results [bench $design $corner $temp $header $netlist [::dancap::build crossings bal-$corner] $vdd]
        lappend lines [format "%-7s %6s %6s %10.3f %10s %10.3f %10.1f" $corner $temp $vdd \
            [dict get $results static_error_pct] [figure_or $results model_error_ppm] \
            [dict get $results buffer_offset_mv] [dict get $results gap_worst]]
        dict for {figure bound} $bounds {
            lassign $bound low high
            if {![dict exists $results $figure]} {
                lappend failures "$corner: $figure not judged"
                continue
            }
            set value [dict get $results $figure]
            if {$value < $low || $value > $high} {
                lappend failures "$corner: $figure [format %.3f $value] outside $low to $high"
            }
        }
    }
    ::dancap::crossings_report tco_bal [join $lines \n] $failures "the balance_static, period_model and buffer_offset bounds"
}
