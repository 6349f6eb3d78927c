namespace eval mold::sweep {
    # steps of the DC sweeps, in V
    variable snm_step 2.5e-3
    variable trip_step 1e-3

    # ngspice's iteration limits, stated so that every run ends by count
    variable iterations {itl1=100 itl2=50}

    # the Qcrit search, as in the qcrit bench
    variable qcrit_brackets {0.5 20}
    variable qcrit_steps 12

    # the retention grid, as in the drv bench
    variable drv_grid {0.04 0.01 57}
    variable drv_curve_steps 200

    variable columns {
        corner beta pu wpg_um wpd_um wpu_um l_um vdd_v temp_c
        read_snm_mv hold_snm_mv write_trip_mv svnm_mv sinm_ua wtv_mv wti_ua current_ratio
        qcrit_fc qcrit_rise_ps qcrit_fall_ps write_time_ps write_power_uw leakage_pa drv_mv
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
        -temp {-40 27 125} -rise {2ps 5ps} -fall {20ps 50ps} -jobs "" -build build]
}

# Every option is checked before the first simulation, and every sizing is
# taken through the same rules as mold leaf.
proc mold::sweep::plan {options} {
    foreach name {-beta -pu -wpg -l -corners -vdd -temp -rise -fall} {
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

    # pulses, each a rise and a fall time
    if {[llength [dict get $options -rise]] != [llength [dict get $options -fall]]} {
        error "-rise and -fall: each pulse needs one rise and one fall time"
    }
    set pulses {}
    foreach rise [dict get $options -rise] fall [dict get $options -fall] {
        set rise_ps [mold::units::parse -rise $rise s 5ps p]
        set fall_ps [mold::units::parse -fall $fall s 50ps p]
        if {$rise_ps <= 0 || $fall_ps <= $rise_ps} {
            error "-rise and -fall: the pulse $rise/$fall needs a positive rise shorter than its fall"
        }
        lappend pulses [list [number $rise_ps] [number $fall_ps]]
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

    # One deck for each point, numbered within its corner. Loading the
    # models takes 0.2 s against 7 to 12 s for a point, so the finest split
    # costs little and keeps every worker busy to the end of the sweep.
    set decks {}
    foreach corner [dict get $options -corners] {
        set index 0
        foreach size $sizes {
            foreach vdd [dict get $options -vdd] {
                foreach temp [dict get $options -temp] {
                    incr index
                    dict set decks $corner/p$index [dict create $index [dict create corner $corner size $size \
                        vdd [expr {double($vdd)}] temp [expr {double($temp)}]]]
                }
            }
        }
    }
    return [dict create jobs $jobs decks $decks pulses $pulses]
}

proc mold::sweep::number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

proc mold::sweep::describe {point} {
    set size [dict get $point size]
    return "[dict get $point corner] beta [number [dict get $size beta]] pu [number [dict get $size ratio_pu]]\
        wpg [mold::units::format_um [dict get $size pg]] um [number [dict get $point vdd]] V [number [dict get $point temp]] C"
}

# One cell serves every analysis, as in the benches. Its sources and forcing
# resistors take their values from parameters, which each analysis sets with
# alterparam before its reset. The temperature is a parameter too, because a
# reset returns ngspice to the temperature of the netlist. The devices that
# give the saturation currents have a gate source of their own, so that
# their gate current stays out of the cell's supply current.
proc mold::sweep::circuit {} {
    return {.param vdd=1.2 wpg=0.15u wpd=0.3u wpu=0.15u lg=0.13u temperature=27
.param wordline=0 force_q=1e15 force_qb=1e15 bl_level=1 blb_level=1 write_pulse=0 state=1
.param charge_fc=0 rise_ps=5 fall_ps=50
.options temp={temperature}
vdd vdd 0 {vdd}
vsweep sweep 0 0
vbl bl 0 {bl_level * vdd}
vblb blb 0 {blb_level * vdd}
vwl wl 0 dc {wordline * vdd} pwl(0 0 100p 0 120p {write_pulse * vdd} 620p {write_pulse * vdd} 640p 0)
xdut bl blb wl vdd 0 sram6t_bitcell
rforce_q sweep xdut.q {force_q}
rforce_qb sweep xdut.qb {force_qb}
.nodeset v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}
.ic v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}
iqcrit xdut.q 0 exp(0 {charge_fc * 1e-15 / ((fall_ps - rise_ps) * 1e-12)} 20p {rise_ps * 1p} 20p {fall_ps * 1p})
vgate gate 0 {vdd}
vipd ipd 0 {vdd}
xmpd ipd gate 0 0 sg13_lv_nmos w={wpd} l={lg}
vipg ipg 0 {vdd}
xmpg ipg gate 0 0 sg13_lv_nmos w={wpg} l={lg}}
}

# The parameters of one analysis; every one is set, so that nothing is left
# over from the analysis before.
proc mold::sweep::setting {args} {
    set values [dict merge {wordline 0 force_q 1e15 force_qb 1e15 bl_level 1 blb_level 1
        write_pulse 0 state 1 charge_fc 0} $args]
    return [lmap {name value} $values {string cat "alterparam $name=$value"}]
}

proc mold::sweep::point_block {index point pulses} {
    variable snm_step
    variable trip_step
    variable qcrit_brackets
    variable qcrit_steps
    variable drv_grid
    variable drv_curve_steps
    set size [dict get $point size]
    set vdd [number [dict get $point vdd]]
    set p p${index}_
    set lines [list "echo mold: point $index begin" "alterparam vdd=$vdd" \
        "alterparam temperature=[number [dict get $point temp]]"]
    foreach {parameter name} {wpg pg wpd pd wpu pu lg length} {
        lappend lines "alterparam $parameter=[mold::units::format_um [dict get $size $name]]u"
    }

    # butterflies, the read forward sweep giving the N-curve too
    foreach {mode wordline forced free node} {
        hold 0 forward reverse q hold 0 reverse forward qb read 1 forward reverse q read 1 reverse forward qb
    } {
        set other [expr {$node eq "q" ? "qb" : "q"}]
        lappend lines {*}[setting wordline $wordline force_$node 1m] reset \
            "dc vsweep 0 $vdd $snm_step" "wrdata ${p}${mode}_${forced}.dat v(xdut.$other)"
        if {$mode eq "read" && $forced eq "forward"} {
            lappend lines "wrdata ${p}ncurve.dat i(vsweep) v(xdut.qb)"
        }
        lappend lines "destroy all"
    }

    # write trip and the two saturation currents
    lappend lines {*}[setting wordline 1] reset "dc vbl $vdd 0 -$trip_step" \
        "wrdata ${p}write_trip.dat v(xdut.q) v(xdut.qb) i(vipd) i(vipg)" "destroy all"

    # leakage of both stored values
    foreach state {1 0} {
        lappend lines {*}[setting state $state] reset op \
            "let q = v(xdut.q)" "let qb = v(xdut.qb)" "let supply = i(vdd)" "let bl = i(vbl)" "let blb = i(vblb)" \
            "echo mold leakage: state $state q \$&q qb \$&qb supply \$&supply bl \$&bl blb \$&blb" "destroy all"
    }

    # Qcrit, brackets first, then the bisection
    lassign $qcrit_brackets low high
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend lines "alterparam rise_ps=$rise" "alterparam fall_ps=$fall" "set low = $low" "set high = $high"
        foreach charge [list $low $high] {
            lappend lines {*}[setting charge_fc $charge] reset "tran 0.5p 5n 0 2p" \
                "let difference = v(xdut.q) - v(xdut.qb)" "let final = difference\[length(difference) - 1\]" \
                "echo mold qcrit: rise $rise fall $fall bracket $charge final \$&final" "destroy all"
        }
        lappend lines "repeat $qcrit_steps" "let middle = (\$low + \$high) / 2" {set middle = "$&middle"} \
            {*}[setting charge_fc {$middle}] reset "tran 0.5p 5n 0 2p" \
            "let difference = v(xdut.q) - v(xdut.qb)" "let final = difference\[length(difference) - 1\]" \
            "echo mold qcrit: rise $rise fall $fall step \$middle final \$&final" \
            "if final < 0" "set high = \$middle" else "set low = \$middle" end "destroy all" end
    }

    # write of 1 into Q
    lappend lines {*}[setting blb_level 0 write_pulse 1 state 0] reset "tran 0.5p 1.2n 0 2p" \
        "wrdata ${p}write.dat v(xdut.q) v(xdut.qb) i(vdd)" "destroy all"

    # retention grid
    lassign $drv_grid first step count
    lappend lines "set supply = $first" "repeat $count" "let step = \$supply / $drv_curve_steps" "alterparam vdd=\$supply"
    foreach {forced node other} {forward q qb reverse qb q} {
        lappend lines {*}[setting force_$node 1m] reset "dc vsweep 0 \$supply \$&step" \
            "wrdata ${p}drv_{\$supply}_${forced}.dat v(xdut.$other)" "destroy all"
    }
    lappend lines "echo mold drv: supply \$supply" "let next = \$supply + $step" {set supply = "$&next"} end
    lappend lines "echo mold: point $index done"
    return $lines
}

# A deck of one corner; points maps each point's number to the point.
proc mold::sweep::deck {corner points pulses root} {
    variable iterations
    set lines [list "* mold sweep at $corner, points [join [dict keys $points] {, }]" \
        ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] $corner" \
        ".options $iterations"]
    lappend lines {*}[split [string trimright [mold::schematic::parameterised]] \n]
    lappend lines {*}[split [circuit] \n]
    lappend lines .control "set num_threads=1" "set wr_singlescale"

    # Every analysis ends with destroy all, so that a failed one leaves no
    # vectors behind and the next wrdata fails instead of writing old data.
    dict for {index point} $points {
        lappend lines {*}[point_block $index $point $pulses]
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The figures of one finished point from the files that its deck wrote and
# the lines that it printed.
proc mold::sweep::figures {folder index point text} {
    set prefix p${index}_
    set vdd [dict get $point vdd]
    set figures [mold::snm::figures $folder $prefix]

    set trip [mold::table::read [file join $folder ${prefix}write_trip.dat] 5]
    dict set figures write_trip_mv [expr {1000 * [mold::trip::write_trip $trip $vdd]}]
    lassign [lindex $trip 0] bl q qb pd pg
    if {$pd >= 0 || $pg >= 0} {
        error "the saturation currents of PD and PG are not both drawn from the supply ($pd A, $pg A)"
    }
    dict set figures current_ratio [expr {$pd / $pg}]

    # the N-curve file holds q, i(vsweep) and qb
    set ncurve [mold::trip::ncurve [mold::table::read [file join $folder ${prefix}ncurve.dat] 3] $vdd]
    foreach name {svnm_mv sinm_ua wtv_mv wti_ua} {
        dict set figures $name [dict get $ncurve $name]
    }

    set qcrit [mold::measure::qcrit $text $vdd]
    dict set figures qcrit_fc [dict get $qcrit qcrit_fc]
    dict set figures qcrit_rise_ps [dict get $qcrit rise_ps]
    dict set figures qcrit_fall_ps [dict get $qcrit fall_ps]
    set write [mold::measure::write [mold::table::read [file join $folder ${prefix}write.dat] 4] $vdd]
    dict set figures write_time_ps [dict get $write write_time_ps]
    dict set figures write_power_uw [dict get $write write_power_uw]
    dict set figures leakage_pa [dict get [mold::measure::leakage $text $vdd] leakage_pa]
    dict set figures drv_mv [dict get [mold::measure::drv $text $folder $prefix] drv_mv]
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
    foreach name [lrange $columns 9 end] {
        set value [dict get $figures $name]
        lappend row [format [expr {$name eq "current_ratio" ? "%.4f" : "%.3f"}] $value]
    }
    return $row
}

# Workers
#
# Each deck runs in its own folder through a pipe. ngspice's output
# is read line by line, written to the deck's log and split at the point
# markers, so that an error line is charged to the point that printed it.
# stdbuf keeps stdout line-buffered; without it the error lines on stderr
# could overtake the markers.

proc mold::sweep::start {state name} {
    upvar #0 $state run
    set folder [file join [dict get $run folder] $name]
    file delete -force $folder
    mold::ngspice::prepare $folder
    set points [dict get $run decks $name]
    set corner [dict get [lindex [dict values $points] 0] corner]
    mold::ngspice::write_file [file join $folder sweep.sp] \
        [deck $corner $points [dict get $run pulses] [mold::ngspice::kit_root]]
    set log [file join $folder sweep.log]
    set here [pwd]
    cd $folder
    set status [catch {open |[list stdbuf -oL -eL ngspice -b sweep.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "ngspice could not be started for $name: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set run workers $name [dict create channel $channel log [open $log w] \
        folder $folder point 0 errors {} temperatures {} text {} finished {}]
    fileevent $channel readable [list mold::sweep::receive $state $name]
}

proc mold::sweep::receive {state name} {
    upvar #0 $state run
    set worker [dict get $run workers $name]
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
            finish $state $name $index [dict get $worker errors] [dict get $worker temperatures] [join [dict get $worker text] \n]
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
    dict set run workers $name $worker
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
    foreach index [dict keys [dict get $run decks $name]] {
        if {$index in [dict get $worker finished] && $reason eq ""} {
            continue
        }
        if {$index ni [dict get $worker finished]} {
            set why [expr {$reason eq "" ? "ngspice ended before the point finished" : $reason}]
            fail $state $name $index $why
        } elseif {[dict exists $run results $name,$index]} {
            # A deck that fails as a whole voids the figures it gave.
            dict unset run results $name,$index
            fail $state $name $index $reason
        }
    }
    dict unset run workers $name
    next $state
}

proc mold::sweep::fail {state name index reason} {
    upvar #0 $state run
    set point [dict get $run decks $name $index]
    set log [file join [dict get $run folder] $name sweep.log]
    dict lappend run failures "[describe $point] (point $index): $reason; log $log"
    dict incr run done
    puts "\[[dict get $run done]/[dict get $run total]\] [describe $point]: failed, $reason"
}

proc mold::sweep::finish {state name index errors temperatures text} {
    upvar #0 $state run
    set point [dict get $run decks $name $index]
    if {[llength $errors]} {
        fail $state $name $index [lindex $errors 0]
        return
    }

    # Each analysis must show the temperature of the point.
    set wanted [dict get $point temp]
    if {[llength $temperatures] == 0} {
        fail $state $name $index "ngspice reported no analysis"
        return
    }
    foreach temperature $temperatures {
        if {![string is double -strict $temperature] || abs($temperature - $wanted) > 1e-6} {
            fail $state $name $index "an analysis ran at $temperature C instead of [number $wanted] C"
            return
        }
    }
    set folder [file join [dict get $run folder] $name]
    if {[catch {figures $folder $index $point $text} figures]} {
        fail $state $name $index $figures
        return
    }
    dict set run results $name,$index [row $point $figures]
    dict incr run done
    puts [format "\[%d/%d\] %s: read %.1f mV, hold %.1f mV, trip %.1f mV, Qcrit %.2f fC, write %.1f ps %.2f uW, ratio %.2f" \
        [dict get $run done] [dict get $run total] [describe $point] \
        [dict get $figures read_snm_mv] [dict get $figures hold_snm_mv] \
        [dict get $figures write_trip_mv] [dict get $figures qcrit_fc] \
        [dict get $figures write_time_ps] [dict get $figures write_power_uw] \
        [dict get $figures current_ratio]]
}

proc mold::sweep::next {state} {
    upvar #0 $state run
    while {[llength [dict get $run waiting]] && [dict size [dict get $run workers]] < [dict get $run jobs]} {
        set name [lindex [dict get $run waiting] 0]
        dict set run waiting [lrange [dict get $run waiting] 1 end]
        if {[catch {start $state $name} message]} {
            foreach index [dict keys [dict get $run decks $name]] {
                fail $state $name $index $message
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
    set format "%-5s %-4s %-7s %-6s %8s %8s %8s %8s %9s %9s %9s %8s %11s"
    set lines [list [format $format beta pu wpg_um l_um read_mv hold_mv trip_mv svnm_mv qcrit_fc write_ps power_uw drv_mv ratio]]
    dict for {key group} $by {
        set worst {}
        foreach {name pick} {read_snm_mv min hold_snm_mv min write_trip_mv min svnm_mv min
                qcrit_fc min write_time_ps max write_power_uw max drv_mv max current_ratio min} {
            dict set worst $name [tcl::mathfunc::$pick {*}[lmap values $group {dict get $values $name}]]
        }
        set ratios [lmap values $group {dict get $values current_ratio}]
        lappend lines [format $format {*}$key \
            [format %.1f [dict get $worst read_snm_mv]] [format %.1f [dict get $worst hold_snm_mv]] \
            [format %.1f [dict get $worst write_trip_mv]] [format %.1f [dict get $worst svnm_mv]] \
            [format %.2f [dict get $worst qcrit_fc]] [format %.1f [dict get $worst write_time_ps]] \
            [format %.2f [dict get $worst write_power_uw]] [format %.0f [dict get $worst drv_mv]] \
            [format %.2f..%.2f [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]]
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
    dict for {name points} [dict get $plan decks] {
        incr total [dict size $points]
    }
    set ::mold::sweep::run [dict create folder $folder decks [dict get $plan decks] \
        jobs [dict get $plan jobs] waiting [dict keys [dict get $plan decks]] \
        pulses [dict get $plan pulses] workers {} results {} failures {} done 0 total $total]
    set ::mold::sweep::finished 0
    mold::sweep::next $state
    if {!$::mold::sweep::finished} {
        vwait ::mold::sweep::finished
    }

    # results in the order of the plan
    set run $::mold::sweep::run
    set rows {}
    dict for {name points} [dict get $plan decks] {
        foreach index [dict keys $points] {
            if {[dict exists $run results $name,$index]} {
                lappend rows [dict get $run results $name,$index]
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
