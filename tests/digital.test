# Testbench digital side tests

source [file join [file dirname [info script]] common.tcl]

# pin the acquisition count: the bench watches BW fall before its EN-low window
set design [dict replace [::dancap::design::read [file join $root design tco.tcl]] acq_periods 120]
set scratch [file join $::env(DANCAP_BUILD) digital-tests]
file mkdir $scratch
set verilog [::dancap::slurp $::dancap::digital::source]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return the source with one change, which must apply
proc mutant {name from to} {
    set text [string map [list $from $to] $::verilog]
    if {$text eq $::verilog} {
        error "mutant $name: '$from' is not in the source"
    }
    return [write $name.v $text]
}

# Run a script with an empty PATH
proc without_tools {script} {
    set saved $::env(PATH)
    set empty [file join $::scratch empty]
    file mkdir $empty
    set ::env(PATH) $empty
    array unset ::auto_execs
    set code [catch {uplevel 1 $script} result options]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return -options $options $result
}

# Figures that meet every rule, for the check's own tests
proc good_figures {} {
    set figures [dict create dead_ab 1e-9 dead_ba 1e-9 pha_high 124e-9 phb_high 124e-9 \
        ck_to_fall 3e-12 ck_to_s 1e-12 ck_to_s_c 1e-12 chop_period 2e-6 chop_high 1e-6 overlap 0 en_low 0 \
        bw_fall [expr {62.5e-9 + 119 * 125e-9 + 1e-12}] bw_en_low 1.8]
    foreach suffix {a b c} words $::dancap::digital::bench_words {
        foreach channel {1 2 3} word $words {
            dict set figures ones${channel}_$suffix $word
        }
    }
    return $figures
}

proc check_with {changes} {
    ::dancap::digital::check $::design [dict merge [good_figures] $changes]
}

# Icarus unit tests, on the source and on mutants that must fail
puts "digital: Icarus unit tests"
set wrapper {
module tco_dsm (
    input  wire        clk,
    input  wire        en,
    input  wire [9:0]  acq,
    input  wire [16:0] d1,
    input  wire [16:0] d2,
    input  wire [16:0] d3,
    output wire        s1,
    output wire        s2,
    output wire        s3,
    output wire        bw
);
    wire s1_core;
    tco_dsm_core core (.clk(clk), .en(en), .d1(d1), .d2(d2), .d3(d3), .acq(acq), .s1(s1_core), .s2(s2), .s3(s3), .bw(bw));
    assign s1 = ~s1_core;
endmodule
}

test digital-tools {iverilog and vvp are on PATH} -body {
    list [expr {[auto_execok iverilog] ne ""}] [expr {[auto_execok vvp] ne ""}]
} -result {1 1}

test digital-unit-run {the unit tests run on the source and three mutants} -body {
    set sources [list source $::dancap::digital::source \
        bit0 [mutant bit0 "{1'b0, d2}" "{1'b0, d2\[16:1\], 1'b0}"] \
        bit16 [mutant bit16 "{1'b0, d3}" "{1'b0, ~d3\[16\], d3\[15:0\]}"] \
        bwlate [mutant bwlate "count + 10'd1 < acq" "count + 10'd1 <= acq"] \
        flip [write flip.v "[string map {"module tco_dsm (" "module tco_dsm_core ("} $verilog]$wrapper"]]
    set ::unit [::dancap::digital::unit $sources [file join $scratch icarus]]
    lsort [dict keys $::unit]
} -result {bit0 bit16 bwlate flip source}

test digital-unit-source {every case passes on the source: 4 EN low, 5 BW, 1536 8-bit, 6 ends, 51 walking} -body {
    list [dict get $::unit source passed] [dict get $::unit source failed]
} -result {1602 0}

test digital-unit-bwlate {BW falling one edge late fails the BW cases} -body {
    set failures [dict get $::unit bwlate failures]
    list [expr {[lsearch -glob $failures "FAIL bw edges at 120:*"] >= 0}] [expr {[lsearch -glob $failures "FAIL bw edges at 1:*"] >= 0}]
} -result {1 1}

test digital-unit-bit0 {a word bit 0 read as zero fails the counted 17-bit cases} -body {
    set failures [dict get $::unit bit0 failures]
    list [expr {[dict get $::unit bit0 failed] > 0}] [expr {[lsearch -glob $failures "FAIL walk s2:*"] >= 0}]
} -result {1 1}

test digital-unit-bit16 {a word bit 16 inverted fails the 8-bit cases} -body {
    set failures [dict get $::unit bit16 failures]
    list [expr {[dict get $::unit bit16 failed] > 0}] [expr {[lsearch -glob $failures "FAIL 8-bit s3:*"] >= 0}]
} -result {1 1}

test digital-unit-flip {an inverted S1 fails the EN-low and the 8-bit cases} -body {
    set failures [dict get $::unit flip failures]
    list [expr {[lsearch -glob $failures "FAIL en low s1:*"] >= 0}] [expr {[lsearch -glob $failures "FAIL 8-bit s1:*"] >= 0}]
} -result {1 1}

test digital-unit-garbled {a source that does not compile is an error} -body {
    ::dancap::digital::unit [list garbled [write garbled.v "module tco_dsm (input clk; endmodule\n"]] \
        [file join $scratch icarus]
} -returnCodes error -match glob -result {*garbled did not compile*}

test digital-unit-no-summary {a testbench run without a summary line is an error} -body {
    set saved $::dancap::digital::testbench
    set ::dancap::digital::testbench [write silent_tb.v "`timescale 1ns / 1ps\nmodule silent_tb; initial \$finish; endmodule\n"]
    set code [catch {::dancap::digital::unit [list silent $::dancap::digital::source] \
        [file join $scratch icarus]} result]
    set ::dancap::digital::testbench $saved
    list $code [string match {*silent ended without a summary*} $result]
} -result {1 1}

test digital-unit-warning {a compiler warning is an error} -body {
    set saved $::dancap::digital::testbench
    set ::dancap::digital::testbench [write untimed_tb.v "module untimed_tb; initial \$finish; endmodule\n"]
    set code [catch {::dancap::digital::unit [list untimed $::dancap::digital::source] \
        [file join $scratch icarus]} result]
    set ::dancap::digital::testbench $saved
    list $code [string match {*untimed did not compile*timescale*} $result]
} -result {1 1}

test digital-unit-no-tool {a missing iverilog is an error} -body {
    without_tools {
        ::dancap::digital::unit [list source $::dancap::digital::source] [file join $scratch icarus]
    }
} -returnCodes error -match glob -result {*iverilog is not on PATH*}

# Verilator library for d_cosim
puts "digital: modulator library"
test digital-library {the library builds once and is then read from the cache} -body {
    set ::library [::dancap::digital::library]
    set again [::dancap::digital::library]
    list [file exists $::library] [expr {$again eq $::library}] \
        [regexp {^tco_dsm-[0-9a-f]{16}\.so$} [file tail $::library]]
} -result {1 1 1}

test digital-library-garbled {a source that Verilator refuses is an error} -body {
    ::dancap::digital::library [write bad/tco_dsm.v "module tco_dsm (input clk; endmodule\n"]
} -setup {
    file mkdir [file join $scratch bad]
} -returnCodes error -match glob -result {*did not build*}

test digital-library-no-tool {a missing ngspice is an error} -body {
    set path [write fresh.v "$verilog// fresh copy\n"]
    without_tools {
        ::dancap::digital::library $path
    }
} -returnCodes error -match glob -result {*ngspice is not on PATH*}

# Deck lines
test digital-lines-divider {N = 2 divides the clock with d_fdiv, N = 1 buffers it} -body {
    set nodes {clock c en e pha a phb b chop h s1 x s2 y s3 z}
    set two [join [::dancap::digital::lines [dict replace $design n 2] lib.so $nodes {0 0 0}] \n]
    set one [join [::dancap::digital::lines $design lib.so $nodes {0 0 0}] \n]
    list [regexp {d_fdiv div_factor=2 high_cycles=1 } $two] [regexp {Adg_div dg_clock dg_ck dg_buffer} $one]
} -result {1 1}

test digital-lines-word-bits {a word's bits drive the modulator most significant first} -body {
    ::dancap::digital::word_bits 0x10005
} -result {1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1}

test digital-word-alters {a word's alter lines set bit 16 first, each to VDD or 0} -body {
    set lines [::dancap::digital::word_alters 2 0x10005 1.8]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 14] [lindex $lines 16]
} -result {17 {alter vdg_w2_16 dc=1.8} {alter vdg_w2_15 dc=0} {alter vdg_w2_2 dc=1.8} {alter vdg_w2_0 dc=1.8}}

test digital-word-alters-garbled {a fourth modulator or a word past 17 bits is an error} -body {
    list [catch {::dancap::digital::word_alters 4 1 1.8}] [catch {::dancap::digital::word_alters 1 131072 1.8}] \
        [catch {::dancap::digital::word_alters 1 131071 1.8}]
} -result {1 1 0}

test digital-lines-word-range {a word of 2^17 is an error} -body {
    ::dancap::digital::lines $design lib.so {clock c en e pha a phb b chop h s1 x s2 y s3 z} {131072 0 0}
} -returnCodes error -match glob -result {*not a 17-bit unsigned integer*}

test digital-lines-node-missing {a missing output node is an error} -body {
    ::dancap::digital::lines $design lib.so {clock c en e pha a phb b chop h s1 x s2 y} {0 0 0}
} -returnCodes error -result {digital: no node given for s3}

# Check limits
test digital-check-good {figures on the rules pass} -body {
    check_with {}
} -result {}

test digital-check-ones {0.04 off the word passes, 0.051 fails, either side} -body {
    list [llength [check_with {ones1_a 91.04}]] [llength [check_with {ones1_a 90.949}]] \
        [llength [check_with {ones3_b 127.96}]]
} -result {0 1 0}

test digital-check-dead {the dead time within 2 %: 19 ps off passes, 21 ps off fails, either side} -body {
    list [llength [check_with {dead_ab 1.019e-9}]] [llength [check_with {dead_ab 1.021e-9}]] \
        [llength [check_with {dead_ba 0.979e-9}]]
} -result {0 1 1}

test digital-check-high {a phase high for T instead of T less the dead time fails} -body {
    list [llength [check_with {pha_high 124.019e-9}]] [llength [check_with {phb_high 125e-9}]]
} -result {0 1}

test digital-check-edges {S changing on the falling CK edge, or before it, fails} -body {
    list [llength [check_with {ck_to_s 62.5e-9}]] [llength [check_with {ck_to_s -1e-12}]] \
        [llength [check_with {ck_to_s 0.49e-9}]] [llength [check_with {ck_to_fall 0.11e-9}]]
} -result {1 1 0 1}

test digital-check-overlap {an overlap above 1e-3 of VDD squared fails} -body {
    list [llength [check_with {overlap 0.9e-3}]] [llength [check_with {overlap 1.1e-3}]]
} -result {0 1}

test digital-check-chop {a chopper period 0.11 % long fails, 0.09 % passes, and 8 T for 16 T fails} -body {
    list [llength [check_with {chop_period 2.0018e-6}]] [llength [check_with {chop_period 2.0022e-6}]] \
        [llength [check_with {chop_period 1e-6}]]
} -result {0 1 1}

test digital-check-en {S above 1.8 mV with EN low fails} -body {
    list [llength [check_with {en_low 1.7e-3}]] [llength [check_with {en_low 1.9e-3}]]
} -result {0 1}

test digital-check-missing {a missing figure is an error} -body {
    ::dancap::digital::check $design [dict remove [good_figures] chop_high]
} -returnCodes error -result {digital: figure chop_high is missing}

test digital-check-garbled {a figure that is no number is an error} -body {
    check_with {dead_ab 1e-9x}
} -returnCodes error -match glob -result {*dead_ab is no number*}

# Bench in ngspice, at N = 1 and N = 2
puts "digital: ngspice benches"
set figures {ones1_a ones2_a ones3_a ones1_b ones2_b ones3_b ones1_c ones2_c ones3_c dead_ab dead_ba
             pha_high phb_high ck_to_fall ck_to_s ck_to_s_c chop_period chop_high overlap en_low
             bw_fall bw_en_low}
set divided [dict replace $design n 2]

test digital-bench-long-count {a count whose BW step falls past the EN-low window fails} -body {
    ::dancap::digital::deck [dict replace $design acq_periods 400] $library
} -returnCodes error -match glob -result {*BW falls after 400 periods, past the EN-low window at 300}

test digital-bench-run {the bench runs at N = 1 and N = 2} -body {
    lassign [::dancap::runner::run_many [list \
        [list digital-n1 [::dancap::digital::deck $design $library] $figures] \
        [list digital-n2 [::dancap::digital::deck $divided $library] $figures]] 2] ::bench ::bench2
    foreach name $figures {
        puts [format "digital: %-12s %14s %14s" $name [dict get $::bench $name] [dict get $::bench2 $name]]
    }
    llength $::bench2
} -result [expr {2 * [llength $figures]}]

test digital-bench-check {every rule holds at N = 1 and N = 2} -body {
    list [::dancap::digital::check $design $::bench] [::dancap::digital::check $divided $::bench2]
} -result {{} {}}

# Hand values: 91 / 256 of the time high, gaps of 1 ns, chopper 16 x 125 ns
test digital-bench-hand {S1 high 91 periods of 256, dead time 1.000 ns, CHOP period 2.000 us, S at 0 V with EN low} -body {
    list [format %.2f [dict get $::bench ones1_a]] [format %.3f [expr {[dict get $::bench dead_ab] * 1e9}]] \
        [format %.3f [expr {[dict get $::bench chop_period] * 1e6}]] [format %.3f [dict get $::bench en_low]]
} -result {91.00 1.000 2.000 0.000}

test digital-bench-edges {S1 changes 1 ps after the CK edge, the modulator's output delay} -body {
    format %.1f [expr {[dict get $::bench ck_to_s] * 1e12}]
} -result 1.0

test digital-bench-alterparam {alterparam and reset change the words in one ngspice run: 255, 0 and 128} -body {
    lmap name {ones1_b ones2_b ones3_b} {format %.2f [dict get $::bench $name]}
} -result {255.00 0.00 128.00}

test digital-bench-alter {alter on the bit sources changes the words without a reset: 37, 128 and 250, and S1 first rises 1 ps after edge ceil(2^17/D)} -body {
    list {*}[lmap name {ones1_c ones2_c ones3_c} {format %.2f [dict get $::bench $name]}] \
        [format %.1f [expr {[dict get $::bench ck_to_s_c] * 1e12}]]
} -result {37.00 128.00 250.00 1.0}

test digital-check-bw {BW falling a period late or early fails, 0.4 ns off passes, and BW low with EN low fails} -body {
    set on [expr {62.5e-9 + 119 * 125e-9}]
    list [llength [check_with [list bw_fall [expr {$on + 125e-9}]]]] [llength [check_with [list bw_fall [expr {$on - 125e-9}]]]] \
        [llength [check_with [list bw_fall [expr {$on + 0.4e-9}]]]] [llength [check_with {bw_en_low 0.9}]]
} -result {1 1 0 1}

test digital-bench-bw {BW falls within 200 ps after the 120th CK edge after EN, 14.9375 us, and is high while EN is low} -body {
    set late [expr {[dict get $::bench bw_fall] - 14.9375e-6}]
    puts "digital: BW falls [format %.1f [expr {$late * 1e12}]] ps after the 120th edge"
    list [expr {$late >= 0 && $late < 200e-12}] [format %.2f [dict get $::bench bw_en_low]]
} -result {1 1.80}

test digital-check-restart {an S1 rise 0.6 of the dead time after the edge in the alter run fails} -body {
    check_with {ck_to_s_c 0.6e-9}
} -result {{S1 changes 6e-10 s after the CK edge (ck_to_s_c), not in the dead time}}

test digital-bench-divided {at N = 2 the period is 250 ns: PHA high 249 ns, CHOP period 4.000 us} -body {
    list [format %.3f [expr {[dict get $::bench2 pha_high] * 1e9}]] \
        [format %.3f [expr {[dict get $::bench2 chop_period] * 1e6}]]
} -result {249.000 4.000}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
