# SCR bench tests

source [file join [file dirname [info script]] common.tcl]

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set entry {charge {delay 2e-9 tau 3e-9} share {delay 2e-9 tau 1e-9} ceff 4.17e-13}
set stamp [::dancap::stamp $design_input]

test bench-no-sizing {a missing sizing is an error} -setup {
    file delete -force $::env(DANCAP_BUILD)
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {no sizing at *}

test bench-no-wiring {a missing layout wiring is an error} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp $stamp]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {no layout wiring at *}

test bench-no-corner {a temperature that the sizing has no table for is an error} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp $stamp]
    put [::dancap::build layout tco_scr_wiring.tcl] [list plates {a 5e-15} top_plate 5e-15 stamp $stamp]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 125
} -returnCodes error -result {the sizing has no table at corner tt, 125 C}

test bench-entry-wiring {the entry carries the top-plate wiring} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp $stamp]
    put [::dancap::build layout tco_scr_wiring.tcl] [list plates {a 5e-15} top_plate 5e-15 stamp $stamp]
} -body {
    format %.4g [dict get [::dancap::cell::tco_scr::entry $design_input tt 27] ceff]
} -result 4.22e-13

test bench-garbled-sizing {a sizing without C_R is an error} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list corners [list tt [list 27 $entry]]]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {sizing * is garbled}

test bench-garbled-wiring {a layout wiring without its top plate is an error} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp $stamp]
    put [::dancap::build layout tco_scr_wiring.tcl] [list plates {a 5e-15} stamp $stamp]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {layout wiring * is garbled}

test bench-other-design {a sizing written for another design input is refused} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp 0123456789abcdef]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {sizing * was written for another design input*}

test bench-other-design-wiring {a layout wiring drawn for another design input is refused} -setup {
    file delete -force $::env(DANCAP_BUILD)
    put [::dancap::build sizing tco_scr.tcl] [list cr {w 14.22 l 14.22} corners [list tt [list 27 $entry]] stamp $stamp]
    put [::dancap::build layout tco_scr_wiring.tcl] [list plates {a 5e-15} top_plate 5e-15 stamp 0123456789abcdef]
} -body {
    ::dancap::cell::tco_scr::entry $design_input tt 27
} -returnCodes error -match glob -result {layout wiring * was drawn for another design input*}

test bench-stamp-changes {a design input that differs in one value gets another stamp} -body {
    expr {[::dancap::stamp $design_input] ne [::dancap::stamp [dict replace $design_input r_ref 99e3]]}
} -result 1

test bench-inputs {a bench reads signoff's header and netlist, and its folder sits under SIGNOFF_DIR} -body {
    set scratch [file join $::env(DANCAP_BUILD) inputs]
    file mkdir $scratch
    ::dancap::spit [file join $scratch h.spice] "* header\n"
    ::dancap::spit [file join $scratch n.spice] "* netlist\n"
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $scratch h.spice] SIGNOFF_NETLIST [file join $scratch n.spice] \
        SIGNOFF_DIR $scratch SIGNOFF_VDD 1.62]
    set inputs [::dancap::bench_inputs vco]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        unset ::env($name)
    }
    array set ::env $saved
    list [string trim [dict get $inputs header]] [string trim [dict get $inputs netlist]] \
        [file tail [dict get $inputs folder]] [dict get $inputs vdd]
} -result {{* header} {* netlist} vco 1.62}

test bench-inputs-missing {a bench without SIGNOFF_NETLIST fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set ::env(SIGNOFF_HEADER) [file join $::env(DANCAP_BUILD) inputs h.spice]
    set code [catch {::dancap::bench_inputs bal} message]
    unset ::env(SIGNOFF_HEADER)
    array set ::env $saved
    list $code [string match {*SIGNOFF_NETLIST is not set*} $message]
} -result {1 1}

test bench-outside-signoff {the bench run without signoff's settings fails} -body {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join $root benches scr.tcl] 2>@1} output]
    list $code [string match {*SIGNOFF_HEADER is not set*} $output]
} -result {1 1}

test bench-deck-periods {the measured window spans whole double periods after settling} -body {
    set lines [::dancap::cell::tco_scr::measure design 125e-9]
    regexp {from=(\S+) to=(\S+)} [lindex $lines 3] -> from to
    list [format %.4g $from] [format %.4g [expr {($to - $from) / 250e-9}]]
} -result {8.125e-07 8}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
