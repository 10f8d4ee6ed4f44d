# Offsets of the integrator

# Each run of the offset bench leaves one small dict in build/offsets/CELL, named by
# its corner, temperature, supply and seed, for the supply and trim benches to add
namespace eval ::dancap::offsets {
    variable keys {cell corner temp vdd seed offset_mv}
}

# Return 1 for a finite number; string is double also takes nan and inf
proc ::dancap::offsets::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# Return the file of one run's offset
proc ::dancap::offsets::path {cell corner temp vdd seed} {
    foreach {name value} [list temp $temp vdd $vdd seed $seed] {
        if {![string is double -strict $value]} {
            error "offsets: $name '$value' is not a number"
        }
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "offsets: seed '$seed' is not a whole number"
    }
    set name [format "%s_%s_%s_%d.tcl" $corner [string map {- m} [format %g $temp]] [format %g $vdd] $seed]
    return [::dancap::build offsets $cell $name]
}

# Write one run's offset, in mV, with whatever else the run adds, and return the file
proc ::dancap::offsets::write {cell corner temp vdd seed offset_mv {more {}}} {
    if {![finite $offset_mv]} {
        error "offsets: offset '$offset_mv' is not a number"
    }
    set path [path $cell $corner $temp $vdd $seed]
    set entry [dict create cell $cell corner $corner temp [format %g $temp] vdd [format %g $vdd] \
        seed $seed offset_mv $offset_mv]
    dict for {key value} $more {
        dict set entry $key $value
    }
    ::dancap::spit $path "$entry\n"
    return $path
}

# Read one run's entry; a missing, garbled or mislabelled file fails
proc ::dancap::offsets::entry {cell corner temp vdd seed} {
    variable keys
    set path [path $cell $corner $temp $vdd $seed]
    if {![file readable $path]} {
        error "offsets: no offset at $path: run the $cell offset bench at $corner, $temp C, $vdd V, seed $seed"
    }
    set entry [::dancap::slurp $path]
    if {[catch {dict size $entry}]} {
        error "offsets: $path is not a dict"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "offsets: $path has no $key"
        }
    }
    if {![finite [dict get $entry offset_mv]]} {
        error "offsets: $path holds offset '[dict get $entry offset_mv]', not a number"
    }
    foreach {key value} [list cell $cell corner $corner] {
        if {[dict get $entry $key] ne $value} {
            error "offsets: $path names $key '[dict get $entry $key]', not '$value'"
        }
    }
    foreach {key value} [list temp $temp vdd $vdd seed $seed] {
        if {![string is double -strict [dict get $entry $key]] || [dict get $entry $key] != $value} {
            error "offsets: $path names $key '[dict get $entry $key]', not '$value'"
        }
    }
    return $entry
}

# Return one run's offset in mV
proc ::dancap::offsets::offset_mv {cell corner temp vdd seed} {
    return [dict get [entry $cell $corner $temp $vdd $seed] offset_mv]
}
