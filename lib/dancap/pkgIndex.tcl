# dancap package index
package ifneeded dancap 0.1 [list source [file join $dir dancap.tcl]]
