namespace eval mold::measure {
    # The write bench starts its 1 ns cycle when the wordline starts to rise.
    variable write_start 100e-12
    variable write_cycle 1e-9

    # Qcrit is resolved to this fraction of the charge.
    variable qcrit_resolution 0.01

    variable benches {snm write_trip qcrit write leakage drv}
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

# Write time and power from rows {time q qb i(vdd)} of a write of 1 into Q.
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

    # The supply's current flows into its positive terminal, so the power
    # that it gives is minus VDD times the current.
    set charge [integral $rows 3 $write_start [expr {$write_start + $write_cycle}]]
    set energy [expr {-$vdd * $charge}]
    return [dict create write_time_ps [expr {1e12 * ($t90 - $t10)}] \
        write_power_uw [expr {1e6 * $energy / $write_cycle}] \
        write_energy_fj [expr {1e15 * $energy}]]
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
        foreach source {supply bl blb} {
            set current [expr {$current - [number $record $source $what]}]
        }
        dict set currents $state [expr {1e12 * $current}]
    }
    if {[lsort [dict keys $currents]] ne {0 1}} {
        error "the log holds leakage records for the states {[dict keys $currents]}, both 0 and 1 expected"
    }
    set larger [expr {max([dict get $currents 0], [dict get $currents 1])}]
    if {$larger <= 0} {
        error "the standby current [format %.3f $larger] pA is not drawn from the supplies"
    }
    return [dict create leakage_pa $larger leakage_one_pa [dict get $currents 1] leakage_zero_pa [dict get $currents 0]]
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

proc mold::measure::log {folder} {
    set path [file join $folder run.log]
    if {![file isfile $path]} {
        error "the ngspice log $path does not exist"
    }
    return [mold::ngspice::read_file $path]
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
            set rows [mold::table::read [file join $folder write_trip.dat] 3]
            return [dict create write_trip_mv [expr {1000 * [mold::trip::write_trip $rows $vdd]}]]
        }
        qcrit {
            return [dict filter [qcrit [log $folder] $vdd] key qcrit_fc]
        }
        write {
            set rows [mold::table::read [file join $folder write.dat] 4]
            return [dict filter [write $rows $vdd] key write_time_ps write_power_uw]
        }
        leakage {
            return [dict filter [leakage [log $folder] $vdd] key leakage_pa]
        }
        drv {
            return [drv [log $folder] $folder]
        }
    }
    error "no bench named '$name'; the benches are [join $benches {, }]"
}
