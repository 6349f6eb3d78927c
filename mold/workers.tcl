namespace eval mold::workers {
    variable state {}
    variable finished 0
}

# The output folder of a command, with the files of an earlier run removed,
# once the kit and the tools are known to be there.
proc mold::workers::folder {command build name stale} {
    mold::ngspice::environment
    if {[auto_execok stdbuf] eq "" || [auto_execok ngspice] eq ""} {
        error "$command needs ngspice and stdbuf on PATH"
    }
    set folder [file normalize [file join $build $name]]
    file mkdir $folder
    foreach file $stale {
        file delete [file join $folder $file]
    }
    return $folder
}

# Workers
#
# A run is a queue of decks, each a dict that maps the number of a point to
# the point. Each deck runs in a folder of its own through a pipe, and
# ngspice's output is read line by line, written to the deck's log and split
# at the point markers, so that an error line is charged to the point that
# printed it. stdbuf keeps stdout line-buffered; without it the error lines
# on stderr could overtake the markers.
#
# The handler is the namespace of the command that owns the run. It gives
# the deck of a queue entry, the figures and the row of a finished point,
# the description of a point and its progress line.

proc mold::workers::run {handler stem folder jobs decks} {
    variable state
    variable finished
    set total 0
    dict for {name points} $decks {
        incr total [dict size $points]
    }
    set state [dict create handler $handler stem $stem folder $folder decks $decks jobs $jobs \
        waiting [dict keys $decks] workers {} results {} failures {} done 0 total $total]
    set finished 0
    next
    if {!$finished} {
        vwait ::mold::workers::finished
    }

    # rows in the order of the queue
    set rows {}
    dict for {name points} $decks {
        foreach index [dict keys $points] {
            if {[dict exists $state results $name,$index]} {
                lappend rows [dict get $state results $name,$index]
            }
        }
    }
    return [dict create rows $rows failures [dict get $state failures] total $total]
}

proc mold::workers::start {name} {
    variable state
    set handler [dict get $state handler]
    set stem [dict get $state stem]
    set folder [file join [dict get $state folder] $name]
    file delete -force $folder
    mold::ngspice::prepare $folder
    mold::ngspice::write_file [file join $folder $stem.sp] \
        [${handler}::deck [dict get $state decks $name] [mold::ngspice::kit_root]]
    set log [file join $folder $stem.log]
    set here [pwd]
    cd $folder
    set status [catch {open |[list stdbuf -oL -eL ngspice -b $stem.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "ngspice could not be started for $name: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set state workers $name [dict create channel $channel log [open $log w] \
        folder $folder point 0 errors {} temperatures {} text {} finished {}]
    fileevent $channel readable [list mold::workers::receive $name]
}

proc mold::workers::receive {name} {
    variable state
    set worker [dict get $state workers $name]
    set channel [dict get $worker channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $worker log] $line
        dict lappend worker text $line
        if {[regexp {^mold: point (\d+) begin} $line -> index]} {
            dict set worker point $index
            dict set worker errors {}
            dict set worker temperatures {}
            dict set worker text {}
        } elseif {[regexp {^mold: point (\d+) done} $line -> index]} {
            finish $name $index [dict get $worker errors] [dict get $worker temperatures] [join [dict get $worker text] \n]
            dict lappend worker finished $index
            dict set worker point 0
        } elseif {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temperature]} {
            dict lappend worker temperatures $temperature
        } else {
            foreach found [mold::ngspice::errors $line] {
                dict lappend worker errors $found
                if {[dict get $worker point] == 0} {
                    dict lappend worker deck_errors $found
                }
            }
        }
    }
    dict set state workers $name $worker
    if {![eof $channel]} {
        return
    }

    # end of the deck
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    close [dict get $worker log]
    set reason ""
    if {[dict exists $worker deck_errors]} {
        set reason "ngspice reported [lindex [dict get $worker deck_errors] 0] outside any point"
    } elseif {$status} {
        set reason "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    foreach index [dict keys [dict get $state decks $name]] {
        if {$index in [dict get $worker finished] && $reason eq ""} {
            continue
        }
        if {$index ni [dict get $worker finished]} {
            set why [expr {$reason eq "" ? "ngspice ended before the point finished" : $reason}]
            fail $name $index $why
        } elseif {[dict exists $state results $name,$index]} {
            # A deck that fails as a whole voids the figures it gave.
            dict unset state results $name,$index
            fail $name $index $reason
        }
    }
    dict unset state workers $name
    next
}

proc mold::workers::fail {name index reason} {
    variable state
    set point [dict get $state decks $name $index]
    set log [file join [dict get $state folder] $name [dict get $state stem].log]
    set description [[dict get $state handler]::describe $point]
    dict lappend state failures "$description (point $index): $reason; log $log"
    dict incr state done
    puts "\[[dict get $state done]/[dict get $state total]\] $description: failed, $reason"
}

proc mold::workers::finish {name index errors temperatures text} {
    variable state
    set handler [dict get $state handler]
    set point [dict get $state decks $name $index]
    if {[llength $errors]} {
        fail $name $index [lindex $errors 0]
        return
    }

    # Each analysis must show the temperature of the point.
    set wanted [dict get $point temp]
    if {[llength $temperatures] == 0} {
        fail $name $index "ngspice reported no analysis"
        return
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature] || abs($temperature - $wanted) > 1e-6} {
            fail $name $index "an analysis ran at $temperature C instead of [mold::sweep::number $wanted] C"
            return
        }
    }
    set folder [file join [dict get $state folder] $name]
    if {[catch {${handler}::figures $folder $index $point $text} figures]} {
        fail $name $index $figures
        return
    }
    dict set state results $name,$index [${handler}::row $point $figures]
    dict incr state done
    puts "\[[dict get $state done]/[dict get $state total]\] [${handler}::describe $point]: [${handler}::progress $figures]"
}

proc mold::workers::next {} {
    variable state
    variable finished
    while {[llength [dict get $state waiting]] && [dict size [dict get $state workers]] < [dict get $state jobs]} {
        set name [lindex [dict get $state waiting] 0]
        dict set state waiting [lrange [dict get $state waiting] 1 end]
        if {[catch {start $name} message]} {
            foreach index [dict keys [dict get $state decks $name]] {
                fail $name $index $message
            }
        }
    }
    if {[dict size [dict get $state workers]] == 0 && [llength [dict get $state waiting]] == 0} {
        set finished 1
    }
}
