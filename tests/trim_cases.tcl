# Trim cases of R1

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dancap

set fdes 8e6
set temps {-30 43 115}
set devices {res_xhigh_po res_generic_nd res_generic_pd}

# Return the card's resistance at a temperature relative to 27 C
proc card_ratio {device temp} {
    return [expr {[::dancap::model::trim::card_scale $device $temp]
        / [::dancap::model::trim::card_scale $device 27]}]
}

# Measure a res_xhigh_po unit of about 100 kohm at tt, since ngspice drops its body TC
proc simulated_r1 {temps} {
    set lines [list "* res_xhigh_po unit over temperature" [::dancap::kit::models sky130A tt]]
    lappend lines "vr r 0 0.45" "xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=13.6" ".control"
    lappend lines "option temp=27" "op" "let r1_27 = -0.45/i(vr)" "echo \"dancap r1_27 = \$&r1_27\""

    # Print parts per million from 27 C, since echo keeps six digits
    set names {}
    foreach temp $temps {
        set name ppm_[string map {- m} $temp]
        lappend names $name
        lappend lines "option temp=$temp" "op" "let $name = (-0.45/i(vr)/op1.r1_27 - 1)*1e6" "echo \"dancap $name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    set figures [::dancap::runner::run trim_r1 [join $lines \n]\n [concat r1_27 $names]]
    set ratios {}
    foreach temp $temps name $names {
        lappend ratios $temp [expr {1.0 + [dict get $figures $name] * 1e-6}]
    }
    return [list [dict get $figures r1_27] $ratios]
}

# Print one case's table, shares, words and range
proc report {label table} {
    ::dancap::say "$label:"
    foreach temp $::temps row $table {
        ::dancap::say [format "  F at %4d C: %s MHz" $temp [join [lmap value $row {format %.6f [expr {$value / 1e6}]}] " "]]
    }
    set solution [::dancap::model::trim::solve $table $::fdes]
    ::dancap::say "  shares [join [lmap value [dict get $solution alpha] {format %.5f $value}] { }]"
    ::dancap::say "  condition number [format %.1f [dict get $solution cond]]"
    foreach {name word} [::dancap::model::trim::words [dict get $solution alpha]] {
        ::dancap::say "  $name: SEL [dict get $word sel], c [dict get $word c], D [dict get $word d], realized [format %.6f [dict get $word alpha]]"
    }
}

# Card case
set table {}
foreach temp $temps {
    lappend table [lmap device $devices {expr {$fdes / [card_ratio $device $temp]}}]
}
report "card case (every resistor on its card TC)" $table

# Flat case, R1 without any TC
set table {}
foreach temp $temps {
    lappend table [concat $fdes [lmap device [lrange $devices 1 end] {expr {$fdes / [card_ratio $device $temp]}}]]
}
report "flat case (R1 without TC)" $table

# Flat case, R1 as ngspice has it
::dancap::say "simulating res_xhigh_po at 27, [join $temps {, }] C"
lassign [simulated_r1 $temps] reference ratios
::dancap::say [format "  R1 at 27 C %.1f ohm, ratios %s" $reference \
    [join [lmap {temp ratio} $ratios {format "%s C %.7f" $temp $ratio}] ", "]]
set table {}
foreach temp $temps {
    lappend table [concat [expr {$fdes / [dict get $ratios $temp]}] \
        [lmap device [lrange $devices 1 end] {expr {$fdes / [card_ratio $device $temp]}}]]
}
report "flat case (R1 as ngspice has it)" $table
