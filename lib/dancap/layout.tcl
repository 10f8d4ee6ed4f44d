# Magic layout writer

namespace eval ::dancap::layout {
    variable cell tco_scr

    # Drawing run inside Magic once cell and sizing are set. Lengths are in
    # um. The NMOS row lies below a channel of metal2 gate tracks and the PMOS
    # row above it. Each half keeps its switches at one end of the rows, next
    # to its MIM capacitor, and the four phase drivers sit in the middle.
    variable drawing {
        # Set up the cell
        units internal
        snap internal
        drc off
        cellname rename (UNNAMED) $cell
        set grid [magic::i2u 1]

        # Set the rule values
        set contact 0.17
        set pad_surround 0.06
        set column_half [expr {$contact / 2 + 0.03}]
        set space 0.14
        set wire 0.26
        set half_wire [expr {$wire / 2}]
        set via_reach 0.16
        set level_pitch 0.48
        set gate_clear 0.60
        set band_middle 0.21
        set band_half 0.13
        set diff_space 0.27
        set capm_space 1.34
        set stack_half 0.25
        set tap_half 0.205
        set rail_half 0.24

        # Contact only a strip of the top plate along its inner edge, since
        # Magic extracts the metal4 over the plate as wiring to the bottom plate
        set plate_contact 1.0

        proc u {value} {
            return [expr {int(round($value / $::grid))}]
        }

        proc rect {layer x0 y0 x1 y1} {
            box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
                [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
            paint $layer
        }

        # Return the bounding box of one layer inside an area
        proc extent {layer area} {
            box values {*}[lmap value $area {u $value}]
            select clear
            select area $layer
            set found [lmap value [select bbox] {expr {$value * $::grid}}]
            select clear
            lassign $found x0 y0 x1 y1
            if {[llength $found] != 4 || $x1 - $x0 < 0.1 || $y1 - $y0 < 0.1} {
                error "no $layer found in [join $area]"
            }
            return $found
        }

        proc shift {name dx dy} {
            select clear
            select cell $name
            set x [u $dx]
            set y [u $dy]
            if {$x > 0} {move e $x} elseif {$x < 0} {move w [expr {-$x}]}
            if {$y > 0} {move n $y} elseif {$y < 0} {move s [expr {-$y}]}
            select clear
        }

        proc via1 {x y} {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }

        proc via2 {x y} {
            set half $::stack_half
            rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
            rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }

        proc via3 {x y} {
            set half $::stack_half
            rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }

        # Draw a tap row with its metal1 rail
        proc tap {diff contact x0 x1 y} {
            rect $diff [expr {$x0 + 0.25}] [expr {$y - $::tap_half}] [expr {$x1 - 0.25}] [expr {$y + $::tap_half}]
            rect li [expr {$x0 + 0.37}] [expr {$y - 0.085}] [expr {$x1 - 0.37}] [expr {$y + 0.085}]
            rect $contact [expr {$x0 + 0.45}] [expr {$y - 0.085}] [expr {$x1 - 0.45}] [expr {$y + 0.085}]
            rect mcon [expr {$x0 + 0.45}] [expr {$y - 0.085}] [expr {$x1 - 0.45}] [expr {$y + 0.085}]
            rect m1 $x0 [expr {$y - $::rail_half}] $x1 [expr {$y + $::rail_half}]
        }

        proc pin {name index layer x0 y0 x1 y1 {use ""}} {
            rect $layer $x0 $y0 $x1 $y1
            label $name c $layer
            port make $index
            if {$use ne ""} {
                port use $use
            }
        }

        # List the devices: name row half slot model size outer inner gate
        set slots 14
        set table {}
        foreach half {1 2} on {a b} off {b a} {
            lappend table \
                [list MX${half}N N $half 1 nfet dummy_share top$half top$half ph${off}_n] \
                [list MS${half}A N $half 2 nfet share top$half ms$half ph${off}_p] \
                [list MC${half}S N $half 3 nfet steer mc$half VBUF ph${off}_p] \
                [list MS${half}S N $half 4 nfet steer VBUF ms$half ph${on}_p] \
                [list MS${half}B N $half 5 nfet share ms$half VFB ph${off}_p] \
                [list MX${half}P P $half 1 pfet dummy_charge top$half top$half ph${on}_p] \
                [list MC${half}B P $half 2 pfet charge top$half mc$half ph${on}_n] \
                [list MC${half}A P $half 3 pfet charge mc$half VDD ph${on}_n]
        }
        foreach {stage in out index} {A1 PHA pha_n 5 A2 pha_n pha_p 6 B1 PHB phb_n 7 B2 phb_n phb_p 8} {
            lappend table \
                [list MD${stage}N N 0 $index nfet driver VSS $out $in] \
                [list MD${stage}P P 0 $index pfet driver VDD $out $in]
        }

        # Generate every device apart and measure it
        set geometry [dict create]
        set scratch -1000.0
        foreach entry $table {
            lassign $entry name row half slot model size outer inner gate
            set sizes [dict get $sizing $size]
            if {$size eq "driver"} {
                set width [dict get $sizes [expr {$row eq "N" ? "wn" : "wp"}]]
            } else {
                set width [dict get $sizes w]
            }
            set gate_on_top [expr {$row eq "N"}]
            box values [u $scratch] [u -1000.0] [u $scratch] [u -1000.0]
            magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name \
                w $width l [dict get $sizes l] nf 1 guard 0 topc $gate_on_top botc [expr {!$gate_on_top}]
            set area [list [expr {$scratch - 2}] -1002.0 [expr {$scratch + 8}] -992.0]
            set kind [string index $model 0]
            lassign [extent ${kind}diff $area] x0 y0 x1 y1
            lassign [extent ${kind}diffc $area] c0 - c1
            lassign [extent polycont $area] p0 g0 p1 g1
            # Allow the 5 nm rounding of each edge of a centred device
            if {abs($y1 - $y0 - $width) > 2 * $grid + 0.001} {
                error "$name was drawn [format %.3f [expr {$y1 - $y0}]] um wide, not $width um"
            }
            dict set geometry $name [dict create row $row \
                centre [expr {($x0 + $x1) / 2}] span [expr {$x1 - $x0}] \
                bottom $y0 top $y1 offset [expr {($c1 - $c0 - $contact) / 2}] \
                gate_y [expr {($g0 + $g1) / 2}] pad_x [expr {($p1 - $p0) / 2 + $pad_surround}] \
                side [expr {$half == 2 ? -1 : 1}] \
                index [expr {$half == 1 ? $slot - 1 : $half == 2 ? $slots - $slot : $slot}]]
            set scratch [expr {$scratch + 20.0}]
        }

        # Set the slot pitch from the widest device and the wires beside its gate
        set pitch 0.0
        set widest_n 0.0
        set widest_p 0.0
        dict for {name device} $geometry {
            set width [expr {[dict get $device top] - [dict get $device bottom]}]
            if {[dict get $device row] eq "N"} {
                set widest_n [expr {max($widest_n, $width)}]
            } else {
                set widest_p [expr {max($widest_p, $width)}]
            }
            set beside [expr {[dict get $device offset] + $half_wire + $space + $wire + $space \
                + [dict get $device pad_x]}]
            set pitch [expr {max($pitch, [dict get $device span] + $diff_space, $beside)}]
        }
        set pitch [expr {ceil($pitch / 0.05 - 1e-6) * 0.05 + 0.05}]

        # Set the heights: NMOS diffusion tops at 0, six gate tracks, then the PMOS row
        set level_y [dict create]
        for {set level 1} {$level <= 6} {incr level} {
            dict set level_y $level [expr {$gate_clear + (6 - $level) * $level_pitch}]
        }
        set p_bottom [expr {[dict get $level_y 1] + $gate_clear}]
        set channel_y [expr {([dict get $level_y 1] + [dict get $level_y 6]) / 2}]
        set vbuf_y [expr {-$widest_n - 0.30}]
        set vfb_y [expr {$vbuf_y - $level_pitch}]
        set vss_y [expr {$vfb_y - 0.56}]
        set vdd_y [expr {$p_bottom + $widest_p + 0.55}]
        set n_band [expr {-$band_middle}]
        set p_band [expr {$p_bottom + $band_middle}]

        # Move every device to its slot
        dict for {name device} $geometry {
            set x [expr {[dict get $device index] * $pitch}]
            if {[dict get $device row] eq "N"} {
                set dy [expr {0.0 - [dict get $device top]}]
            } else {
                set dy [expr {$p_bottom - [dict get $device bottom]}]
            }
            shift $name [expr {$x - [dict get $device centre]}] $dy
            dict set geometry $name centre $x
            foreach key {bottom top gate_y} {
                dict set geometry $name $key [expr {[dict get $device $key] + $dy}]
            }
        }

        proc at {name key} {
            return [dict get $::geometry $name $key]
        }

        # Return the x of a column; outer is the side towards the half's capacitor
        proc column {name role} {
            set sign [expr {$role eq "outer" ? -1 : 1}]
            return [expr {[at $name centre] + $sign * [at $name side] * [at $name offset]}]
        }

        # Join columns with metal1 across the diffusion band
        proc bar {row first second} {
            set middle [expr {$row eq "N" ? $::n_band : $::p_band}]
            rect m1 [expr {min($first, $second) - $::column_half}] [expr {$middle - $::band_half}] \
                [expr {max($first, $second) + $::column_half}] [expr {$middle + $::band_half}]
        }

        # Cross the gate channel with metal1 beside a gate, from the NMOS to the PMOS band
        proc jog {name partner role} {
            set sign [expr {($role eq "outer" ? -1 : 1) * [at $name side]}]
            set near [expr {[at $name centre] + $sign * ([at $name pad_x] + $::space)}]
            set far [expr {$near + $sign * $::wire}]
            rect m1 $near [expr {$::n_band - $::band_half}] $far [expr {$::p_band + $::band_half}]
            bar N [column $name $role] $near
            bar P [column $partner $role] $near
            return [expr {($near + $far) / 2}]
        }

        # Run a column up or down to a given height
        proc extend {name role y} {
            set x [column $name $role]
            set from [expr {$y < [at $name bottom] ? [at $name bottom] : [at $name top]}]
            rect m1 [expr {$x - $::column_half}] $from [expr {$x + $::column_half}] $y
            return $x
        }

        # Assign the gate tracks, numbered from the top, to the stubs of each row.
        # Where a PMOS and an NMOS gate share a slot, the PMOS track must lie
        # above the NMOS one, so phb_n and phb_p get a track in each set.
        set levels {
            P {phb_n 1 phb_p 2 pha_n 3 pha_p 4}
            N {pha_n 3 pha_p 4 phb_n 5 phb_p 6}
        }
        proc levels_of {net} {
            set found {}
            foreach row {P N} {
                set row_levels [dict get $::levels $row]
                if {[dict exists $row_levels $net]} {
                    lappend found [dict get $row_levels $net]
                }
            }
            return [lsort -unique -integer $found]
        }

        set track [dict create]
        proc land {key x y} {
            via1 $x $y
            dict lappend ::track $key $x
        }

        # Wire both halves
        set stack [dict create]
        foreach half {1 2} {
            bar N [column MX${half}N outer] [column MS${half}A outer]
            bar N [column MC${half}S inner] [column MS${half}S outer]
            bar N [column MS${half}S inner] [column MS${half}B outer]
            bar P [column MX${half}P outer] [column MC${half}B outer]
            bar P [column MC${half}B inner] [column MC${half}A outer]

            # Join the share midpoint over the steering switches on metal2
            set from [column MS${half}A inner]
            set to [column MS${half}B outer]
            via1 $from $n_band
            via1 $to $n_band
            rect m2 [expr {min($from, $to) - $via_reach}] [expr {$n_band - $band_half}] \
                [expr {max($from, $to) + $via_reach}] [expr {$n_band + $band_half}]

            # Cross the channel with the charge midpoint and the top node
            jog MC${half}S MC${half}A outer
            set top_x [jog MX${half}N MX${half}P outer]

            # Run columns to the buffer and feedback tracks and the supply rail
            land vbuf [extend MC${half}S inner $vbuf_y] $vbuf_y
            land vfb [extend MS${half}B inner $vfb_y] $vfb_y
            extend MC${half}A inner $vdd_y

            # Stack vias from the top node up to metal4 beyond the track ends
            set side [at MX${half}N side]
            set stack_x [expr {$top_x - $side * ($half_wire + 0.40)}]
            rect m1 $top_x [expr {$channel_y - $half_wire}] $stack_x [expr {$channel_y + $half_wire}]
            via1 $stack_x $channel_y
            via2 $stack_x $channel_y
            via3 $stack_x $channel_y
            dict set stack $half $stack_x
        }

        # Run every switch gate to its track, and join each driver's two gates
        foreach entry $table {
            lassign $entry name row half slot model size outer inner gate
            set x [at $name centre]
            set pad [at $name gate_y]
            if {$half == 0} {
                if {$row eq "P"} continue
                rect m1 [expr {$x - $half_wire}] $pad [expr {$x + $half_wire}] [at [string replace $name end end P] gate_y]
                foreach level [levels_of $gate] {
                    land $level $x [dict get $level_y $level]
                }
                continue
            }
            set level [dict get $levels $row $gate]
            set y [dict get $level_y $level]
            set end [expr {$row eq "N" ? $y + $via_reach : $y - $via_reach}]
            rect m1 [expr {$x - $half_wire}] $pad [expr {$x + $half_wire}] $end
            land $level $x $y
        }

        # Wire the drivers: sources to the rails, outputs across the channel
        foreach stage {A1 A2 B1 B2} {
            extend MD${stage}N outer $vss_y
            extend MD${stage}P outer $vdd_y
            set out_x [jog MD${stage}N MD${stage}P inner]
            set out [lindex [lsearch -index 0 -inline $table MD${stage}N] 7]
            foreach level [levels_of $out] {
                land $level $out_x [dict get $level_y $level]
            }
        }

        # Draw the metal2 tracks
        set track_y [dict merge $level_y [dict create vbuf $vbuf_y vfb $vfb_y]]
        set track_ends [dict create]
        dict for {key places} $track {
            set y [dict get $track_y $key]
            set places [lsort -real $places]
            set x0 [expr {[lindex $places 0] - $via_reach}]
            set x1 [expr {[lindex $places end] + $via_reach}]
            rect m2 $x0 [expr {$y - $half_wire}] $x1 [expr {$y + $half_wire}]
            dict set track_ends $key [list $x0 $x1]
        }

        # Place each MIM capacitor beside its stack, bottom plate contact outwards
        set block_left -0.6
        set block_right [expr {($slots - 1) * $pitch + 0.6}]
        set ties {}
        foreach half {1 2} {
            set side [expr {$half == 2 ? -1 : 1}]
            set name C$half
            set sizes [dict get $sizing cr]
            box values [u $scratch] [u -1000.0] [u $scratch] [u -1000.0]
            # Size the contact strip, which the generator keeps 0.2 um inside the plate edge
            set coverage [expr {100.0 * $plate_contact / ([dict get $sizes w] - 2 * 0.2)}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
                w [dict get $sizes w] l [dict get $sizes l] ccov [format +%.3f $coverage]
            if {$side == 1} {
                select clear
                select cell $name
                sideways
                select clear
            }
            set area [list [expr {$scratch - 40}] -1040.0 [expr {$scratch + 40}] -960.0]
            lassign [extent mimcap $area] x0 y0 x1 y1
            lassign [extent mimcc $area] c0 - c1
            set scratch [expr {$scratch + 100.0}]
            set stack_x [dict get $stack $half]
            set edge [expr {$stack_x - $side * ($stack_half + $capm_space + 0.06)}]
            set dx [expr {$edge - ($side == 1 ? $x1 : $x0)}]
            set dy [expr {$channel_y - ($y0 + $y1) / 2}]
            shift $name $dx $dy
            set x0 [expr {$x0 + $dx}]
            set x1 [expr {$x1 + $dx}]
            set plate_x [expr {($c0 + $c1) / 2 + $dx}]
            set y0 [expr {$y0 + $dy}]
            set y1 [expr {$y1 + $dy}]

            # Run metal4 from the stack onto the top plate contact
            rect m4 [expr {$stack_x + $side * 0.165}] [expr {$channel_y - 0.2}] \
                $plate_x [expr {$channel_y + 0.2}]

            # Tie the bottom plate to the ground rail beyond the far edge
            set tie_x [expr {($side == 1 ? $x0 : $x1) - $side * 0.55}]
            set tie_y [expr {min(max($vss_y, $y0 + 0.5), $y1 - 0.5)}]
            via2 $tie_x $tie_y
            via1 $tie_x $tie_y
            if {$tie_y != $vss_y} {
                rect m1 [expr {$tie_x - $half_wire}] $tie_y [expr {$tie_x + $half_wire}] $vss_y
            }
            lappend ties $tie_x
        }

        # Draw the n-well, the taps and the supply rails
        rect nwell $block_left $channel_y $block_right [expr {$vdd_y + $tap_half + 0.25}]
        tap nsd nsc $block_left $block_right $vdd_y
        tap psd psc $block_left $block_right $vss_y
        set ties [lsort -real $ties]
        rect m1 [expr {[lindex $ties 0] - $half_wire}] [expr {$vss_y - $rail_half}] \
            [expr {[lindex $ties end] + $half_wire}] [expr {$vss_y + $rail_half}]

        # Label the ports in the order of the schematic
        pin VDD 1 m1 $block_left [expr {$vdd_y - $rail_half}] [expr {$block_left + 1.0}] [expr {$vdd_y + $rail_half}] power
        pin VSS 2 m1 $block_left [expr {$vss_y - $rail_half}] [expr {$block_left + 1.0}] [expr {$vss_y + $rail_half}] ground
        foreach {net index key} {VFB 3 vfb VBUF 4 vbuf} {
            set x0 [lindex [dict get $track_ends $key] 0]
            set y [dict get $track_y $key]
            pin $net $index m2 $x0 [expr {$y - $half_wire}] [expr {$x0 + 0.5}] [expr {$y + $half_wire}]
        }
        foreach {net index name} {PHA 5 MDA1N PHB 6 MDB1N} {
            set x [at $name centre]
            pin $net $index m1 [expr {$x - $half_wire}] [expr {$channel_y - 0.2}] [expr {$x + $half_wire}] [expr {$channel_y + 0.2}]
        }

        # Save the cells and the abstract
        writeall force
        lef write $cell
    }
}

# Run a Magic script in batch in a folder, failing on any error it reports
proc ::dancap::layout::magic {outdir script log} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "layout: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "layout: can't read $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        error "layout: magic is not on PATH"
    }
    set command [list sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > "$4" 2>&1} \
        sh $outdir $rcfile $script $log]
    if {[catch {exec {*}$command} message]} {
        set reason $message
        if {[file readable $log]} {
            set file [open $log]
            regexp -line {^layout error: (.*)$} [read $file] -> reason
            close $file
        }
        error "layout: Magic failed on [file tail $script]: $reason; see $log"
    }
}

# Write a Magic script that runs a body and quits non-zero on an error
proc ::dancap::layout::script {path title settings body} {
    set channel [open $path w]
    puts $channel "# $title, written by dancap_sizer"
    foreach {name value} $settings {
        puts $channel [list set $name $value]
    }
    puts $channel [list set body $body]
    puts $channel {if {[catch {eval $body}]} {
    puts "layout error: $::errorInfo"
    exit 1
}
quit -noprompt}
    close $channel
}

# Draw tco_scr in Magic from a sizing dict, leaving the .mag, its device
# cells and the LEF in outdir
proc ::dancap::layout::scr {sizing outdir} {
    variable cell
    variable drawing
    ::dancap::say "layout: drawing $cell"
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set script [file join $outdir ${cell}_magic.tcl]
    set outputs [list [file join $outdir $cell.mag] [file join $outdir $cell.lef]]
    file delete -force {*}$outputs

    script $script "$cell layout" [list cell $cell sizing $sizing] $drawing
    magic $outdir $script [file join $outdir ${cell}_magic.log]
    foreach output $outputs {
        if {![file exists $output]} {
            error "layout: Magic did not write $output; see [file join $outdir ${cell}_magic.log]"
        }
        ::dancap::say "layout: wrote $output"
    }
}

# Extract the drawn cell flat with its wiring capacitance and return the
# capacitance on the top plate of each MIM capacitor, in F, to every other net
proc ::dancap::layout::wiring {outdir} {
    variable cell
    set outdir [file normalize $outdir]
    set folder [file join $outdir extract]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder ${cell}_extract.tcl]
    script $script "$cell wiring extraction" [list cell $cell source $outdir] {
        addpath $source
        load $cell
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract path [pwd]
        extract all
        ext2spice cthresh 0
        ext2spice -o ${cell}_wiring.spice ${cell}_flat
    }
    magic $folder $script [file join $folder ${cell}_extract.log]
    set path [file join $folder ${cell}_wiring.spice]
    if {![file readable $path]} {
        error "layout: Magic wrote no extracted netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set plates [regexp -all -inline -line -nocase {^X\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\M} $text]
    set nets [lsort -unique [lmap {line net} $plates {set net}]]
    if {![llength $nets]} {
        error "layout: the extracted netlist holds no MIM capacitor"
    }
    return [capacitance $text $nets]
}

# Return the largest top-plate wiring capacitance, the one the model takes
proc ::dancap::layout::top_plate {plates} {
    if {![llength $plates] || [llength $plates] % 2} {
        error "layout: no top-plate capacitances to choose from"
    }
    set largest ""
    foreach {net value} $plates {
        if {![string is double -strict $value]} {
            error "layout: top plate $net has no capacitance ('$value')"
        }
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# Sum the capacitors of a netlist on each net, leaving out those to itself
proc ::dancap::layout::capacitance {text nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set found 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        incr found
        set farad [::dancap::layout::value $value]
        foreach net $nets {
            if {($first eq $net) != ($second eq $net)} {
                dict set totals $net [expr {[dict get $totals $net] + $farad}]
            }
        }
    }
    if {!$found} {
        error "layout: the extracted netlist holds no capacitor"
    }
    return $totals
}

# Read a SPICE number with its scale suffix
proc ::dancap::layout::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?$} $word -> number suffix]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$number * $scale}]
    }
    error "layout: can't read the capacitance '$word'"
}
