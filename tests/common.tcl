# Test set-up

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dancap
set cases [file join $root tests cases]

# Give every test file a build folder of its own
set ::env(DANCAP_BUILD) [file join $root build tests build-[pid]]
file delete -force $::env(DANCAP_BUILD)

# Load every cell
foreach cell $::dancap::cells {
    ::dancap::cell $cell
}
set design_input [::dancap::design::read [::dancap::design::default]]
