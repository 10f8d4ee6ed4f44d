# Testbench digital side

namespace eval ::dancap::digital {
    variable source [file join $::dancap::root digital tco_dsm.v]
    variable testbench [file join $::dancap::root digital tests tco_dsm_tb.v]
    variable bits 17
    # delay of every XSPICE gate and of the modulator outputs, near the models' least
    variable gate 1e-12
    variable outputs {ck pha phb chop s1 s2 s3 bw}
    variable inputs {clock en}
}

# Build the modulators' shared library for d_cosim once, named by a hash of the Verilog
proc ::dancap::digital::library {{source ""}} {
    if {$source eq ""} {
        set source $::dancap::digital::source
    }
    package require sha1
    set text [::dancap::slurp $source]
    set hash [string range [sha1::sha1 -hex $text] 0 15]
    set folder [::dancap::build digital]
    set library [file join $folder tco_dsm-$hash.so]
    if {[file exists $library]} {
        ::dancap::say "digital: modulator library read from $library"
        return $library
    }
    foreach tool {ngspice verilator} {
        if {[auto_execok $tool] eq ""} {
            error "digital: $tool is not on PATH, can't build the modulator library"
        }
    }

    # build in a fresh folder of its own, then move the library into place
    set work [file join $folder tco_dsm-$hash-[pid]]
    file delete -force $work
    file mkdir $work
    file copy $source [file join $work tco_dsm.v]
    ::dancap::say "digital: building the modulator library with vlnggen"
    set command {cd "$1" && exec ngspice -- vlnggen tco_dsm.v < /dev/null > build.log 2>&1}
    set failed [catch {exec sh -c $command sh $work} message]
    set log [file join $folder tco_dsm-$hash.log]
    file copy -force [file join $work build.log] $log
    set built [file join $work tco_dsm.so]

    # vlnggen exits 0 after a failed build, so the log and the library decide
    set errors [regexp -all -line {^%Error} [::dancap::slurp $log]]
    if {$failed || $errors || ![file exists $built]} {
        error "digital: the modulator library did not build; see $log"
    }
    file rename -force $built $library
    file delete -force $work
    ::dancap::say "digital: built $library"
    return $library
}

# Return the word's bits, most significant first
proc ::dancap::digital::word_bits {word} {
    variable bits
    if {![string is entier -strict $word] || $word < 0 || $word >= (1 << $bits)} {
        error "digital: word '$word' is not a $bits-bit unsigned integer"
    }
    set values {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend values [expr {($word >> $bit) & 1}]
    }
    return $values
}

# Return the alter lines that set one modulator's word on its bit sources, so
# that a run in the same ngspice session changes it without a reset
proc ::dancap::digital::word_alters {channel word vdd} {
    variable bits
    if {$channel ni {1 2 3}} {
        error "digital: no modulator '$channel' (known: 1, 2, 3)"
    }
    set lines {}
    set bit $bits
    foreach value [word_bits $word] {
        incr bit -1
        lappend lines [format "alter vdg_w%d_%d dc=%g" $channel $bit [expr {$value ? $vdd : 0.0}]]
    }
    return $lines
}

# Return the testbench lines of the digital side
# Nodes maps clock and en (analog inputs) and pha, phb, chop, s1, s2, s3 and optionally ck and bw
# (analog outputs) to node names; the words are the .param defaults dsm_word1..3, and BW falls
# acq_periods edges after EN rises.
proc ::dancap::digital::lines {design library nodes words {edge 100e-12}} {
    variable bits
    variable gate
    variable outputs
    variable inputs
    # CK and BW are optional outputs; the others must be given
    foreach key [concat $inputs [lsearch -all -inline -not -regexp $outputs {^(ck|bw)$}]] {
        if {![dict exists $nodes $key]} {
            error "digital: no node given for $key"
        }
    }
    foreach key [dict keys $nodes] {
        if {$key ni $inputs && $key ni $outputs} {
            error "digital: unknown node key '$key'"
        }
    }
    if {[llength $words] != 3} {
        error "digital: three words are needed, got '$words'"
    }
    foreach word $words {
        word_bits $word
    }
    set vdd [dict get $design vdd]
    set divide [dict get $design n]
    set chop [dict get $design chop_div]
    set dead [dict get $design dead_time]
    if {![string is integer -strict $divide] || $divide < 1} {
        error "digital: divider ratio n must be a positive integer, got '$divide'"
    }
    if {![string is integer -strict $chop] || $chop < 2 || $chop % 2} {
        error "digital: chop_div must be an even integer of 2 or more, got '$chop'"
    }
    if {!($dead > $gate)} {
        error "digital: dead_time $dead is not above the gate delay $gate"
    }
    set half [expr {$vdd / 2.0}]

    # The phases rise one gate delay later than the dead time, so the gap between them
    # is the dead time itself.
    set lines [list "* digital side: divider, phases, chopper, modulators" \
        ".param dsm_word1=[lindex $words 0] dsm_word2=[lindex $words 1] dsm_word3=[lindex $words 2]" \
        ".model dg_adc adc_bridge in_low=$half in_high=$half rise_delay=$gate fall_delay=$gate" \
        ".model dg_dac dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=$edge t_fall=$edge" \
        ".model dg_buffer d_buffer rise_delay=$gate fall_delay=$gate" \
        ".model dg_dead d_buffer rise_delay=[format %.6g [expr {$dead + $gate}]] fall_delay=$gate" \
        ".model dg_high d_pullup" \
        ".model dg_toggle d_tff clk_delay=$gate set_delay=$gate reset_delay=$gate ic=0 rise_delay=$gate fall_delay=$gate" \
        ".model dg_chop d_fdiv div_factor=$chop high_cycles=[expr {$chop / 2}] i_count=0 rise_delay=$gate fall_delay=$gate" \
        ".model dg_dsm d_cosim simulation=\"$library\" delay=$gate" \
        "Adg_in \[[dict get $nodes clock] [dict get $nodes en]\] \[dg_clock dg_en\] dg_adc"]

    # divide by N into the feedback clock
    if {$divide == 1} {
        lappend lines "Adg_div dg_clock dg_ck dg_buffer"
    } else {
        lappend lines \
            ".model dg_div d_fdiv div_factor=$divide high_cycles=[expr {$divide / 2}] i_count=0 rise_delay=$gate fall_delay=$gate" \
            "Adg_div dg_clock dg_ck dg_div"
    }

    # toggle on each rising CK edge; each phase falls at once and rises after the dead time
    lappend lines \
        "Adg_one dg_one dg_high" \
        "Adg_toggle dg_one dg_ck null null dg_q dg_qb dg_toggle" \
        "Adg_pha dg_q dg_pha dg_dead" \
        "Adg_phb dg_qb dg_phb dg_dead" \
        "Adg_chop dg_ck dg_chop dg_chop"

    # set each word bit from its .param so that alterparam and reset can change it
    set sources {}
    set analog {}
    set digital {}
    foreach channel {1 2 3} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            set node dg_w${channel}_$bit
            set low [expr {1 << $bit}]
            set high [expr {1 << ($bit + 1)}]
            lappend sources "V$node $node 0 {$vdd*(floor(dsm_word$channel/$low)-2*floor(dsm_word$channel/$high))}"
            lappend analog $node
            lappend digital dg_d${channel}_$bit
        }
    }
    lappend lines {*}$sources "Adg_words \[$analog\] \[$digital\] dg_adc"

    # tie the count of acquisition periods, after which BW falls, bit by bit
    set acq [dict get $design acq_periods]
    if {![string is integer -strict $acq] || $acq < 1 || $acq > 1023} {
        error "digital: acq_periods must be a whole number from 1 to 1023, got '$acq'"
    }
    lappend lines ".model dg_low d_pulldown"
    set counts {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend lines "Adg_acq$bit dg_acq$bit [expr {($acq >> $bit) & 1 ? "dg_high" : "dg_low"}]"
        lappend counts dg_acq$bit
    }
    # d_cosim takes the inputs as Verilator orders them: the ones of 8 bits or fewer first
    lappend lines "Adg_dsm \[dg_ck dg_en $counts $digital\] \[dg_s1 dg_s2 dg_s3 dg_bw\] dg_dsm"

    # bridge the outputs onto the analog nodes
    set from {}
    set to {}
    foreach key $outputs {
        if {[dict exists $nodes $key]} {
            lappend from dg_$key
            lappend to [dict get $nodes $key]
        }
    }
    lappend lines "Adg_out \[$from\] \[$to\] dg_dac"
    return $lines
}

# Run the Icarus unit tests against each modulator source in a dict of name and path
# Returns name and {passed N failed M failures LINES} per source
proc ::dancap::digital::unit {sources folder} {
    variable testbench
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "digital: $tool is not on PATH, can't run the modulator unit tests"
        }
    }
    file mkdir $folder

    # compile every source first
    foreach {name source} $sources {
        set image [file join $folder $name.vvp]
        file delete -force $image
        # a warning counts as a failed compile
        if {[catch {exec iverilog -g2005 -Wall -o $image $source $testbench 2>@1} message] || $message ne ""} {
            error "digital: $name did not compile: $message"
        }
    }

    # run them side by side, they share no files
    set channels {}
    foreach {name source} $sources {
        ::dancap::say "digital: unit tests on $name"
        set image [file join $folder $name.vvp]
        lappend channels $name [open |[list vvp -n $image 2>@1] r]
    }
    set results [dict create]
    set errors {}
    foreach {name channel} $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            lappend errors "digital: unit tests on $name ended with an error: $message"
            continue
        }
        if {![regexp -line {^tco_dsm_tb: (\d+) passed, (\d+) failed$} $output -> passed failed]} {
            lappend errors "digital: unit tests on $name ended without a summary:\n$output"
            continue
        }
        set failures [regexp -all -inline -line {^FAIL .*$} $output]
        if {$failed != [llength $failures]} {
            lappend errors "digital: unit tests on $name count $failed failures but print [llength $failures]"
            continue
        }
        ::dancap::say "digital: $name: $passed passed, $failed failed"
        dict set results $name [dict create passed $passed failed $failed failures $failures]
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $results
}

namespace eval ::dancap::digital {
    # 8-bit words of the bench: first, after alterparam and reset, and after
    # alter on the word sources without a reset
    variable bench_words {{91 200 1} {255 0 128} {37 128 250}}
    # periods before the S windows, and the EN-low window
    variable settle 10
    variable en_low {300 330}
    variable stop 340
    # the period at whose edges the phases are measured
    variable probe 100
}

# Return the deck of the digital bench on an ideal clock at F_OUT
proc ::dancap::digital::deck {design library} {
    variable bench_words
    variable bits
    variable settle
    variable en_low
    variable stop
    variable probe
    set vdd [dict get $design vdd]
    set half [expr {$vdd / 2.0}]
    set period [::dancap::design::period $design]
    set clock [expr {1.0 / [dict get $design f_out]}]
    set edge 100e-12
    set step [format %.6g [expr {$period / 125}]]
    set start [expr {$clock / 2.0}]
    set shift [expr {$bits - 8}]
    set words {}
    foreach set $bench_words {
        set shifted {}
        foreach word $set {
            lappend shifted [expr {$word << $shift}]
        }
        lappend words $shifted
    }
    lassign $en_low low high
    # refuse a count whose bandwidth step would fall past the EN-low window
    set acq [dict get $design acq_periods]
    if {$acq >= $low} {
        error "digital bench: BW falls after $acq periods, past the EN-low window at $low"
    }
    # CK rises at start + k T, and every window begins and ends half a period after a rise
    set at [list apply {{start period count} {format %.6g [expr {$start + ($count + 0.5) * $period}]}} $start $period]

    set lines [list "* digital bench on an ideal clock" \
        [format "Vclock clock 0 PULSE(0 %g %.6g %g %g %.6g %.6g)" \
            $vdd [expr {$start - $edge / 2}] $edge $edge [expr {$clock / 2 - $edge}] $clock] \
        [format "Ven en 0 PWL(0 %g %s %g %.6g 0 %s 0 %.6g %g)" $vdd [{*}$at $low] $vdd \
            [expr {[{*}$at $low] + $edge}] [{*}$at $high] [expr {[{*}$at $high] + $edge}] $vdd]]
    lappend lines {*}[lines $design $library \
        {clock clock en en ck ck pha pha phb phb chop chop s1 s1 s2 s2 s3 s3 bw bw} [lindex $words 0] $edge]

    # first S1 rise: the accumulator passes full scale on edge ceil(2^17 / D)
    set word1 [lindex $words 0 0]
    set first [expr {((1 << $bits) + $word1 - 1) / $word1}]

    set from [{*}$at $settle]
    set to [{*}$at [expr {$settle + 256}]]
    set measures [list]
    foreach channel {1 2 3} {
        lappend measures "meas tran avg$channel AVG v(s$channel) FROM=$from TO=$to"
    }
    lappend lines ".control" \
        "tran $step [{*}$at $stop] 0 1n" \
        {*}$measures \
        "meas tran dead_ab TRIG v(pha) VAL=$half FALL=$probe TARG v(phb) VAL=$half RISE=$probe" \
        "meas tran dead_ba TRIG v(phb) VAL=$half FALL=$probe TARG v(pha) VAL=$half RISE=$probe" \
        "meas tran pha_high TRIG v(pha) VAL=$half RISE=$probe TARG v(pha) VAL=$half FALL=$probe" \
        "meas tran phb_high TRIG v(phb) VAL=$half RISE=$probe TARG v(phb) VAL=$half FALL=[expr {$probe + 1}]" \
        "meas tran ck_to_fall TRIG v(ck) VAL=$half RISE=[expr {2 * $probe}] TARG v(pha) VAL=$half FALL=$probe" \
        "meas tran ck_to_s TRIG v(ck) VAL=$half RISE=$first TARG v(s1) VAL=$half RISE=1" \
        "meas tran chop_period TRIG v(chop) VAL=$half RISE=2 TARG v(chop) VAL=$half RISE=3" \
        "meas tran chop_high TRIG v(chop) VAL=$half RISE=2 TARG v(chop) VAL=$half FALL=2" \
        "let both = v(pha) * v(phb) / ($vdd * $vdd)" \
        "let overlap = vecmax(both)" \
        "let sum = v(s1) + v(s2) + v(s3)" \
        "meas tran en_low MAX sum FROM=[{*}$at [expr {$low + 1}]] TO=[{*}$at [expr {$high - 1}]]" \
        "meas tran bw_fall WHEN v(bw)=$half FALL=1" \
        "meas tran bw_en_low MIN v(bw) FROM=[{*}$at [expr {$low + 1}]] TO=[{*}$at [expr {$high - 1}]]"
    foreach channel {1 2 3} {
        lappend lines "let ones${channel}_a = avg$channel / $vdd * 256"
    }
    foreach name {ones1_a ones2_a ones3_a dead_ab dead_ba pha_high phb_high ck_to_fall ck_to_s
                  chop_period chop_high overlap en_low bw_fall bw_en_low} {
        lappend lines "echo \"dancap $name = \$&$name\""
    }

    # change the words in the same ngspice run
    foreach channel {1 2 3} word [lindex $words 1] {
        lappend lines "alterparam dsm_word$channel=$word"
    }
    lappend lines "reset" "tran $step [{*}$at $stop] 0 1n" {*}$measures
    foreach channel {1 2 3} {
        lappend lines "let ones${channel}_b = avg$channel / $vdd * 256" \
            "echo \"dancap ones${channel}_b = \$&ones${channel}_b\""
    }

    # change them again on the bit sources, without a reset, as the balance bench does;
    # the first S1 rise shows whether the modulators start again from zero
    foreach channel {1 2 3} word [lindex $words 2] {
        lappend lines {*}[word_alters $channel $word $vdd]
    }
    set word1 [lindex $words 2 0]
    set first [expr {((1 << $bits) + $word1 - 1) / $word1}]
    lappend lines "tran $step [{*}$at $stop] 0 1n" {*}$measures \
        "meas tran ck_to_s_c TRIG v(ck) VAL=$half RISE=$first TARG v(s1) VAL=$half RISE=1" \
        "echo \"dancap ck_to_s_c = \$&ck_to_s_c\""
    foreach channel {1 2 3} {
        lappend lines "let ones${channel}_c = avg$channel / $vdd * 256" \
            "echo \"dancap ones${channel}_c = \$&ones${channel}_c\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Return the failures of the bench figures against the timing rules, an empty list if none
proc ::dancap::digital::check {design figures} {
    variable bench_words
    set period [::dancap::design::period $design]
    set dead [dict get $design dead_time]
    set chop [dict get $design chop_div]
    set vdd [dict get $design vdd]
    set names {ones1_a ones2_a ones3_a ones1_b ones2_b ones3_b ones1_c ones2_c ones3_c dead_ab dead_ba
               pha_high phb_high ck_to_fall ck_to_s ck_to_s_c chop_period chop_high overlap en_low
               bw_fall bw_en_low}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "digital: figure $name is missing"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "digital: figure $name is no number: '[dict get $figures $name]'"
        }
    }
    set failures {}

    # the mean of S over 256 periods is the 8-bit word exactly
    foreach suffix {a b c} words $bench_words {
        foreach channel {1 2 3} word $words {
            set ones [dict get $figures ones${channel}_$suffix]
            if {abs($ones - $word) >= 0.05} {
                lappend failures "S$channel ($suffix) gave [format %.4f $ones] ones in 256 periods, not $word"
            }
        }
    }

    # phases: gaps of the dead time, highs of T less it, falls at the CK edge
    set tolerance [expr {0.02 * $dead}]
    foreach name {dead_ab dead_ba} {
        set value [dict get $figures $name]
        if {abs($value - $dead) > $tolerance} {
            lappend failures "$name [format %.4g $value] s is not the dead time $dead s"
        }
    }
    foreach name {pha_high phb_high} {
        set value [dict get $figures $name]
        if {abs($value - ($period - $dead)) > $tolerance} {
            lappend failures "$name [format %.6g $value] s is not T less the dead time"
        }
    }
    set value [dict get $figures ck_to_fall]
    if {$value < 0 || $value > 0.1 * $dead} {
        lappend failures "the phase falls [format %.4g $value] s after the CK edge"
    }
    foreach name {ck_to_s ck_to_s_c} {
        set value [dict get $figures $name]
        if {$value < 0 || $value > 0.5 * $dead} {
            lappend failures "S1 changes [format %.4g $value] s after the CK edge ($name), not in the dead time"
        }
    }
    if {[dict get $figures overlap] > 1e-3} {
        lappend failures "PHA and PHB overlap ([dict get $figures overlap] of VDD squared)"
    }

    # chopper toggles every chop_div / 2 periods
    foreach name {chop_period chop_high} cycles [list $chop [expr {$chop / 2}]] {
        set value [dict get $figures $name]
        if {abs($value / ($cycles * $period) - 1.0) > 1e-3} {
            lappend failures "$name [format %.6g $value] s is not $cycles periods"
        }
    }

    # EN low holds every S at zero
    if {[dict get $figures en_low] > 1e-3 * $vdd} {
        lappend failures "S rises to [dict get $figures en_low] V with EN low"
    }

    # BW falls on the acq_periods-th CK edge after EN, the first at half a clock, and is high with EN low
    set clock [expr {1.0 / [dict get $design f_out]}]
    set expected [expr {$clock / 2.0 + ([dict get $design acq_periods] - 1) * $period}]
    if {abs([dict get $figures bw_fall] - $expected) > 0.5 * $dead} {
        lappend failures "BW falls at [format %.6g [dict get $figures bw_fall]] s, not on edge [dict get $design acq_periods] at [format %.6g $expected] s"
    }
    if {[dict get $figures bw_en_low] < (1.0 - 1e-3) * $vdd} {
        lappend failures "BW drops to [dict get $figures bw_en_low] V with EN low"
    }
    return $failures
}
