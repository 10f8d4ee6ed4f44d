# Integrator and loop model tests

source [file join [file dirname [info script]] common.tcl]

set design [::dancap::design::read [file join $root design tco.tcl]]
set kit_models {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8
    sky130_fd_pr__res_xhigh_po_0p35}

# Return a stage of an integrator close to ideal: high gain, R_Z cancelling the zero
proc ideal_stage {gm1 c_int} {
    return [dict create gm1 $gm1 ro1 1e12 gm2 1e-4 ro2 1e12 c_int $c_int r_z 1e4 c1 1e-18 c_load 1e-18]
}

puts "int.test: loop model"

test int-model-integrator {an ideal stage gives gm1/(2 pi f C_INT) with an inverting phase} -body {
    lassign [::dancap::model::loop::integrator [ideal_stage 2e-6 3e-12] [expr {2 * acos(-1) * 1e3}]] re im
    list [format %.2f [expr {hypot($re, $im)}]] [format %.1f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {106.10 90.0}

test int-model-f2v {K_F2V and tau_F2V follow 3 VDD/(16 F_FB) and (C_FB/C_R + 1) T/4} -body {
    lassign [::dancap::model::loop::f2v $design 48] k tau
    list [format %.3e $k] [format %.3e $tau]
} -result {4.219e-08 1.531e-06}

test int-model-ugf {the loop crosses unity where K_F2V K_INT K_VCO/(2 pi) puts it, less the F2V pole} -body {
    # hand value: w0 = K_F2V K_VCO gm/C, and |LG| = w0/(w sqrt(1 + (w tau)^2)) = 1
    set stage [ideal_stage 1e-6 3e-12]
    set kvco 8e6
    lassign [::dancap::model::loop::f2v $design 48] k tau
    set w0 [expr {$k * $kvco * 1e-6 / 3e-12}]
    set w [expr {sqrt((sqrt(1 + 4 * ($w0 * $tau) ** 2) - 1) / (2 * $tau ** 2))}]
    lassign [::dancap::model::loop::figures $design 48 $stage $kvco] ugf pm lg0
    list [format %.4f [expr {$ugf / ($w / (2 * acos(-1)))}]] \
        [format %.2f [expr {$pm - (90 - atan($w * $tau) * 180 / acos(-1))}]]
} -result {1.0000 0.00}

test int-model-no-crossing {a loop that never reaches unity fails} -body {
    ::dancap::model::loop::figures $design 48 [ideal_stage 1e-18 3e-12] 8e6
} -returnCodes error -match glob -result {*does not cross unity*}

test int-model-missing {a stage without gm2 fails} -body {
    ::dancap::model::loop::integrator [dict remove [ideal_stage 1e-6 3e-12] gm2] 1e3
} -returnCodes error -match glob -result {*no number for gm2*}

puts "int.test: checks on made-up loop rows"

# Return a sizing with two made-up loop rows
proc rows {first second} {
    return [dict create loop [dict create {tt 27 acquire} $first {ss -40 track} $second]]
}
set good {gain 2e4 pm 65.0 ugf 4e4 lg0 7e3}

test int-check-pass {rows above 80 dB and 60 degrees pass} -body {
    ::dancap::cell::tco_int::check $design [rows $good $good]
} -result 2

test int-check-gain {a DC gain just under 80 dB fails, in either row} -body {
    set low [dict replace $good gain 9990.0]
    list [catch {::dancap::cell::tco_int::check $design [rows $low $good]} one] \
        [catch {::dancap::cell::tco_int::check $design [rows $good $low]} two] $two
} -match glob -result {1 1 {*DC gain 80.0 dB at ss -40 track*}}

test int-check-margin {a phase margin just under 60 degrees fails, in either row} -body {
    set low [dict replace $good pm 59.9]
    list [catch {::dancap::cell::tco_int::check $design [rows $low $good]} one] $one \
        [catch {::dancap::cell::tco_int::check $design [rows $good $low]} two]
} -match glob -result {1 {*phase margin 59.9 deg at tt 27 acquire*} 1}

test int-check-garbled {a row with a word for its margin fails} -body {
    ::dancap::cell::tco_int::check $design [rows [dict replace $good pm abc] $good]
} -returnCodes error -match glob -result {*no number for pm*}

test int-fastest {the fastest state is the greatest unity-gain frequency in either order} -body {
    set a {{tt 27 acquire} {ugf 3e4} {ff 125 acquire} {ugf 4e4} {ff 125 track} {ugf 9e4}}
    set b {{ff 125 track} {ugf 9e4} {ff 125 acquire} {ugf 4e4} {tt 27 acquire} {ugf 3e4}}
    list [::dancap::cell::tco_int::fastest $a acquire] [::dancap::cell::tco_int::fastest $b acquire]
} -result {40000.0 40000.0}

puts "int.test: sizing (gm/ID tables and bias runs in ngspice)"

# Copy the built VCO sizing, whose table gives K_VCO
set from [file join $root build sizing tco_vco.tcl]
if {![file exists $from]} {
    error "no built sizing $from: run 'make size' first"
}
file mkdir [file dirname [::dancap::build sizing tco_vco.tcl]]
file copy -force $from [::dancap::build sizing tco_vco.tcl]

set sizing [::dancap::cell::tco_int::size $design]
puts [::dancap::cell::tco_int::report $sizing]

test int-ports {tco_int has its ports in order, BW added after EN} -body {
    regexp -line {^\.subckt tco_int (.*)$} [::dancap::cell::tco_int::netlist $sizing] -> ports
    set ports
} -result {VDD VSS VFB VREF VC CHOP EN BW IBIAS}

test int-kit-only {every element of tco_int is a kit device without m=} -body {
    set bad {}
    foreach line [split [::dancap::cell::tco_int::netlist $sizing] \n] {
        if {$line eq "" || [string match {[*.]*} $line]} continue
        if {![regexp {^X\S+\s+.*?\s(sky130_fd_pr__\S+)(\s|$)} $line -> model] || $model ni $kit_models
            || [regexp -nocase {\sm=} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test int-sizing-cint {C_INT stays within its area limit of 3.39 pF} -body {
    expr {[dict get $sizing c_int] <= 3.39e-12}
} -result 1

test int-sizing-kvco {every point's loop takes K_VCO from the VCO table, not one spread over the range} -body {
    set vco [::dancap::model::loop::vco $design]
    set kvco [lsort -unique [lmap point [dict keys $vco] {dict get $sizing vco $point kvco}]]
    list [llength $kvco] [expr {[dict get $sizing vco] eq $vco}]
} -result {9 1}

test int-sizing-lock {every point has a lock estimate of slew plus linear settling} -body {
    set bad {}
    dict for {point lock} [dict get $sizing lock] {
        if {abs([dict get $lock slew] + [dict get $lock linear] - [dict get $lock time]) > 1e-12
            || [dict get $lock slew] <= 0 || [dict get $lock linear] <= 0} {
            lappend bad $point
        }
    }
    list [dict size [dict get $sizing lock]] $bad
} -result {9 {}}

test int-sizing-missing-vco {sizing without a VCO sizing fails and names the step to run} -setup {
    set saved [::dancap::slurp [::dancap::build sizing tco_vco.tcl]]
    file delete [::dancap::build sizing tco_vco.tcl]
} -body {
    ::dancap::cell::tco_int::size $design
} -cleanup {
    ::dancap::spit [::dancap::build sizing tco_vco.tcl] $saved
} -returnCodes error -match glob -result {*run 'dancap_sizer size tco_vco' first}

test int-sizing-targets {the fastest point acquires at 40 kHz and tracks at the design's 8 kHz} -body {
    set loop [dict get $sizing loop]
    list [format %.1f [expr {[::dancap::cell::tco_int::fastest $loop acquire] / 1e3}]] \
        [format %.1f [expr {[::dancap::cell::tco_int::fastest $loop track] / 1e3}]]
} -result {40.0 8.0}

puts "int.test: AC run of the schematic at tt, 27 C (ngspice)"

set ac [::dancap::cell::tco_int::ac $design $sizing]

# Return the ratio of the simulated figure to the model's, with both printed
proc against {case state name model_name} {
    set model [dict get [::dancap::cell::tco_int::model_figures $::sizing [list tt 27 $state]] $model_name]
    set simulated [dict get $::ac ${name}_$case]
    puts [format "  %-8s %-4s ngspice %.4g  model %.4g  ratio %.3f" $state $name $simulated $model [expr {$simulated / $model}]]
    return [expr {$simulated / $model}]
}

# The model and the run must agree within 30 %, which a factor of 2 in gm, C_INT or
# the mirror ratio breaks
foreach {case state} {a1 acquire t1 track} {
    foreach {name model_name} {g1k gain_1k dc dc ugf ugf} {
        test int-ac-$name-$state "$name of the AC run against the sizing while ${state}ing" -body {
            set ratio [against $case $state $name $model_name]
            expr {$ratio > 1 / 1.3 && $ratio < 1.3}
        } -result 1
    }
}

test int-ac-gain {the simulated DC gain is 80 dB or more in both states} -body {
    list [expr {[dict get $ac dc_a1] >= 1e4}] [expr {[dict get $ac dc_t1] >= 1e4}]
} -result {1 1}

test int-ac-sign {V_C falls as V_FB rises in both chopper states: +90 degrees at 1 kHz} -body {
    lmap case {a1 a0 t1 t0} {
        set phase [expr {fmod([dict get $ac p1k_$case] + 720.0, 360.0)}]
        expr {abs($phase - 90.0) < 5.0}
    }
} -result {1 1 1 1}

test int-ac-current {the integrator's supply current matches the sizing's reference and legs within 5 %} -body {
    set reference [dict get $sizing currents tt 27]
    lassign [::dancap::cell::tco_int::legs $reference [dict get $sizing stack]] acquire track second
    set result {}
    foreach case {a1 t1} leg [list $acquire $track] {
        set model [expr {$reference + 2 * $leg + $second}]
        puts [format "  supply %s: ngspice %.3f uA, sizing %.3f uA" $case [expr {1e6 * [dict get $ac idd_$case]}] [expr {1e6 * $model}]]
        lappend result [expr {abs([dict get $ac idd_$case] / $model - 1) < 0.05}]
    }
    set result
} -result {1 1}

file delete -force $::env(DANCAP_BUILD)
puts "int.test: crossing figures"

# Return AC figures of a run: DC gains and 1 kHz phases of the four cases
proc crossing_run {dc_a dc_t {phase 90.0}} {
    return [dict create dc_a1 $dc_a dc_t1 $dc_t p1k_a1 $phase p1k_a0 $phase p1k_t1 $phase p1k_t0 $phase]
}

test int-crossing-pass {gains of 80.1 and 90 dB with +90 degrees pass and print in dB} -body {
    lassign [::dancap::cell::tco_int::crossing_figures [crossing_run [expr {10 ** (80.1 / 20)}] 31623.0] 80] gains failures
    list [lmap gain $gains {format %.1f $gain}] $failures
} -result {{80.1 90.0} {}}

test int-crossing-low-track {a tracking gain just under 80 dB fails, the acquiring gain still passes} -body {
    lindex [::dancap::cell::tco_int::crossing_figures [crossing_run 31623.0 [expr {10 ** (79.9 / 20)}]] 80] 1
} -result {{DC gain 79.9 dB while tracking}}

test int-crossing-low-acquire {an acquiring gain just under 80 dB fails in the other order} -body {
    lindex [::dancap::cell::tco_int::crossing_figures [crossing_run [expr {10 ** (79.9 / 20)}] 31623.0] 80] 1
} -result {{DC gain 79.9 dB while acquiring}}

test int-crossing-sign {a phase of -90 degrees, a swapped sense, fails in every case} -body {
    llength [lindex [::dancap::cell::tco_int::crossing_figures [crossing_run 31623.0 31623.0 -90.0] 80] 1]
} -result 4

test int-crossing-missing {a run without its tracking gain fails} -body {
    ::dancap::cell::tco_int::crossing_figures [dict remove [crossing_run 31623.0 31623.0] dc_t1] 80
} -returnCodes error -result {tco_int crossings: dc_t1 is missing or has no number}

test int-crossing-garbled {a gain that is no number, or not above zero, fails} -body {
    list [catch {::dancap::cell::tco_int::crossing_figures [crossing_run 1e4x 31623.0] 80} one] $one \
        [catch {::dancap::cell::tco_int::crossing_figures [crossing_run 0.0 31623.0] 80} two] $two
} -result {1 {tco_int crossings: dc_a1 is missing or has no number} 1 {tco_int crossings: the DC gain while acquiring is 0.0}}

cleanupTests
