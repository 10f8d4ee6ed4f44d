# Three-point trim solver

namespace eval ::dancap::model::trim {
    # the paths' devices, whose cards the resistor tables read from the kit
    variable devices {res_xhigh_po R1 res_generic_nd R2 res_generic_pd R3}

    # Paths in order: name, fine leg as a fraction of the unit leg, top static code
    variable paths {
        {R1 0.0625 31}
        {R2 0.125 15}
        {R3 0.125 15}
    }

    variable bits 17
    variable cond_limit 1e12
    variable max_sweeps 30
}

# Return a value as a finite double or fail naming it
proc ::dancap::model::trim::number {value what} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]
            || [catch {expr {abs($number) < Inf}} finite] || !$finite} {
        error "$what is not a finite number: '$value'"
    }
    return $number
}

# Check a 3x3 table of numbers, rows temperatures and columns paths
proc ::dancap::model::trim::matrix {table what} {
    if {[catch {llength $table} rows] || $rows != 3} {
        error "$what must be 3 rows of 3 numbers"
    }
    set result {}
    set row 0
    foreach line $table {
        incr row
        if {[catch {llength $line} columns] || $columns != 3} {
            error "$what must be 3 rows of 3 numbers, row $row is '$line'"
        }
        set values {}
        set column 0
        foreach value $line {
            incr column
            lappend values [number $value "$what row $row column $column"]
        }
        lappend result $values
    }
    return $result
}

# Return the singular values of a 3x3 matrix, greatest first
proc ::dancap::model::trim::singular_values {table} {
    variable max_sweeps
    set a [matrix $table "matrix"]

    # Rotate column pairs until orthogonal (one-sided Jacobi, which
    # diagonalizes A^T A without forming it, so small values keep their accuracy)
    set done 0
    for {set sweep 0} {$sweep < $max_sweeps && !$done} {incr sweep} {
        set done 1
        foreach {p q} {0 1 0 2 1 2} {
            set alpha 0.0
            set beta 0.0
            set gamma 0.0
            foreach line $a {
                set up [lindex $line $p]
                set uq [lindex $line $q]
                set alpha [expr {$alpha + $up * $up}]
                set beta [expr {$beta + $uq * $uq}]
                set gamma [expr {$gamma + $up * $uq}]
            }
            if {$gamma == 0.0 || abs($gamma) <= 1e-15 * sqrt($alpha * $beta)} {
                continue
            }
            set done 0
            set zeta [expr {($beta - $alpha) / (2.0 * $gamma)}]
            set sign [expr {$zeta < 0 ? -1.0 : 1.0}]
            set t [expr {$sign / (abs($zeta) + sqrt(1.0 + $zeta * $zeta))}]
            set c [expr {1.0 / sqrt(1.0 + $t * $t)}]
            set s [expr {$c * $t}]
            set rotated {}
            foreach line $a {
                set up [lindex $line $p]
                set uq [lindex $line $q]
                lset line $p [expr {$c * $up - $s * $uq}]
                lset line $q [expr {$s * $up + $c * $uq}]
                lappend rotated $line
            }
            set a $rotated
        }
    }
    if {!$done} {
        error "singular values did not converge in $max_sweeps sweeps"
    }

    # Take the column norms
    set values {}
    foreach column {0 1 2} {
        set sum 0.0
        foreach line $a {
            set sum [expr {$sum + [lindex $line $column] ** 2}]
        }
        lappend values [expr {sqrt($sum)}]
    }
    return [lsort -real -decreasing $values]
}

# Return the 2-norm condition number of a 3x3 matrix (Inf when singular)
proc ::dancap::model::trim::condition {table} {
    lassign [singular_values $table] greatest - least
    if {$least == 0.0} {
        return Inf
    }
    return [expr {$greatest / $least}]
}

# Solve eqs. 2.9 to 2.11 for the shares, from F_i at three temperatures
proc ::dancap::model::trim::solve {table fdes} {
    variable cond_limit
    set f [matrix $table "trim table"]
    set fdes [number $fdes "F_DES"]
    if {$fdes <= 0} {
        error "F_DES must be positive, not $fdes"
    }
    foreach line $f row {1 2 3} {
        foreach value $line column {1 2 3} {
            if {$value <= 0} {
                error "trim table row $row column $column: F must be positive, not $value"
            }
        }
    }

    # Eliminate with partial pivoting
    set rows {}
    foreach line $f {
        lappend rows [concat $line $fdes]
    }
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $rows $pivot $k] == 0.0} {
            error "trim matrix is singular (zero pivot in column [expr {$k + 1}])"
        }
        if {$pivot != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set top [lindex $rows $k]
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set line [lindex $rows $i]
            set factor [expr {[lindex $line $k] / [lindex $top $k]}]
            for {set j $k} {$j < 4} {incr j} {
                lset line $j [expr {[lindex $line $j] - $factor * [lindex $top $j]}]
            }
            lset rows $i $line
        }
    }

    # Substitute back
    set alpha {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set line [lindex $rows $i]
        set sum [lindex $line 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $line $j] * [lindex $alpha $j]}]
        }
        lset alpha $i [expr {$sum / [lindex $line $i]}]
    }

    # Refuse a nearly singular matrix
    set cond [condition $f]
    if {$cond > $cond_limit} {
        error "trim matrix is nearly singular (condition number [format %.4g $cond] above $cond_limit)"
    }
    return [dict create alpha $alpha cond $cond]
}

# Check one path's constants
proc ::dancap::model::trim::path_constants {path} {
    if {[catch {llength $path} length] || $length != 3} {
        error "a path must be {name fine cmax}, not '$path'"
    }
    lassign $path name fine cmax
    set fine [number $fine "fine leg of path $name"]
    if {$fine <= 0} {
        error "fine leg of path $name must be positive, not $fine"
    }
    if {![string is integer -strict $cmax] || $cmax < 0} {
        error "top static code of path $name must be a whole number of 0 or more, not '$cmax'"
    }
    return [list $name $fine $cmax]
}

# Return the open interval of shares that a path can realize
proc ::dancap::model::trim::range {path} {
    lassign [path_constants $path] name fine cmax
    return [list [expr {-3.0 * ($cmax + 1) * $fine}] [expr {($cmax + 1) * $fine}]]
}

# Return SEL, static code, 17-bit fine word and realized share for one path
proc ::dancap::model::trim::word {alpha path} {
    variable bits
    lassign [path_constants $path] name fine cmax
    set alpha [number $alpha "share of path $name"]
    lassign [range $path] low high
    if {$alpha <= $low || $alpha >= $high} {
        error "path $name: share $alpha is outside the realizable range ($low, $high)"
    }

    # Count in fine legs, three times the current on a reversed path
    set sel [expr {$alpha < 0 ? 1 : 0}]
    set units [expr {$sel ? -$alpha / (3.0 * $fine) : $alpha / $fine}]
    set full [expr {1 << $bits}]
    set code [expr {wide(round($units * $full))}]

    # Hold the top code in the last half step below the range's end
    set top [expr {($cmax + 1) * $full - 1}]
    if {$code > $top} {
        set code $top
    }
    if {$code == 0} {
        set sel 0
    }
    set static [expr {$code / $full}]
    set d [expr {$code % $full}]
    set realized [expr {($sel ? -3.0 : 1.0) * $code * $fine / $full}]
    return [dict create sel $sel c $static d $d alpha $realized]
}

# Return the words of all three paths
proc ::dancap::model::trim::words {alphas {paths {}}} {
    if {$paths eq {}} {
        set paths $::dancap::model::trim::paths
    }
    if {[catch {llength $alphas} count] || $count != 3 || [llength $paths] != 3} {
        error "words need three shares and three paths, not '$alphas'"
    }
    set result {}
    foreach alpha $alphas path $paths {
        lappend result [lindex $path 0] [word $alpha $path]
    }
    return $result
}

# Return the largest k for which nominal + k (optimum - nominal) stays
# realizable on every path, and the path that limits it
proc ::dancap::model::trim::range_factor {nominal optimum {paths {}}} {
    if {$paths eq {}} {
        set paths $::dancap::model::trim::paths
    }
    foreach list [list $nominal $optimum] what {nominal optimum} {
        if {[catch {llength $list} count] || $count != 3} {
            error "range factor needs three $what shares, not '$list'"
        }
    }
    if {[llength $paths] != 3} {
        error "range factor needs three paths"
    }

    set least Inf
    set limit {}
    set factors {}
    foreach start $nominal end $optimum path $paths {
        lassign [path_constants $path] name
        set start [number $start "nominal share of path $name"]
        set end [number $end "optimum share of path $name"]
        lassign [range $path] low high
        if {$start <= $low || $start >= $high} {
            error "path $name: nominal share $start is outside the realizable range ($low, $high)"
        }
        set step [expr {$end - $start}]
        if {$step > 0} {
            set k [expr {($high - $start) / $step}]
        } elseif {$step < 0} {
            set k [expr {($low - $start) / $step}]
        } else {
            set k Inf
        }
        lappend factors $name $k
        if {$k < $least} {
            set least $k
            set limit $name
        }
    }
    return [dict create k $least path $limit paths $factors]
}

# Fail when the range factor is below the limit; allow rounding of a factor at the limit
proc ::dancap::model::trim::check_range {result {limit ""}} {
    if {$limit eq ""} {
        set limit [::dancap::limits::bound trim_range min]
    }
    set k [dict get $result k]
    if {$k < $limit * (1.0 - 1e-12)} {
        error "trim range factor [format %.10g $k] on path [dict get $result path] is below $limit"
    }
    return $k
}

# Return the card's resistance factor 1 + tc1 dT + tc2 dT^2 at a temperature
proc ::dancap::model::trim::card_scale {device temp {card ""}} {
    variable devices
    if {![dict exists $devices $device]} {
        error "no card temperature coefficients for '$device'"
    }
    set temp [number $temp "temperature"]
    if {$card eq ""} {
        set card [::dancap::resistors::card $::dancap::resistors::kit tt [dict get $devices $device]]
    }
    set delta [expr {$temp - [dict get $card tref]}]
    return [expr {1.0 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta * $delta}]
}
