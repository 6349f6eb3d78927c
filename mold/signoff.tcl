namespace eval mold::signoff {}

# The commit of the checkout, marked when the tree differs from it. git
# runs without optional locks, so that it never writes the index.
proc mold::signoff::commit {} {
    if {[catch {exec git -C $mold::root rev-parse --short HEAD 2>@1} commit]} {
        return ""
    }
    if {[catch {exec git --no-optional-locks -C $mold::root status --porcelain 2>@1} changes]} {
        return ""
    }
    if {[string trim $changes] ne ""} {
        append commit ", with uncommitted changes"
    }
    return $commit
}

# The folder of the report, named as signoff names it: by the name that the
# configuration sets, or else by the file's own name.
proc mold::signoff::report_folder {config} {
    set settings [mold::datasheet::read_toml $config]
    set name [file rootname [file tail $config]]
    if {[dict exists $settings name]} {
        set name [dict get $settings name]
    }
    return [file join $mold::root build signoff $name]
}

# signoff run on the configuration as it is, from the project's root, its
# output printed line by line as it comes. Returns the exit status and the
# last line printed.
proc mold::signoff::run {command} {
    set here [pwd]
    cd $mold::root
    try {
        set channel [open |[concat $command [list 2>@1]] r]
    } finally {
        cd $here
    }
    set last ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[join $command] did not end: $message"
        }
        set status [lindex $code 2]
    }
    return [list $status $last]
}

proc mold::signoff {args} {
    set options [mold::options::parse signoff $args]
    set cell [dict get $options -cell]
    foreach {name key} {-config signoff -out datasheet} {
        if {[dict get $options $name] eq ""} {
            dict set options $name [mold::cells::get $cell $key]
        }
    }
    set config [file normalize [dict get $options -config]]
    set shown [mold::datasheet::shown $config]
    set command [list signoff run $shown]
    set commit [mold::signoff::commit]
    set start [clock seconds]
    lassign [mold::signoff::run $command] status last_line

    # The report must be the one of this run. signoff empties its folder
    # first, so the files of mold go in only after the run.
    set problem ""
    if {[catch {mold::signoff::report_folder $config} folder]} {
        set problem "no datasheet: $folder"
    } else {
        set report [file join $folder report.json]
        if {![file isfile $report] || [file mtime $report] < $start} {
            set problem "no datasheet: signoff run wrote no report [mold::datasheet::shown $report]"
        }
    }
    if {$problem eq ""} {
        set files [list \
            [file join $folder last_line.txt] $last_line\n \
            [file join $folder command.txt] [join $command]\n]
        if {$commit ne ""} {
            lappend files [file join $folder commit.txt] $commit\n
        }
        mold::select::write_together $files
        # The pending list and the sizing are the project's, wherever mold
        # signoff was started from, as signoff reads them.
        set project [list -pending [file join $mold::root signoff pending] -chosen [file join $mold::root [mold::cells::get $cell sizing_file]]]
        if {[catch {mold datasheet -cell $cell -report $report -config $config {*}$project -out [dict get $options -out]} message]} {
            set problem "no datasheet: $message"
        }
    }

    # signoff's own status stands; a datasheet that failed fails a run
    # that signoff passed
    if {$status != 0} {
        set text "[join $command] ended with status $status"
        if {$problem ne ""} {
            append text "; $problem"
        }
        return -code error -errorcode [list MOLD EXIT $status] $text
    }
    if {$problem ne ""} {
        error $problem
    }
    return
}
