# tco_core: analog core

namespace eval ::dancap::cell::tco_core {
    # the blocks, in netlist order; the second tco_bias feeds tco_int, since the
    # one inside tco_bal serves only the buffer
    variable blocks {tco_bal tco_int tco_vco tco_bias}

    # Drawing run inside Magic once cell, placed and outer are set.
    # tco_bal keeps its own frame, and its channel of metal3 tracks is carried
    # on to the right of it. tco_int stands above the carried channel right of
    # tco_rref, the second tco_bias in the free corner between them, and
    # tco_vco, turned half round, below a deeper part of the channel right of
    # tco_vref. Each block port drops on metal2 to its net's track. The ports of
    # tco_bal stay where it has them; the other ports leave at the right edge.
    variable drawing {
        # Set up the cell
        namespace import -force ::dancap::draw::*
        ::dancap::draw::setup $cell
        set grid $::dancap::draw::grid

        # Set the gaps and the track pitch of the channel
        set block_gap 1.4
        # tco_vref has only metal3 and the MIM layers at its right edge
        set vco_gap 0.5
        set edge_gap 1.0
        set track_half 0.25
        set track_gap 0.3
        set out 0.4
        set layers {metal1 metal2 metal3 metal4 li poly ndiff pdiff nwell}


        # Return the bounding box of the paint of layers in an area, empty if none
        proc found {layers x0 y0 x1 y1} {
            set result {}
            foreach layer $layers {
                rect_box $x0 $y0 $x1 $y1
                select clear
                select area $layer
                set area [select bbox]
                select clear
                if {$area eq {0 0 1 1}} continue
                lassign [um $area] a0 b0 a1 b1
                if {![llength $result]} {
                    set result [list $a0 $b0 $a1 $b1]
                } else {
                    lassign $result c0 d0 c1 d1
                    set result [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
                }
            }
            return $result
        }

        # Load a block far from the cell, turned half round where asked
        proc load_block {block turn far} {
            if {![file exists $block.mag]} {
                error "no layout of $block: run 'dancap_sizer layout $block' first"
            }
            box values [u $far] [u 5000.0] [u $far] [u 5000.0]
            getcell $block
            identify X$block
            select clear
            select cell X$block
            if {$turn} {
                upsidedown
                sideways
            }
            expand
            select clear
        }

        # Move an instance so that its lower left corner lies at a point
        proc place {name x y} {
            lassign [bounds $name] x0 y0
            shift $name [expr {$x - $x0}] [expr {$y - $y0}]
        }

        # Load the blocks
        set far 5000.0
        foreach {block connections} $placed {
            load_block $block [expr {$block eq "tco_vco"}] $far
            set far [expr {$far + 1000.0}]
        }

        # Place tco_bal at the origin and read its channel from its port labels
        place Xtco_bal 0.0 0.0
        lassign [bounds Xtco_bal] - - bal_right bal_top
        set bal_layers [label_layers tco_bal]
        set bal_pins [dict create]
        foreach {port net} [dict get $placed tco_bal] {
            dict set bal_pins $port [label_box Xtco_bal $port]
        }
        set track_y [dict create]
        foreach {net port} {VDD VDD EN EN VREF VREF ibias VBUF VFB VFB VSS VSS} {
            lassign [dict get $bal_pins $port] x0 y0 x1 y1
            if {[dict get $bal_layers $port] ne "metal3" || $x0 > 0.01} {
                error "tco_bal: port $port is no channel track at its left edge"
            }
            dict set track_y $net [list $y0 $y1]
        }

        # Set the deep tracks below VSS, right of tco_bal only
        set y [expr {[lindex [dict get $track_y VSS] 0] - $track_gap}]
        foreach net {vc CHOP BW CKSEL CKEXT CKOUT} {
            dict set track_y $net [list [expr {$y - 2 * $track_half}] $y]
            set y [expr {$y - 2 * $track_half - $track_gap}]
        }
        set deep_bottom [expr {$y + $track_gap}]
        # the second bias's IBIAS runs on the line of VBUF, past the end of VBUF's own track
        set channel_top [lindex [dict get $track_y VDD] 1]

        # Return the centre of a port label
        proc centre {box} {
            lassign $box x0 y0 x1 y1
            return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }

        # Return the pin boxes of a placed block's ports, in the order given
        proc block_pins {instance connections} {
            set pins {}
            foreach {port net} $connections {
                lappend pins [list $port $net [label_box $instance $port]]
            }
            return $pins
        }

        # Return 1 when nothing lies within a gap of a block placed with its
        # lower left corner at a point, but for the channel below it
        proc fits {name x y} {
            lassign [bounds $name] x0 y0 x1 y1
            set width [expr {$x1 - $x0}]
            set height [expr {$y1 - $y0}]
            set gap $::block_gap
            if {[llength [found $::layers [expr {$x - $gap}] [expr {$y - 0.5}] \
                [expr {$x + $width + $gap}] [expr {$y + $height + $gap}]]]} {
                return 0
            }
            return 1
        }

        # Place tco_int right of tco_rref with its ports right of tco_bal, so
        # that its drops pass no block of tco_bal
        set int_pins [block_pins Xtco_int [dict get $placed tco_int]]
        set ix0 [lindex [bounds Xtco_int] 0]
        set first [tcl::mathfunc::min {*}[lmap pin $int_pins {lindex $pin 2 0}]]
        set int_y [expr {$channel_top + $edge_gap}]
        set int_x [expr {$bal_right + $edge_gap + $out - ($first - $ix0)}]
        for {set step 0} {![fits Xtco_int $int_x $int_y]} {incr step} {
            if {$step > 400} {
                error "tco_int finds no free place right of tco_rref"
            }
            set int_x [expr {$int_x + 0.5}]
        }
        place Xtco_int $int_x $int_y

        # Place the second tco_bias left of tco_int in the free corner above the
        # channel, moving left until it and its drops are clear
        lassign [bounds Xtco_bias] bx0 by0 bx1 by1
        set bias_x [expr {$int_x - $block_gap - ($bx1 - $bx0)}]
        set bias_pins [block_pins Xtco_bias [dict get $placed tco_bias]]

        # Return 1 when no metal2 lies in the columns of a block's drops, the
        # block moved by dx
        proc drops_free {pins dx y_from} {
            foreach pin $pins {
                lassign $pin port net box
                lassign [centre $box] cx
                lassign [dict get $::track_y $net] t0 t1
                if {[llength [found metal2 [expr {$cx + $dx - 0.5}] [expr {$t0 - 0.3}] [expr {$cx + $dx + 0.5}] $y_from]]} {
                    return 0
                }
            }
            return 1
        }
        set moved 0.0
        for {set step 0} {1} {incr step} {
            if {$step > 400} {
                error "the second tco_bias finds no free place above the channel"
            }
            set x [expr {$bias_x - $moved}]
            set dx [expr {$x - [lindex [bounds Xtco_bias] 0]}]
            if {[fits Xtco_bias $x $int_y] && [drops_free $bias_pins $dx [expr {$int_y + 0.5}]]} {
                break
            }
            set moved [expr {$moved + 1.0}]
        }
        place Xtco_bias [expr {$bias_x - $moved}] $int_y
        set bias_pins [block_pins Xtco_bias [dict get $placed tco_bias]]

        # Place tco_vco, turned half round, right of tco_bal under the deep tracks
        lassign [bounds Xtco_vco] - vy0 - vy1
        set vco_top [expr {$deep_bottom - $edge_gap}]
        place Xtco_vco [expr {$bal_right + $vco_gap}] [expr {$vco_top - ($vy1 - $vy0)}]
        set vco_pins [block_pins Xtco_vco [dict get $placed tco_vco]]
        set int_pins [block_pins Xtco_int [dict get $placed tco_int]]
        lassign [bounds Xtco_int] - - int_right int_top
        set vco_right [lindex [bounds Xtco_vco] 2]
        set right [expr {max($int_right, $vco_right)}]
        set top [expr {max($int_top, $bal_top)}]

        # Drop each port of a block to its net's track: metal3 out of the edge,
        # a via, and metal2 to the track
        set reach [dict create]
        proc drop {pins way edge} {
            foreach pin $pins {
                lassign $pin port net box
                lassign $box x0 y0 x1 y1
                lassign [centre $box] cx
                lassign [dict get $::track_y $net] t0 t1
                set ty [expr {($t0 + $t1) / 2}]
                if {$way eq "down"} {
                    set vy [expr {$edge - $::out}]
                    rect m3 $x0 $vy $x1 $y1
                } else {
                    set vy [expr {$edge + $::out}]
                    rect m3 $x0 $y0 $x1 $vy
                }
                via2 $cx $vy
                rect m2 [expr {$cx - 0.13}] [expr {min($vy, $ty)}] [expr {$cx + 0.13}] [expr {max($vy, $ty)}]
                via2 $cx $ty
            }
        }
        foreach pin [concat $int_pins $bias_pins $vco_pins] {
            lassign $pin port net box
            dict lappend reach $net [lindex [centre $box] 0]
        }

        # Return where a block's metal3 track ends, walking its file's metal3
        # and via2 from the port label at the left edge to the last piece that
        # touches the one before
        proc track_end {block port placed_box} {
            set channel [open $block.mag]
            set text [read $channel]
            close $channel
            set layer ""
            set pieces {}
            set label ""
            foreach line [split $text \n] {
                if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
                if {$layer in {metal3 via2} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x0 y0 x1 y1]} {
                    lappend pieces [list $x0 $y0 $x1 $y1]
                }
                if {[regexp {^[rf]label\s+metal3\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s.*\s(\S+)$} $line -> x0 y0 x1 y1 name] && $name eq $port} {
                    set label [list $x0 $y0 $x1 $y1]
                }
            }
            if {$label eq ""} {
                error "$block has no metal3 label $port"
            }
            lassign $label lx0 ly0 lx1 ly1
            set middle [expr {($ly0 + $ly1) / 2}]
            set line [lsort -integer -index 0 [lmap piece $pieces {
                lassign $piece x0 y0 x1 y1
                expr {$y0 <= $middle && $y1 >= $middle ? [list $x0 $x1] : [continue]}
            }]]
            set end $lx0
            foreach piece $line {
                lassign $piece x0 x1
                if {$x0 > $end} break
                set end [expr {max($end, $x1)}]
            }
            # the file's units are the grid's; the placed label gives the offset
            return [expr {[lindex $placed_box 0] + ($end - $lx0) * $::grid}]
        }

        # Carry each track from the end of tco_bal's own to the farthest drop,
        # after checking that nothing else lies along it
        set carried {}
        foreach net {VDD EN VREF VFB VSS ibias vc CHOP BW CKSEL CKEXT CKOUT} {
            lassign [dict get $track_y $net] t0 t1
            set ends [dict get $reach $net]
            if {$net in {CHOP BW CKSEL CKEXT CKOUT}} {
                lappend ends $right
            }
            set from [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
            set to [expr {min($right, [tcl::mathfunc::max {*}$ends] + 0.3)}]
            if {$net in {VDD EN VREF VFB VSS}} {
                set from [expr {[track_end tco_bal $net [dict get $bal_pins $net]] - 0.3}]
            }
            set clash [found metal3 [expr {$from + 0.31}] [expr {$t0 - $track_gap + 0.01}] \
                [expr {$to + $track_gap}] [expr {$t1 + $track_gap - 0.01}]]
            if {[llength $clash]} {
                error "the $net track meets other metal3 in [join [lmap v $clash {format %.2f $v}]]"
            }
            lappend carried [list $from $t0 $to $t1]
        }
        foreach track $carried {
            rect m3 {*}$track
        }
        drop $int_pins down $int_y
        drop $bias_pins down $int_y
        drop $vco_pins up $vco_top

        # Label the ports: tco_bal's where it has them, SEL carried up to the
        # top edge, the others on their tracks at the right edge
        set index 0
        foreach port $outer {
            incr index
            set use [expr {$port eq "VDD" ? "power" : $port eq "VSS" ? "ground" : ""}]
            if {[string match SEL* $port]} {
                lassign [dict get $bal_pins $port] x0 y0 x1 y1
                rect m3 $x0 $y0 $x1 $top
                pin $port $index m3 $x0 [expr {$top - 0.5}] $x1 $top
            } elseif {[dict exists $bal_pins $port]} {
                set layer [dict get {metal1 m1 metal2 m2 metal3 m3} [dict get $bal_layers $port]]
                pin $port $index $layer {*}[dict get $bal_pins $port] $use
            } else {
                lassign [dict get $track_y $port] t0 t1
                pin $port $index m3 [expr {$right - 0.5}] $t0 $right $t1
            }
        }

        # Save the top cell and the abstract
        writeall force $cell
        lef write $cell
    }
}

# Return the core net of a block's port
proc ::dancap::cell::tco_core::net {block port} {
    switch -- $block/$port {
        tco_bal/VBUF { return vbuf }
        tco_int/VC - tco_vco/VC { return vc }
        tco_int/IBIAS - tco_bias/IBIAS { return ibias }
    }
    if {$block ni {tco_bal tco_int tco_vco tco_bias}} {
        error "tco_core: no block $block"
    }
    return $port
}

# Return the ports of tco_core: supplies, clocks, controls, then the probed nodes.
# BW is an extra port, because the acquisition counter of the digital side steps
# the integrator's bandwidth through it.
proc ::dancap::cell::tco_core::outer {sizing} {
    set bal [dict get $sizing ports tco_bal]
    set s [lsearch -all -inline -regexp $bal {^S[123]$}]
    set b [lsearch -all -inline -regexp $bal {^B[123]\[\d+\]$}]
    return [list VDD VSS EN CKSEL CKEXT CKOUT PHA PHB {*}$s SEL1 SEL2 SEL3 {*}$b CHOP BW VFB VREF]
}

# Return the devices that carry the bias current between two subcircuits: the
# user's diode-connected PMOS from VDD and the bias cell's NMOS sink to VSS.
# Devices that only take IBIAS on their gates carry none.
proc ::dancap::cell::tco_core::bias_path {user source} {
    set found [dict create]
    foreach {cell text} [list user $user source $source] {
        set text [string map [list "\n+" " "] $text]
        set devices {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase x* [lindex $words 0]] && [llength $words] >= 6} {
                lassign $words name d g s b model
                if {"IBIAS" in [list $d $s]} {
                    lappend devices [list $name $d $g $s $model]
                }
            }
        }
        if {![llength $devices]} {
            error "tco_core: no device carries IBIAS in the $cell subcircuit"
        }
        dict set found $cell $devices
    }
    foreach device [dict get $found user] {
        lassign $device name d g s model
        if {![string match *pfet* $model] || $d ne "IBIAS" || $g ne "IBIAS" || $s ne "VDD"} {
            error "tco_core: $name carries IBIAS in the user but is no PMOS diode from VDD"
        }
    }
    foreach device [dict get $found source] {
        lassign $device name d g s model
        if {![string match *nfet* $model] || $d ne "IBIAS" || $s ne "VSS"} {
            error "tco_core: $name carries IBIAS in the bias cell but is no NMOS sink to VSS"
        }
    }
    return [list [llength [dict get $found user]] [llength [dict get $found source]]]
}

# Record each block's ports, and check that the second bias feeds tco_int
proc ::dancap::cell::tco_core::size {design} {
    variable blocks
    set ports [dict create]
    set texts [dict create]
    foreach block $blocks {
        set space [::dancap::cell $block]
        set text [${space}::netlist [::dancap::sizing $block $design]]
        dict set texts $block $text
        dict set ports $block [::dancap::cell::tco_bal::ports $text $block]
    }
    bias_path [dict get $texts tco_int] [dict get $texts tco_bias]
    set currents {}
    dict for {corner row} [dict get [::dancap::sizing tco_int $design] currents] {
        dict for {temp value} $row {
            lappend currents $value
        }
    }
    return [dict create cell tco_core ports $ports \
        bias [dict create least [tcl::mathfunc::min {*}$currents] most [tcl::mathfunc::max {*}$currents] \
            design [dict get [::dancap::sizing tco_bias $design] i_ref]]]
}

# Return the report of the sizing: the blocks and the integrator's bias
proc ::dancap::cell::tco_core::report {sizing} {
    set bias [dict get $sizing bias]
    return [format "tco_core: %s; tco_int's IBIAS draws %.3f to %.3f uA from the second tco_bias (design %.3f uA)" \
        [join [dict keys [dict get $sizing ports]] ", "] [expr {1e6 * [dict get $bias least]}] \
        [expr {1e6 * [dict get $bias most]}] [expr {1e6 * [dict get $bias design]}]]
}

# Write the tco_core subcircuit from its sizing
proc ::dancap::cell::tco_core::netlist {sizing} {
    variable blocks
    set lines [list "* tco_core: analog core, written by dancap_sizer netlist" \
        ".subckt tco_core [join [outer $sizing]]"]
    foreach block $blocks {
        set nets [lmap port [dict get $sizing ports $block] {net $block $port}]
        lappend lines "X$block [join $nets] $block"
    }
    lappend lines ".ends tco_core"
    return "[join $lines \n]\n"
}

# Draw tco_core in Magic from its blocks' layouts and return its LEF
proc ::dancap::cell::tco_core::draw {design sizing outdir} {
    variable drawing
    variable blocks
    set placed {}
    foreach block $blocks {
        if {![file exists [file join $outdir $block.mag]]} {
            error "no layout of $block in $outdir: run 'dancap_sizer layout $block' first"
        }
        set connections {}
        foreach port [dict get $sizing ports $block] {
            lappend connections $port [net $block $port]
        }
        lappend placed $block $connections
    }
    return [::dancap::magic::draw tco_core [list placed $placed outer [outer $sizing]] $drawing $outdir]
}

# Load the balance network, whose port reader the core shares
::dancap::cell tco_bal
