# gm/ID table tests

source [file join [file dirname [info script]] common.tcl]

# Return a made-up curve, in rising V_GS or reversed
proc made_up {{order rising}} {
    set curve [dict create \
        vgs {0.3 0.4 0.5 0.6} \
        idw {1e-9 1e-8 1e-7 1e-6} \
        gmid {25.0 20.0 10.0 5.0} \
        gdsid {0.1 0.2 0.3 0.4} \
        gain {250.0 100.0 33.0 12.5}]
    if {$order eq "falling"} {
        set curve [dict map {key values} $curve {lreverse $values}]
    }
    return $curve
}

# Return a lookup rounded to four digits
proc rounded {result} {
    return [dict map {key value} $result {format %.4g $value}]
}

puts "gmid.test: lookup"

test gmid-inside {a gm/ID between two rows interpolates the density in its logarithm} -body {
    rounded [::dancap::gmid::lookup [made_up] 15.0]
} -result {idw 3.162e-08 gain 66.5 gdsid 0.25 vgs 0.45}

test gmid-inside-falling {the same curve given in falling V_GS gives the same lookup} -body {
    rounded [::dancap::gmid::lookup [made_up falling] 15.0]
} -result {idw 3.162e-08 gain 66.5 gdsid 0.25 vgs 0.45}

test gmid-top {the highest gm/ID of the table returns its own row} -body {
    rounded [::dancap::gmid::lookup [made_up] 25.0]
} -result {idw 1e-09 gain 250 gdsid 0.1 vgs 0.3}

test gmid-bottom {the lowest gm/ID of the table returns its own row} -body {
    rounded [::dancap::gmid::lookup [made_up falling] 5.0]
} -result {idw 1e-06 gain 12.5 gdsid 0.4 vgs 0.6}

test gmid-above {a gm/ID just above the table fails} -body {
    ::dancap::gmid::lookup [made_up] 25.01
} -returnCodes error -match glob -result {*outside the table*}

test gmid-below {a gm/ID just below the table fails} -body {
    ::dancap::gmid::lookup [made_up falling] 4.99
} -returnCodes error -match glob -result {*outside the table*}

test gmid-hump {a hump in gm/ID ends the branch at its first peak from strong inversion} -body {
    set curve [made_up]
    dict set curve gmid {21.0 22.0 10.0 5.0}
    list [catch {::dancap::gmid::lookup $curve 21.5} message] [rounded [::dancap::gmid::lookup $curve 22.0]]
} -result {0 {idw 1e-08 gain 100 gdsid 0.2 vgs 0.4}}

test gmid-hump-cut {below a hump the lower gm/ID part is cut off} -body {
    set curve [made_up]
    dict set curve gmid {30.0 22.0 23.0 5.0}
    ::dancap::gmid::lookup $curve 25.0
} -returnCodes error -match glob -result {*outside the table (5.000 to 23.000 /V)}

test gmid-density {a current density between two rows returns the gm/ID between them} -body {
    rounded [::dancap::gmid::at_density [made_up falling] 3.16227766e-8]
} -result {gmid 15 gain 66.5 gdsid 0.25 vgs 0.45}

test gmid-density-outside {a current density just past the table fails} -body {
    ::dancap::gmid::at_density [made_up] 1.01e-6
} -returnCodes error -match glob -result {*outside the table*}

test gmid-not-rising {a curve whose current falls with V_GS fails} -body {
    set curve [made_up]
    dict set curve idw {1e-9 1e-8 1e-9 1e-6}
    ::dancap::gmid::lookup $curve 15.0
} -returnCodes error -match glob -result {*does not rise with V_GS*}

test gmid-garbled-column {a curve with a word among its numbers fails} -body {
    set curve [made_up]
    dict set curve gain {250.0 abc 33.0 12.5}
    ::dancap::gmid::lookup $curve 15.0
} -returnCodes error -match glob -result {*not a number*}

test gmid-missing-column {a curve without its gain column fails} -body {
    ::dancap::gmid::lookup [dict remove [made_up] gain] 15.0
} -returnCodes error -match glob -result {*no column gain*}

test gmid-unknown-length {a length that was not swept fails} -body {
    ::dancap::gmid::curve {tt {n {0.5 {27 {}}}}} tt n 0.7 27
} -returnCodes error -result {gm/ID tables have no length '0.7'}

test gmid-length-by-value {a length is found by its value} -body {
    ::dancap::gmid::curve {tt {n {1 {27 found}}}} tt n 1.0 27
} -result found

puts "gmid.test: run output"

test gmid-garbled-line {a garbled figure line of a sweep run fails} -body {
    ::dancap::runner::parse "dancap n.l0.27.gm.0 = 1.5e-6\ndancap n.l0.27.gds.0 = 1.2x-8\n" {n.l0.27.gm.0}
} -returnCodes error -match glob -result {*can't parse figure line 2*}

test gmid-missing-figure {a sweep run that lacks a figure fails the fit} -body {
    ::dancap::gmid::fit $design_input [dict create n.l0.m40.gm.0 1e-6]
} -returnCodes error -match glob -result {*lacks a number for*}

test gmid-word-figure {a sweep figure that is not a number fails the fit} -body {
    set raw [dict create]
    foreach name [::dancap::gmid::figures $design_input] {
        dict set raw $name 1e-6
    }
    dict set raw p.l2.27.gds.40 nan
    ::dancap::gmid::fit $design_input $raw
} -returnCodes error -match glob -result {*lacks a number for p.l2.27.gds.40}

test gmid-deck-figures {the sweep deck prints every figure the fit reads} -body {
    set deck [::dancap::gmid::deck $design_input tt]
    set printed [regexp -all -inline {dancap (\S+) =} $deck]
    set names [lmap {match name} $printed {set name}]
    expr {[lsort $names] eq [lsort [::dancap::gmid::figures $design_input]]}
} -result 1

puts "gmid.test: one table point against an operating point (ngspice)"

# Return the drain current of one nfet at a V_GS and V_DS from a separate op run
proc op_current {vgs vds length} {
    set deck [join [list "* gm/ID check point" \
        [::dancap::kit::models [dict get $::design_input kit] tt] \
        "Vg g 0 $vgs" "Vd d 0 $vds" \
        [::dancap::netlist::mos N1 [::dancap::kit::device nfet] d g 0 0 1.0 $length] \
        ".control" "option temp=27" "op" "let i = -i(vd)" "echo \"dancap id = \$&i\"" "quit" ".endc" ".end"] \n]
    return [dict get [::dancap::runner::run gmid-check-[string map {. p} $vgs-$vds] "$deck\n" id] id]
}

test gmid-point {gm and gds at a table point agree with steps of separate op runs within 3 %} -body {
    set tables [::dancap::gmid::build $design_input tt]
    set curve [::dancap::gmid::curve $tables tt n 0.5 27]
    set at [lsearch -exact [dict get $curve vgs] 0.6000]
    set idw [lindex [dict get $curve idw] $at]
    set gm [expr {[lindex [dict get $curve gmid] $at] * $idw}]
    set gds [expr {[lindex [dict get $curve gdsid] $at] * $idw}]
    set vds [expr {[dict get $design_input vdd] / 2.0}]
    set gm_step [expr {([op_current 0.605 $vds 0.5] - [op_current 0.595 $vds 0.5]) / 0.01}]
    set gds_step [expr {([op_current 0.6 [expr {$vds + 0.01}] 0.5] - [op_current 0.6 [expr {$vds - 0.01}] 0.5]) / 0.02}]
    puts [format "  gm %.4e table, %.4e step; gds %.4e table, %.4e step" $gm $gm_step $gds $gds_step]
    list [expr {abs($gm / $gm_step - 1) < 0.03}] [expr {abs($gds / $gds_step - 1) < 0.03}]
} -result {1 1}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
