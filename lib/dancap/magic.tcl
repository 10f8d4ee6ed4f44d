# Magic runner

namespace eval ::dancap::magic {}

# Write a Magic script that loads the drawing primitives, sets variables,
# runs a body and quits non-zero on an error
proc ::dancap::magic::script {path title settings body} {
    set channel [open $path w]
    puts $channel "# $title, written by dancap_sizer"
    puts $channel [list source [file join $::dancap::libdir draw.tcl]]
    foreach {name value} $settings {
        puts $channel [list set $name $value]
    }
    puts $channel [list set body $body]
    puts $channel {if {[catch {eval $body}]} {
    puts "layout error: $::errorInfo"
    exit 1
}
quit -noprompt}
    close $channel
}

# Run a Magic script in batch in a folder, failing on any error it reports
proc ::dancap::magic::run {outdir script log} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "layout: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rcfile]} {
        error "layout: can't read $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        error "layout: magic is not on PATH"
    }
    set command [list sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" < /dev/null > "$4" 2>&1} \
        sh $outdir $rcfile $script $log]
    if {[catch {exec {*}$command} message]} {
        set reason $message
        if {[file readable $log]} {
            regexp -line {^layout error: (.*)$} [::dancap::slurp $log] -> reason
        }
        error "layout: Magic failed on [file tail $script]: $reason; see $log"
    }
}

# Draw a cell from a body run inside Magic, leaving its .mag and LEF in outdir;
# return the LEF text
proc ::dancap::magic::draw {cell settings body outdir} {
    ::dancap::say "layout: drawing $cell"
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set script [file join $outdir ${cell}_magic.tcl]
    set outputs [list [file join $outdir $cell.mag] [file join $outdir $cell.lef]]
    file delete -force {*}$outputs
    script $script "$cell layout" [list cell $cell {*}$settings] $body
    run $outdir $script [file join $outdir ${cell}_magic.log]
    foreach output $outputs {
        if {![file exists $output]} {
            error "layout: Magic did not write $output; see [file join $outdir ${cell}_magic.log]"
        }
        ::dancap::say "layout: wrote $output"
    }
    return [::dancap::slurp [file join $outdir $cell.lef]]
}
