# Unit test driver

# Run the tests of this folder, or of the folder given
set here [file dirname [file normalize [info script]]]
if {$argc} {
    set here [file normalize [lindex $argv 0]]
}
set misses {}
if {[file readable [file join $here misses.txt]]} {
    set channel [open [file join $here misses.txt]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "tests: [file tail $file]"
    flush stdout
    set code [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    # Take each failed test from its closing line, which names it alone
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set names {}
    foreach {line name} $failures {
        lappend names $name
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "tests: [file tail $file] ended without a summary"
        incr failed
        continue
    }
    foreach line [split $output \n] {
        if {[regexp {^(\+\+\+\+|====) } $line]} {
            puts "  $line"
        }
    }
    incr passed $pass
    if {[llength $names] != $fail} {
        puts "tests: [file tail $file] reports $fail failed but names [llength $names]"
        incr failed [expr {max($fail, [llength $names]) - [llength $names]}]
    }
    foreach name $names {
        if {$name in $misses} {
            incr missed
            puts "  listed miss: $name"
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        puts "  [file tail $file]: $skip skipped"
        incr failed $skip
    }
}
foreach name $misses {
    puts "listed miss in tests/misses.txt: $name"
}
puts "listed misses that failed: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
