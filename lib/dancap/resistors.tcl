# Resistor tables

namespace eval ::dancap::resistors {
    # name each unit's kit device, width, body, model card and sheet resistance
    variable devices {
        R1 {model sky130_fd_pr__res_xhigh_po_0p35 w 0.35 body vss card resbody sheet 2000 junctions 0 segments 1}
        R2 {model sky130_fd_pr__res_generic_nd w 0.42 body vss card rndiff sheet 120 junctions 1 segments 8}
        R3 {model sky130_fd_pr__res_generic_pd w 0.42 body vdd card rpdiff sheet 197 junctions 1 segments 5}
    }

    # take the tt card of this kit when card_scale is given none
    variable kit sky130A

    # size each unit on a length grid, sweep these temperatures
    variable target 100e3
    variable grid 0.01
    variable temps {-40 -30 27 43 115 125}

    # set the voltage across a unit for its DC value, and the buffer errors it steps by
    variable across 1e-3
    variable steps {1e-3 10e-3}

    # time the charge step: start, edge and end of the window
    variable step_at 2e-9
    variable edge 100e-12
    variable window_end 12e-9

    # A diffusion unit must read its bare card within this, which a pd unit whose body
    # diodes keep their series resistance does not.
    variable twin_tolerance 1e-3
}

# Return the kit subcircuit line of one unit
proc ::dancap::resistors::unit_line {name device a b body length} {
    variable devices
    set entry [dict get $devices $device]
    set line "X$name $a $b $body [dict get $entry model]"
    if {![regexp {_[0-9]+p[0-9]+$} [dict get $entry model]]} {
        append line " w=[dict get $entry w]"
    }
    return "$line l=[format %.2f $length]"
}

# Return a unit drawn as the device's segments in series, each a bar of equal length
proc ::dancap::resistors::segment_lines {name device a b body length} {
    variable devices
    set names [segment_names $name $device]
    set count [llength $names]
    set lines {}
    set from $a
    foreach segment $names index [lsearch -all $names *] {
        set to [expr {$index == $count - 1 ? $b : "${name}_$index"}]
        lappend lines [unit_line $segment $device $from $to $body [expr {$length / $count}]]
        set from $to
    }
    return [join $lines \n]
}

# Return the instance names of a unit's bars, drawn as the device's segments in series
proc ::dancap::resistors::segment_names {name device} {
    variable devices
    set count [dict get $devices $device segments]
    if {$count == 1} {
        return [list $name]
    }
    return [lmap index [lsearch -all [lrepeat $count x] x] {string cat $name s $index}]
}

# Return the bare card resistor of a diffusion unit, with no junctions
proc ::dancap::resistors::card_line {name device a b length} {
    variable devices
    set entry [dict get $devices $device]
    return "R$name $a $b [dict get $entry card] w=[dict get $entry w] l=[format %.2f $length]"
}

# Return the altermod lines that clear the pd body diodes of each instance
proc ::dancap::resistors::clear_pd {names} {
    set lines {}
    foreach name $names {
        foreach diode {xd0 xd1} {
            lappend lines "altermod [string tolower x$name].$diode:diodeint rs=0"
        }
    }
    return $lines
}

# Fail unless every res_generic_pd instance of a deck has both body diodes cleared
proc ::dancap::resistors::check_pd {deck} {
    set names {}
    set control 0
    set cleared {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[string equal -nocase $line .control]} {
            set control 1
            continue
        }
        if {!$control && [regexp -nocase {^(x\S+)\s.*\ysky130_fd_pr__res_generic_pd\y} $line -> name]} {
            lappend names [string tolower $name]
        }
        if {$control && [regexp -nocase {^altermod\s+(\S+)\.(xd[01]):diodeint\s+rs\s*=\s*0\s*$} $line -> name diode]} {
            lappend cleared [string tolower $name.$diode]
        }
        if {$control && [regexp -nocase {^(op|tran|ac|dc)\y} $line]} {
            break
        }
    }
    foreach name $names {
        foreach diode {xd0 xd1} {
            if {"$name.$diode" ni $cleared} {
                error "rule rref_pd_model: $name holds res_generic_pd but $diode keeps its series resistance (no altermod before the first analysis)"
            }
        }
    }
    if {[llength $names] && ![regexp {rref_pd_model} $deck]} {
        error "rule rref_pd_model: the deck holds res_generic_pd and does not say that it clears the body diodes"
    }
    return [llength $names]
}

# Return the label of a temperature in figure names
proc ::dancap::resistors::tag {temp} {
    if {$temp < 0} {
        return tm[expr {-$temp}]
    }
    return t$temp
}

# Return the model-card temperature coefficients of one device at a corner
proc ::dancap::resistors::card {kit corner device} {
    variable devices
    variable cards
    if {[info exists cards($kit,$corner,$device)]} {
        return $cards($kit,$corner,$device)
    }
    set model [dict get $devices $device card]

    # gather the parameters of the corner's section and resistor files
    set params [dict create]
    set texts {}
    foreach line [split [::dancap::kit::models $kit $corner] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {[regexp {parameters_res_|models_resistors} [file tail $path]]} {
                lappend texts [::dancap::slurp $path]
            }
        } else {
            lappend texts $line
        }
    }
    if {[llength $texts] < 3} {
        error "corner $corner of $kit has no resistor parameter or model file"
    }
    set card ""
    foreach text $texts {
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> name value]} {
                dict set params [string tolower $name] $value
            }
            if {[regexp -nocase "^\\s*\\.model\\s+$model\\s+r\\s+(.*)\$" $line -> rest]} {
                set card $rest
            }
        }
    }
    if {$card eq ""} {
        error "model card $model is missing from the kit files of corner $corner"
    }

    # read tc1, tc2 and the reference temperature off the card
    set result [dict create]
    foreach key {tc1 tc2} {
        if {![regexp -nocase "\\y$key\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $card -> text]} {
            error "model card $model has no $key"
        }
        dict set result $key [evaluate $text $params]
    }
    if {![regexp -nocase {\y(?:tref|tnom)\s*=\s*(\S+)} $card -> tref]} {
        error "model card $model has no reference temperature"
    }
    dict set result tref [evaluate $tref $params]
    set cards($kit,$corner,$device) $result
    return $result
}

# Evaluate a parameter expression of the kit, with Monte Carlo terms at zero
proc ::dancap::resistors::evaluate {text params {depth 0}} {
    if {$depth > 20} {
        error "kit parameter expression nests too deep: $text"
    }
    regsub -all -nocase {\ya?gauss\([^)]*\)} $text 0 text
    set text [string map {\{ "" \} "" ' ""} $text]
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub -all {[0-9.]+[eE][-+]?[0-9]+} $text 0]]]
    foreach name [lsort -decreasing -command {apply {{a b} {expr {[string length $a] - [string length $b]}}}} $names] {
        set key [string tolower $name]
        if {![dict exists $params $key]} {
            error "kit parameter $name is not defined"
        }
        set value [evaluate [dict get $params $key] $params [expr {$depth + 1}]]
        regsub -all "\\y$name\\y" $text "($value)" text
    }
    if {[catch {expr "double($text)"} value]} {
        error "can't evaluate kit expression '$text'"
    }
    return $value
}

# Return the ratio of R1's card resistance at a temperature to its value at 27 C
proc ::dancap::resistors::card_scale {temp {card ""}} {
    variable kit
    if {$card eq ""} {
        set card [card $kit tt R1]
    }
    set tc1 [dict get $card tc1]
    set tc2 [dict get $card tc2]
    set tref [dict get $card tref]
    set at [expr {1 + $tc1 * ($temp - $tref) + $tc2 * ($temp - $tref) ** 2}]
    set base [expr {1 + $tc1 * (27 - $tref) + $tc2 * (27 - $tref) ** 2}]
    return [expr {$at / $base}]
}

# Fit tc1 and tc2 by least squares of R(T)/R(tref) - 1 against T - tref
proc ::dancap::resistors::fit_tc {values tref r_ref} {
    if {[dict size $values] < 2} {
        error "a TC fit needs at least two temperatures"
    }
    if {![string is double -strict $r_ref] || $r_ref <= 0} {
        error "a TC fit needs a positive resistance at tref, got '$r_ref'"
    }
    lassign {0 0 0 0 0} s2 s3 s4 sy sy2
    dict for {temp r} $values {
        if {![string is double -strict $r] || $r <= 0} {
            error "a TC fit got no positive resistance at $temp C: '$r'"
        }
        set x [expr {$temp - $tref}]
        set y [expr {$r / $r_ref - 1}]
        set s2 [expr {$s2 + $x ** 2}]
        set s3 [expr {$s3 + $x ** 3}]
        set s4 [expr {$s4 + $x ** 4}]
        set sy [expr {$sy + $x * $y}]
        set sy2 [expr {$sy2 + $x ** 2 * $y}]
    }
    set det [expr {$s2 * $s4 - $s3 * $s3}]
    if {$det <= 0} {
        error "the TC fit temperatures do not fix tc1 and tc2"
    }
    return [list [expr {($sy * $s4 - $sy2 * $s3) / $det}] [expr {($s2 * $sy2 - $s3 * $sy) / $det}]]
}

# Return the body node of a device in a deck
proc ::dancap::resistors::body {device} {
    variable devices
    return [expr {[dict get $devices $device body] eq "vdd" ? "vdd" : "0"}]
}

# Write a deck that reads each unit's DC value at 27 C for a list of lengths per device
# The DC value averages the currents at both ends, so the junction leakage cancels out.
proc ::dancap::resistors::unit_deck {design lengths} {
    variable across
    variable target
    set kit [dict get $design kit]
    set vdd [dict get $design vdd]
    set vfb [expr {$vdd / 4.0}]
    set high [expr {$vfb + $across / 2}]
    set low [expr {$vfb - $across / 2}]
    set lines [list "* resistor unit lengths at tt, 27 C" [::dancap::kit::models $kit tt] \
        ".option reltol=1e-6 abstol=1e-16" "Vdd vdd 0 $vdd"]
    set pd {}
    set measures {}
    dict for {device list} $lengths {
        set index 0
        foreach length $list {
            set name [string tolower $device]u$index
            lappend lines "V${name}a ${name}a 0 $high" "V${name}b ${name}b 0 $low" \
                [unit_line $name $device ${name}a ${name}b [body $device] $length]
            if {$device eq "R3"} {
                lappend pd $name
            }
            lappend measures "let r = $across/((i(v${name}b) - i(v${name}a))/2)/$target - 1" \
                "echo \"dancap $device.u$index.rdev = \$&r\""
            incr index
        }
    }
    if {[llength $pd]} {
        lappend lines "* rref_pd_model: clear the series resistance of the res_generic_pd body diodes"
    }
    lappend lines ".control" {*}[clear_pd $pd] "option temp=27" "op" {*}$measures "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Pick the unit lengths: solve from two lengths, then check the rounded length
proc ::dancap::resistors::units {design} {
    variable devices
    variable target
    variable grid
    variable unit_cache
    set key [dict get $design kit],[dict get $design vdd]
    if {[info exists unit_cache($key)]} {
        return $unit_cache($key)
    }

    # estimate from the sheet resistance, then a second point 20 % longer
    set trial [dict create]
    dict for {device entry} $devices {
        set step [expr {$grid * [dict get $entry segments]}]
        set first [expr {round($target / [dict get $entry sheet] * [dict get $entry w] / $step) * $step}]
        dict set trial $device [list $first [expr {1.2 * $first}]]
    }
    set raw [cached_run resistors-units [unit_deck $design $trial] \
        [concat {*}[lmap device [dict keys $devices] {list $device.u0.rdev $device.u1.rdev}]]]

    set lengths [dict create]
    dict for {device pair} $trial {
        lassign $pair la lb
        set ra [ohms $raw $device.u0]
        set rb [ohms $raw $device.u1]
        if {$rb <= $ra} {
            error "unit search: $device does not grow with length ($ra at $la um, $rb at $lb um)"
        }
        set length [expr {$la + ($target - $ra) * ($lb - $la) / ($rb - $ra)}]
        set step [expr {$grid * [dict get $devices $device segments]}]
        dict set lengths $device [list [expr {round($length / $step) * $step}]]
    }

    # check the rounded lengths in a second run
    set raw [cached_run resistors-unit-check [unit_deck $design $lengths] \
        [lmap device [dict keys $devices] {string cat $device .u0.rdev}]]
    set units [dict create]
    dict for {device list} $lengths {
        set r [ohms $raw $device.u0]
        check_unit $device $r [lindex $list 0]
        dict set units $device [dict merge [dict remove [dict get $devices $device] card sheet junctions] \
            [dict create l [format %.2f [lindex $list 0]] r27 $r]]
    }
    set unit_cache($key) $units
    return $units
}

# Fail unless a unit reads its target within 0.1 %
proc ::dancap::resistors::check_unit {device r length} {
    variable target
    if {![string is double -strict $r] || abs($r / $target - 1) > 1e-3} {
        error "unit search: $device reads $r Ohm at l $length um, more than 0.1 % off [format %g $target]"
    }
    return $r
}

# Fail unless a diffusion unit reads its bare card within the tolerance
proc ::dancap::resistors::check_twin {device r twin where} {
    variable twin_tolerance
    if {abs($r / $twin - 1) > $twin_tolerance} {
        error "resistor table: $device reads $r Ohm against its card's $twin at $where"
    }
}

# Return one number of a run, or fail
proc ::dancap::resistors::figure {raw name} {
    if {![dict exists $raw $name] || ![string is double -strict [dict get $raw $name]]} {
        error "resistor table lacks a number for $name"
    }
    return [dict get $raw $name]
}

# Return a resistance that a run printed as its deviation from the target
proc ::dancap::resistors::ohms {raw prefix {kind r}} {
    variable target
    return [expr {$target * (1 + [figure $raw $prefix.${kind}dev])}]
}

# Run a deck once and keep its figures by the deck's hash
proc ::dancap::resistors::cached_run {name deck figures} {
    check_pd $deck
    package require sha1
    set folder [::dancap::build resistors]
    file mkdir $folder
    set hash [string range [sha1::sha1 -hex $deck] 0 15]
    set cache [file join $folder $name-$hash.tcl]
    if {[file readable $cache]} {
        return [::dancap::slurp $cache]
    }
    set raw [::dancap::runner::run $name $deck $figures]
    set channel [open $cache w]
    puts -nonewline $channel $raw
    close $channel
    return $raw
}

# Return the temperatures a corner deck runs an operating point at
# ngspice drops tref from the diffusion cards and takes 27 C, so the fit about the card's
# 30 C reads tc1 slightly off the card
proc ::dancap::resistors::op_temps {kit corner} {
    variable temps
    variable devices
    set list $temps
    foreach device [dict keys $devices] {
        set tref [dict get [card $kit $corner $device] tref]
        if {$tref == round($tref)} {
            set tref [expr {int($tref)}]
        }
        lappend list $tref
    }
    return [lsort -real -unique $list]
}

# Write the table deck of one corner
proc ::dancap::resistors::deck {design corner units} {
    variable devices
    variable temps
    variable target
    variable across
    variable steps
    variable step_at
    variable edge
    variable window_end
    set kit [dict get $design kit]
    set vdd [dict get $design vdd]
    set vfb [expr {$vdd / 4.0}]
    set high [expr {$vfb + $across / 2}]
    set low [expr {$vfb - $across / 2}]
    set lines [list "* resistor tables at corner $corner" [::dancap::kit::models $kit $corner] \
        ".option reltol=1e-6 abstol=1e-16 chgtol=1e-20" \
        "Vdd vdd 0 $vdd"]

    # read the DC value at V_FB beside a junction-free card twin, and the leakage with both ends at V_FB
    set pd {}
    dict for {device unit} $units {
        set name [string tolower $device]
        set length [dict get $unit l]
        lappend lines \
            "Vra$name ra$name 0 $high" "Vrb$name rb$name 0 $low" \
            [unit_line r$name $device ra$name rb$name [body $device] $length] \
            "Vl$name l$name 0 $vfb" \
            [unit_line l$name $device l$name l$name [body $device] $length]
        if {[dict get $devices $device junctions]} {
            lappend lines "Vca$name ca$name 0 $high" "Vcb$name cb$name 0 $low" \
                [card_line c$name $device ca$name cb$name $length]
        }

        # step the V_FB end by each buffer error, far end at VSS
        set index 0
        foreach step $steps {
            set top [expr {$vfb + $step}]
            lappend lines "Vq$index$name q$index$name 0 PWL(0 $vfb $step_at $vfb [expr {$step_at + $edge}] $top)" \
                [unit_line q$index$name $device q$index$name 0 [body $device] $length]
            incr index
        }
        if {$device eq "R3"} {
            lappend pd r$name l$name {*}[lmap index [lsearch -all $steps *] {string cat q $index $name}]
        }
    }
    if {[llength $pd]} {
        lappend lines "* rref_pd_model: clear the series resistance of the res_generic_pd body diodes"
    }

    lappend lines ".control" {*}[clear_pd $pd]
    set mid [expr {$step_at + $edge / 2}]
    foreach temp [op_temps [dict get $design kit] $corner] {
        set tag [tag $temp]
        lappend lines "option temp=$temp" "op"
        dict for {device unit} $units {
            set name [string tolower $device]
            lappend lines "let r = $across/((i(vrb$name) - i(vra$name))/2)/$target - 1" \
                "echo \"dancap $tag.$device.rdev = \$&r\"" \
                "let leak = i(vl$name)" \
                "echo \"dancap $tag.$device.leak = \$&leak\""
            if {[dict get $devices $device junctions]} {
                lappend lines "let r = $across/((i(vcb$name) - i(vca$name))/2)/$target - 1" \
                    "echo \"dancap $tag.$device.carddev = \$&r\""
            }
        }
        if {$temp ni $temps} continue

        # integrate the charge beyond the resistive part, per volt of step
        lappend lines "tran 10p $window_end 0 50p"
        dict for {device unit} $units {
            set name [string tolower $device]
            set index 0
            foreach step $steps {
                set source vq$index$name
                lappend lines \
                    "meas tran q_all integ i($source) from=$step_at to=$window_end" \
                    "meas tran i_start find i($source) at=[expr {$step_at / 2}]" \
                    "meas tran i_end find i($source) at=$window_end" \
                    "let ceff = -(q_all - i_start*[expr {$mid - $step_at}] - i_end*[expr {$window_end - $mid}])/$step" \
                    "echo \"dancap $tag.$device.ceff$index = \$&ceff\""
                incr index
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figures a corner deck prints
proc ::dancap::resistors::figures {design corner units} {
    variable devices
    variable temps
    variable steps
    set names {}
    foreach temp [op_temps [dict get $design kit] $corner] {
        foreach device [dict keys $units] {
            lappend names [tag $temp].$device.rdev [tag $temp].$device.leak
            if {[dict get $devices $device junctions]} {
                lappend names [tag $temp].$device.carddev
            }
            if {$temp in $temps} {
                for {set index 0} {$index < [llength $steps]} {incr index} {
                    lappend names [tag $temp].$device.ceff$index
                }
            }
        }
    }
    return $names
}

# Turn the raw figures of one corner into its table
proc ::dancap::resistors::fit {design corner units raw} {
    variable devices
    variable temps
    variable steps
    set kit [dict get $design kit]
    set vfb [expr {[dict get $design vdd] / 4.0}]
    set table [dict create]
    foreach device [dict keys $units] {
        set card [card $kit $corner $device]
        set tref [dict get $card tref]
        set entry [dict merge [dict get $units $device] [dict create card $card]]
        foreach key {r leak ceff ceff10} {
            dict set entry $key [dict create]
        }
        foreach temp $temps {
            set tag [tag $temp]
            set r [ohms $raw $tag.$device]
            if {$r <= 0} {
                error "resistor table: $device reads $r Ohm at $temp C, corner $corner"
            }
            dict set entry r $temp $r
            dict set entry leak $temp [figure $raw $tag.$device.leak]
            dict set entry ceff $temp [figure $raw $tag.$device.ceff0]
            dict set entry ceff10 $temp [figure $raw $tag.$device.ceff1]
            if {[dict get $devices $device junctions]} {
                check_twin $device $r [ohms $raw $tag.$device card] "$temp C, corner $corner"
            }
        }
        set r_ref [ohms $raw [tag [expr {$tref == round($tref) ? int($tref) : $tref}]].$device]
        lassign [fit_tc [dict get $entry r] $tref $r_ref] tc1 tc2
        dict set entry tref $tref
        dict set entry r_tref $r_ref
        dict set entry tc1 $tc1
        dict set entry tc2 $tc2

        # compare the leakage at 125 C with the unit's own current at V_FB
        set hot [lindex [lsort -real $temps] end]
        dict set entry share [expr {abs([dict get $entry leak $hot]) * [dict get $entry r $hot] / $vfb}]
        dict set table $device $entry
    }
    return $table
}

# Build or read the tables of every corner, cached by the hash of each deck
proc ::dancap::resistors::build {design {corners ""}} {
    variable temps
    if {$corners eq ""} {
        set corners [::dancap::kit::corner_names]
    }
    set units [units $design]
    set jobs {}
    foreach corner $corners {
        set deck [deck $design $corner $units]
        check_pd $deck
        lappend jobs [list $corner $deck [figures $design $corner $units]]
    }
    return [::dancap::runner::cached resistors [::dancap::build resistors] $jobs \
        [list apply {{design units corner raw} {::dancap::resistors::fit $design $corner $units $raw}} $design $units] \
        [expr {min(3, [::dancap::runner::jobs])}]]
}

# Return a unit's resistance at a temperature, flat as simulated or with R1 on its card
proc ::dancap::resistors::resistance {table device temp {case flat}} {
    if {![dict exists $table $device]} {
        error "resistor table has no device $device"
    }
    set entry [dict get $table $device]
    if {$case eq "card" && $device eq "R1"} {
        return [expr {[resistance $table R1 27 flat] * [card_scale $temp [dict get $entry card]]}]
    }
    if {$case ni {flat card}} {
        error "unknown temperature case '$case' (known: flat, card)"
    }
    if {[dict exists $entry r $temp]} {
        return [dict get $entry r $temp]
    }
    set x [expr {$temp - [dict get $entry tref]}]
    return [expr {[dict get $entry r_tref] * (1 + [dict get $entry tc1] * $x + [dict get $entry tc2] * $x ** 2)}]
}

# Print the tables beside the card values
proc ::dancap::resistors::report {tables} {
    variable temps
    set lines {}
    dict for {corner table} $tables {
        lappend lines "corner $corner"
        dict for {device entry} $table {
            set card [dict get $entry card]
            lappend lines [format "  %s %s l %s um: tc1 %.4e (card %.4e) tc2 %.3e (card %.3e) tref %g, leak share at 125 C %.4f" \
                $device [dict get $entry model] [dict get $entry l] \
                [dict get $entry tc1] [dict get $card tc1] [dict get $entry tc2] [dict get $card tc2] \
                [dict get $entry tref] [dict get $entry share]]
            foreach temp $temps {
                lappend lines [format "    %4d C  R %10.1f Ohm  leak %+.3e A  C_eff %.4e F (1 mV) %.4e F (10 mV)" \
                    $temp [dict get $entry r $temp] [dict get $entry leak $temp] \
                    [dict get $entry ceff $temp] [dict get $entry ceff10 $temp]]
            }
        }
    }
    return [join $lines \n]
}
