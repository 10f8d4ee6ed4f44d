# Drawing primitives for Magic

# Source this inside Magic after the kit's start-up file, which defines the
# kit's rule set. Lengths are in um.
namespace eval ::dancap::draw {
    # own values, merged over the kit's rules
    variable own {
        diff_spacing 0.27
        pad_surround 0.06
        wire 0.26
        via_reach 0.16
        stack_half 0.25
        tap_half 0.205
        rail_half 0.24
        capm_space 1.34
    }
    variable rules [dict merge $::sky130::ruleset $own]
    variable grid 0.005
    namespace export u um rect_box bounds label_box label_layers rect extent shift via1 via2 via3 tap pin rule
}

# Return one rule value
proc ::dancap::draw::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "no drawing rule '$name'"
    }
    return [dict get $rules $name]
}

# Start a new cell in internal units
proc ::dancap::draw::setup {cell} {
    variable grid
    units internal
    snap internal
    drc off
    cellname rename (UNNAMED) $cell
    set grid [magic::i2u 1]
}

proc ::dancap::draw::u {value} {
    variable grid
    return [expr {int(round($value / $grid))}]
}

proc ::dancap::draw::rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# Return the bounding box of one layer inside an area
proc ::dancap::draw::extent {layer area} {
    variable grid
    box values {*}[lmap value $area {u $value}]
    select clear
    select area $layer
    set found [lmap value [select bbox] {expr {$value * $grid}}]
    select clear
    lassign $found x0 y0 x1 y1
    if {[llength $found] != 4 || $x1 - $x0 < 0.1 || $y1 - $y0 < 0.1} {
        error "no $layer found in [join $area]"
    }
    return $found
}

# Move a subcell by an offset
proc ::dancap::draw::shift {name dx dy} {
    select clear
    select cell $name
    set x [u $dx]
    set y [u $dy]
    if {$x > 0} {move e $x} elseif {$x < 0} {move w [expr {-$x}]}
    if {$y > 0} {move n $y} elseif {$y < 0} {move s [expr {-$y}]}
    select clear
}

proc ::dancap::draw::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ::dancap::draw::via2 {x y} {
    set half [rule stack_half]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ::dancap::draw::via3 {x y} {
    set half [rule stack_half]
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap row with its metal1 rail
proc ::dancap::draw::tap {diff contact x0 x1 y} {
    set half [rule tap_half]
    set rail [rule rail_half]
    rect $diff [expr {$x0 + 0.25}] [expr {$y - $half}] [expr {$x1 - 0.25}] [expr {$y + $half}]
    rect li [expr {$x0 + 0.37}] [expr {$y - 0.085}] [expr {$x1 - 0.37}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.45}] [expr {$y - 0.085}] [expr {$x1 - 0.45}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.45}] [expr {$y - 0.085}] [expr {$x1 - 0.45}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - $rail}] $x1 [expr {$y + $rail}]
}

# Draw a labelled port
proc ::dancap::draw::pin {name index layer x0 y0 x1 y1 {use ""}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    if {$use ne ""} {
        port use $use
    }
}

# Return internal units as um
proc ::dancap::draw::um {values} {
    variable grid
    return [lmap value $values {expr {$value * $grid}}]
}

# Set the box to an area in um
proc ::dancap::draw::rect_box {x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
}

# Return the bounding box of an instance
proc ::dancap::draw::bounds {name} {
    select clear
    select cell $name
    set found [um [select bbox]]
    select clear
    return $found
}

# Return the box of a port label of a placed block
proc ::dancap::draw::label_box {instance port} {
    if {[catch {findlabel $instance/$port}]} {
        error "$instance: no label $port found in the placed instance"
    }
    return [um [box values]]
}

# Read the layer of every port label of a block from its file
proc ::dancap::draw::label_layers {block} {
    set layers [dict create]
    set channel [open $block.mag]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line -> layer name]} {
            dict set layers $name $layer
        }
    }
    return $layers
}
