# Extraction reader

namespace eval ::dancap::extract {}

# Extract a drawn cell flat with its wiring capacitance in Magic and return the netlist text
proc ::dancap::extract::flat {cell outdir} {
    set outdir [file normalize $outdir]
    set folder [file join $outdir extract-$cell]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder ${cell}_extract.tcl]
    ::dancap::magic::script $script "$cell wiring extraction" [list cell $cell source $outdir] {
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
    ::dancap::magic::run $folder $script [file join $folder ${cell}_extract.log]
    set path [file join $folder ${cell}_wiring.spice]
    if {![file readable $path]} {
        error "layout: Magic wrote no extracted netlist $path"
    }
    return [::dancap::slurp $path]
}

# Return the top-plate nets of every MIM capacitor in a netlist
proc ::dancap::extract::plates {text} {
    set mim [::dancap::kit::device mim]
    set found [regexp -all -inline -line -nocase "^X\\S+\\s+(\\S+)\\s+\\S+\\s+$mim\\M" $text]
    set nets [lsort -unique [lmap {line net} $found {set net}]]
    if {![llength $nets]} {
        error "layout: the extracted netlist holds no MIM capacitor"
    }
    return $nets
}

# Return the largest top-plate wiring capacitance, the one the model takes
proc ::dancap::extract::top_plate {plates} {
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
proc ::dancap::extract::capacitance {text nets} {
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set found 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
        incr found
        set farad [value $value]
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
proc ::dancap::extract::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?$} $word -> number suffix]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$number * $scale}]
    }
    error "layout: can't read the capacitance '$word'"
}
