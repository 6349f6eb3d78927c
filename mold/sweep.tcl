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

    # the columns of the 6T results; header gives those of any cell
    variable columns {
        corner beta pu wpg_um wpd_um wpu_um l_um vdd_v temp_c
        read_snm_mv hold_snm_mv write_trip_mv svnm_mv sinm_ua wtv_mv wti_ua current_ratio
        qcrit_fc qcrit_rise_ps qcrit_fall_ps write_time_ps write_power_uw leakage_pa drv_mv
    }

    # read stack widths of the 8T when -wread is not given
    variable wread_defaults {0.2um 0.3um 0.4um}
}

# The columns of a cell's results: the 6T columns, with wread_um after the
# length and the cell's own figures at the end.
proc mold::sweep::header {cell} {
    variable columns
    if {"-wread" ni [mold::cells::get $cell sizing]} {
        return $columns
    }
    set index [lsearch $columns l_um]
    return [concat [linsert $columns [expr {$index + 1}] wread_um] [mold::cells::get $cell figures]]
}

proc mold::sweep::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "the core count could not be read; give -jobs"
    }
    return $count
}

# The number of workers, the core count when none is given.
proc mold::sweep::jobs {jobs} {
    if {$jobs eq ""} {
        set jobs [cores]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs: '$jobs' is not a positive whole number"
    }
    return $jobs
}

# The options as mold::options::parse checked them, each sizing taken
# through the same rules as mold leaf, all before the first simulation.
proc mold::sweep::plan {options} {
    set jobs [jobs [dict get $options -jobs]]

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
        lappend pulses [list [mold::format::number $rise_ps] [mold::format::number $fall_ps]]
    }

    # sizings, with the read stack widths of a cell that has them
    set cell [dict get $options -cell]
    set wreads [dict get $options -wread]
    mold::sizing::check_wread $cell $wreads
    if {"-wread" ni [mold::cells::get $cell sizing]} {
        set wreads {{}}
    } elseif {$wreads eq ""} {
        variable wread_defaults
        set wreads $wread_defaults
    }
    set sizes {}
    foreach beta [dict get $options -beta] {
        foreach pu [dict get $options -pu] {
            foreach wpg [dict get $options -wpg] {
                foreach length [dict get $options -l] {
                    foreach wread $wreads {
                        set given [list -beta $beta -pu $pu -wpg $wpg -l $length]
                        if {$wread ne ""} {
                            lappend given -wread $wread
                        }
                        lappend sizes [mold::sizing::size $given $cell]
                    }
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
                        vdd [expr {double($vdd)}] temp [expr {double($temp)}] pulses $pulses]]
                }
            }
        }
    }
    return [dict create jobs $jobs decks $decks]
}

proc mold::sweep::describe {point} {
    set size [dict get $point size]
    set read [expr {[dict exists $size wread] ? " wread [mold::units::format_um [dict get $size wread]] um" : ""}]
    return "[dict get $point corner] beta [mold::format::number [dict get $size beta]] pu [mold::format::number [dict get $size ratio_pu]]\
        wpg [mold::units::format_um [dict get $size pg]] um$read [mold::format::number [dict get $point vdd]] V [mold::format::number [dict get $point temp]] C"
}

# One cell serves every analysis, as in the benches. Its sources and
# forcing resistors take their values from parameters, which each analysis
# sets with alterparam before its reset. The temperature is a parameter too,
# because a reset returns ngspice to the temperature of the netlist. The
# devices that give the saturation currents have a gate source of their
# own, so that their gate current stays out of the cell's supply current.
# The 8T's write port takes the 6T's nets, and its read port has sources of
# its own, RWL off and RBL at VDD unless an analysis sets them.
proc mold::sweep::circuit {{cell sram6t}} {
    return [string map [list @instance@ [mold::cells::get $cell instance]] {.param vdd=1.2 wpg=0.15u wpd=0.3u wpu=0.15u wread=0.3u lg=0.13u temperature=27
.param wordline=0 force_q=1e15 force_qb=1e15 bl_level=1 blb_level=1 write_pulse=0 state=1
.param charge_fc=0 rise_ps=5 fall_ps=50 read_word=0 rbl_level=1
.options temp={temperature}
vdd vdd 0 {vdd}
vsweep sweep 0 0
vbl bl 0 {bl_level * vdd}
vblb blb 0 {blb_level * vdd}
vwl wl 0 dc {wordline * vdd} pwl(0 0 100p 0 120p {write_pulse * vdd} 620p {write_pulse * vdd} 640p 0)
@instance@
rforce_q sweep xdut.q {force_q}
rforce_qb sweep xdut.qb {force_qb}
.nodeset v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}
.ic v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}
iqcrit xdut.q 0 exp(0 {charge_fc * 1e-15 / ((fall_ps - rise_ps) * 1e-12)} 20p {rise_ps * 1p} 20p {fall_ps * 1p})
vgate gate 0 {vdd}
vipd ipd 0 {vdd}
xmpd ipd gate 0 0 sg13_lv_nmos w={wpd} l={lg}
vipg ipg 0 {vdd}
xmpg ipg gate 0 0 sg13_lv_nmos w={wpg} l={lg}}]
}

# The parameters of one analysis; every one is set, so that nothing is left
# over from the analysis before.
proc mold::sweep::setting {args} {
    set values [dict merge {wordline 0 force_q 1e15 force_qb 1e15 bl_level 1 blb_level 1
        write_pulse 0 state 1 charge_fc 0 read_word 0 rbl_level 1} $args]
    return [lmap {name value} $values {string cat "alterparam $name=$value"}]
}

# The opening of a point: its marker, supply, temperature and sizing.
proc mold::sweep::point_start {index point} {
    set size [dict get $point size]
    set lines [list "echo mold: point $index begin" "alterparam vdd=[mold::format::number [dict get $point vdd]]" \
        "alterparam temperature=[mold::format::number [dict get $point temp]]"]
    foreach {parameter name} {wpg pg wpd pd wpu pu wread wread lg length} {
        if {[dict exists $size $name]} {
            lappend lines "alterparam $parameter=[mold::units::format_um [dict get $size $name]]u"
        }
    }
    return $lines
}

# The hold and read butterflies, the read forward sweep giving the N-curve
# too, then the write trip of each side, BL's with the two saturation
# currents. mold mc runs these alone.
proc mold::sweep::static_block {index point} {
    variable snm_step
    variable trip_step
    set vdd [mold::format::number [dict get $point vdd]]
    set p p${index}_
    set lines {}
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
    lappend lines {*}[setting wordline 1] reset "dc vbl $vdd 0 -$trip_step" \
        "wrdata ${p}write_trip.dat v(xdut.q) v(xdut.qb) i(vipd) i(vipg)" "destroy all"
    lappend lines {*}[setting wordline 1 state 0] reset "dc vblb $vdd 0 -$trip_step" \
        "wrdata ${p}write_trip_blb.dat v(xdut.qb) v(xdut.q)" "destroy all"
    return $lines
}

proc mold::sweep::point_block {index point} {
    variable qcrit_brackets
    variable qcrit_steps
    variable drv_grid
    variable drv_curve_steps
    set lines [concat [point_start $index $point] [static_block $index $point]]
    set p p${index}_

    # Leakage of both stored values; the 8T counts its read bit line too,
    # and reads a 0 on Q with RWL and RBL at VDD.
    set read [dict exists [dict get $point size] wread]
    set rbl [expr {$read ? " rbl \$&rbl" : ""}]
    foreach state {1 0} {
        lappend lines {*}[setting state $state] reset op \
            "let q = v(xdut.q)" "let qb = v(xdut.qb)" "let supply = i(vdd)" "let bl = i(vbl)" "let blb = i(vblb)"
        if {$read} {
            lappend lines "let rbl = i(vrbl)"
        }
        lappend lines "echo mold leakage: state $state q \$&q qb \$&qb supply \$&supply bl \$&bl blb \$&blb$rbl" "destroy all"
    }
    if {$read} {
        lappend lines {*}[setting state 0 read_word 1] reset op \
            "let q = v(xdut.q)" "let qb = v(xdut.qb)" "let rbl = i(vrbl)" \
            "echo mold read: state 0 q \$&q qb \$&qb rbl \$&rbl" "destroy all"
    }

    # Qcrit, brackets first, then the bisection
    lassign $qcrit_brackets low high
    foreach pulse [dict get $point pulses] {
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
        "wrdata ${p}write.dat v(xdut.q) v(xdut.qb) i(vdd) v(bl) i(vbl) v(blb) i(vblb)" "destroy all"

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
proc mold::sweep::deck {points root} {
    variable iterations
    set corner [dict get [lindex [dict values $points] 0] corner]
    set lines [list "* mold sweep at $corner, points [join [dict keys $points] {, }]" \
        ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] $corner" \
        ".options $iterations"]
    set cell [dict get [lindex [dict values $points] 0] size cell]
    lappend lines {*}[split [string trimright [mold::schematic::parameterised $cell]] \n]
    lappend lines {*}[split [circuit $cell] \n]
    lappend lines .control "set num_threads=1" "set wr_singlescale"

    # Every analysis ends with destroy all, so that a failed one leaves no
    # vectors behind and the next wrdata fails instead of writing old data.
    dict for {index point} $points {
        lappend lines {*}[point_block $index $point]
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
    set other [mold::table::read [file join $folder ${prefix}write_trip_blb.dat] 3]
    dict set figures write_trip_mv [dict get [mold::trip::both_sides $trip $other $vdd] write_trip_mv]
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
    set write [mold::measure::write [mold::table::read [file join $folder ${prefix}write.dat] 8] $vdd]
    dict set figures write_time_ps [dict get $write write_time_ps]
    dict set figures write_power_uw [dict get $write write_power_uw]
    set leakage [mold::measure::leakage $text $vdd]
    dict set figures leakage_pa [dict get $leakage leakage_pa]
    dict set figures drv_mv [dict get [mold::measure::drv $text $folder $prefix] drv_mv]
    if {[dict exists $point size wread]} {
        dict set figures read_current_ua [dict get [mold::measure::read_current $text $vdd] read_current_ua]
        dict set figures rbl_leakage_pa [dict get $leakage rbl_leakage_pa]
    }
    return $figures
}

proc mold::sweep::row {point figures} {
    set size [dict get $point size]
    set row {}
    foreach name [header [dict get $size cell]] {
        switch -- $name {
            corner {lappend row [dict get $point corner]}
            beta {lappend row [mold::format::number [dict get $size beta]]}
            pu {lappend row [mold::format::number [dict get $size ratio_pu]]}
            wpg_um - wpd_um - wpu_um - l_um - wread_um {
                set key [dict get {wpg_um pg wpd_um pd wpu_um pu l_um length wread_um wread} $name]
                lappend row [mold::units::format_um [dict get $size $key]]
            }
            vdd_v {lappend row [mold::format::number [dict get $point vdd]]}
            temp_c {lappend row [mold::format::number [dict get $point temp]]}
            default {
                lappend row [format [expr {$name eq "current_ratio" ? "%.4f" : "%.3f"}] [dict get $figures $name]]
            }
        }
    }
    return $row
}

proc mold::sweep::progress {figures} {
    set text [format "read %.1f mV, hold %.1f mV, trip %.1f mV, Qcrit %.2f fC, write %.1f ps %.2f uW, ratio %.2f" \
        [dict get $figures read_snm_mv] [dict get $figures hold_snm_mv] \
        [dict get $figures write_trip_mv] [dict get $figures qcrit_fc] \
        [dict get $figures write_time_ps] [dict get $figures write_power_uw] \
        [dict get $figures current_ratio]]
    if {[dict exists $figures read_current_ua]} {
        append text [format ", read current %.2f uA, RBL leakage %.1f pA" \
            [dict get $figures read_current_ua] [dict get $figures rbl_leakage_pa]]
    }
    return $text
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
        if {[dict exists $values wread_um]} {
            lappend key [dict get $values wread_um]
        }
        dict lappend by $key $values
    }
    set read [expr {"wread_um" in $header}]
    set format "%-5s %-4s %-7s %-6s [expr {$read ? "%-8s " : ""}]%8s %8s %8s %8s %9s %9s %9s %8s %11s[expr {$read ? " %9s %9s" : ""}]"
    set titles [list beta pu wpg_um l_um]
    if {$read} {
        lappend titles wread_um
    }
    lappend titles read_mv hold_mv trip_mv svnm_mv qcrit_fc write_ps power_uw drv_mv ratio
    if {$read} {
        lappend titles iread_ua rbl_pa
    }
    set lines [list [format $format {*}$titles]]
    dict for {key group} $by {
        set worst {}
        foreach {name pick} {read_snm_mv min hold_snm_mv min write_trip_mv min svnm_mv min
                qcrit_fc min write_time_ps max write_power_uw max drv_mv max current_ratio min} {
            dict set worst $name [tcl::mathfunc::$pick {*}[lmap values $group {dict get $values $name}]]
        }
        set ratios [lmap values $group {dict get $values current_ratio}]
        set fields [list {*}$key \
            [format %.1f [dict get $worst read_snm_mv]] [format %.1f [dict get $worst hold_snm_mv]] \
            [format %.1f [dict get $worst write_trip_mv]] [format %.1f [dict get $worst svnm_mv]] \
            [format %.2f [dict get $worst qcrit_fc]] [format %.1f [dict get $worst write_time_ps]] \
            [format %.2f [dict get $worst write_power_uw]] [format %.0f [dict get $worst drv_mv]] \
            [format %.2f..%.2f [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]]
        if {$read} {
            lappend fields [format %.2f [tcl::mathfunc::min {*}[lmap values $group {dict get $values read_current_ua}]]] \
                [format %.1f [tcl::mathfunc::max {*}[lmap values $group {dict get $values rbl_leakage_pa}]]]
        }
        lappend lines [format $format {*}$fields]
    }
    return [join $lines \n]
}

# The output folder of a command for a cell: the command's name for the
# 6T, so that its files stay where they were, and with the cell's name
# added for any other.
proc mold::sweep::folder_name {command cell} {
    return [expr {$cell eq "sram6t" ? $command : "${command}_$cell"}]
}

proc mold::sweep::write_csv {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    mold::files::write $path [join $lines \n]\n
}

proc mold::sweep {args} {
    set options [mold::options::parse sweep $args]
    set plan [mold::sweep::plan $options]
    set cell [dict get $options -cell]
    set header [mold::sweep::header $cell]
    set folder [mold::workers::folder "mold sweep" [dict get $options -build] [mold::sweep::folder_name sweep $cell]]

    set run [mold::workers::run ::mold::sweep sweep $folder [dict get $plan jobs] [dict get $plan decks] $header]
    set rows [dict get $run rows]
    set total [dict get $run total]
    set failures [dict get $run failures]
    if {[llength $rows]} {
        puts [mold::sweep::summary $header $rows]
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total points failed:\n[join $failures \n]\n[mold::workers::kept $folder [llength $rows] point results.csv]"
    }

    # the complete results in place of the earlier ones
    set results [file join $folder results.csv]
    mold::sweep::write_csv $results.new $header $rows
    mold::workers::complete $folder results.csv
    puts "[llength $rows] points in $results"
    return
}
