# Three-point trim solver tests

source [file join [file dirname [info script]] common.tcl]

set lsb [expr {2.0 ** -17}]
set fdes 8e6

# Build the trim table of F_i = F_DES / (R_i(T) / R_i(27 C)) at -30, 43 and 115 C
proc card_table {devices {cards {}}} {
    set table {}
    foreach temp {-30 43 115} {
        set row {}
        foreach device $devices {
            if {$device eq "flat"} {
                lappend row $::fdes
                continue
            }
            set card [expr {[dict exists $cards $device] ? [dict get $cards $device] : ""}]
            set scale [expr {[::dancap::model::trim::card_scale $device $temp $card]
                / [::dancap::model::trim::card_scale $device 27 $card]}]
            lappend row [expr {$::fdes / $scale}]
        }
        lappend table $row
    }
    return $table
}

proc rounded {values {format %.6f}} {
    set result {}
    foreach value $values {
        lappend result [format $format $value]
    }
    return $result
}

# Read a parameter of the kit's combined ngspice library
proc kit_value {file pattern} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous $file]
    set text [::dancap::slurp $path]
    if {![regexp -line -- $pattern $text -> value]} {
        error "no match for '$pattern' in $path"
    }
    return $value
}

# Solve

# Hand case: alpha (0.5, -0.25, 0.75) and F_DES 8 give rows 2a - b + 3c = 32.
# Pivot 10 (row 2) first: row 1 - 0.8 row 2 = (0, -1.6, 1.6 | 1.6),
# row 3 - 0.7 row 2 = (0, -5.4, 1.4 | 2.4). Pivot -5.4 next:
# (1.6 - (8/27) 1.4) a3 = 1.6 - (8/27) 2.4, so 32/27 a3 = 24/27 and a3 = 0.75,
# a2 = (2.4 - 1.4 a3) / -5.4 = -0.25, a1 = (8 + 12 (0.25) - 8 (0.75)) / 10 = 0.5.
test trim-solve-hand {the hand 3x3 case with a row swap at both pivots} -body {
    rounded [dict get [::dancap::model::trim::solve {{8 8 8} {10 12 8} {7 3 7}} 8] alpha] %.12f
} -result {0.500000000000 -0.250000000000 0.750000000000}

# A second computation (LAPACK's SVD) gives 38.030790817102755 for this matrix
test trim-solve-hand-cond {the hand case's condition number against a library SVD} -body {
    format %.9f [dict get [::dancap::model::trim::solve {{8 8 8} {10 12 8} {7 3 7}} 8] cond]
} -result 38.030790817

test trim-cond-circulant {the circulant of (1, 1, 0) has singular values 2, 1, 1} -body {
    format %.12f [::dancap::model::trim::condition {{1 1 0} {0 1 1} {1 0 1}}]
} -result 2.000000000000

test trim-cond-order {greatest over least, whatever the order on the diagonal} -body {
    list [::dancap::model::trim::condition {{4 0 0} {0 2 0} {0 0 0.5}}] \
        [::dancap::model::trim::condition {{0.5 0 0} {0 2 0} {0 0 4}}]
} -result {8.0 8.0}

test trim-solve-flat-r1 {F1 equal to F_DES at every temperature gives (1, 0, 0)} -body {
    set alpha [dict get [::dancap::model::trim::solve [card_table {flat res_generic_nd res_generic_pd}] $fdes] alpha]
    set error 0.0
    foreach value $alpha exact {1 0 0} {
        set error [expr {max($error, abs($value - $exact))}]
    }
    expr {$error < 1e-9}
} -result 1

test trim-solve-card {card TCs give a reversed R2, shares near (0.312, -0.397, 1.085)} -body {
    set solution [::dancap::model::trim::solve [card_table {res_xhigh_po res_generic_nd res_generic_pd}] $fdes]
    set alpha [dict get $solution alpha]
    set cond [dict get $solution cond]
    set words [::dancap::model::trim::words $alpha]
    puts "card case: shares [rounded $alpha %.4f], condition number [format %.1f $cond]"
    foreach {name word} $words {
        puts "  $name: SEL [dict get $word sel] c [dict get $word c] D [dict get $word d]"
    }
    set near 1
    foreach value $alpha plan {0.312 -0.397 1.085} {
        if {abs($value - $plan) > 0.003} {
            set near 0
        }
    }
    list $near [dict get $words R1 sel] [dict get $words R2 sel] [dict get $words R3 sel] \
        [expr {abs($cond / 519.0 - 1.0) < 0.01}]
} -result {1 0 1 0 1}

# A second computation (LAPACK's solve and SVD on the same table) gives
# 0.31200762, -0.39665168, 1.0850055 and a condition number of 516.897
test trim-solve-card-lapack {the card case against a library solve} -body {
    set solution [::dancap::model::trim::solve [card_table {res_xhigh_po res_generic_nd res_generic_pd}] $fdes]
    list [rounded [dict get $solution alpha] %.7f] [format %.3f [dict get $solution cond]]
} -result {{0.3120076 -0.3966517 1.0850055} 516.897}

# The design review's card-case shares shift by 0.0025 on R2 when tc2 is rounded to two digits
test trim-solve-card-rounded {the rounded tc2 of the design review give (0.312, -0.399, 1.088) and 519} -body {
    set cards [dict create \
        res_generic_nd [dict replace [::dancap::resistors::card sky130A tt R2] tc2 6.6e-7] \
        res_generic_pd [dict replace [::dancap::resistors::card sky130A tt R3] tc2 2.2e-6]]
    set solution [::dancap::model::trim::solve [card_table {res_xhigh_po res_generic_nd res_generic_pd} $cards] $fdes]
    list [rounded [dict get $solution alpha] %.3f] [format %.0f [dict get $solution cond]]
} -result {{0.312 -0.399 1.088} 519}

test trim-solve-singular {an exactly singular matrix stops at a zero pivot} -body {
    ::dancap::model::trim::solve {{1 2 3} {2 4 6} {1 1 1}} 1
} -returnCodes error -match glob -result {trim matrix is singular (zero pivot in column 3)}

test trim-solve-singular-rounded {a singular matrix whose pivot rounds off zero is refused by its condition} -body {
    ::dancap::model::trim::solve {{8 8 8} {6 4 8} {10 12 8}} 8
} -returnCodes error -match glob -result {trim matrix is nearly singular*}

# The matrix J + e diag(0, 1, 1) has a condition number of about 9/e
test trim-solve-cond-past {condition number 1.06e12, just past the limit, is an error} -body {
    set e 8.5e-12
    ::dancap::model::trim::solve [list {1 1 1} [list 1 [expr {1 + $e}] 1] [list 1 1 [expr {1 + $e}]]] 1
} -returnCodes error -result {trim matrix is nearly singular (condition number 1.059e+12 above 1e12)}

test trim-solve-cond-within {condition number 0.95e12, just within the limit, solves} -body {
    set e 9.5e-12
    set solution [::dancap::model::trim::solve [list {1 1 1} [list 1 [expr {1 + $e}] 1] [list 1 1 [expr {1 + $e}]]] 1]
    list [rounded [dict get $solution alpha] %.6f] [format %.3g [dict get $solution cond]]
} -result {{1.000000 0.000000 0.000000} 9.47e+11}

test trim-solve-garbled {a word in the table is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 twelve 8} {7 3 7}} 8
} -returnCodes error -result {trim table row 2 column 2 is not a finite number: 'twelve'}

test trim-solve-nan {NaN in the table is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 NaN 8} {7 3 7}} 8
} -returnCodes error -match glob -result {*row 2 column 2 is not a finite number*}

test trim-solve-short-row {a row of two is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 12} {7 3 7}} 8
} -returnCodes error -match glob -result {*row 2 is '10 12'}

test trim-solve-two-rows {two rows are an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 12 8}} 8
} -returnCodes error -result {trim table must be 3 rows of 3 numbers}

test trim-solve-unbalanced {an unbalanced brace is an error} -body {
    ::dancap::model::trim::solve "\{8 8 8\} \{10 12 8 \{7 3 7\}" 8
} -returnCodes error -result {trim table must be 3 rows of 3 numbers}

test trim-solve-zero-f {a zero frequency is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 12 8} {7 0 7}} 8
} -returnCodes error -result {trim table row 3 column 2: F must be positive, not 0.0}

test trim-solve-negative-fdes {a negative F_DES is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 12 8} {7 3 7}} -8
} -returnCodes error -result {F_DES must be positive, not -8.0}

test trim-solve-garbled-fdes {an F_DES that is no number is an error} -body {
    ::dancap::model::trim::solve {{8 8 8} {10 12 8} {7 3 7}} 8MHz
} -returnCodes error -result {F_DES is not a finite number: '8MHz'}

# Words

# (32 - 2^-17) / 16 = 2 - 2^-21
test trim-word-top-inside {one step below (cmax + 1) f is the top code} -body {
    ::dancap::model::trim::word [expr {(32 - $lsb) / 16.0}] {R1 0.0625 31}
} -result {sel 0 c 31 d 131071 alpha 1.9999995231628418}

test trim-word-top-half-step {the last half step below (cmax + 1) f holds the top code} -body {
    dict get [::dancap::model::trim::word [expr {(32 - $lsb / 4) / 16.0}] {R1 0.0625 31}] d
} -result 131071

test trim-word-top-outside {(cmax + 1) f is outside, and the error names the path} -body {
    ::dancap::model::trim::word 2.0 {R1 0.0625 31}
} -returnCodes error -result {path R1: share 2.0 is outside the realizable range (-6.0, 2.0)}

# -3 (16 - 2^-17) / 8 = -6 + 3 (2^-20)
test trim-word-bottom-inside {one step above -3 (cmax + 1) f is the top reversed code} -body {
    ::dancap::model::trim::word [expr {-3.0 * (16 - $lsb) * 0.125}] {R2 0.125 15}
} -result {sel 1 c 15 d 131071 alpha -5.999997138977051}

test trim-word-bottom-outside {-3 (cmax + 1) f is outside, and the error names the path} -body {
    ::dancap::model::trim::word -6.0 {R2 0.125 15}
} -returnCodes error -result {path R2: share -6.0 is outside the realizable range (-6.0, 2.0)}

test trim-word-carry {a fine word that rounds to 2^17 carries into the static code} -body {
    ::dancap::model::trim::word [expr {(4 - 0.4 * $lsb) * 0.125}] {R3 0.125 15}
} -result {sel 0 c 4 d 0 alpha 0.5}

test trim-word-carry-reversed {the carry works on a reversed path} -body {
    ::dancap::model::trim::word [expr {-3.0 * (3 - 0.3 * $lsb) * 0.125}] {R2 0.125 15}
} -result {sel 1 c 3 d 0 alpha -1.125}

test trim-word-no-carry {a fine word just under half a step from 2^17 stays in its code} -body {
    ::dancap::model::trim::word [expr {(4 - 0.6 * $lsb) * 0.125}] {R3 0.125 15}
} -result {sel 0 c 3 d 131071 alpha 0.4999990463256836}

test trim-word-reversed-d {D = |alpha| / 3 in fine legs on a reversed path} -body {
    dict get [::dancap::model::trim::word -0.1875 {R2 0.125 15}] d
} -result 65536

test trim-word-small-negative {a negative share that rounds to zero leaves the path normal} -body {
    ::dancap::model::trim::word -1e-9 {R2 0.125 15}
} -result {sel 0 c 0 d 0 alpha 0.0}

test trim-word-garbled {a share that is no number is an error naming the path} -body {
    ::dancap::model::trim::word 0.3x {R3 0.125 15}
} -returnCodes error -result {share of path R3 is not a finite number: '0.3x'}

test trim-word-bad-path {a path with a fractional top code is an error} -body {
    ::dancap::model::trim::word 0.3 {R3 0.125 15.5}
} -returnCodes error -match glob -result {top static code of path R3 must be a whole number*}

test trim-words-outside {words name the path that is out of range} -body {
    ::dancap::model::trim::words {0.5 -0.4 2.0}
} -returnCodes error -match glob -result {path R3: share 2.0 is outside*}

# Range factor

set forward {{R1 0.0625 31} {R2 0.125 15} {R3 0.125 15}}
set backward {{R3 0.125 15} {R2 0.125 15} {R1 0.0625 31}}

# R1: (2 - 0.5) / 1.0 = 1.5, R2: (-6 + 0.2) / -2.9 = 2.0, R3: (2 - 1.0) / 0.1 = 10
test trim-range-first {the limiting path given first} -body {
    set result [::dancap::model::trim::range_factor {0.5 -0.2 1.0} {1.5 -3.1 1.1} $forward]
    list [dict get $result path] [format %.6f [dict get $result k]] [rounded [dict values [dict get $result paths]] %.4f]
} -result {R1 1.500000 {1.5000 2.0000 10.0000}}

test trim-range-last {the limiting path given last} -body {
    set result [::dancap::model::trim::range_factor {1.0 -0.2 0.5} {1.1 -3.1 1.5} $backward]
    list [dict get $result path] [format %.6f [dict get $result k]]
} -result {R1 1.500000}

# R2 reversed: (-6 - 0) / (-4.8 - 0) = 1.25, R3: (2 - 0.2) / 1.0 = 1.8
test trim-range-reversed-limits {a reversed path limits at -3 (cmax + 1) f, in both orders} -body {
    set first [::dancap::model::trim::range_factor {0.5 0.0 0.2} {0.6 -4.8 1.2} $forward]
    set last [::dancap::model::trim::range_factor {0.2 0.0 0.5} {1.2 -4.8 0.6} $backward]
    list [dict get $first path] [format %.6f [dict get $first k]] [dict get $last path] [format %.6f [dict get $last k]]
} -result {R2 1.250000 R2 1.250000}

test trim-range-still {a path that does not move has an infinite factor} -body {
    set result [::dancap::model::trim::range_factor {0.5 0.1 0.1} {1.5 0.1 0.1} $forward]
    list [dict get $result path] [dict get $result paths]
} -result {R1 {R1 1.5 R2 Inf R3 Inf}}

test trim-range-none-moves {no path moving gives an infinite factor and no limiting path} -body {
    ::dancap::model::trim::range_factor {0.5 0.1 0.1} {0.5 0.1 0.1} $forward
} -result {k Inf path {} paths {R1 Inf R2 Inf R3 Inf}}

# (2 - 0.36) / (1.7266... - 0.36) rounds to 1.1999999999999997
test trim-range-at-limit {k at 1.2 within rounding passes the check} -body {
    set opt [expr {0.36 + (2.0 - 0.36) / 1.2}]
    set result [::dancap::model::trim::range_factor {0.36 0.1 0.1} [list $opt 0.1 0.1] $forward]
    list [format %.17g [dict get $result k]] [::dancap::model::trim::check_range $result 1.2]
} -result {1.1999999999999997 1.1999999999999997}

test trim-range-below-limit {k of 1.1999 fails the check and names the path} -body {
    set opt [expr {0.36 + (2.0 - 0.36) / 1.1999}]
    set result [::dancap::model::trim::range_factor {0.36 0.1 0.1} [list $opt 0.1 0.1] $forward]
    ::dancap::model::trim::check_range $result 1.2
} -returnCodes error -match glob -result {trim range factor 1.1999* on path R1 is below 1.2}

test trim-range-nominal-outside {a nominal share outside the range is an error} -body {
    ::dancap::model::trim::range_factor {0.5 -6.5 0.1} {0.5 -5.0 0.1} $forward
} -returnCodes error -match glob -result {path R2: nominal share -6.5 is outside*}

test trim-range-garbled {a garbled optimum is an error} -body {
    ::dancap::model::trim::range_factor {0.5 0.1 0.1} {0.5 -- 0.1} $forward
} -returnCodes error -result {optimum share of path R2 is not a finite number: '--'}

test trim-range-short {two shares are an error} -body {
    ::dancap::model::trim::range_factor {0.5 0.1} {0.5 0.2 0.1} $forward
} -returnCodes error -match glob -result {range factor needs three nominal shares*}

# Card temperature coefficients

# res_xhigh_po at 115 C: 1 - 2.47e-3 (90) + 2.7e-6 (8100) = 0.79957
test trim-card-xhigh {res_xhigh_po's card factor at 115 C against the hand value} -body {
    format %.6f [::dancap::model::trim::card_scale res_xhigh_po 115]
} -result 0.799570

# res_generic_nd at -30 C: 1 - 1.422e-3 (60) + 6.569e-7 (3600) = 0.917045
test trim-card-nd {res_generic_nd's card factor at -30 C against the hand value} -body {
    format %.6f [::dancap::model::trim::card_scale res_generic_nd -30]
} -result 0.917045

test trim-card-tref {every card is 1 at its own reference temperature} -body {
    list [::dancap::model::trim::card_scale res_xhigh_po 25] \
        [::dancap::model::trim::card_scale res_generic_nd 30] \
        [::dancap::model::trim::card_scale res_generic_pd 30]
} -result {1.0 1.0 1.0}

test trim-card-kit {the cards the resistor tables read equal the kit's combined library} -body {
    set body {\.model resbody r tc1 = \{(-?[0-9.]+e-?[0-9]+)-([0-9.]+e-?[0-9]+)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = ([-0-9.e]+) tnom = ([0-9.]+)}
    if {![regexp -line -- $body [::dancap::slurp [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]] -> base slope tc2 tnom]} {
        error "no res_xhigh_po body card"
    }
    set sheet [kit_value parameters_res_nom.spice {sw_sky130_fd_pr__res_xhigh_po_rs = \{([0-9.]+)\+}]
    set kit [dict create \
        res_xhigh_po [list [expr {$base - $slope * $sheet}] $tc2 $tnom] \
        res_generic_nd [list [kit_value models_resistors.spice {tc1rsn=\s*(\S+)}] \
            [kit_value models_resistors.spice {tc2rsn=\s*(\S+)}] \
            [kit_value models_resistors.spice {^\.model rndiff r .* tref = (\S+)}]] \
        res_generic_pd [list [kit_value models_resistors.spice {tc1rsp=\s*(\S+)}] \
            [kit_value models_resistors.spice {tc2rsp=\s*(\S+)}] \
            [kit_value models_resistors.spice {^\.model rpdiff r .* tref = (\S+)}]]]
    set mismatches {}
    dict for {device values} $kit {
        foreach name {tc1 tc2 tref} value $values {
            set ours [dict get [::dancap::resistors::card sky130A tt [dict get $::dancap::model::trim::devices $device]] $name]
            if {abs($value - $ours) > 1e-9 * max(1.0, abs($ours))} {
                lappend mismatches "$device $name: kit $value, ours $ours"
            }
        }
    }
    set mismatches
} -result {}

test trim-card-unknown {a device without a card is an error} -body {
    ::dancap::model::trim::card_scale res_nokit 27
} -returnCodes error -result {no card temperature coefficients for 'res_nokit'}

test trim-card-garbled {a temperature that is no number is an error} -body {
    ::dancap::model::trim::card_scale res_xhigh_po 27C
} -returnCodes error -result {temperature is not a finite number: '27C'}

cleanupTests
