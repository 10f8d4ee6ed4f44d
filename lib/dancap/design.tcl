# Design input reader

namespace eval ::dancap::design {
    # key {kind meaning}
    variable keys {
        kit          {word "process kit under PDK_ROOT"}
        f_out        {positive "output frequency, Hz"}
        n            {count "feedback divider N"}
        vdd          {positive "supply, V"}
        temp_min     {number "lowest temperature, C"}
        temp_max     {number "highest temperature, C"}
        r_ref        {positive "reference resistance R_REF, ohm (start)"}
        cfb_ratio    {positive "C_FB/C_R (start)"}
        chop_div     {count "chopper clock divider (start)"}
        loop_ugf     {positives "loop unity-gain frequency range, Hz (start)"}
        int_gain_db  {positive "least integrator DC gain, dB (start)"}
        ugf_acquire  {positive "loop unity-gain frequency while acquiring, Hz"}
        ugf_track    {positive "loop unity-gain frequency after the bandwidth step, Hz"}
        acq_periods  {count "feedback periods from EN to the bandwidth step"}
        cfb_ratios   {positives "C_FB/C_R candidates of the period model"}
        buffer_error {nonnegative "V_BUF - V_FB at a toggle that the period model assumes, V"}
        vco_range    {positives "VCO range as multiples of F_OUT (start)"}
        gamma_target {positive "settling exponent the sizing aims at, worst corner"}
        dead_time    {nonnegative "non-overlap between the phases, s"}
        switch_l     {positive "SCR switch length, um"}
        switch_w     {positives "SCR switch widths to choose from, um"}
        steer_w      {positives "steering switch widths to choose from, um"}
        driver_wn    {positive "phase driver NMOS width, um"}
        driver_wp    {positive "phase driver PMOS width, um"}
        vbuf_offset  {nonnegative "V_BUF offset from V_FB allowed for leakage, V"}
        fine_fraction {positives "start fine leg of R1, R2 and R3 as a fraction of the unit leg"}
        leak_share_max {positive "largest leakage of a leg at the hottest temperature, share of its own current"}
        path_ron     {positive "largest switch on-resistance in a reference path, share of its leg"}
        leak_ppm     {positive "leakage budget into V_FB at the hottest temperature, ppm of the SCR current"}
    }
}

# Strip comment lines and return the text as a list
proc ::dancap::design::words {text path} {
    set kept {}
    foreach line [split $text \n] {
        if {[string match #* [string trim $line]]} continue
        lappend kept $line
    }
    set body [join $kept \n]
    if {![string is list $body]} {
        error "design input $path is garbled: it is not a list of key value pairs"
    }
    if {[llength $body] % 2} {
        error "design input $path is garbled: key [lindex $body end] has no value"
    }
    return $body
}

# Check one value against its kind
proc ::dancap::design::check {key kind value path} {
    set bad "design input $path: $key = '$value' is not"
    switch -- $kind {
        word {
            if {![regexp {^[A-Za-z0-9_.-]+$} $value]} { error "$bad a name" }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} { error "$bad a whole number of 1 or more" }
        }
        number {
            if {![string is double -strict $value]} { error "$bad a number" }
        }
        positive {
            if {![string is double -strict $value] || $value <= 0} { error "$bad a positive number" }
        }
        nonnegative {
            if {![string is double -strict $value] || $value < 0} { error "$bad a number of 0 or more" }
        }
        positives {
            if {![string is list $value] || [llength $value] == 0} { error "$bad a list of positive numbers" }
            foreach item $value {
                if {![string is double -strict $item] || $item <= 0} { error "$bad a list of positive numbers" }
            }
        }
    }
}

# Read and check a design input; return it as a dict
proc ::dancap::design::read {path} {
    variable keys
    if {![file readable $path]} {
        error "design input $path can't be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set body [words $text $path]
    set design [dict create]
    foreach {key value} $body {
        if {![dict exists $keys $key]} {
            error "design input $path: unknown key '$key' (known: [join [lsort [dict keys $keys]] {, }])"
        }
        if {[dict exists $design $key]} {
            error "design input $path: key '$key' is given twice"
        }
        check $key [lindex [dict get $keys $key] 0] $value $path
        dict set design $key $value
    }
    set missing [lmap key [dict keys $keys] {expr {[dict exists $design $key] ? [continue] : $key}}]
    if {[llength $missing]} {
        error "design input $path lacks [join $missing {, }]"
    }

    if {[dict get $design temp_min] >= [dict get $design temp_max]} {
        error "design input $path: temp_min must lie below temp_max"
    }
    # Keep drawn sizes on the 10 nm grid, since the device generators centre
    # each device and draw a width on an odd 5 nm step 5 nm off
    foreach key {switch_l switch_w steer_w driver_wn driver_wp} {
        foreach value [dict get $design $key] {
            if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                error "design input $path: $key = $value um is off the 0.01 um grid"
            }
        }
    }
    set least [::dancap::kit::min_width nfet]
    if {[tcl::mathfunc::min {*}[dict get $design switch_w]] < 2 * $least} {
        error "design input $path: switch_w below [expr {2 * $least}] um leaves no half-size dummy of the $least um minimum"
    }
    set fractions [dict get $design fine_fraction]
    if {[llength $fractions] != 3} {
        error "design input $path: fine_fraction needs one value for each of the three paths"
    }
    foreach fraction $fractions {
        set bits [expr {log(1.0 / $fraction) / log(2)}]
        if {abs($bits - round($bits)) > 1e-9 || $bits < 1 || $bits > 6} {
            error "design input $path: fine_fraction $fraction is not 1/2 to 1/64 of a unit in a power of two"
        }
    }
    set gamma_min [::dancap::limits::bound scr_gamma min]
    if {[dict get $design gamma_target] < $gamma_min} {
        error "design input $path: gamma_target must be at least the specification's $gamma_min"
    }
    ::dancap::kit::check [dict get $design kit]
    return $design
}

# Return the feedback period T
proc ::dancap::design::period {design} {
    return [expr {[dict get $design n] / double([dict get $design f_out])}]
}

# Return V_FB in lock, VDD/4
proc ::dancap::design::vfb {design} {
    return [expr {[dict get $design vdd] / 4.0}]
}

# Return the C_R that eq. 2.2 asks for, T/(3 R_REF)
proc ::dancap::design::cr_target {design} {
    return [expr {[period $design] / (3.0 * [dict get $design r_ref])}]
}

# Return the default design input
proc ::dancap::design::default {} {
    return [file join $::dancap::root design tco.tcl]
}

# Return the three table temperatures
proc ::dancap::design::temps {design} {
    return [list [dict get $design temp_min] 27 [dict get $design temp_max]]
}
