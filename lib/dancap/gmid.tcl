# gm/ID tables

namespace eval ::dancap::gmid {
    # channel lengths of the integrator and the ring, um
    variable lengths {0.15 0.5 1 2 4}

    # drawn width of every swept device, um
    variable width 1.0

    # gate sweep: start, stop and step, V
    variable sweep {0.0 1.8 0.02}
}

# Return the tag of a device, length and temperature in figure names
proc ::dancap::gmid::tag {kind index temp} {
    return $kind.l$index.[string map {- m} $temp]
}

# Return the gate voltages of the sweep
proc ::dancap::gmid::gates {} {
    variable sweep
    lassign $sweep start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    return [lmap index [lsearch -all [lrepeat $count x] x] {expr {$start + $index * $step}}]
}

# Write the sweep deck of one corner: every length of both kinds at every
# temperature, V_DS held at VDD/2 and the body on the source
proc ::dancap::gmid::deck {design corner} {
    variable lengths
    variable width
    variable sweep
    set vds [expr {[dict get $design vdd] / 2.0}]
    lassign $sweep start stop step
    set lines [list "* gm/ID tables at corner $corner" \
        [::dancap::kit::models [dict get $design kit] $corner] \
        ".option seed=1 reltol=1e-5 abstol=1e-15" \
        "Vg g 0 0" "Vdn dn 0 $vds" "Vdp g dp $vds"]

    # NMOS with its source grounded; PMOS with its source on the swept node and gate grounded
    set saves {}
    set index 0
    foreach length $lengths {
        lappend lines [::dancap::netlist::mos N$index [::dancap::kit::device nfet] dn g 0 0 $width $length] \
            [::dancap::netlist::mos P$index [::dancap::kit::device pfet] dp 0 g g $width $length]
        foreach kind {n p} {
            set model [::dancap::kit::device [expr {$kind eq "n" ? "nfet" : "pfet"}]]
            foreach value {gm gds id} {
                lappend saves "@m.x[string toupper $kind]$index.m$model\[$value\]"
            }
        }
        incr index
    }

    # Sweep each temperature and print every point
    set count [llength [gates]]
    lappend lines ".control" "save [join $saves]"
    foreach temp [::dancap::design::temps $design] {
        lappend lines "option temp=$temp" "dc vg $start $stop $step"
        for {set index 0} {$index < [llength $lengths]} {incr index} {
            foreach kind {n p} {
                set model [::dancap::kit::device [expr {$kind eq "n" ? "nfet" : "pfet"}]]
                set tag [tag $kind $index $temp]
                foreach value {gm gds id} {
                    lappend lines "let vec = abs(@m.x[string toupper $kind]$index.m$model\[$value\])"
                    for {set point 0} {$point < $count} {incr point} {
                        lappend lines "let x = vec\[$point\]" "echo \"dancap $tag.$value.$point = \$&x\""
                    }
                }
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figures a sweep deck prints
proc ::dancap::gmid::figures {design} {
    variable lengths
    set count [llength [gates]]
    set names {}
    foreach temp [::dancap::design::temps $design] {
        for {set index 0} {$index < [llength $lengths]} {incr index} {
            foreach kind {n p} {
                foreach value {gm gds id} {
                    for {set point 0} {$point < $count} {incr point} {
                        lappend names [tag $kind $index $temp].$value.$point
                    }
                }
            }
        }
    }
    return $names
}

# Return 1 for a finite number as the runner reads them, else 0
proc ::dancap::gmid::number {text} {
    return [regexp "^$::dancap::runner::number\$" $text]
}

# Turn the raw figures of one corner into its table:
# kind -> length -> temp -> {vgs idw gmid gdsid gain}, one row per gate voltage that conducts
proc ::dancap::gmid::fit {design raw} {
    variable lengths
    variable width
    set table [dict create]
    foreach kind {n p} {
        set index 0
        foreach length $lengths {
            foreach temp [::dancap::design::temps $design] {
                set tag [tag $kind $index $temp]
                set rows [dict create vgs {} idw {} gmid {} gdsid {} gain {}]
                set point 0
                foreach vgs [gates] {
                    foreach value {gm gds id} {
                        if {![dict exists $raw $tag.$value.$point] || ![number [dict get $raw $tag.$value.$point]]} {
                            error "gm/ID table lacks a number for $tag.$value.$point"
                        }
                        set $value [dict get $raw $tag.$value.$point]
                    }
                    incr point

                    # Skip the points below the leakage floor, where gm/ID means nothing
                    if {$id <= 1e-15 || $gm <= 0 || $gds <= 0} continue
                    dict lappend rows vgs [format %.4f $vgs]
                    dict lappend rows idw [expr {$id / $width}]
                    dict lappend rows gmid [expr {$gm / $id}]
                    dict lappend rows gdsid [expr {$gds / $id}]
                    dict lappend rows gain [expr {$gm / $gds}]
                }
                if {[llength [dict get $rows vgs]] < 10} {
                    error "gm/ID table: $kind L $length at $temp C conducts at fewer than 10 gate voltages"
                }
                dict set table $kind $length $temp $rows
            }
            incr index
        }
    }
    return $table
}

# Build or read the tables of every corner, cached by the hash of each deck
proc ::dancap::gmid::build {design {corners ""}} {
    if {$corners eq ""} {
        set corners [::dancap::kit::corner_names]
    }
    set jobs [lmap corner $corners {list $corner [deck $design $corner] [figures $design]}]
    return [::dancap::runner::cached gmid [::dancap::build gmid] $jobs \
        [list apply {{design corner raw} {::dancap::gmid::fit $design $raw}} $design] \
        [expr {min(2, [::dancap::runner::jobs])}]]
}

# Return one swept curve of a table set: tables corner kind length temp
proc ::dancap::gmid::curve {tables corner kind length temp} {
    set keys {}
    foreach key [list $corner $kind $length $temp] what {corner kind length temperature} {
        # Match lengths and temperatures by value, so 1 and 1.0 name one length
        if {$what in {length temperature} && [dict exists $tables {*}$keys] && [string is double -strict $key]} {
            foreach name [dict keys [dict get $tables {*}$keys]] {
                if {[string is double -strict $name] && $name == $key} {
                    set key $name
                    break
                }
            }
        }
        lappend keys $key
        if {![dict exists $tables {*}$keys]} {
            error "gm/ID tables have no $what '$key'"
        }
    }
    return [dict get $tables {*}$keys]
}

# Return the points of a curve as {gmid idw gain gdsid vgs} in falling V_GS; a
# curve in either order of V_GS is taken, a curve whose current does not rise
# with V_GS fails
proc ::dancap::gmid::points {curve} {
    foreach key {vgs idw gmid gdsid gain} {
        if {![dict exists $curve $key]} {
            error "gm/ID curve has no column $key"
        }
        foreach value [dict get $curve $key] {
            if {![number $value]} {
                error "gm/ID curve: $key holds '$value', not a number"
            }
        }
    }
    set count [llength [dict get $curve vgs]]
    if {$count < 2} {
        error "gm/ID curve has fewer than two points"
    }
    foreach key {idw gmid gdsid gain} {
        if {[llength [dict get $curve $key]] != $count} {
            error "gm/ID curve: column $key has [llength [dict get $curve $key]] points, vgs $count"
        }
    }
    set points {}
    foreach vgs [dict get $curve vgs] idw [dict get $curve idw] gmid [dict get $curve gmid] \
        gdsid [dict get $curve gdsid] gain [dict get $curve gain] {
        if {$idw <= 0} {
            error "gm/ID curve: current density $idw at V_GS $vgs is not positive"
        }
        lappend points [list $gmid $idw $gain $gdsid $vgs]
    }
    set points [lsort -real -decreasing -index 4 $points]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $points $index 1] >= [lindex $points [expr {$index - 1}] 1]} {
            error "gm/ID curve: the current does not rise with V_GS at [lindex $points $index 4] V"
        }
    }
    return $points
}

# Return the monotonic part of a curve, strong inversion down to the first peak
# of gm/ID, as points {gmid idw gain gdsid vgs} in rising gm/ID
proc ::dancap::gmid::branch {curve} {
    set points [points $curve]

    # Walk down in V_GS from strong inversion while gm/ID rises
    set kept [list [lindex $points 0]]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 0] <= [lindex $kept end 0]} break
        lappend kept $point
    }
    if {[llength $kept] < 2} {
        error "gm/ID curve does not rise from strong inversion"
    }
    return $kept
}

# Return {idw gain gdsid vgs} at a gm/ID, interpolated on the curve; a gm/ID
# outside the monotonic part fails
proc ::dancap::gmid::lookup {curve gmid} {
    if {![string is double -strict $gmid]} {
        error "gm/ID lookup: '$gmid' is not a number"
    }
    set points [branch $curve]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$gmid < $low || $gmid > $high} {
        error "gm/ID lookup: $gmid /V lies outside the table ([format %.3f $low] to [format %.3f $high] /V)"
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] g0 i0 a0 d0 v0
        lassign [lindex $points $index] g1 i1 a1 d1 v1
        if {$gmid <= $g1} break
    }
    set t [expr {($gmid - $g0) / ($g1 - $g0)}]

    # Interpolate the current density in its logarithm, since it spans decades
    return [dict create \
        idw [expr {exp(log($i0) + $t * (log($i1) - log($i0)))}] \
        gain [expr {$a0 + $t * ($a1 - $a0)}] \
        gdsid [expr {$d0 + $t * ($d1 - $d0)}] \
        vgs [expr {$v0 + $t * ($v1 - $v0)}]]
}

# Return {gmid idw gain gdsid} at a gate voltage, interpolated on the curve
proc ::dancap::gmid::at_vgs {curve vgs} {
    set points [lreverse [points $curve]]
    set low [lindex $points 0 4]
    set high [lindex $points end 4]
    if {![string is double -strict $vgs] || $vgs < $low || $vgs > $high} {
        error "gm/ID lookup: V_GS $vgs lies outside the table ($low to $high V)"
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] g0 i0 a0 d0 v0
        lassign [lindex $points $index] g1 i1 a1 d1 v1
        if {$vgs <= $v1} break
    }
    set t [expr {($vgs - $v0) / ($v1 - $v0)}]
    return [dict create \
        gmid [expr {$g0 + $t * ($g1 - $g0)}] \
        idw [expr {exp(log($i0) + $t * (log($i1) - log($i0)))}] \
        gain [expr {$a0 + $t * ($a1 - $a0)}] \
        gdsid [expr {$d0 + $t * ($d1 - $d0)}]]
}

# Return {gmid idw gain gdsid vgs} at a current density, interpolated on the curve
proc ::dancap::gmid::at_density {curve idw} {
    set points [points $curve]
    set low [lindex $points end 1]
    set high [lindex $points 0 1]
    if {![string is double -strict $idw] || $idw < $low || $idw > $high} {
        error "gm/ID lookup: current density $idw A/um lies outside the table ($low to $high A/um)"
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] g0 i0 a0 d0 v0
        lassign [lindex $points $index] g1 i1 a1 d1 v1
        if {$idw >= $i1} break
    }
    set t [expr {(log($idw) - log($i0)) / (log($i1) - log($i0))}]
    return [dict create \
        gmid [expr {$g0 + $t * ($g1 - $g0)}] \
        gain [expr {$a0 + $t * ($a1 - $a0)}] \
        gdsid [expr {$d0 + $t * ($d1 - $d0)}] \
        vgs [expr {$v0 + $t * ($v1 - $v0)}]]
}

# Print a short summary of each curve: peak gm/ID, and gain and density at 20 /V and 10 /V
proc ::dancap::gmid::report {tables} {
    set lines {}
    dict for {corner table} $tables {
        dict for {kind byl} $table {
            dict for {length byt} $byl {
                dict for {temp curve} $byt {
                    set points [branch $curve]
                    set line [format "  %-2s %s %-4s L %4s um %4s C: peak gm/ID %5.1f /V" $corner $kind \
                        [expr {$kind eq "n" ? "nfet" : "pfet"}] $length $temp [lindex $points end 0]]
                    foreach target {20 10} {
                        if {[catch {lookup $curve $target} at]} {
                            append line "  (no $target /V)"
                        } else {
                            append line [format "  at %2d /V: %.3g A/um gain %.0f" $target \
                                [dict get $at idw] [dict get $at gain]]
                        }
                    }
                    lappend lines $line
                }
            }
        }
    }
    return [join $lines \n]
}
