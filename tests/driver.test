# Test driver tests

source [file join [file dirname [info script]] common.tcl]

# Write a folder of test files, each {name body}
proc suite {files {misses ""}} {
    set folder [file join [::tcltest::temporaryDirectory] suite-[pid]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel "package require tcltest\nnamespace import ::tcltest::*\n$text\ncleanupTests"
        close $channel
    }
    if {$misses ne ""} {
        set channel [open [file join $folder misses.txt] w]
        puts $channel $misses
        close $channel
    }
    return $folder
}

proc drive {folder} {
    catch {exec [info nameofexecutable] [file join $::root tests all.tcl] $folder 2>@1} output
    regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed
    return [list $passed $failed]
}

test driver-one-failure {one failed test counts once} -body {
    drive [suite {a.test {
test a-1 {passes} -body {expr 1} -result 1
test a-2 {fails} -body {expr 1} -result 2
}}]
} -result {1 1}

test driver-two-files {failures of two files add up} -body {
    drive [suite {a.test {
test a-1 {fails} -body {expr 1} -result 2
} b.test {
test b-1 {fails} -body {expr 1} -result 2
test b-2 {fails} -body {expr 1} -result 3
}}]
} -result {0 3}

test driver-listed-miss {a listed miss does not count as failed} -body {
    drive [suite {a.test {
test a-1 {fails} -body {expr 1} -result 2
test a-2 {passes} -body {expr 1} -result 1
}} "a-1 known weakness"]
} -result {1 0}

test driver-no-summary {a file that dies before its summary fails} -body {
    drive [suite {a.test {
error "broken"
}}]
} -result {0 1}

file delete -force [file join [::tcltest::temporaryDirectory] suite-[pid]]
file delete -force $::env(DANCAP_BUILD)
cleanupTests
