# SPICE netlist writer

namespace eval ::dancap::netlist {}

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

proc ::dancap::netlist::mim {name top bottom w l} {
    return "X$name $top $bottom [::dancap::kit::device mim] W=[fmt $w] L=[fmt $l]"
}

