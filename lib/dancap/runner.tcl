# ngspice runner

namespace eval ::dancap::runner {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable fatal {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {^\s*error:}
        {simulation\(s\) aborted}
        {[Tt]imestep too small}
        {no such vector}
        {[Uu]ndefined parameter}
        {could not find a valid modelname}
        {[Uu]nable to open}
        {can't find}
        {is not a valid .* line}
        {\mfailed!}
        {^Too (few|many) parameters}
        {Transient op started}
        {XSPICE time is behind}
    }
}

# Return the settings that every run starts with
proc ::dancap::runner::spiceinit {} {
    return [join {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set rndseed=1"
        "set numdgt=10"
    } \n]
}

# Read the figures of a log; an error line, a garbled figure or a missing one raises an error
proc ::dancap::runner::parse {log figures {where run}} {
    variable number
    variable fatal
    set found [dict create]
    set lineno 0
    foreach line [split $log \n] {
        incr lineno
        foreach pattern $fatal {
            if {[regexp -- $pattern $line]} {
                error "$where: ngspice reported an error at line $lineno: [string trim $line]"
            }
        }
        if {![string match "dancap *" $line]} continue
        if {![regexp "^dancap\\s+(\[A-Za-z_\]\[A-Za-z0-9_.\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            error "$where: can't parse figure line $lineno: '$line'"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$where: figure $name is missing from the ngspice output"
        }
    }
    return $found
}

# Write a deck and its start-up file into a fresh run folder
proc ::dancap::runner::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [spiceinit]
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}

# Run one deck and return its figures as a dict
proc ::dancap::runner::run {name deck figures {folder ""}} {
    return [lindex [run_many [list [list $name $deck $figures $folder]]] 0]
}

# Run decks side by side, at most jobs at once, and return their figures in order
# Each run is {name deck figures ?folder?}; the folder defaults to build/runs/name
proc ::dancap::runner::run_many {runs {jobs 0}} {
    variable state
    if {$jobs <= 0} {
        set jobs [::dancap::runner::jobs]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    array unset state
    set state(pending) [llength $runs]
    set queue {}
    set index 0
    foreach run $runs {
        lassign $run name deck figures folder
        if {$folder eq ""} {
            set folder [::dancap::build runs $name]
        }
        prepare $folder $deck
        lappend queue [list $index $name $folder $figures]
        incr index
    }

    set running 0
    while {$state(pending) > 0} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue job]
            start $job
            incr running
        }
        vwait ::dancap::runner::state(done)
        incr running -1
    }

    set results {}
    set failures {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        lassign $state($index) status value
        if {$status eq "ok"} {
            lappend results $value
        } else {
            lappend failures $value
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

proc ::dancap::runner::jobs {} {
    if {[info exists ::env(DANCAP_JOBS)] && [string is integer -strict $::env(DANCAP_JOBS)]} {
        return [expr {max(1, $::env(DANCAP_JOBS))}]
    }
    set cores 2
    catch {set cores [exec nproc]}
    return [expr {max(1, $cores)}]
}

proc ::dancap::runner::start {job} {
    lassign $job index name folder figures
    ::dancap::say "ngspice: running $name"
    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp < /dev/null > run.log 2>&1} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::dancap::runner::finish $channel $job]
}

proc ::dancap::runner::finish {channel job} {
    variable state
    lassign $job index name folder figures
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set log ""
    if {[file readable [file join $folder run.log]]} {
        set file [open [file join $folder run.log]]
        set log [read $file]
        close $file
    }
    if {$code} {
        set state($index) [list error "$name: ngspice failed ($message); see $folder/run.log"]
    } elseif {[catch {parse $log $figures $name} result]} {
        set state($index) [list error "$result; see $folder/run.log"]
    } else {
        set state($index) [list ok $result]
        ::dancap::say "ngspice: $name done"
    }
    incr state(pending) -1
    set state(done) $index
}

# Run decks whose results are cached in a folder by a hash of each deck, and return
# tag -> table. Each job is {tag deck figures}; fit is a command prefix that turns
# a tag and its raw figures into the table that the cache keeps
proc ::dancap::runner::cached {kind folder jobs fit {limit 0}} {
    package require sha1
    file mkdir $folder
    set tables [dict create]
    set todo {}
    foreach job $jobs {
        lassign $job tag deck figures
        set cache [file join $folder $tag-[string range [sha1::sha1 -hex $deck] 0 15].tcl]
        if {[file readable $cache]} {
            dict set tables $tag [::dancap::slurp $cache]
            ::dancap::say "$kind: $tag read from $cache"
        } else {
            lappend todo [list $tag $deck $figures $cache]
        }
    }
    if {![llength $todo]} {
        return $tables
    }
    ::dancap::say "$kind: running [join [lmap job $todo {lindex $job 0}] {, }]"
    set runs [lmap job $todo {
        lassign $job tag deck figures
        list $kind-$tag $deck $figures
    }]
    foreach job $todo raw [run_many $runs $limit] {
        lassign $job tag deck figures cache
        set table [{*}$fit $tag $raw]
        set channel [open $cache w]
        puts -nonewline $channel $table
        close $channel
        dict set tables $tag $table
        ::dancap::say "$kind: $tag written to $cache"
    }
    return $tables
}

# Run one cached deck per corner and temperature, so that two cores share the runs
# evenly, and return {corner {temp table}}. deck takes a corner and a temperature and
# returns {deck figures}; fit takes a temperature and a run's figures and returns
# {temp table}
proc ::dancap::runner::cached_points {kind folder corners temps deck fit {limit 0}} {
    set jobs {}
    set temp_of [dict create]
    foreach corner $corners {
        foreach temp $temps {
            set tag ${corner}_[string map {- m} $temp]
            dict set temp_of $tag $temp
            lappend jobs [list $tag {*}[{*}$deck $corner $temp]]
        }
    }
    set by_tag [list apply {{fit temp_of tag raw} {{*}$fit [dict get $temp_of $tag] $raw}} $fit $temp_of]
    set runs [cached $kind $folder $jobs $by_tag $limit]

    # gather each corner's temperatures into one table
    set tables [dict create]
    foreach corner $corners {
        foreach temp $temps {
            dict set tables $corner $temp [dict get $runs ${corner}_[string map {- m} $temp] $temp]
        }
    }
    return $tables
}
