# Specification limits

namespace eval ::dancap::limits {
    variable cache {}
}

# Return the locked limits file of the project
proc ::dancap::limits::path {} {
    return [file join $::dancap::root signoff tco.limits.toml]
}

# Read one TOML value from the front of a string; return {value rest}
proc ::dancap::limits::value {text where} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> string rest]} {
                error "$where: unclosed string"
            }
            return [list $string $rest]
        }
        \[ {
            set items {}
            set text [string trimleft [string range $text 1 end]]
            while {![string match \]* $text]} {
                if {$text eq ""} { error "$where: unclosed array" }
                lassign [value $text $where] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string match ,* $text]} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {![string match \]* $text]} {
                    error "$where: expected , or \] in an array"
                }
            }
            return [list $items [string range $text 1 end]]
        }
        \{ {
            set table [dict create]
            set text [string trimleft [string range $text 1 end]]
            while {![string match \}* $text]} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
                    error "$where: garbled inline table"
                }
                lassign [value $text $where] item text
                dict set table $key $item
                set text [string trimleft $text]
                if {[string match ,* $text]} {
                    set text [string trimleft [string range $text 1 end]]
                } elseif {![string match \}* $text]} {
                    error "$where: expected , or \} in an inline table"
                }
            }
            return [list $table [string range $text 1 end]]
        }
        default {
            if {[regexp {^(true|false)\M(.*)$} $text -> word rest]} {
                return [list [expr {$word eq "true"}] $rest]
            }
            if {![regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
                error "$where: can't read a value from '[string range $text 0 20]'"
            }
            return [list [string map {_ {}} $number] $rest]
        }
    }
}

# Parse the subset of TOML that the limits file uses: keys, [[array]] tables and inline values
proc ::dancap::limits::parse {text {name limits}} {
    set top [dict create]
    set arrays [dict create]
    set current ""
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where "$name line $lineno"
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[([A-Za-z0-9_.-]+)\]\]$} $line -> table]} {
            dict lappend arrays $table [dict create]
            set current $table
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.-]+)\]$} $line -> table]} {
            if {[dict exists $top $table]} {
                error "$where: table \[$table\] given twice"
            }
            dict set top $table [dict create]
            set current "=$table"
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key rest]} {
            error "$where: garbled line '$line'"
        }
        lassign [value $rest $where] item rest
        set rest [string trim $rest]
        if {$rest ne "" && ![string match #* $rest]} {
            error "$where: trailing text '$rest'"
        }
        if {$current eq ""} {
            dict set top $key $item
        } elseif {[string index $current 0] eq "="} {
            set table [string range $current 1 end]
            if {[dict exists $top $table $key]} {
                error "$where: key '$key' given twice"
            }
            dict set top $table $key $item
        } else {
            set list [dict get $arrays $current]
            set entry [lindex $list end]
            if {[dict exists $entry $key]} {
                error "$where: key '$key' given twice"
            }
            dict set entry $key $item
            lset list end $entry
            dict set arrays $current $list
        }
    }
    return [dict merge $top $arrays]
}

# Read the limits file once
proc ::dancap::limits::read {{path ""}} {
    variable cache
    if {$path eq ""} {
        set path [path]
    }
    if {![dict exists $cache $path]} {
        dict set cache $path [parse [::dancap::slurp $path] [file tail $path]]
    }
    return [dict get $cache $path]
}

# Return the min or max bound of a specification row
proc ::dancap::limits::bound {row side {path ""}} {
    set limits [read $path]
    if {![dict exists $limits spec]} {
        error "the limits file has no \[\[spec\]\] rows"
    }
    foreach spec [dict get $limits spec] {
        if {[dict exists $spec name] && [dict get $spec name] eq $row} {
            if {![dict exists $spec $side]} {
                error "specification row $row has no $side bound"
            }
            set value [dict get $spec $side]
            if {![string is double -strict $value]} {
                error "specification row $row: $side '$value' is not a number"
            }
            return $value
        }
    }
    error "the limits file has no specification row $row"
}
