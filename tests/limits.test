# Specification limits tests

source [file join [file dirname [info script]] common.tcl]

test limits-locked-rows {the locked file gives the SCR rows' bounds} -body {
    list [::dancap::limits::bound scr_gamma min] [::dancap::limits::bound scr_resistance min] \
        [::dancap::limits::bound scr_resistance max] [::dancap::limits::bound analog_current max]
} -result {16 -1.0 1.0 40}

test limits-missing-side {a bound that the row does not give is an error} -body {
    ::dancap::limits::bound scr_gamma max
} -returnCodes error -result {specification row scr_gamma has no max bound}

test limits-missing-row {a row that the file lacks is an error} -body {
    ::dancap::limits::bound no_such_row max
} -returnCodes error -result {the limits file has no specification row no_such_row}

test limits-missing-file {a missing limits file is an error} -body {
    ::dancap::limits::bound scr_gamma min [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {can't read *}

test limits-parse-values {strings, numbers, arrays and inline tables are read} -body {
    ::dancap::limits::parse {kind = "analog"
[[spec]]
name = "a"   # a comment
min = -1.5e-3
at = {temp = [-40, 125], vdd = 1.8}
stretch = true}
} -result {kind analog spec {{name a min -1.5e-3 at {temp {-40 125} vdd 1.8} stretch 1}}}

test limits-parse-table {a plain table gathers its keys, and one given twice is an error} -body {
    list [::dancap::limits::parse "\[library\]\nmag_path = \[\"a\"\]\n\[\[spec\]\]\nname = \"x\""] \
        [catch {::dancap::limits::parse "\[a\]\nb = 1\n\[a\]"}]
} -result {{library {mag_path a} spec {{name x}}} 1}

test limits-own-rows {the project's own rows are read from its configuration} -body {
    set config [file join $root signoff tco.toml]
    list [::dancap::limits::bound buffer_offset max $config] [::dancap::limits::bound lock_wander max $config]
} -result {1 500}

test limits-parse-garbled {an unclosed array, a stray word and a bare word are errors} -body {
    list [catch {::dancap::limits::parse "a = \[1, 2"}] [catch {::dancap::limits::parse "a = 1 b"}] \
        [catch {::dancap::limits::parse "max = high"}] [catch {::dancap::limits::parse "just words"}]
} -result {1 1 1 1}

test limits-parse-twice {a key given twice in one row is an error} -body {
    ::dancap::limits::parse "\[\[spec\]\]\nmax = 1\nmax = 2"
} -returnCodes error -match glob -result {*key 'max' given twice}

test limits-bound-garbled {a bound that is no number is an error} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled-[pid].toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\nmax = \"big\""
    close $channel
} -body {
    ::dancap::limits::bound x max $path
} -cleanup {
    file delete $path
} -returnCodes error -result {specification row x: max 'big' is not a number}

file delete -force $::env(DANCAP_BUILD)
cleanupTests
