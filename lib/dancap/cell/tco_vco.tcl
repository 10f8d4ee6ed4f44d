# VCO cell tco_vco

namespace eval ::dancap::cell::tco_vco {
    variable ports {VDD VSS VC EN CKSEL CKEXT CKOUT}

    # Candidates in the order they are tried; the second has a stronger V-to-I
    # and a weaker floor. The floor is a stack of always-on NMOS of
    # floor_w/floor_l; nfet_01v8 0.42/20 reads 780 uA at ss above 100 C in
    # ngspice-45, so floor_l stays below 20.
    variable candidates {
        {stages 5 inv_w 0.5 inv_l 0.5 starve 2 floor_n 4 floor_w 0.42 floor_l 19 vc_w 0.42 vc_l 1.0}
        {stages 5 inv_w 0.42 inv_l 0.5 starve 2 floor_n 5 floor_w 0.42 floor_l 19 vc_w 0.42 vc_l 0.8}
    }

    # Mirror diodes, um; the starve devices are starve times wider
    variable mirror_p {w 1.0 l 2.0}
    variable mirror_n {w 0.5 l 2.0}

    # Wiring on each ring node in the table deck. The drawn first candidate
    # extracts 30 fF a node, 20 fF of it to the neighbouring ring nodes, which
    # swing the other way; 40 fF to VSS puts the table within 5 % of the
    # extracted cell at tt, 27 C and ss, 125 C, V_C at 0, 0.9 and 1.8 V.
    variable ring_wiring 40e-15

    # V_C step of the table, V
    variable step 0.1

    # rising edges skipped after EN, edges measured, and the short and long
    # transients; a ring with fewer edges than that in the long one counts as stopped
    variable skip 3
    variable edges 8
    variable short_run 2e-6
    variable long_run 14e-6
    variable enable_at 10e-9

    # largest spread of the measured periods, and the largest backward step of
    # F between neighbouring V_C points that still counts as flat. The table
    # runs at a 2 ns largest step, which moves single CKOUT edges by up to
    # 1.5 ns at 18 MHz, so the spread limit is loose; the mean over eight
    # edges stays within 1 % of a finer run.
    variable period_spread 0.1
    variable flat 2e-3

    # load on CKOUT in the table deck
    variable c_load 10e-15
}

# Return the sizing devices of a candidate, in the tco_bias writers' form
proc ::dancap::cell::tco_vco::devices {candidate} {
    variable mirror_p
    variable mirror_n
    set stages [dict get $candidate stages]
    set inv [list w [dict get $candidate inv_w] l [dict get $candidate inv_l]]
    set pmir [list model pfet {*}$mirror_p]
    set nmir [list model nfet {*}$mirror_n]
    set ratio [dict get $candidate starve]
    set devices [dict create \
        MVC [list model nfet w [dict get $candidate vc_w] l [dict get $candidate vc_l] fingers 1] \
        MPD [list {*}$pmir fingers 1] \
        MPM [list {*}$pmir fingers 1] \
        MND [list {*}$nmir fingers 1] \
        MPS [list model pfet w [expr {$ratio * [dict get $mirror_p w]}] l [dict get $mirror_p l] fingers $stages] \
        MNS [list model nfet w [expr {$ratio * [dict get $mirror_n w]}] l [dict get $mirror_n l] fingers $stages] \
        MPI [list model pfet {*}$inv fingers $stages] \
        MNI [list model nfet {*}$inv fingers $stages] \
        MPR [list model pfet {*}$inv fingers 1] \
        MNR [list model nfet {*}$inv fingers 1] \
        MRP1 {model pfet w 0.42 l 0.5 fingers 2} \
        MRN1 {model nfet w 0.42 l 0.5 fingers 2} \
        MRPF {model pfet w 0.42 l 1.0 fingers 1} \
        MRNF {model nfet w 0.42 l 1.0 fingers 1} \
        MRP2 {model pfet w 0.84 l 0.15 fingers 1} \
        MRN2 {model nfet w 0.42 l 0.15 fingers 1} \
        MCP {model pfet w 0.84 l 0.15 fingers 1} \
        MCN {model nfet w 0.42 l 0.15 fingers 1} \
        MBP {model pfet w 0.84 l 0.15 fingers 1} \
        MBN {model nfet w 0.42 l 0.15 fingers 1} \
        MGP {model pfet w 0.42 l 0.15 fingers 6} \
        MGN {model nfet w 0.84 l 0.15 fingers 6} \
        MOP {model pfet w 0.84 l 0.15 fingers 2} \
        MON {model nfet w 1.68 l 0.15 fingers 2}]

    # Name each floor device apart, so the row drawing does not widen its rows to the stack
    for {set index 1} {$index <= [dict get $candidate floor_n]} {incr index} {
        dict set devices MFL$index [list model nfet w [dict get $candidate floor_w] l [dict get $candidate floor_l] fingers 1]
    }
    return $devices
}

# Return one device line of a sizing entry; finger 0 is a device of one finger
proc ::dancap::cell::tco_vco::mos {sizing name finger d g s b} {
    lassign [::dancap::cell::tco_bias::entry $sizing $name] entry model
    set tag [expr {$finger ? "${name}_$finger" : $name}]
    return [::dancap::netlist::mos $tag $model $d $g $s $b [dict get $entry w] [dict get $entry l]]
}

# Return a two-input NAND from fingers of MGP and MGN
proc ::dancap::cell::tco_vco::nand {sizing first a b out} {
    set middle ${out}_m
    return [list \
        [mos $sizing MGP $first $out $a VDD VDD] \
        [mos $sizing MGP [expr {$first + 1}] $out $b VDD VDD] \
        [mos $sizing MGN $first $out $a $middle VSS] \
        [mos $sizing MGN [expr {$first + 1}] $middle $b VSS VSS]]
}

# Write the subcircuit from a sizing dict and return its text
proc ::dancap::cell::tco_vco::netlist {sizing} {
    variable ports
    set stages [dict get $sizing stages]
    set lines [list "* tco_vco: current-starved ring with floor current, restorer and clock select, written by dancap_sizer" \
        ".subckt tco_vco [join $ports]"]

    # V-to-I, floor stack and mirrors
    lappend lines [mos $sizing MVC 0 pd VC VSS VSS]
    set floor_n [dict get $sizing floor_n]
    set from pd
    for {set index 1} {$index <= $floor_n} {incr index} {
        set to [expr {$index == $floor_n ? "VSS" : "fl$index"}]
        lappend lines [mos $sizing MFL$index 0 $from VDD $to VSS]
        set from $to
    }
    lappend lines [mos $sizing MPD 0 pd pd VDD VDD] \
        [mos $sizing MPM 0 nd pd VDD VDD] \
        [mos $sizing MND 0 nd nd VSS VSS]

    # Ring: stage 1 is a starved NAND with RUN, the others starved inverters.
    # The names sort each ring node between quiet nets, because the row
    # drawing lays its tracks and risers side by side in the order of names.
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set in [expr {$stage == 1 ? "ring$stages" : "ring[expr {$stage - 1}]"}]
        set out ring$stage
        lappend lines [mos $sizing MPS $stage ${out}p pd VDD VDD] \
            [mos $sizing MPI $stage $out $in ${out}p VDD]
        if {$stage == 1} {
            lappend lines [mos $sizing MPR 0 $out run ${out}p VDD] \
                [mos $sizing MNI 1 $out $in ${out}m VSS] \
                [mos $sizing MNR 0 ${out}m run ${out}n VSS]
        } else {
            lappend lines [mos $sizing MNI $stage $out $in ${out}n VSS]
        }
        lappend lines [mos $sizing MNS $stage ${out}n nd VSS VSS]
    }

    # Restorer: a Schmitt trigger of long devices, then a plain inverter.
    # The floor ring's slow edges pick up the neighbouring wiring as they cross
    # the threshold; the feedback devices move the threshold away after each
    # crossing, so the coupled ripple makes no second edge. Long feedback
    # devices keep the thresholds near 0.56 and 1.08 V at tt; short ones put
    # them at 0.28 and 1.27 V, too far out for the fast end of the table.
    lappend lines [mos $sizing MRP1 1 rkp ring$stages VDD VDD] \
        [mos $sizing MRP1 2 rk ring$stages rkp VDD] \
        [mos $sizing MRPF 0 rkp rk VSS VDD] \
        [mos $sizing MRN1 1 rk ring$stages rkn VSS] \
        [mos $sizing MRN1 2 rkn ring$stages VSS VSS] \
        [mos $sizing MRNF 0 rkn rk VDD VSS] \
        [mos $sizing MRP2 0 ckr rk VDD VDD] \
        [mos $sizing MRN2 0 ckr rk VSS VSS]

    # run = EN and not CKSEL
    lappend lines [mos $sizing MCP 0 cksb CKSEL VDD VDD] \
        [mos $sizing MCN 0 cksb CKSEL VSS VSS] \
        {*}[nand $sizing 1 EN cksb runb] \
        [mos $sizing MBP 0 run runb VDD VDD] \
        [mos $sizing MBN 0 run runb VSS VSS]

    # CKOUT = run and ring, or CKSEL and CKEXT
    lappend lines {*}[nand $sizing 3 run ckr ringb] \
        {*}[nand $sizing 5 CKSEL CKEXT extb] \
        [mos $sizing MOP 1 CKOUT ringb VDD VDD] \
        [mos $sizing MOP 2 CKOUT extb VDD VDD] \
        [mos $sizing MON 1 CKOUT ringb out_m VSS] \
        [mos $sizing MON 2 out_m extb VSS VSS]
    lappend lines ".ends tco_vco"
    return "[join $lines \n]\n"
}

# Return the subcircuit text with the ring's wiring added as capacitors to VSS,
# for the table decks only
proc ::dancap::cell::tco_vco::with_wiring {text stages} {
    variable ring_wiring
    set lines {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines "Cwire$stage ring$stage VSS [format %.4g $ring_wiring]"
    }
    set at [string first ".ends tco_vco" $text]
    if {$at < 0} {
        error "tco_vco netlist has no .ends line"
    }
    return "[string range $text 0 $at-1][join $lines \n]\n[string range $text $at end]"
}

# Return the V_C points of the table from 0 to VDD
proc ::dancap::cell::tco_vco::vc_points {design} {
    variable step
    set vdd [dict get $design vdd]
    set count [expr {int(round($vdd / $step))}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %.4g [expr {min($vdd, $index * $step)}]]
    }
    if {[lindex $points end] != $vdd} {
        lappend points $vdd
    }
    return $points
}

# Return the control lines of one point: a short transient, then a long one
# where the short gave too few edges; edges and supply current are printed
proc ::dancap::cell::tco_vco::point_lines {tag temp vc vdd} {
    variable skip
    variable edges
    variable short_run
    variable long_run
    set need [expr {$skip + $edges}]
    set half [expr {$vdd / 2.0}]
    set last [expr {$skip + $edges}]
    set lines [list "option temp=$temp" "alter vvc dc = $vc"]

    # Count the rising edges of CKOUT
    set count [list "let ck = v(ckout) gt $half" "let len = length(ck)" \
        "let rises = mean((ck\[1,len-1\] - ck\[0,len-2\]) gt 0.5) * (len - 1)"]
    lappend lines "tran 0.5n $short_run 0 2n" {*}$count

    # Stretch the run to the edges still needed, at most to the long run
    lappend lines "if rises < $need" \
        "let stop = $short_run * ($need + 4) / (rises + 0.5)" \
        "if stop > $long_run" "let stop = $long_run" "end" \
        "tran 0.5n \$&stop 0 2n" {*}$count "end"

    # Measure the edges and the supply current between them, or mark a stop
    lappend lines "if rises >= $need"
    for {set index 1} {$index <= $edges} {incr index} {
        lappend lines "meas tran e$index when v(ckout)=$half rise=[expr {$skip + $index}]"
    }
    lappend lines "meas tran idd avg i(vdd) from=e1 to=e$edges" "else"
    for {set index 1} {$index <= $edges} {incr index} {
        lappend lines "let e$index = -1"
    }
    lappend lines "meas tran idd avg i(vdd)" "end" \
        "let idd = -idd" \
        "echo \"dancap $tag.rises = \$&rises\"" \
        "echo \"dancap $tag.idd = \$&idd\""
    for {set index 1} {$index <= $edges} {incr index} {
        lappend lines "echo \"dancap $tag.e$index = \$&e$index\""
    }
    lappend lines "destroy all"
    return $lines
}

# Return a VCO deck: the prelude (models and the tco_vco subcircuit), a
# testbench with EN rising after enable_at, then every temperature and V_C point
proc ::dancap::cell::tco_vco::deck {title prelude vdd temps vcs} {
    variable enable_at
    variable c_load
    set lines [list "* $title" $prelude \
        "Vdd vdd 0 $vdd" \
        "Ven en 0 PWL(0 0 $enable_at 0 [expr {$enable_at + 0.1e-9}] $vdd)" \
        "Vsel cksel 0 0" \
        "Vext ckext 0 0" \
        "Vvc vc 0 0" \
        "Xvco vdd 0 vc en cksel ckext ckout tco_vco" \
        "Cload ckout 0 $c_load" \
        ".save v(ckout) i(vdd)" \
        ".control"]
    set ti 0
    foreach temp $temps {
        set vi 0
        foreach vc $vcs {
            lappend lines {*}[point_lines t$ti.v$vi $temp $vc $vdd]
            incr vi
        }
        incr ti
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Return the figures that a deck of so many temperatures and points prints
proc ::dancap::cell::tco_vco::figures {temps vcs} {
    variable edges
    set names {}
    for {set ti 0} {$ti < $temps} {incr ti} {
        for {set vi 0} {$vi < $vcs} {incr vi} {
            lappend names t$ti.v$vi.rises t$ti.v$vi.idd
            for {set index 1} {$index <= $edges} {incr index} {
                lappend names t$ti.v$vi.e$index
            }
        }
    }
    return $names
}

# Return the rising crossings of a threshold in a sampled waveform, by linear interpolation
proc ::dancap::cell::tco_vco::rising {times values threshold} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "waveform needs two or more samples with one value each"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "waveform sample '$t $v' has no number"
        }
        if {$t <= $t0} {
            error "waveform time $t does not increase"
        }
        if {$v0 < $threshold && $v >= $threshold} {
            lappend found [expr {$t0 + ($threshold - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# Return the frequency from rising-edge times; too few, unordered or irregular edges fail
proc ::dancap::cell::tco_vco::frequency {times} {
    variable period_spread
    if {[llength $times] < 3} {
        error "frequency needs three or more edges, got [llength $times]"
    }
    set periods {}
    set previous ""
    foreach time $times {
        if {![string is double -strict $time]} {
            error "edge time '$time' has no number"
        }
        if {$previous ne ""} {
            if {$time <= $previous} {
                error "edge times do not increase ($previous then $time)"
            }
            lappend periods [expr {$time - $previous}]
        }
        set previous $time
    }
    set mean [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set spread [expr {([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $mean}]
    if {$spread > $period_spread} {
        error "edge periods spread by [format %.1f [expr {100 * $spread}]] %, more than [expr {100 * $period_spread}] %: the ring has not settled"
    }
    return [expr {1.0 / $mean}]
}

# Return one point's {f idd} from its raw figures; a stopped ring reads f = 0
proc ::dancap::cell::tco_vco::point {raw tag} {
    variable skip
    variable edges
    set get [list apply {{raw name} {
        if {![dict exists $raw $name]} {
            error "VCO table lacks $name"
        }
        set value [dict get $raw $name]
        if {![string is double -strict $value]} {
            error "VCO table figure $name = '$value' has no number"
        }
        return $value
    }} $raw]
    set rises [{*}$get $tag.rises]
    set idd [{*}$get $tag.idd]
    set times {}
    for {set index 1} {$index <= $edges} {incr index} {
        lappend times [{*}$get $tag.e$index]
    }
    if {$rises < $skip + $edges} {
        return [list 0.0 $idd]
    }
    return [list [frequency $times] $idd]
}

# Turn the raw figures of one corner into a table: temp -> list of {vc f idd}
proc ::dancap::cell::tco_vco::fit {temps vcs raw} {
    set table [dict create]
    set ti 0
    foreach temp $temps {
        set rows {}
        set vi 0
        foreach vc $vcs {
            lappend rows [list $vc {*}[point $raw t$ti.v$vi]]
            incr vi
        }
        dict set table $temp $rows
        incr ti
    }
    return $table
}

# Return K_VCO between neighbouring points as {vc_mid k}, points sorted by V_C
proc ::dancap::cell::tco_vco::kvco {rows} {
    set rows [lsort -real -index 0 $rows]
    if {[llength $rows] < 2} {
        error "K_VCO needs two or more points"
    }
    set gains {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a va fa
        lassign $b vb fb
        foreach value [list $va $fa $vb $fb] {
            if {![string is double -strict $value]} {
                error "VCO table row has no number: '$a' or '$b'"
            }
        }
        if {$vb == $va} {
            error "VCO table holds V_C = $va twice"
        }
        lappend gains [list [expr {($va + $vb) / 2.0}] [expr {($fb - $fa) / ($vb - $va)}]]
    }
    return $gains
}

# Return the sign of the tuning curve, +1 or -1; steps back by more than the
# flat share of F, or a curve with no rise at all, fail
proc ::dancap::cell::tco_vco::sign {rows} {
    variable flat
    set rows [lsort -real -index 0 $rows]
    set up 0
    set down 0
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set fa [lindex $a 1]
        set fb [lindex $b 1]
        set scale [expr {max(abs($fa), abs($fb))}]
        if {$fb > $fa + $flat * $scale} {
            incr up
        } elseif {$fb < $fa - $flat * $scale} {
            incr down
        }
    }
    if {$up && $down} {
        error "K_VCO changes sign: F rises over $up steps and falls over $down"
    }
    if {!$up && !$down} {
        error "K_VCO is zero: F does not move with V_C"
    }
    return [expr {$up ? 1 : -1}]
}

# Return the V_C where F crosses a frequency, by linear interpolation, or "" if it does not
proc ::dancap::cell::tco_vco::crossing {rows frequency} {
    set rows [lsort -real -index 0 $rows]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a va fa
        lassign $b vb fb
        if {($fa - $frequency) * ($fb - $frequency) <= 0 && $fa != $fb} {
            return [expr {$va + ($frequency - $fa) * ($vb - $va) / ($fb - $fa)}]
        }
    }
    return ""
}

# Return a figure of the rows interpolated at a V_C; column 1 is F, 2 the current
proc ::dancap::cell::tco_vco::at {rows vc column} {
    set rows [lsort -real -index 0 $rows]
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set va [lindex $a 0]
        set vb [lindex $b 0]
        if {$vc >= $va && $vc <= $vb} {
            set ya [lindex $a $column]
            set yb [lindex $b $column]
            return [expr {$ya + ($vc - $va) * ($yb - $ya) / ($vb - $va)}]
        }
    }
    error "V_C = $vc lies outside the table"
}

# Return the figures of one corner and temperature: floor, top, sign, the lock
# point and K_VCO and current there
proc ::dancap::cell::tco_vco::summary {rows f_out} {
    set rows [lsort -real -index 0 $rows]
    set sign [sign $rows]
    set low [lindex $rows 0 1]
    set high [lindex $rows end 1]
    set lock [crossing $rows $f_out]
    set result [dict create floor [expr {min($low, $high)}] low $low high $high \
        top [expr {max($low, $high)}] sign $sign lock $lock]
    if {$lock ne ""} {
        set gain ""
        foreach pair [kvco $rows] {
            lassign $pair middle k
            if {$gain eq "" || abs($middle - $lock) < abs([lindex $gain 0] - $lock)} {
                set gain [list $middle $k]
            }
        }
        dict set result kvco [lindex $gain 1]
        dict set result idd [at $rows $lock 2]
    }
    return $result
}

# Return the misses of a table set {corner {temp rows}} against the range
# {low high} in multiples of F_OUT; an empty list means it covers
proc ::dancap::cell::tco_vco::misses {tables f_out range} {
    lassign $range low high
    set misses {}
    dict for {corner table} $tables {
        dict for {temp rows} $table {
            set where "$corner at $temp C"
            if {[catch {summary $rows $f_out} figures]} {
                lappend misses "$where: $figures"
                continue
            }
            if {[dict get $figures floor] <= 0} {
                lappend misses "$where: the ring stops with V_C on a rail"
            }
            if {[dict get $figures floor] > $low * $f_out} {
                lappend misses "$where: least F [format %.3f [expr {[dict get $figures floor] / 1e6}]] MHz is above [format %.3f [expr {$low * $f_out / 1e6}]] MHz"
            }
            if {[dict get $figures top] < $high * $f_out} {
                lappend misses "$where: greatest F [format %.3f [expr {[dict get $figures top] / 1e6}]] MHz is below [format %.3f [expr {$high * $f_out / 1e6}]] MHz"
            }
        }
    }
    return $misses
}

# Return the full sizing of a candidate
proc ::dancap::cell::tco_vco::sizing_of {candidate} {
    return [dict merge [dict create cell tco_vco] $candidate [dict create devices [devices $candidate]]]
}

# Build or read the VCO tables of a sizing at the given corners: {corner {temp rows}}
proc ::dancap::cell::tco_vco::tables {design sizing {corners ""}} {
    if {$corners eq ""} {
        set corners [::dancap::kit::corner_names]
    }
    set temps [::dancap::design::temps $design]
    set vcs [vc_points $design]
    set vdd [dict get $design vdd]
    set text [with_wiring [netlist $sizing] [dict get $sizing stages]]
    set deck [list apply {{design text vdd vcs corner temp} {
        set prelude "[::dancap::kit::models [dict get $design kit] $corner]\n.option seed=1\n$text"
        list [::dancap::cell::tco_vco::deck "tco_vco table at $corner, $temp C" $prelude $vdd [list $temp] $vcs] \
            [::dancap::cell::tco_vco::figures 1 [llength $vcs]]
    }} $design $text $vdd $vcs]
    set fit [list apply {{vcs temp raw} {::dancap::cell::tco_vco::fit [list $temp] $vcs $raw}} $vcs]
    return [::dancap::runner::cached_points vco [::dancap::build vco] $corners $temps $deck $fit 2]
}

# Return the sizing of the cell: the first candidate whose table covers the range
proc ::dancap::cell::tco_vco::size {design} {
    variable candidates
    foreach key {vdd f_out vco_range kit temp_min temp_max} {
        if {![dict exists $design $key]} {
            error "tco_vco sizing: the design has no $key"
        }
    }
    set f_out [dict get $design f_out]
    set range [dict get $design vco_range]
    set rejected {}
    set index 0
    foreach candidate $candidates {
        incr index
        set sizing [sizing_of $candidate]
        ::dancap::say "tco_vco: candidate $index: $candidate"
        if {[catch {tables $design $sizing} tables]} {
            lappend rejected "candidate $index: its table failed: $tables"
            ::dancap::say "tco_vco: candidate $index rejected, its table failed: $tables"
            continue
        }
        set misses [misses $tables $f_out $range]
        if {[llength $misses]} {
            lappend rejected "candidate $index: [join $misses {; }]"
            ::dancap::say "tco_vco: candidate $index rejected: [join $misses {; }]"
            continue
        }
        dict set sizing tables $tables
        dict set sizing f_out $f_out
        dict set sizing range $range
        ::dancap::say "tco_vco: picked candidate $index: [dict get $candidate stages] stages,\
            inverters [dict get $candidate inv_w]/[dict get $candidate inv_l] um,\
            V-to-I [dict get $candidate vc_w]/[dict get $candidate vc_l] um,\
            floor [dict get $candidate floor_n] x [dict get $candidate floor_w]/[dict get $candidate floor_l] um"
        return $sizing
    }
    error "tco_vco sizing: no candidate covers [lindex $range 0] to [lindex $range 1] F_OUT at every corner and temperature:\n[join $rejected \n]"
}

# Return the table's figures per corner and temperature as text
proc ::dancap::cell::tco_vco::report {sizing} {
    set f_out [dict get $sizing f_out]
    set lines [list "tco_vco: [dict get $sizing stages] stages, inverters [dict get $sizing inv_w]/[dict get $sizing inv_l] um,\
        V-to-I [dict get $sizing vc_w]/[dict get $sizing vc_l] um,\
        floor [dict get $sizing floor_n] x [dict get $sizing floor_w]/[dict get $sizing floor_l] um" \
        [format "%-6s %6s %10s %10s %8s %12s %10s" corner temp "F(0) MHz" "F(VDD) MHz" "V_C lock" "K_VCO MHz/V" "I_DD uA"]]
    dict for {corner table} [dict get $sizing tables] {
        dict for {temp rows} $table {
            set figures [summary $rows $f_out]
            set lock [dict get $figures lock]
            lappend lines [format "%-6s %6s %10.3f %10.3f %8s %12s %10s" $corner $temp \
                [expr {[dict get $figures low] / 1e6}] [expr {[dict get $figures high] / 1e6}] \
                [expr {$lock eq "" ? "-" : [format %.3f $lock]}] \
                [expr {$lock eq "" ? "-" : [format %.2f [expr {[dict get $figures kvco] / 1e6}]]}] \
                [expr {$lock eq "" ? "-" : [format %.2f [expr {[dict get $figures idd] * 1e6}]]}]]
        }
    }
    lappend lines "K_VCO and I_DD are taken where F = F_OUT ([format %.3g [expr {$f_out / 1e6}]] MHz)"
    return [join $lines \n]
}

# Return the least frequency with V_C on either rail, every temperature, from a
# prelude of models and a tco_vco subcircuit: {floor f where rows}
proc ::dancap::cell::tco_vco::floor_bench {name prelude vdd temps folder} {
    set vcs [list 0 $vdd]
    set raw [::dancap::runner::run $name [deck "tco_vco floor bench" $prelude $vdd $temps $vcs] \
        [figures [llength $temps] 2] $folder]
    set table [fit $temps $vcs $raw]
    set least ""
    dict for {temp rows} $table {
        foreach row $rows {
            lassign $row vc f
            ::dancap::say "vco floor: $temp C, V_C $vc V, [format %.3f [expr {$f / 1e6}]] MHz"
            if {$least eq "" || $f < [lindex $least 0]} {
                set least [list $f "$temp C, V_C $vc V"]
            }
        }
    }
    return [list {*}$least $table]
}

# Return {f idd} of one point from a second, longer run: the waveform of CKOUT
# is written out and its rising edges are found here, over about periods edges
proc ::dancap::cell::tco_vco::waveform_frequency {name prelude vdd temp vc folder {periods 40} {guess 8e6}} {
    variable enable_at
    variable c_load
    set stop [expr {($periods + 6) / $guess}]
    set start [expr {6 / $guess}]
    set deck [join [list "* tco_vco waveform at $temp C, V_C $vc V" $prelude \
        "Vdd vdd 0 $vdd" \
        "Ven en 0 PWL(0 0 $enable_at 0 [expr {$enable_at + 0.1e-9}] $vdd)" \
        "Vsel cksel 0 0" "Vext ckext 0 0" "Vvc vc 0 $vc" \
        "Xvco vdd 0 vc en cksel ckext ckout tco_vco" \
        "Cload ckout 0 $c_load" \
        ".option temp=$temp" \
        ".control" "tran 0.1n $stop 0 0.5n" "wrdata ckout.txt v(ckout)" \
        "meas tran idd avg i(vdd) from=$start to=$stop" "let idd = -idd" \
        "echo \"dancap idd = \$&idd\"" ".endc" ".end"] \n]
    set figures [::dancap::runner::run $name "$deck\n" {idd} $folder]
    set times {}
    set values {}
    foreach line [split [::dancap::slurp [file join $folder ckout.txt]] \n] {
        if {[string trim $line] eq ""} continue
        lassign [regexp -all -inline {\S+} $line] time value
        lappend times $time
        lappend values $value
    }
    set edges [rising $times $values [expr {$vdd / 2.0}]]
    if {[llength $edges] < 8} {
        error "waveform run $name has [llength $edges] rising edges"
    }
    # Skip the start-up edges
    return [list [frequency [lrange $edges 4 end]] [dict get $figures idd]]
}

# Run the floor bench on the extracted cell at the crossing corners, outside CI,
# and hold the range and the floor there
proc ::dancap::cell::tco_vco::crossings {design} {
    set path [::dancap::build extracted tco_vco.spice]
    if {![file readable $path]} {
        error "no extracted netlist at $path: run 'signoff extract signoff/tco.toml tco_vco' first"
    }
    set netlist [::dancap::slurp $path]
    set f_out [dict get $design f_out]
    lassign [dict get $design vco_range] low high
    set lines [list [format "%-7s %6s %6s %10s %10s" corner temp vdd "F(0) MHz" "F(VDD) MHz"]]
    set failures {}
    foreach crossing [::dancap::kit::crossings] {
        lassign $crossing corner temp vdd
        set header [::dancap::kit::header [dict get $design kit] $corner $temp]
        lassign [floor_bench vco-$corner "$header\n$netlist" $vdd [list $temp] \
            [::dancap::build crossings vco-$corner-[string map {- m} $temp]]] least where table
        set rows [dict get $table $temp]
        set rails [lmap row $rows {lindex $row 1}]
        lappend lines [format "%-7s %6s %6s %10.3f %10.3f" $corner $temp $vdd \
            [expr {[lindex $rails 0] / 1e6}] [expr {[lindex $rails 1] / 1e6}]]
        if {$least <= 0} {
            lappend failures "$corner at $temp C, $vdd V: the ring stops at $where"
        }
        if {[tcl::mathfunc::min {*}$rails] > $low * $f_out} {
            lappend failures "$corner at $temp C, $vdd V: least F above $low F_OUT"
        }
        if {[tcl::mathfunc::max {*}$rails] < $high * $f_out} {
            lappend failures "$corner at $temp C, $vdd V: greatest F below $high F_OUT"
        }
    }
    ::dancap::crossings_report tco_vco [join $lines \n] $failures "the range $low to $high F_OUT with the ring running on both rails"
}

# Draw tco_vco in Magic with the bias cell's row drawing and return its LEF text
proc ::dancap::cell::tco_vco::draw {design sizing outdir} {
    ::dancap::cell tco_bias
    return [::dancap::cell::tco_bias::layout tco_vco $sizing [netlist $sizing] $outdir]
}

# Load the bias cell, whose writers the VCO shares
::dancap::cell tco_bias
