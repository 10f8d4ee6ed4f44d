# Test set-up

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dancap
set cases [file join $root tests cases]

# Give every test file a build folder of its own
set ::env(DANCAP_BUILD) [file join [::tcltest::temporaryDirectory] build-[pid]]
file delete -force $::env(DANCAP_BUILD)

proc design_text {{changes {}}} {
    set channel [open [file join $::root design tco.tcl]]
    set text [read $channel]
    close $channel
    foreach {key value} $changes {
        regsub -line "^$key\\s+.*$" $text "$key [list $value]" text
    }
    return $text
}

proc write_case {name text} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
