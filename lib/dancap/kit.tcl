# Process kit and corners

namespace eval ::dancap::kit {
    # kind {device least_width_um}
    variable devices {
        nfet {sky130_fd_pr__nfet_01v8 0.42}
        pfet {sky130_fd_pr__pfet_01v8 0.42}
        mim {sky130_fd_pr__cap_mim_m3_1 2.0}
        xhigh {sky130_fd_pr__res_xhigh_po_0p35 0.35}
        nd {sky130_fd_pr__res_generic_nd 0.42}
        pd {sky130_fd_pr__res_generic_pd 0.42}
    }

    # name {process res cap}
    variable corners {
        tt {tt nom nom}
        ss {ss high high}
        ff {ff low low}
        ss_xc {ss low low}
        ff_xc {ff high high}
    }

    # the corners that the tables are swept at, and the crossings {corner temp vdd}
    variable table_corners {tt ss ff}
    variable crossings {
        {ss_xc -40 1.62}
        {ff_xc 125 1.62}
        {ss -40 1.62}
    }
}

# Return the kit's root folder
proc ::dancap::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so no process kit can be found"
    }
    return $::env(PDK_ROOT)
}

# Fail unless the kit is installed with its combined ngspice library
proc ::dancap::kit::check {kit} {
    set lib [file join [root] $kit libs.tech combined sky130.lib.spice]
    if {![file isdirectory [file join [root] $kit]]} {
        error "process kit '$kit' is not installed under [root]"
    }
    if {![file readable $lib]} {
        error "process kit '$kit' has no combined ngspice library ($lib)"
    }
    return $lib
}

# Return the kit's device name of a kind
proc ::dancap::kit::device {kind} {
    variable devices
    if {![dict exists $devices $kind]} {
        error "unknown device kind '$kind' (known: [join [dict keys $devices] {, }])"
    }
    return [lindex [dict get $devices $kind] 0]
}

# Return the least drawn width of a kind, in um
proc ::dancap::kit::min_width {kind} {
    variable devices
    device $kind
    return [lindex [dict get $devices $kind] 1]
}

proc ::dancap::kit::corner_names {} {
    variable table_corners
    return $table_corners
}

proc ::dancap::kit::crossings {} {
    variable crossings
    return $crossings
}

# Map a process and passive corner onto a table corner
proc ::dancap::kit::corner_of {process res cap} {
    variable corners
    foreach {name parts} $corners {
        if {$parts eq [list $process $res $cap]} {
            return $name
        }
    }
    error "no table corner has process $process, res $res and cap $cap"
}

# Return the model lines of one corner, with the passives swapped in
proc ::dancap::kit::models {kit corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner' (known: [join [dict keys $corners] {, }])"
    }
    lassign [dict get $corners $corner] process res cap
    set lib [check $kit]
    set folder [file dirname $lib]
    set channel [open $lib]
    set text [read $channel]
    close $channel
    set start [lsearch -exact [split $text \n] ".lib $process"]
    set end [lsearch -exact [split $text \n] ".endl $process"]
    if {$start < 0 || $end < $start} {
        error "section $process is missing from $lib"
    }
    set section [join [lrange [split $text \n] $start+1 $end-1] \n]

    # Swap the typical passives of the section for the corner's own
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set lines {}
    foreach line [split $section \n] {
        set line [string trim $line]
        if {![string match .* $line]} continue
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set file [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical $rescap] $file]
            set path [file join $folder $file]
            if {![file readable $path]} {
                error "model file $path is missing"
            }
            lappend lines ".include $path"
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Return the model lines of a corner with a fixed seed and a temperature, the
# header a bench outside signoff puts in front of an extracted cell
proc ::dancap::kit::header {kit corner temp} {
    return [join [list [models $kit $corner] ".option seed=1" ".temp $temp"] \n]
}
