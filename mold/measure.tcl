namespace eval mold::measure {
    # The write bench starts its 1 ns cycle when the wordline starts to rise.
    variable write_start 100e-12
    variable write_cycle 1e-9

    # Qcrit is resolved to this fraction of the charge.
    variable qcrit_resolution 0.01

    # The column bench reads row 15 of 16 and takes the differential 1 ns
    # after the wordline's 50 % point; the time to 100 mV is also reported.
    variable column_rows 16
    variable column_accessed 15
    variable column_delay 1e-9
    variable column_swing 0.1

    # Each row of the column bench's data holds the time, the wordline, BL,
    # BLB, Q and QB of every row of cells, and the current into VSS.
    variable column_fields [expr {5 + 2 * $column_rows}]

    variable benches {snm write_trip qcrit write leakage drv column pattern}
}

# Lines "mold NAME: key value ..." of a log, each as a dict.
proc mold::measure::records {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^mold $name: (.*)\$" [string trim $line] -> fields]} {
            continue
        }
        set words [regexp -all -inline {\S+} $fields]
        if {[llength $words] % 2} {
            error "the $name record '[string trim $line]' does not hold pairs of key and value"
        }
        lappend found $words
    }
    return $found
}

proc mold::measure::number {record key what} {
    if {![dict exists $record $key]} {
        error "$what has no $key"
    }
    set value [dict get $record $key]
    if {![string is double -strict $value]} {
        error "$what: $key '$value' is not a number"
    }
    return $value
}

# The state at the end of a transient: held, flipped, or an error when Q
# less QB is not at least VDD/2 either way.
proc mold::measure::flipped {final vdd what} {
    if {$final >= $vdd / 2.0} {
        return 0
    } elseif {$final <= -$vdd / 2.0} {
        return 1
    }
    error [format "%s ends undecided, Q less QB %.1f mV" $what [expr {1000 * $final}]]
}

# Qcrit from the records of the bisections, in fC. Each pulse must hold at
# its lower bracket and flip at its upper one, and every step must halve the
# bracket as the flips before it say. The smaller charge of all pulses is
# reported, with its pulse.
proc mold::measure::qcrit {text vdd} {
    variable qcrit_resolution
    set pulses {}
    foreach record [records $text qcrit] {
        set pulse [list [number $record rise "a qcrit record"] [number $record fall "a qcrit record"]]
        set final [number $record final "a qcrit record"]
        if {[dict exists $record bracket]} {
            set charge [number $record bracket "a qcrit record"]
            dict lappend pulses $pulse [list bracket $charge $final]
        } else {
            set charge [number $record step "a qcrit record"]
            dict lappend pulses $pulse [list step $charge $final]
        }
    }
    if {[dict size $pulses] == 0} {
        error "the log holds no qcrit records"
    }

    set smallest {}
    dict for {pulse entries} $pulses {
        lassign $pulse rise fall
        set what "the $rise/$fall ps pulse"
        lassign [lrange $entries 0 1] low high
        if {[lindex $low 0] ne "bracket" || [lindex $high 0] ne "bracket"} {
            error "$what has no two brackets before its steps"
        }
        if {[flipped [lindex $low 2] $vdd "$what at [lindex $low 1] fC"]} {
            error "$what flips the cell at its lower bracket of [lindex $low 1] fC"
        }
        if {![flipped [lindex $high 2] $vdd "$what at [lindex $high 1] fC"]} {
            error "$what does not flip the cell at its upper bracket of [lindex $high 1] fC"
        }
        set low [lindex $low 1]
        set high [lindex $high 1]
        if {[llength $entries] < 3} {
            error "$what has no bisection steps"
        }
        foreach entry [lrange $entries 2 end] {
            lassign $entry kind charge final
            set middle [expr {($low + $high) / 2.0}]
            if {$kind ne "step" || abs($charge - $middle) > 1e-4 * $middle} {
                error "$what: a step at $charge fC does not halve the bracket $low to $high fC"
            }
            if {[flipped $final $vdd "$what at $charge fC"]} {
                set high $charge
            } else {
                set low $charge
            }
        }
        if {$high - $low > $qcrit_resolution * $high} {
            error "$what leaves the bracket $low to $high fC, wider than [expr {100 * $qcrit_resolution}] % of the charge"
        }
        set charge [expr {($low + $high) / 2.0}]
        if {$smallest eq "" || $charge < [lindex $smallest 0]} {
            set smallest [list $charge $rise $fall]
        }
    }
    lassign $smallest charge rise fall
    return [dict create qcrit_fc $charge rise_ps $rise fall_ps $fall]
}

# The time at which a column first crosses a level in the given direction,
# at or after a start time, interpolated between samples.
proc mold::measure::crossing_time {rows column level direction {after -1e99}} {
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time >= $after} {
            lassign $previous t0 v0
            set crossed [expr {$direction eq "rise" ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)}]
            if {$crossed} {
                return [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    error "the signal never crosses [format %.4g $level] V ($direction)"
}

# The integral of a column over time from one time to another, trapezoidal,
# with the ends interpolated.
proc mold::measure::integral {rows column from to} {
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "the data run from [lindex $rows 0 0] to [lindex $rows end 0] s, short of $from to $to s"
    }
    set sum 0.0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            set a [expr {max($t0, $from)}]
            set b [expr {min($time, $to)}]
            if {$b > $a && $time > $t0} {
                set va [expr {$v0 + ($value - $v0) * ($a - $t0) / ($time - $t0)}]
                set vb [expr {$v0 + ($value - $v0) * ($b - $t0) / ($time - $t0)}]
                set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous [list $time $value]
    }
    return $sum
}

# The largest value of a column from one time to another, with the ends
# interpolated.
proc mold::measure::peak {rows column from to} {
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "the data run from [lindex $rows 0 0] to [lindex $rows end 0] s, short of $from to $to s"
    }
    set largest {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        set candidates {}
        if {$time >= $from && $time <= $to} {
            lappend candidates $value
        }
        if {$previous ne ""} {
            lassign $previous t0 v0
            foreach edge [list $from $to] {
                if {$edge > $t0 && $edge < $time} {
                    lappend candidates [expr {$v0 + ($value - $v0) * ($edge - $t0) / ($time - $t0)}]
                }
            }
        }
        foreach candidate $candidates {
            if {$largest eq "" || $candidate > $largest} {
                set largest $candidate
            }
        }
        set previous [list $time $value]
    }
    return $largest
}

# The value of a column at a time, interpolated between the samples beside
# it.
proc mold::measure::value_at {rows column at} {
    if {[lindex $rows 0 0] > $at || [lindex $rows end 0] < $at} {
        error "the data run from [lindex $rows 0 0] to [lindex $rows end 0] s, short of $at s"
    }
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time >= $at} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($at - $t0) / ($time - $t0)}]
        }
        set previous [list $time $value]
    }
}

# Write time and power from rows {time q qb i(vdd) v(bl) i(vbl) v(blb)
# i(vblb)} of a write of 1 into Q. The energy is that of every source that
# feeds the cell over the cycle: the supply and both bit line drivers. The
# bit line on the side of the rising node charges it through the access
# device, so its share is part of the write. The word line's driver is left
# out, as it is the row's and not the cell's.
proc mold::measure::write {rows vdd} {
    variable write_start
    variable write_cycle
    set first [expr {[lindex $rows 0 1] - [lindex $rows 0 2]}]
    set last [expr {[lindex $rows end 1] - [lindex $rows end 2]}]
    if {$first > -$vdd / 2.0} {
        error [format "the write does not start with 0 on Q, Q less QB %.1f mV" [expr {1000 * $first}]]
    }
    if {$last < $vdd / 2.0} {
        error [format "the write does not end with 1 on Q, Q less QB %.1f mV" [expr {1000 * $last}]]
    }
    set t10 [crossing_time $rows 1 [expr {0.1 * $vdd}] rise $write_start]
    set t90 [crossing_time $rows 1 [expr {0.9 * $vdd}] rise $t10]

    # Each source's current flows into its positive terminal, so the power
    # that it gives is minus its voltage times its current.
    set power [lmap row $rows {
        lassign $row time q qb supply bl bl_current blb blb_current
        list $time [expr {-$vdd * $supply}] [expr {-$bl * $bl_current - $blb * $blb_current}] [expr {-$supply}]
    }]
    set end [expr {$write_start + $write_cycle}]
    set supply [integral $power 1 $write_start $end]
    set bitlines [integral $power 2 $write_start $end]
    set energy [expr {$supply + $bitlines}]
    return [dict create write_time_ps [expr {1e12 * ($t90 - $t10)}] \
        write_power_uw [expr {1e6 * $energy / $write_cycle}] \
        write_energy_fj [expr {1e15 * $energy}] \
        supply_energy_fj [expr {1e15 * $supply}] bitline_energy_fj [expr {1e15 * $bitlines}] \
        supply_current_ua [expr {1e6 * $supply / $vdd / $write_cycle}] \
        supply_peak_ua [expr {1e6 * [peak $power 3 $write_start $end]}]]
}

# The write bench's figures. The average supply current must be drawn from
# VDD, and the peak is never below it.
proc mold::measure::write_figures {rows vdd} {
    set figures [write $rows $vdd]
    if {[dict get $figures supply_current_ua] <= 0} {
        error [format "the average supply current of the write, %.3f uA, is not drawn from VDD" \
            [dict get $figures supply_current_ua]]
    }
    return [dict filter $figures key write_time_ps write_power_uw supply_current_ua supply_peak_ua]
}

# Standby current of both stored values from the leakage records, in pA.
# Each operating point must hold its intended value; the larger current is
# reported.
proc mold::measure::leakage {text vdd} {
    set currents {}
    foreach record [records $text leakage] {
        set state [number $record state "a leakage record"]
        if {$state ni {0 1}} {
            error "a leakage record holds the state '$state'"
        }
        set what "the leakage point holding $state"
        set difference [expr {[number $record q $what] - [number $record qb $what]}]
        if {($state eq "1" && $difference < $vdd / 2.0) || ($state eq "0" && $difference > -$vdd / 2.0)} {
            error [format "%s does not hold it, Q less QB %.1f mV" $what [expr {1000 * $difference}]]
        }
        set current 0.0
        foreach source {supply bl blb rbl} {
            if {$source ne "rbl" || [dict exists $record rbl]} {
                set current [expr {$current - [number $record $source $what]}]
            }
        }
        dict set currents $state [expr {1e12 * $current}]
        if {[dict exists $record rbl]} {
            dict set read_bit_line $state [expr {-1e12 * [number $record rbl $what]}]
        }
    }
    if {[lsort [dict keys $currents]] ne {0 1}} {
        error "the log holds leakage records for the states {[dict keys $currents]}, both 0 and 1 expected"
    }
    set larger [expr {max([dict get $currents 0], [dict get $currents 1])}]
    if {$larger <= 0} {
        error "the standby current [format %.3f $larger] pA is not drawn from the supplies"
    }
    set result [dict create leakage_pa $larger leakage_one_pa [dict get $currents 1] leakage_zero_pa [dict get $currents 0]]

    # The 8T's read bit line leaks most through RPG when Q holds 0, with
    # RPD on below it.
    if {[info exists read_bit_line]} {
        if {![dict exists $read_bit_line 0] || ![dict exists $read_bit_line 1]} {
            error "the read bit line current is in the leakage record of one state only"
        }
        dict set result rbl_leakage_pa [dict get $read_bit_line 0]
    }
    return $result
}

# The read current of the 8T in uA: the current drawn from RBL with RWL and
# RBL at VDD and 0 on Q, so that RPD is on.
proc mold::measure::read_current {text vdd} {
    set found [records $text read]
    if {[llength $found] != 1} {
        error "the log holds [llength $found] read records, one expected"
    }
    set record [lindex $found 0]
    set what "the read point"
    set difference [expr {[number $record q $what] - [number $record qb $what]}]
    if {$difference > -$vdd / 2.0} {
        error [format "%s does not hold 0 on Q, Q less QB %.1f mV" $what [expr {1000 * $difference}]]
    }
    set current [expr {-1e6 * [number $record rbl $what]}]
    if {$current <= 0} {
        error [format "the read current %.4f uA does not flow from RBL into the cell" $current]
    }
    return [dict create read_current_ua $current]
}

# The retention voltage, in mV: the lowest supply of the grid from which the
# hold SNM stays above zero at every higher supply of the grid.
proc mold::measure::drv {text folder {prefix ""}} {
    set supplies {}
    foreach record [records $text drv] {
        lappend supplies [number $record supply "a drv record"]
    }
    if {[llength $supplies] < 3} {
        error "the log names [llength $supplies] supplies of the retention grid, at least 3 needed"
    }
    set margins {}
    foreach supply [lsort -real $supplies] {
        set forward [mold::snm::read_curve [file join $folder ${prefix}drv_${supply}_forward.dat]]
        set reverse [mold::snm::read_curve [file join $folder ${prefix}drv_${supply}_reverse.dat]]
        lappend margins [list $supply [mold::snm::margin $forward $reverse]]
    }
    if {[lindex $margins end 1] <= 0} {
        error "the cell holds no state at the highest supply of the grid, [lindex $margins end 0] V"
    }
    set lowest [lindex $margins end 0]
    foreach entry [lreverse [lrange $margins 0 end-1]] {
        lassign $entry supply margin
        if {$margin <= 0} {
            return [dict create drv_mv [expr {1000 * $lowest}]]
        }
        set lowest $supply
    }
    error "the cell still holds at the lowest supply of the grid, [lindex $margins 0 0] V"
}

# The read of one stored value from rows {time wl bl blb q0 qb0 ... q15
# qb15}: the bit line on the side storing 1 less the one on the side storing
# 0, at the delay after the wordline's 50 % point, and the time from that
# point to the first 100 mV, both in SI units. Every cell must hold its value
# at every sample, with at least VDD/2 between Q and QB at the first and the
# last, or the read fails.
proc mold::measure::column_read {rows vdd data} {
    variable column_rows
    variable column_accessed
    variable column_delay
    variable column_swing
    if {$data ni {0 1}} {
        error "the stored value '$data' is not 0 or 1"
    }
    for {set row 0} {$row < $column_rows} {incr row} {
        set stored [expr {$row == $column_accessed ? $data : 1 - $data}]
        set sense [expr {$stored ? 1 : -1}]
        set what "the cell of row $row, storing $stored in the read of $data"
        set q [expr {4 + 2 * $row}]
        foreach sample $rows {
            set margin [expr {$sense * ([lindex $sample $q] - [lindex $sample [expr {$q + 1}]])}]
            if {$margin <= 0} {
                error [format "%s flips at %.1f ps" $what [expr {1e12 * [lindex $sample 0]}]]
            }
        }
        foreach sample [list [lindex $rows 0] [lindex $rows end]] {
            set margin [expr {$sense * ([lindex $sample $q] - [lindex $sample [expr {$q + 1}]])}]
            if {$margin < $vdd / 2.0} {
                error [format "%s holds only %.1f mV between Q and QB at %.1f ps" \
                    $what [expr {1000 * $margin}] [expr {1e12 * [lindex $sample 0]}]]
            }
        }
    }

    # differential as a column of its own: BL stays high when Q holds 1
    set sense [expr {$data ? 1 : -1}]
    set differential [lmap sample $rows {
        list [lindex $sample 0] [expr {$sense * ([lindex $sample 2] - [lindex $sample 3])}]
    }]
    set wordline [crossing_time $rows 1 [expr {$vdd / 2.0}] rise]
    set at [expr {$wordline + $column_delay}]
    if {[lindex $rows end 0] < $at} {
        error [format "the data end at %.1f ps, before %.1f ps, 1 ns after the wordline's 50 %% point" \
            [expr {1e12 * [lindex $rows end 0]}] [expr {1e12 * $at}]]
    }
    set value [value_at $differential 1 $at]
    if {[catch {crossing_time $differential 1 $column_swing rise $wordline} reached]} {
        error [format "the differential of the read of %s never reaches %.0f mV after the wordline's 50 %% point" \
            $data [expr {1000 * $column_swing}]]
    }
    return [list $value [expr {$reached - $wordline}]]
}

# The read current in A that the column draws into its VSS port in the run
# with both bit lines held at VDD, at the delay after the wordline's 50 %
# point, when the currents of the wordline's rise and of the dummy bit lines
# have settled. ngspice gives the current that flows out of the column into
# VSS as positive, through the 0 V source from VSS to ground.
proc mold::measure::column_current {rows vdd data} {
    variable column_fields
    variable column_delay
    set time [expr {[crossing_time $rows 1 [expr {$vdd / 2.0}] rise] + $column_delay}]
    set current [value_at $rows [expr {$column_fields - 1}] $time]
    if {$current <= 0} {
        error [format "the current into VSS in the held read of %s, %.3f uA, does not flow out of the column" \
            $data [expr {1e6 * $current}]]
    }
    return $current
}

# The column figures of both stored values: the smaller differential, the
# longer time to 100 mV and the larger current into VSS, in mV, ps and uA,
# and each value's differential.
proc mold::measure::column {folder vdd} {
    variable column_fields
    set figures {}
    foreach data {1 0} name {one zero} {
        set rows [mold::table::read [file join $folder column_$data.dat] $column_fields]
        lassign [column_read $rows $vdd $data] differential time
        dict set figures bl_diff_${name}_mv [expr {1000 * $differential}]
        dict set figures t_100mv_${name}_ps [expr {1e12 * $time}]
        set held [mold::table::read [file join $folder column_held_$data.dat] $column_fields]
        dict set figures current_${name}_ua [expr {1e6 * [column_current $held $vdd $data]}]
    }
    set smaller [expr {min([dict get $figures bl_diff_one_mv], [dict get $figures bl_diff_zero_mv])}]
    set longer [expr {max([dict get $figures t_100mv_one_ps], [dict get $figures t_100mv_zero_ps])}]
    set larger [expr {max([dict get $figures current_one_ua], [dict get $figures current_zero_ua])}]
    return [dict merge [dict create bl_diff_mv $smaller t_100mv_ps $longer read_current_ua $larger] \
        [dict filter $figures key bl_diff_*_mv]]
}

proc mold::measure::log {folder} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "the ngspice log $path does not exist"
    }
    return [mold::files::read $path]
}

# The named figures that a post script printed into post.log, "name =
# value" a line. A figure that is no number or is printed twice is refused.
proc mold::measure::posted {folder names} {
    set path [file join $folder post.log]
    if {![file isfile $path]} {
        error "the post log $path does not exist"
    }
    set figures {}
    foreach line [split [mold::files::read $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[mold::table::fault $value] ne ""} {
                error "$path: $name '$value' is not a number"
            }
            if {[dict exists $figures $name]} {
                error "$path gives $name twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }
    return $figures
}

# The figures of one bench from the files of its run folder, as its post
# script prints them.
proc mold::measure::bench {name folder vdd} {
    variable benches
    switch -- $name {
        snm {
            return [mold::snm::figures $folder]
        }
        write_trip {
            set bl [mold::table::read [file join $folder write_trip.dat] 3]
            set blb [mold::table::read [file join $folder write_trip_blb.dat] 3]
            return [mold::trip::both_sides $bl $blb $vdd]
        }
        qcrit {
            return [dict filter [qcrit [log $folder] $vdd] key qcrit_fc]
        }
        write {
            set rows [mold::table::read [file join $folder write.dat] 8]
            return [write_figures $rows $vdd]
        }
        leakage {
            return [dict filter [leakage [log $folder] $vdd] key leakage_pa]
        }
        drv {
            return [drv [log $folder] $folder]
        }
        column {
            return [column $folder $vdd]
        }
        pattern {
            return [mold::pattern::figures $folder $vdd]
        }
    }
    error "no bench named '$name'; the benches are [join $benches {, }]"
}
