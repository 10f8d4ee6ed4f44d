# Core assembly tests

source [file join [file dirname [info script]] common.tcl]

set core ::dancap::cell::tco_core
set design $design_input
set bal_ports {VDD VSS EN PHA PHB S1 S2 S3 SEL1 SEL2 SEL3 B1[0] B1[1] B1[2] B1[3] B1[4] B2[0] B2[1] B2[2] B2[3] B3[0] B3[1] B3[2] B3[3] VFB VREF VBUF}
set core_ports {VDD VSS EN CKSEL CKEXT CKOUT PHA PHB S1 S2 S3 SEL1 SEL2 SEL3 B1[0] B1[1] B1[2] B1[3] B1[4] B2[0] B2[1] B2[2] B2[3] B3[0] B3[1] B3[2] B3[3] CHOP BW VFB VREF}

# Copy the built sizings of the core's blocks, which the core's size step reads
proc built_sizings {} {
    global root
    file delete -force $::env(DANCAP_BUILD)
    foreach cell {tco_bal tco_int tco_vco tco_bias} {
        set from [file join $root build sizing $cell.tcl]
        if {![file exists $from]} {
            error "no built sizing $from: run 'make size' first"
        }
        file mkdir [file dirname [::dancap::build sizing $cell.tcl]]
        file copy -force $from [::dancap::build sizing $cell.tcl]
    }
}

# Return the nets of one instance line of a netlist
proc instance {text name} {
    if {![regexp -line "^X$name (.*)$" $text -> nets]} {
        error "no instance X$name"
    }
    return [lrange $nets 0 end-1]
}

# Return the net on a block's port in the core netlist
proc net_on {text sizing block port} {
    set index [lsearch -exact [dict get $sizing ports $block] $port]
    if {$index < 0} {
        error "$block has no port $port"
    }
    return [lindex [instance $text $block] $index]
}

puts "core: sizing"

test core-size-ports {the sizing holds the ports of the four blocks, tco_bal's as built} -body {
    built_sizings
    set sizing [${core}::size $design]
    list [dict keys [dict get $sizing ports]] [expr {[join [dict get $sizing ports tco_bal]] eq $bal_ports}] \
        [dict get $sizing ports tco_int] [dict get $sizing ports tco_vco] [dict get $sizing ports tco_bias]
} -result {{tco_bal tco_int tco_vco tco_bias} 1 {VDD VSS VFB VREF VC CHOP EN BW IBIAS} {VDD VSS VC EN CKSEL CKEXT CKOUT} {VDD VSS EN IBIAS}}

test core-size-bias {the integrator's bias current lies near the bias cell's 1 uA, least below most} -body {
    built_sizings
    set bias [dict get [${core}::size $design] bias]
    set least [dict get $bias least]
    set most [dict get $bias most]
    list [expr {$least > 0.5e-6 && $least < $most && $most < 2e-6}] [format %g [dict get $bias design]]
} -result {1 1e-06}

test core-size-missing {a block that is not sized fails the core's sizing} -body {
    built_sizings
    file delete [::dancap::build sizing tco_vco.tcl]
    ${core}::size $design
} -returnCodes error -match glob -result {no sizing at *tco_vco.tcl*}

puts "core: netlist"

test core-netlist-ports {the core's ports are the architecture's list of core ports with BW beside CHOP} -body {
    built_sizings
    set text [${core}::netlist [${core}::size $design]]
    regexp -line {^\.subckt tco_core (.*)$} $text -> ports
    expr {$ports eq $core_ports}
} -result 1

test core-netlist-instances {one instance of each block, no m= and no ideal element} -body {
    built_sizings
    set text [${core}::netlist [${core}::size $design]]
    set body [regexp -all -inline -line {^[^*.].*$} $text]
    list [lmap line $body {lindex $line 0}] [lmap line $body {lindex $line end}] \
        [regexp -nocase {\ym=} $text] [llength [lsearch -all -regexp $body {^[^Xx]}]]
} -result {{Xtco_bal Xtco_int Xtco_vco Xtco_bias} {tco_bal tco_int tco_vco tco_bias} 0 0}

test core-netlist-shared {tco_int takes VFB and VREF from tco_bal, V_C goes to tco_vco and IBIAS to the second bias} -body {
    built_sizings
    set sizing [${core}::size $design]
    set text [${core}::netlist $sizing]
    list [expr {[net_on $text $sizing tco_int VFB] eq [net_on $text $sizing tco_bal VFB]}] \
        [expr {[net_on $text $sizing tco_int VREF] eq [net_on $text $sizing tco_bal VREF]}] \
        [expr {[net_on $text $sizing tco_int VC] eq [net_on $text $sizing tco_vco VC]}] \
        [expr {[net_on $text $sizing tco_int IBIAS] eq [net_on $text $sizing tco_bias IBIAS]}] \
        [lsearch -exact [instance $text tco_bal] [net_on $text $sizing tco_int IBIAS]] \
        [llength [regexp -all -inline {\yvbuf\y} $text]]
} -result {1 1 1 1 -1 1}

test core-netlist-controls {EN reaches every block, CHOP and BW tco_int only, the clock ports tco_vco only} -body {
    built_sizings
    set sizing [${core}::size $design]
    set text [${core}::netlist $sizing]
    set found {}
    foreach net {EN CHOP BW CKSEL CKEXT CKOUT} {
        lappend found [lmap block {tco_bal tco_int tco_vco tco_bias} {expr {$net in [instance $text $block]}}]
    }
    set found
} -result {{1 1 1 1} {0 1 0 0} {0 1 0 0} {0 0 1 0} {0 0 1 0} {0 0 1 0}}

test core-net-unknown {a port of a block that the core does not hold fails} -body {
    ${core}::net tco_scr VFB
} -returnCodes error -result {tco_core: no block tco_scr}

test core-outer-legs {the legs follow tco_bal's ports, whatever their count} -body {
    join [${core}::outer [dict create ports [dict create tco_bal {VDD VSS EN PHA PHB S1 S2 S3 SEL1 SEL2 SEL3 B1[0] B2[0] B2[1] B3[0] VFB VREF VBUF}]]]
} -result {VDD VSS EN CKSEL CKEXT CKOUT PHA PHB S1 S2 S3 SEL1 SEL2 SEL3 B1[0] B2[0] B2[1] B3[0] CHOP BW VFB VREF}

puts "core: bias path"

set user_text ".subckt user VDD VSS IBIAS OUT\nXMBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2\nXMIR OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2\n.ends user\n"
set source_text ".subckt bias VDD VSS EN IBIAS\nXMOUT IBIAS vn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4\n.ends bias\n"

test core-bias-path {a PMOS diode from VDD into an NMOS sink passes; the mirror on the gate carries nothing} -body {
    ${core}::bias_path $user_text $source_text
} -result {1 1}

test core-bias-path-built {the built tco_int and tco_bias pass, twenty diode fingers into one sink} -body {
    built_sizings
    ${core}::bias_path [::dancap::cell::tco_int::netlist [::dancap::sizing tco_int $design]] \
        [::dancap::cell::tco_bias::netlist [::dancap::sizing tco_bias $design]]
} -result {20 1}

test core-bias-path-swapped {the two cells in the other order fail} -body {
    ${core}::bias_path $source_text $user_text
} -returnCodes error -result {tco_core: XMOUT carries IBIAS in the user but is no PMOS diode from VDD}

test core-bias-path-nmos {a user whose diode is an NMOS fails} -body {
    ${core}::bias_path [string map {pfet_01v8 nfet_01v8} $user_text] $source_text
} -returnCodes error -result {tco_core: XMBIAS carries IBIAS in the user but is no PMOS diode from VDD}

test core-bias-path-source {a bias cell that sources from VDD fails} -body {
    ${core}::bias_path $user_text [string map {{VSS VSS sky130_fd_pr__nfet} {VDD VDD sky130_fd_pr__nfet}} $source_text]
} -returnCodes error -result {tco_core: XMOUT carries IBIAS in the bias cell but is no NMOS sink to VSS}

test core-bias-path-none {a bias cell with nothing on IBIAS fails} -body {
    ${core}::bias_path $user_text ".subckt bias VDD VSS EN IBIAS\n.ends bias\n"
} -returnCodes error -result {tco_core: no device carries IBIAS in the source subcircuit}

puts "core: layout"

test core-draw-missing {a block without a layout stops the drawing before Magic runs} -setup {
    set folder [file join [::tcltest::temporaryDirectory] core-missing]
    file delete -force $folder
    file mkdir $folder
    foreach cell {tco_bal tco_int tco_bias} {
        close [open [file join $folder $cell.mag] w]
    }
} -body {
    built_sizings
    ${core}::draw $design [${core}::size $design] $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no layout of tco_vco in *: run 'dancap_sizer layout tco_vco' first}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
