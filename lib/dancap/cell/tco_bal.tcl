# tco_bal: balance network

namespace eval ::dancap::cell::tco_bal {
    # the blocks, in the order they are placed
    variable blocks {tco_scr tco_cfb tco_rref tco_vref tco_buf tco_bias}
}

# Return the port list of a subcircuit text
proc ::dancap::cell::tco_bal::ports {text cell} {
    set text [string map [list "\n+" " "] $text]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "tco_bal: no subcircuit $cell in its netlist"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Return the top-level net of a block's port
proc ::dancap::cell::tco_bal::net {port} {
    switch -regexp -matchvar match -- $port {
        {^(VDD|VSS|VFB|VBUF|VREF|PHA|PHB|EN)$} { return $port }
        {^IBIAS$} { return ibias }
        {^S([123])$} { return s[lindex $match 1]_g }
        {^SEL([123])$} { return $port }
        {^B([123])[\[_](\d+)\]?$} { return b[lindex $match 1]_[lindex $match 2]_g }
        default { error "tco_bal: no net for block port '$port'" }
    }
}

# Return the outside name of a gated control net
proc ::dancap::cell::tco_bal::outside {gated} {
    if {[regexp {^s([123])_g$} $gated -> path]} {
        return S$path
    }
    if {[regexp {^b([123])_(\d+)_g$} $gated -> path leg]} {
        return B$path\[$leg\]
    }
    error "tco_bal: '$gated' is no gated control"
}

# Size the drivers and the hold switch, and record each block's ports
proc ::dancap::cell::tco_bal::size {design} {
    variable blocks
    set ports [dict create]
    foreach block $blocks {
        set space [::dancap::cell $block]
        set text [${space}::netlist [::dancap::sizing $block $design]]
        dict set ports $block [ports $text $block]
    }
    set length [dict get $design switch_l]
    return [dict create cell tco_bal ports $ports \
        driver [dict create wn [dict get $design driver_wn] wp [dict get $design driver_wp] l $length] \
        hold [dict create w 1.0 l $length]]
}

# Return the ports of tco_bal: supplies, controls, then the probed nodes
proc ::dancap::cell::tco_bal::outer {sizing} {
    set controls {}
    foreach port [dict get $sizing ports tco_rref] {
        set gated [net $port]
        if {[string match *_g $gated]} {
            lappend controls [outside $gated]
        }
    }
    set s [lsort [lsearch -all -inline $controls S*]]
    set b [lsearch -all -inline $controls B*]
    return [list VDD VSS EN PHA PHB {*}$s SEL1 SEL2 SEL3 {*}$b VFB VREF VBUF]
}

# Write the tco_bal subcircuit from its sizing
proc ::dancap::cell::tco_bal::netlist {sizing} {
    variable blocks
    set nfet [::dancap::kit::device nfet]
    set pfet [::dancap::kit::device pfet]
    set driver [dict get $sizing driver]
    set wn [dict get $driver wn]
    set wp [dict get $driver wp]
    set l [dict get $driver l]
    set lines [list "* tco_bal: balance network, written by dancap_sizer netlist" \
        ".subckt tco_bal [join [outer $sizing]]"]

    # place the blocks
    foreach block $blocks {
        set nets [lmap port [dict get $sizing ports $block] {net $port}]
        lappend lines "X$block [join $nets] $block"
    }

    # gate every fine-leg and static-leg control with EN: NAND then inverter
    lappend lines [::dancap::netlist::mos MENN $nfet en_n EN VSS VSS $wn $l] \
        [::dancap::netlist::mos MENP $pfet en_n EN VDD VDD $wp $l]
    foreach port [dict get $sizing ports tco_rref] {
        set gated [net $port]
        if {![string match *_g $gated]} continue
        set in [outside $gated]
        set name [string map {[ _ ] {}} $in]
        set mid ${gated}_n
        lappend lines \
            [::dancap::netlist::mos MG${name}A $nfet $mid $in x${name} VSS $wn $l] \
            [::dancap::netlist::mos MG${name}B $nfet x${name} EN VSS VSS $wn $l] \
            [::dancap::netlist::mos MG${name}C $pfet $mid $in VDD VDD $wp $l] \
            [::dancap::netlist::mos MG${name}D $pfet $mid EN VDD VDD $wp $l] \
            [::dancap::netlist::mos MG${name}N $nfet $gated $mid VSS VSS $wn $l] \
            [::dancap::netlist::mos MG${name}P $pfet $gated $mid VDD VDD $wp $l]
    }

    # hold V_FB at V_REF while EN is low
    set hold [dict get $sizing hold]
    lappend lines [::dancap::netlist::mos MHOLD $nfet VFB en_n VREF VSS [dict get $hold w] [dict get $hold l]]
    lappend lines ".ends tco_bal"
    return "[join $lines \n]\n"
}

namespace eval ::dancap::cell::tco_bal {
    # periods before each measured sequence, the sequence, and toggle instants sampled in it
    variable settle 96
    variable sequence 256
    variable samples 32
    variable step_ns 0.5
}

# Return the static code and 8-bit fine word of every path for a set of shares
proc ::dancap::cell::tco_bal::setting {rref alphas} {
    set result {}
    foreach name {R1 R2 R3} alpha $alphas {
        set path [dict get $rref model paths $name]
        set word [::dancap::model::trim::word $alpha [list $name [dict get $path fine] [dict get $path cmax]]]
        # Round the fine word to 8 bits and carry into the static code, as the trim does
        set code [expr {[dict get $word c] * 256 + round([dict get $word d] / 512.0)}]
        set cmax [dict get $path cmax]
        if {$code > ($cmax + 1) * 256 - 1} {
            set code [expr {($cmax + 1) * 256 - 1}]
        }
        lappend result [dict create sel [dict get $word sel] c [expr {$code / 256}] d8 [expr {$code % 256}]]
    }
    return $result
}

# Return the testbench around the extracted cell, its controls as parameters
proc ::dancap::cell::tco_bal::testbench {design sizing library} {
    set vdd [dict get $design vdd]
    set period [::dancap::design::period $design]
    set clock [expr {1.0 / [dict get $design f_out]}]
    set edge 100e-12
    set params {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            lappend params [string map {[ _ ] {}} [string tolower $port]]=0
        }
    }
    set lines [list ".param vdd=$vdd [join $params]" \
        "Vdd vdd 0 {vdd}" \
        [format "Vclock ckext 0 PULSE(0 {vdd} %.6g %g %g %.6g %.6g)" [expr {$clock / 2 - $edge / 2}] \
            $edge $edge [expr {$clock / 2 - $edge}] $clock] \
        [format "Ven en 0 PWL(0 0 %.6g 0 %.6g {vdd})" [expr {2 * $period}] [expr {2 * $period + $edge}]]]
    lappend lines {*}[::dancap::digital::lines $design $library \
        {clock ckext en en pha pha phb phb chop chop s1 s1 s2 s2 s3 s3} {0 0 0} $edge]
    set nets {}
    foreach port [outer $sizing] {
        switch -regexp -- $port {
            {^(SEL[123]|B[123]\[\d+\])$} {
                set param [string map {[ _ ] {}} [string tolower $port]]
                set node c_$param
                lappend lines "V$param $node 0 {vdd*$param}"
                lappend nets $node
            }
            {^VDD$} { lappend nets vdd }
            {^VSS$} { lappend nets 0 }
            default { lappend nets [string tolower $port] }
        }
    }
    lappend lines "Xdut [join $nets] tco_bal"
    return $lines
}

# Return the control lines of one run: set the paths and words, run, and print the
# mean of V_FB and V_REF over whole periods, and V_BUF - V_FB at sampled toggle instants
proc ::dancap::cell::tco_bal::run {tag design sizing setting words length sample} {
    variable settle
    variable samples
    variable step_ns
    set period [::dancap::design::period $design]
    set start [expr {0.5 / [dict get $design f_out]}]
    set lines {}
    foreach port [outer $sizing] {
        if {[regexp {^(SEL[123]|B[123]\[\d+\])$} $port]} {
            set param [string map {[ _ ] {}} [string tolower $port]]
            set value 0
            if {[regexp {^sel([123])$} $param -> path]} {
                set value [dict get [lindex $setting $path-1] sel]
            } elseif {[regexp {^b([123])_(\d+)$} $param -> path leg]} {
                set value [expr {([dict get [lindex $setting $path-1] c] >> $leg) & 1}]
            }
            lappend lines "alterparam $param=$value"
        }
    }
    foreach index {1 2 3} word $words {
        lappend lines "alterparam dsm_word$index=$word"
    }
    set from [expr {$start + (2 + $settle) * $period + 0.5 * $period}]
    set to [expr {$from + $length * $period}]
    lappend lines "reset" [format "tran %gn %.6g 0 %gn" $step_ns $to $step_ns] \
        [format "meas tran vfb_$tag avg v(vfb) from=%.6g to=%.6g" $from $to] \
        [format "meas tran vref_$tag avg v(vref) from=%.6g to=%.6g" $from $to] \
        "echo \"dancap $tag.vfb = \$&vfb_$tag\"" \
        "echo \"dancap $tag.vref = \$&vref_$tag\""
    set figures [list $tag.vfb $tag.vref]
    if {$sample} {
        set every [expr {$length / $samples}]
        for {set k 0} {$k < $samples} {incr k} {
            # the toggle instant: just after the clock edge, before the share
            set at [expr {$start + (2 + $settle + $k * $every + 1) * $period + 50e-12}]
            lappend lines [format "meas tran e${k}_$tag find v(vbuf,vfb) at=%.6g" $at] \
                "echo \"dancap $tag.e$k = \$&e${k}_$tag\""
            lappend figures $tag.e$k
        }
    }
    return [list $lines $figures]
}

# Return the balance frequency of a test-clock reading: the clock scaled so that the
# mean of V_FB would sit at V_REF, from V = VDD x/(1 + x) with x = C_R F/G
proc ::dancap::cell::tco_bal::balance {f_test vdd vfb vref} {
    foreach value [list $vfb $vref] {
        if {![string is double -strict $value] || $value <= 0 || $value >= $vdd} {
            error "tco_bal: a mean of '$value' V lies outside the supply"
        }
    }
    return [expr {$f_test * ($vref / ($vdd - $vref)) / ($vfb / ($vdd - $vfb))}]
}

# Return the static V_FB of a setting from its fine legs off and each alone on, linear
# in the node current: I_off(V) = -K (V - V_off), fine leg i adds G_i (V_on,i - V) more
proc ::dancap::cell::tco_bal::static_vfb {off ons fractions slope fines} {
    set top [expr {$slope * $off}]
    set bottom $slope
    foreach on $ons d $fractions g $fines {
        set top [expr {$top + $d * ($slope * ($on - $off) + $g * $on)}]
        set bottom [expr {$bottom + $d * $g}]
    }
    return [expr {$top / $bottom}]
}

# Return the balance figure in ppm of a mean V_FB, as the period model gives it
proc ::dancap::cell::tco_bal::figure {vdd vfb vref} {
    return [expr {1e6 * ($vfb - $vref) / (3.0 * $vdd / 16.0)}]
}

# Return the shares of the word sets the bench runs: the design's nominal words (the
# flat case at tt, which ngspice simulates) and the period model's worst words at this
# corner and temperature; also the model's gap of each
proc ::dancap::cell::tco_bal::word_sets {design rref scr table corner temp cr} {
    set params [::dancap::model::paths::model_params $design $scr [dict get $rref ratio]]
    dict set params cr $cr
    set sets [dict create]
    set worst ""
    dict for {case corners} [dict get $rref model solutions] {
        dict for {name solution} $corners {
            set alphas [dict get $solution alpha]
            set rounded [rounded $rref $alphas]
            set paths [::dancap::model::paths::model_paths [dict get $rref model] $table $rounded $temp flat]
            set gap [dict get [::dancap::model::period::gap [dict replace $params paths $paths]] gap_ppm]
            if {$case eq "flat" && $name eq "tt"} {
                dict set sets nominal [dict create alphas $rounded gap $gap from "$case $name"]
            }
            if {$worst eq "" || abs($gap) > abs([dict get $worst gap])} {
                set worst [dict create alphas $rounded gap $gap from "$case $name"]
            }
        }
    }
    dict set sets worst $worst
    return $sets
}

# Return shares with the fine words rounded to 8 bits, as the bench runs them
proc ::dancap::cell::tco_bal::rounded {rref alphas} {
    set result {}
    foreach name {R1 R2 R3} setting [setting $rref $alphas] {
        set fine [dict get $rref model paths $name fine]
        set units [expr {([dict get $setting c] * 256 + [dict get $setting d8]) / 256.0}]
        lappend result [expr {([dict get $setting sel] ? -3.0 : 1.0) * $units * $fine}]
    }
    return $result
}

# Run the balance bench on a netlist at one corner and return its figures
proc ::dancap::cell::tco_bal::bench {design corner temp header netlist folder {vdd ""}} {
    variable settle
    variable sequence
    if {$vdd eq ""} {
        set vdd [dict get $design vdd]
    }
    # sizings belong to the design input; the deck runs at the supply given
    set supplied [dict replace $design vdd $vdd]
    set f_test [dict get $design f_out]
    set sizing [::dancap::sizing tco_bal $design]
    set rref [::dancap::sizing tco_rref $design]
    set scr [::dancap::sizing tco_scr $design]
    set table [dict get [::dancap::resistors::build $design [list $corner]] $corner]
    set entry [::dancap::cell::tco_scr::entry $design $corner $temp]
    set cr [dict get $entry ceff]
    set library [::dancap::digital::library]
    set sets [word_sets $design $rref $scr $table $corner $temp $cr]

    # static F_i of each path's unit leg, the others off
    set lines [list "* balance bench, $corner at $temp C, $vdd V" $header $netlist \
        {*}[testbench $supplied $sizing $library] ".option reltol=1e-4" ".control"]
    set figures {}
    set short 32
    foreach name {R1 R2 R3} index {1 2 3} {
        set unit_leg [expr {int(round(log([dict get $rref model paths $name fine_units]) / log(2)))}]
        set setting {}
        foreach other {1 2 3} {
            lappend setting [dict create sel 0 c [expr {$other == $index ? 1 << $unit_leg : 0}] d8 0]
        }
        lassign [run unit$index $supplied $sizing $setting {0 0 0} $short 0] more names
        lappend lines {*}$more
        lappend figures {*}$names
    }

    # each word set: fine legs off, each alone on, and modulated
    set full [expr {(1 << 17) - 1}]
    dict for {label set} $sets {
        set setting [setting $rref [dict get $set alphas]]
        foreach tag [list ${label}_off ${label}_on1 ${label}_on2 ${label}_on3] words [list {0 0 0} [list $full 0 0] [list 0 $full 0] [list 0 0 $full]] {
            lassign [run $tag $supplied $sizing $setting $words $short 0] more names
            lappend lines {*}$more
            lappend figures {*}$names
        }
        set words [lmap item $setting {expr {[dict get $item d8] << 9}}]
        lassign [run ${label}_mod $supplied $sizing $setting $words $sequence 1] more names
        lappend lines {*}$more
        lappend figures {*}$names
    }
    lappend lines ".endc" ".end"
    set raw [::dancap::runner::run bal-$corner [join $lines \n] $figures $folder]

    # static F_i against the program's N / (3 R C_R)
    set results [dict create]
    set worst_static 0.0
    foreach name {R1 R2 R3} index {1 2 3} {
        set measured [balance $f_test $vdd [dict get $raw unit$index.vfb] [dict get $raw unit$index.vref]]
        set r [expr {[::dancap::resistors::resistance $table $name $temp flat] + [dict get $rref model switch_r $name]}]
        set predicted [expr {[dict get $design n] / (3.0 * $r * $cr)}]
        set error [expr {100.0 * ($measured / $predicted - 1.0)}]
        ::dancap::say [format "bal bench: %s unit balances at %.6g Hz, the program gives %.6g Hz (%+.3f %%)" $name $measured $predicted $error]
        dict set results f_$name $measured
        if {abs($error) > abs($worst_static)} {
            set worst_static $error
        }
    }
    dict set results static_error_pct $worst_static

    # modulated minus static in the period model's figure, and the buffer at each toggle
    set worst_offset 0.0
    dict for {label set} $sets {
        set vref [dict get $raw ${label}_mod.vref]
        set setting [setting $rref [dict get $set alphas]]
        set c_t [expr {$cr * $f_test}]
        set slope $c_t
        set fines {}
        set fractions {}
        foreach name {R1 R2 R3} item $setting {
            set path [dict get $rref model paths $name]
            set g_unit [expr {1.0 / [::dancap::resistors::resistance $table $name $temp flat]}]
            set slope [expr {$slope + [dict get $item c] * [dict get $path fine] * $g_unit}]
            lappend fines [expr {[dict get $path fine] * $g_unit}]
            lappend fractions [expr {[dict get $item d8] / 256.0}]
        }
        set static [static_vfb [dict get $raw ${label}_off.vfb] \
            [lmap index {1 2 3} {dict get $raw ${label}_on$index.vfb}] $fractions $slope $fines]
        set gap [expr {[figure $vdd [dict get $raw ${label}_mod.vfb] $vref] - [figure $vdd $static $vref]}]
        ::dancap::say [format "bal bench: %s words (%s, shares %s): modulated minus static %+.1f ppm, the model gives %+.1f ppm" \
            $label [dict get $set from] [join [lmap a [dict get $set alphas] {format %+.4f $a}] " "] $gap [dict get $set gap]]
        dict set results gap_$label $gap
        dict set results model_gap_$label [dict get $set gap]
        for {set k 0} {[dict exists $raw ${label}_mod.e$k]} {incr k} {
            set error [dict get $raw ${label}_mod.e$k]
            if {abs($error) > abs($worst_offset)} {
                set worst_offset $error
            }
        }
    }
    dict set results buffer_offset_mv [expr {1e3 * $worst_offset}]

    # the model against the bench where the model's gap shows a factor of 2
    set model [dict get $sets worst gap]
    if {abs($model) < 600.0} {
        error "bal bench: the period model's largest gap at $corner is [format %.1f $model] ppm, under the 600 ppm that the comparison needs"
    }
    dict set results model_error_ppm [expr {[dict get $results gap_worst] - $model}]
    return $results
}

# Run the balance bench on the extracted cell at the crossing corners, outside CI
proc ::dancap::cell::tco_bal::crossings {design} {
    set netlist_path [::dancap::build extracted tco_bal.spice]
    if {![file readable $netlist_path]} {
        error "no extracted netlist at $netlist_path: run 'signoff extract signoff/tco.toml tco_bal' first"
    }
    set netlist [::dancap::slurp $netlist_path]
    set bounds [dict create]
    set config [file join $::dancap::root signoff tco.toml]
    foreach {row figure} {balance_static static_error_pct period_model model_error_ppm buffer_offset buffer_offset_mv} {
        dict set bounds $figure [list [::dancap::limits::bound $row min $config] [::dancap::limits::bound $row max $config]]
    }
    set lines [list [format "%-7s %6s %6s %10s %10s %10s %10s %10s" corner temp vdd static_% model_ppm buffer_mV gap_nom gap_worst]]
    set failures {}
    foreach crossing [::dancap::kit::crossings] {
        lassign $crossing corner temp vdd
        set header [join [list [::dancap::kit::models [dict get $design kit] $corner] ".option seed=1" ".temp $temp"] \n]
        set results [bench $design $corner $temp $header $netlist [::dancap::build crossings bal-$corner] $vdd]
        lappend lines [format "%-7s %6s %6s %10.3f %10.1f %10.3f %10.1f %10.1f" $corner $temp $vdd \
            [dict get $results static_error_pct] [dict get $results model_error_ppm] \
            [dict get $results buffer_offset_mv] [dict get $results gap_nominal] [dict get $results gap_worst]]
        dict for {figure bound} $bounds {
            lassign $bound low high
            set value [dict get $results $figure]
            if {$value < $low || $value > $high} {
                lappend failures "$corner: $figure [format %.3f $value] outside $low to $high"
            }
        }
    }
    set report [join $lines \n]
    ::dancap::say $report
    ::dancap::spit [::dancap::build crossings tco_bal.txt] "$report\n"
    if {[llength $failures]} {
        error "crossings fail: [join $failures {; }]"
    }
    ::dancap::say "crossings: tco_bal holds the balance_static, period_model and buffer_offset bounds"
}
