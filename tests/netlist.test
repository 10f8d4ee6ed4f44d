# Netlist writer tests

source [file join [file dirname [info script]] common.tcl]

test netlist-diffusion-hand {a 1 um device gets 0.29 um of diffusion on each side} -body {
    ::dancap::netlist::diffusion 1.0
} -result {ad=0.29 as=0.29 pd=2.58 ps=2.58}

test netlist-diffusion-extracted {the schematic junctions of a 0.84 um switch match Magic's extraction within 2 %} -body {
    # Magic extracted ad=0.24 pd=2.26 for this switch (tests/cases/wiring.spice)
    regexp {ad=(\S+) .* pd=(\S+) } [::dancap::netlist::diffusion 0.84] -> area perimeter
    list [expr {abs($area / 0.2436 - 1) < 0.02 && abs($area / 0.24 - 1) < 0.02}] [expr {abs($perimeter / 2.26 - 1) < 0.02}]
} -result {1 1}

test netlist-diffusion-parameter {a width parameter gives braced expressions} -body {
    ::dancap::netlist::diffusion wsw
} -result {ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}}

test netlist-mos-line {a device line carries its size, one finger and its junctions} -body {
    ::dancap::netlist::mos M1 sky130_fd_pr__nfet_01v8 d g s b 0.84 0.15
} -result {XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26}

test netlist-mim-line {a MIM line names the kit device, top plate first} -body {
    ::dancap::netlist::mim C1 top VSS 14.22 14.22
} -result {XC1 top VSS sky130_fd_pr__cap_mim_m3_1 W=14.22 L=14.22}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
