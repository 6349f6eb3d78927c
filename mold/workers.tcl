namespace eval mold::workers {
    variable state {}
    variable finished 0
}

# The output folder of a command, once the kit and the tools are known to
# be there. Nothing of an earlier run is removed here, since its results
# stay until a run completes and renames its own over them.
proc mold::workers::folder {command build name} {
    mold::ngspice::environment
    if {[auto_execok stdbuf] eq "" || [auto_execok ngspice] eq ""} {
        error "$command needs ngspice and stdbuf on PATH"
    }
    set folder [file normalize [file join $build $name]]
    file mkdir $folder
    return $folder
}

# The rows of a run go to results.partial.csv as their points finish, one
# flushed line each, so that a run that is killed keeps them. The file of
# an earlier run that did not complete is replaced, and the run says so.
proc mold::workers::partial {folder header} {
    set path [file join $folder results.partial.csv]
    if {[file isfile $path]} {
        set count [expr {max(0, [llength [split [string trim [mold::files::read $path]] \n]] - 1)}]
        puts "replacing $path, which holds $count [plural $count row] of an earlier run that did not complete"
    }
    set channel [open $path w]
    puts $channel [join $header ,]
    flush $channel
    return $channel
}

proc mold::workers::plural {count noun} {
    return [expr {$count == 1 ? $noun : "${noun}s"}]
}

# The end of a run that completed. Each file was written whole under its
# name with .new added, in the same folder, and a rename puts it over the
# file of the earlier run, so that a kill leaves the one or the other.
proc mold::workers::complete {folder files} {
    foreach file $files {
        set path [file join $folder $file]
        file rename -force $path.new $path
    }
    file delete [file join $folder results.partial.csv]
}

# What a failed run leaves: the rows that finished in results.partial.csv,
# and the given files of the earlier complete run as they were.
proc mold::workers::kept {folder count noun files} {
    set lines [list "[file join $folder results.partial.csv] holds the $count [plural $count $noun] that finished."]
    set earlier [lmap file $files {
        if {![file isfile [file join $folder $file]]} {
            continue
        }
        set file
    }]
    if {[llength $earlier] == 0} {
        lappend lines "There is no [join $files { or }] of an earlier run, and none is written."
    } elseif {[llength $earlier] == 1} {
        lappend lines "$earlier is kept from the earlier complete run."
    } else {
        lappend lines "[join $earlier { and }] are kept from the earlier complete run."
    }
    return [join $lines \n]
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

proc mold::workers::run {handler stem folder jobs decks header} {
    variable state
    variable finished
    set total 0
    dict for {name points} $decks {
        incr total [dict size $points]
    }
    set state [dict create handler $handler stem $stem folder $folder decks $decks jobs $jobs \
        waiting [dict keys $decks] workers {} results {} progress {} failures {} done 0 total $total \
        partial [partial $folder $header]]
    set finished 0
    next
    if {!$finished} {
        vwait ::mold::workers::finished
    }
    close [dict get $state partial]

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
    mold::files::write [file join $folder $stem.sp] \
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

    # A point counts once its deck has ended well, since a deck that fails as
    # a whole voids the figures it gave.
    foreach index [dict keys [dict get $state decks $name]] {
        if {$index ni [dict get $worker finished]} {
            set why [expr {$reason eq "" ? "ngspice ended before the point finished" : $reason}]
            fail $name $index $why
        } elseif {![dict exists $state results $name,$index]} {
            continue
        } elseif {$reason ne ""} {
            dict unset state results $name,$index
            fail $name $index $reason
        } else {
            keep $name $index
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
            fail $name $index "an analysis ran at $temperature C instead of [mold::format::number $wanted] C"
            return
        }
    }
    set folder [file join [dict get $state folder] $name]
    if {[catch {${handler}::figures $folder $index $point $text} figures]} {
        fail $name $index $figures
        return
    }
    dict set state results $name,$index [${handler}::row $point $figures]
    dict set state progress $name,$index "[${handler}::describe $point]: [${handler}::progress $figures]"
}

# A finished point's row goes to the partial file before its progress line
# is printed, so that every point counted on the screen is in the file.
proc mold::workers::keep {name index} {
    variable state
    set channel [dict get $state partial]
    if {[catch {
        puts $channel [join [dict get $state results $name,$index] ,]
        flush $channel
    } message]} {
        dict unset state results $name,$index
        fail $name $index "its row could not be written to results.partial.csv: $message"
        return
    }
    dict incr state done
    puts "\[[dict get $state done]/[dict get $state total]\] [dict get $state progress $name,$index]"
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
