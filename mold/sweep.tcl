namespace eval mold::sweep {
    # steps of the DC sweeps, in V
    variable snm_step 2.5e-3
    variable trip_step 1e-3
    variable ncurve_step 1e-3

    # ngspice's iteration limits, stated so that every run ends by count
    variable iterations {itl1=100 itl2=50}

    variable columns {
        corner beta pu wpg_um wpd_um wpu_um l_um vdd_v temp_c
        read_snm_mv hold_snm_mv write_trip_mv svnm_mv sinm_ua wtv_mv wti_ua current_ratio
    }
}

proc mold::sweep::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "mold sweep: the core count could not be read; give -jobs"
    }
    return $count
}

proc mold::sweep::defaults {} {
    return [list -beta {1 1.5 2 2.5 3} -pu 1 -wpg 0.15um -l 0.13um \
        -corners {mos_tt mos_ss mos_ff mos_sf mos_fs} -vdd {1.08 1.2 1.32} \
        -temp {-40 27 125} -jobs "" -build build]
}

# Every option is checked before the first simulation, and every sizing is
# taken through the same rules as mold leaf.
proc mold::sweep::plan {options} {
    foreach name {-beta -pu -wpg -l -corners -vdd -temp} {
        if {[catch {llength [dict get $options $name]} count]} {
            error "$name: '[dict get $options $name]' is not a list"
        }
        if {$count == 0} {
            error "$name: the list is empty"
        }
    }
    foreach corner [dict get $options -corners] {
        if {[catch {mold::ngspice::check_corner $corner} message]} {
            error "-corners: $message"
        }
    }
    foreach vdd [dict get $options -vdd] {
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "-vdd: '$vdd' is not a positive number of volts, as in 1.08"
        }
    }
    foreach temp [dict get $options -temp] {
        if {![string is double -strict $temp]} {
            error "-temp: '$temp' is not a number of degrees Celsius, as in 27"
        }
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [cores]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs: '$jobs' is not a positive whole number"
    }
    foreach name {-beta -pu} {
        foreach value [dict get $options $name] {
            mold::units::ratio $name $value
        }
    }

    # sizings
    set sizes {}
    foreach beta [dict get $options -beta] {
        foreach pu [dict get $options -pu] {
            foreach wpg [dict get $options -wpg] {
                foreach length [dict get $options -l] {
                    lappend sizes [mold::leaf::sizing [dict merge [mold::leaf::defaults] \
                        [list -beta $beta -pu $pu -wpg $wpg -l $length]]]
                }
            }
        }
    }

    # points of each corner
    set decks {}
    foreach corner [dict get $options -corners] {
        set points {}
        foreach size $sizes {
            foreach vdd [dict get $options -vdd] {
                foreach temp [dict get $options -temp] {
                    lappend points [dict create corner $corner size $size \
                        vdd [expr {double($vdd)}] temp [expr {double($temp)}]]
                }
            }
        }
        dict set decks $corner $points
    }
    return [dict create jobs $jobs decks $decks]
}

proc mold::sweep::number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc mold::sweep::describe {point} {
    set size [dict get $point size]
    return "[dict get $point corner] beta [number [dict get $size beta]] pu [number [dict get $size ratio_pu]]\
        wpg [mold::units::format_um [dict get $size pg]] um [number [dict get $point vdd]] V [number [dict get $point temp]] C"
}

# The test circuits of one point share the deck. Four cells give the hold and
# read butterflies in one sweep, forced as in the snm bench; one cell is
# written from a stored 1 on Q and one gives the N-curve. Two lone devices of
# the PD and PG sizes give the saturation currents.
proc mold::sweep::circuits {} {
    return {vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vsweep sweep 0 0
xholdf high high 0 vdd 0 sram6t_bitcell
rholdf sweep xholdf.q 1m
xholdr high high 0 vdd 0 sram6t_bitcell
rholdr sweep xholdr.qb 1m
xreadf high high vdd vdd 0 sram6t_bitcell
rreadf sweep xreadf.q 1m
xreadr high high vdd vdd 0 sram6t_bitcell
rreadr sweep xreadr.qb 1m
vbl bl 0 {vdd}
xwrite bl high vdd vdd 0 sram6t_bitcell
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0
vnq nq 0 0
xncurve high high vdd vdd 0 sram6t_bitcell
rncurve nq xncurve.q 1m
vipd ipd 0 {vdd}
xmpd ipd vdd 0 0 sg13_lv_nmos w={wpd} l={lg}
vipg ipg 0 {vdd}
xmpg ipg vdd 0 0 sg13_lv_nmos w={wpg} l={lg}}
}

proc mold::sweep::deck {corner points root} {
    variable snm_step
    variable trip_step
    variable ncurve_step
    variable iterations
    set lines [list "* mold sweep at $corner, [llength $points] points" \
        ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] $corner" \
        ".param vdd=1.2 wpg=0.15u wpd=0.3u wpu=0.15u lg=0.13u" \
        ".options $iterations"]
    lappend lines {*}[split [string trimright [mold::schematic::parameterised]] \n]
    lappend lines {*}[split [circuits] \n]
    lappend lines .control "set num_threads=1" "set wr_singlescale"

    # Every analysis ends with destroy all, so that a failed one leaves no
    # vectors behind and the next wrdata fails instead of writing old data.
    set index 0
    foreach point $points {
        incr index
        set size [dict get $point size]
        set vdd [number [dict get $point vdd]]
        set prefix p$index
        lappend lines "echo mold: point $index begin"
        lappend lines "alterparam vdd=$vdd"
        foreach {parameter name} {wpg pg wpd pd wpu pu lg length} {
            lappend lines "alterparam $parameter=[mold::units::format_um [dict get $size $name]]u"
        }
        lappend lines reset "option temp=[number [dict get $point temp]]"
        lappend lines "dc vsweep 0 $vdd $snm_step" \
            "wrdata ${prefix}_hold_forward.dat v(xholdf.qb)" \
            "wrdata ${prefix}_hold_reverse.dat v(xholdr.q)" \
            "wrdata ${prefix}_read_forward.dat v(xreadf.qb)" \
            "wrdata ${prefix}_read_reverse.dat v(xreadr.q)" \
            "destroy all"
        lappend lines "dc vbl $vdd 0 -$trip_step" \
            "wrdata ${prefix}_write_trip.dat v(xwrite.q) v(xwrite.qb) i(vipd) i(vipg)" \
            "destroy all"
        lappend lines "dc vnq 0 $vdd $ncurve_step" \
            "wrdata ${prefix}_ncurve.dat i(vnq) v(xncurve.qb)" \
            "destroy all"
        lappend lines "echo mold: point $index done"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The figures of one finished point from the files that its deck wrote.
proc mold::sweep::figures {folder index point} {
    set prefix p$index
    set vdd [dict get $point vdd]
    set figures [mold::snm::figures $folder ${prefix}_]

    set trip [mold::table::read [file join $folder ${prefix}_write_trip.dat] 5]
    dict set figures write_trip_mv [expr {1000 * [mold::trip::write_trip $trip $vdd]}]
    lassign [lindex $trip 0] bl q qb pd pg
    if {$pd >= 0 || $pg >= 0} {
        error "the saturation currents of PD and PG are not both drawn from the supply ($pd A, $pg A)"
    }
    dict set figures current_ratio [expr {$pd / $pg}]

    # the N-curve file holds q, i(vnq) and qb
    set ncurve [mold::trip::ncurve [mold::table::read [file join $folder ${prefix}_ncurve.dat] 3] $vdd]
    foreach name {svnm_mv sinm_ua wtv_mv wti_ua} {
        dict set figures $name [dict get $ncurve $name]
    }
    return $figures
}

proc mold::sweep::row {point figures} {
    variable columns
    set size [dict get $point size]
    set row [list [dict get $point corner] [number [dict get $size beta]] [number [dict get $size ratio_pu]]]
    foreach name {pg pd pu length} {
        lappend row [mold::units::format_um [dict get $size $name]]
    }
    lappend row [number [dict get $point vdd]] [number [dict get $point temp]]
    foreach name [lrange $columns 9 end-1] {
        lappend row [format %.3f [dict get $figures $name]]
    }
    lappend row [format %.4f [dict get $figures current_ratio]]
    return $row
}

# Workers
#
# Each corner's deck runs in its own folder through a pipe. ngspice's output
# is read line by line, written to the deck's log and split at the point
# markers, so that an error line is charged to the point that printed it.
# stdbuf keeps stdout line-buffered; without it the error lines on stderr
# could overtake the markers.

proc mold::sweep::start {state corner} {
    upvar #0 $state run
    set folder [file join [dict get $run folder] $corner]
    file delete -force $folder
    mold::ngspice::prepare $folder
    set points [dict get $run decks $corner]
    mold::ngspice::write_file [file join $folder sweep.sp] \
        [deck $corner $points [mold::ngspice::kit_root]]
    set log [file join $folder sweep.log]
    set here [pwd]
    cd $folder
    set status [catch {open |[list stdbuf -oL -eL ngspice -b sweep.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "ngspice could not be started for $corner: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set run workers $corner [dict create channel $channel log [open $log w] \
        folder $folder point 0 errors {} finished {}]
    fileevent $channel readable [list mold::sweep::receive $state $corner]
}

proc mold::sweep::receive {state corner} {
    upvar #0 $state run
    set worker [dict get $run workers $corner]
    set channel [dict get $worker channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $worker log] $line
        if {[regexp {^mold: point (\d+) begin} $line -> index]} {
            dict set worker point $index
            dict set worker errors {}
            dict set worker temperatures {}
        } elseif {[regexp {^mold: point (\d+) done} $line -> index]} {
            finish $state $corner $index [dict get $worker errors] [dict get $worker temperatures]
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
    dict set run workers $corner $worker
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
    set points [dict get $run decks $corner]
    for {set index 1} {$index <= [llength $points]} {incr index} {
        if {$index in [dict get $worker finished] && $reason eq ""} {
            continue
        }
        if {$index ni [dict get $worker finished]} {
            set why [expr {$reason eq "" ? "ngspice ended before the point finished" : $reason}]
            fail $state $corner $index $why
        } elseif {[dict exists $run results $corner,$index]} {
            # A deck that fails as a whole voids the figures it gave.
            dict unset run results $corner,$index
            fail $state $corner $index $reason
        }
    }
    dict unset run workers $corner
    next $state
}

proc mold::sweep::fail {state corner index reason} {
    upvar #0 $state run
    set point [lindex [dict get $run decks $corner] $index-1]
    set log [file join [dict get $run folder] $corner sweep.log]
    dict lappend run failures "[describe $point] (point $index): $reason; log $log"
    dict incr run done
    puts "\[[dict get $run done]/[dict get $run total]\] [describe $point]: failed, $reason"
}

proc mold::sweep::finish {state corner index errors temperatures} {
    upvar #0 $state run
    set point [lindex [dict get $run decks $corner] $index-1]
    if {[llength $errors]} {
        fail $state $corner $index [lindex $errors 0]
        return
    }

    # A reset returns ngspice to its default temperature, so each of the
    # three analyses must show the temperature of the point.
    set wanted [dict get $point temp]
    if {[llength $temperatures] != 3} {
        fail $state $corner $index "ngspice reported [llength $temperatures] analyses, three expected"
        return
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature] || abs($temperature - $wanted) > 1e-6} {
            fail $state $corner $index "an analysis ran at $temperature C instead of [number $wanted] C"
            return
        }
    }
    set folder [file join [dict get $run folder] $corner]
    if {[catch {figures $folder $index $point} figures]} {
        fail $state $corner $index $figures
        return
    }
    dict set run results $corner,$index [row $point $figures]
    dict incr run done
    puts [format "\[%d/%d\] %s: read %.1f mV, hold %.1f mV, trip %.1f mV, svnm %.1f mV, ratio %.2f" \
        [dict get $run done] [dict get $run total] [describe $point] \
        [dict get $figures read_snm_mv] [dict get $figures hold_snm_mv] \
        [dict get $figures write_trip_mv] [dict get $figures svnm_mv] \
        [dict get $figures current_ratio]]
}

proc mold::sweep::next {state} {
    upvar #0 $state run
    while {[llength [dict get $run waiting]] && [dict size [dict get $run workers]] < [dict get $run jobs]} {
        set corner [lindex [dict get $run waiting] 0]
        dict set run waiting [lrange [dict get $run waiting] 1 end]
        if {[catch {start $state $corner} message]} {
            set points [dict get $run decks $corner]
            for {set index 1} {$index <= [llength $points]} {incr index} {
                fail $state $corner $index $message
            }
        }
    }
    if {[dict size [dict get $run workers]] == 0 && [llength [dict get $run waiting]] == 0} {
        set ::mold::sweep::finished 1
    }
}

# Summary

proc mold::sweep::summary {header rows} {
    set by {}
    foreach row $rows {
        set values [dict create]
        foreach name $header value $row {
            dict set values $name $value
        }
        set key [list [dict get $values beta] [dict get $values pu] [dict get $values wpg_um] [dict get $values l_um]]
        dict lappend by $key $values
    }
    set lines [list [format "%-6s %-5s %-8s %-6s %10s %10s %10s %10s %12s" \
        beta pu wpg_um l_um read_mv hold_mv trip_mv svnm_mv ratio]]
    dict for {key group} $by {
        set worst {}
        foreach name {read_snm_mv hold_snm_mv write_trip_mv svnm_mv} {
            dict set worst $name [tcl::mathfunc::min {*}[lmap values $group {dict get $values $name}]]
        }
        set ratios [lmap values $group {dict get $values current_ratio}]
        lappend lines [format "%-6s %-5s %-8s %-6s %10.1f %10.1f %10.1f %10.1f %5.2f..%-5.2f" \
            {*}$key [dict get $worst read_snm_mv] [dict get $worst hold_snm_mv] \
            [dict get $worst write_trip_mv] [dict get $worst svnm_mv] \
            [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
    }
    return [join $lines \n]
}

proc mold::sweep::write_csv {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    mold::ngspice::write_file $path [join $lines \n]\n
}

proc mold::sweep {args} {
    set options [mold::options "mold sweep" [mold::sweep::defaults] $args]
    set plan [mold::sweep::plan $options]
    mold::ngspice::environment
    if {[auto_execok stdbuf] eq "" || [auto_execok ngspice] eq ""} {
        error "mold sweep needs ngspice and stdbuf on PATH"
    }
    set folder [file normalize [file join [dict get $options -build] sweep]]
    file mkdir $folder
    foreach name {results.csv results.partial.csv} {
        file delete [file join $folder $name]
    }

    set state ::mold::sweep::run
    set total 0
    dict for {corner points} [dict get $plan decks] {
        incr total [llength $points]
    }
    set ::mold::sweep::run [dict create folder $folder decks [dict get $plan decks] \
        jobs [dict get $plan jobs] waiting [dict keys [dict get $plan decks]] \
        workers {} results {} failures {} done 0 total $total]
    set ::mold::sweep::finished 0
    mold::sweep::next $state
    if {!$::mold::sweep::finished} {
        vwait ::mold::sweep::finished
    }

    # results in the order of the plan
    set run $::mold::sweep::run
    set rows {}
    dict for {corner points} [dict get $plan decks] {
        for {set index 1} {$index <= [llength $points]} {incr index} {
            if {[dict exists $run results $corner,$index]} {
                lappend rows [dict get $run results $corner,$index]
            }
        }
    }
    set failures [dict get $run failures]
    set name [expr {[llength $failures] ? "results.partial.csv" : "results.csv"}]
    mold::sweep::write_csv [file join $folder $name] $mold::sweep::columns $rows
    if {[llength $rows]} {
        puts [mold::sweep::summary $mold::sweep::columns $rows]
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total points failed:\n[join $failures \n]"
    }
    puts "[llength $rows] points in [file join $folder $name]"
    return
}
