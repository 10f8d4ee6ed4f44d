# dancap package

namespace eval ::dancap {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]

    # cells in the order they are built
    variable cells {tco_scr tco_rref tco_cfb tco_vref tco_bias tco_buf tco_bal tco_vco tco_int tco_core}
}

# Return a path under the build folder, by default build/ in the project
proc ::dancap::build {args} {
    variable root
    if {[info exists ::env(DANCAP_BUILD)]} {
        return [file join $::env(DANCAP_BUILD) {*}$args]
    }
    return [file join $root build {*}$args]
}

# Print one progress line
proc ::dancap::say {args} {
    puts stdout [join $args]
    flush stdout
}

# Read a whole file
proc ::dancap::slurp {path} {
    if {![file readable $path]} {
        error "can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file, making its folder
proc ::dancap::spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    say "wrote $path"
}

# Return the stamp of a design input: a hash of its keys and values in order of key
proc ::dancap::stamp {design} {
    package require sha1
    set canonical [lmap key [lsort [dict keys $design]] {list $key [dict get $design $key]}]
    return [string range [sha1::sha1 -hex $canonical] 0 15]
}

# Write the sizing of a cell, stamped with its design input
proc ::dancap::save_sizing {cell design sizing} {
    dict set sizing stamp [stamp $design]
    spit [build sizing $cell.tcl] $sizing
}

# Read the sizing of a cell, refusing one written for another design input
proc ::dancap::sizing {cell design} {
    set path [build sizing $cell.tcl]
    if {![file readable $path]} {
        error "no sizing at $path: run 'dancap_sizer size $cell' first"
    }
    set sizing [slurp $path]
    if {![string is list $sizing] || [llength $sizing] % 2 || ![dict exists $sizing stamp]} {
        error "sizing $path is garbled"
    }
    set stamp [stamp $design]
    if {[dict get $sizing stamp] ne $stamp} {
        error "sizing $path was written for another design input (stamp [dict get $sizing stamp], this one $stamp): run 'dancap_sizer size $cell' with the same --design"
    }
    return $sizing
}

# Return a setting that signoff gives a bench command
proc ::dancap::signoff_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench from signoff"
    }
    return $::env($name)
}

# Return what signoff gives a bench, as a dict: the deck header and netlist
# read in, the bench's own folder under SIGNOFF_DIR, and the supply
proc ::dancap::bench_inputs {name} {
    return [dict create header [slurp [signoff_env SIGNOFF_HEADER]] \
        netlist [slurp [signoff_env SIGNOFF_NETLIST]] \
        folder [file join [signoff_env SIGNOFF_DIR] $name] vdd [signoff_env SIGNOFF_VDD]]
}

# Return the table corner that signoff's process and passive settings name
proc ::dancap::signoff_corner {} {
    set passives [string map {typ nom} [list [signoff_env SIGNOFF_RES] [signoff_env SIGNOFF_CAP]]]
    return [::dancap::kit::corner_of [signoff_env SIGNOFF_PROCESS] {*}$passives]
}

# Print and keep a crossing-corner report, failing where a limit broke
proc ::dancap::crossings_report {cell report failures held} {
    say $report
    spit [build crossings $cell.txt] "$report\n"
    if {[llength $failures]} {
        error "crossings fail: [join $failures {; }]"
    }
    say "crossings: $cell holds $held"
}

# Load a cell's namespace once and return it
proc ::dancap::cell {name} {
    variable cells
    variable libdir
    if {$name ni $cells} {
        error "unknown cell '$name' (known: [join $cells {, }])"
    }
    if {![namespace exists ::dancap::cell::$name]} {
        source [file join $libdir cell $name.tcl]
    }
    return ::dancap::cell::$name
}

foreach part {kit limits design runner tables resistors gmid netlist magic extract digital offsets} {
    source [file join $::dancap::libdir $part.tcl]
}
foreach part {trim paths period loop} {
    source [file join $::dancap::libdir model $part.tcl]
}
unset part

package provide dancap 0.1
