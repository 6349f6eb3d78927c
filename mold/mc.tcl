namespace eval mold::mc {
    # Sample k of seed S runs with the ngspice seed S * stride + k, so that
    # every sample has a seed of its own. ngspice reads the seed as a signed
    # 32-bit number, which the largest seed and sample of the option table
    # keep within.
    variable stride 100000
    variable last_sample [lindex [mold::options::bounds [dict get [mold::options::table mc] -first]] 1]

    variable columns {sample seed read_snm_mv hold_snm_mv write_trip_mv}
    variable figures {read_snm_mv mV hold_snm_mv mV write_trip_mv mV}
}

proc mold::mc::defaults {} {
    return [mold::options::defaults mc]
}

proc mold::mc::whole {name text} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$name: '$text' is not a whole number"
    }
    return [scan $text %d]
}

proc mold::mc::sample_seed {seed sample} {
    variable stride
    return [expr {$seed * $stride + $sample}]
}

# The kit's section of the corner with mismatch, from the corner library.
proc mold::mc::section {corner library} {
    if {![file isfile $library]} {
        error "the corner library $library is missing"
    }
    set wanted ${corner}_mismatch
    foreach line [split [mold::files::read $library] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $wanted]} {
            return $name
        }
    }
    error "-corner: $library has no mismatch section $wanted for $corner"
}

# The options as mold::options::parse checked them, with the checks that
# join two options, all before the first simulation and before anything is
# written.
proc mold::mc::plan {options} {
    variable last_sample

    # counts and seed
    set runs [whole -runs [dict get $options -runs]]
    set first [whole -first [dict get $options -first]]
    if {$first + $runs - 1 > $last_sample} {
        error "-first and -runs: the last sample, [expr {$first + $runs - 1}], is beyond $last_sample"
    }
    set seed [whole -seed [dict get $options -seed]]

    # condition
    set corner [dict get $options -corner]
    set vdd [dict get $options -vdd]
    set temp [dict get $options -temp]
    set jobs [mold::sweep::jobs [dict get $options -jobs]]

    # sizing, in the range that the leaf draws
    set cell [dict get $options -cell]
    set names [concat [mold::cells::get $cell sizing] -chosen]
    mold::sizing::check_wread $cell [dict get $options -wread]
    set given [dict filter $options script {name value} {expr {$name in $names}}]
    set sizing [mold::sizing::resolve $given $cell]
    set size [mold::sizing::size [dict merge [mold::sizing::defaults $cell] $sizing] $cell]

    set root [mold::ngspice::kit_root]
    set section [section $corner [file join $root libs.tech ngspice models cornerMOSlv.lib]]

    # one deck for each sample
    set decks {}
    for {set sample $first} {$sample < $first + $runs} {incr sample} {
        dict set decks sample$sample [dict create $sample [dict create corner $corner section $section \
            size $size vdd [expr {double($vdd)}] temp [expr {double($temp)}] \
            sample $sample seed [sample_seed $seed $sample]]]
    }
    return [dict create jobs $jobs decks $decks size $size corner $corner section $section \
        vdd $vdd temp $temp seed $seed first $first runs $runs]
}

# The deck of one sample. The seed is an option of the circuit, so that the
# mismatch that ngspice draws when it reads the netlist is drawn again, the
# same, after each alterparam and reset.
proc mold::mc::deck {points root} {
    lassign $points index point
    set lines [list "* mold mc sample [dict get $point sample] at [dict get $point corner], seed [dict get $point seed]" \
        ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] [dict get $point section]" \
        ".options $mold::sweep::iterations" \
        ".options seed=[dict get $point seed]"]
    set cell [dict get $point size cell]
    lappend lines {*}[split [string trimright [mold::schematic::parameterised $cell]] \n]
    lappend lines {*}[split [mold::sweep::circuit $cell] \n]
    lappend lines .control "set num_threads=1" "set wr_singlescale"
    lappend lines {*}[mold::sweep::point_start $index $point] {*}[mold::sweep::static_block $index $point]
    lappend lines "echo mold: point $index done" .endc .end
    return [join $lines \n]\n
}

proc mold::mc::figures {folder index point text} {
    set figures [mold::snm::figures $folder p${index}_]
    set trip [mold::table::read [file join $folder p${index}_write_trip.dat] 5]
    set other [mold::table::read [file join $folder p${index}_write_trip_blb.dat] 3]
    dict set figures write_trip_mv [dict get [mold::trip::both_sides $trip $other [dict get $point vdd]] write_trip_mv]
    return $figures
}

proc mold::mc::row {point figures} {
    set row [list [dict get $point sample] [dict get $point seed]]
    foreach name {read_snm_mv hold_snm_mv write_trip_mv} {
        lappend row [format %.3f [dict get $figures $name]]
    }
    return $row
}

proc mold::mc::describe {point} {
    return "sample [dict get $point sample] seed [dict get $point seed]"
}

proc mold::mc::progress {figures} {
    return [format "read %.1f mV, hold %.1f mV, trip %.1f mV" [dict get $figures read_snm_mv] \
        [dict get $figures hold_snm_mv] [dict get $figures write_trip_mv]]
}

# Mean, standard deviation with the divisor n - 1, the mean less three of
# them, and the smallest value with its position, counted from 1; the first
# of equal smallest values is given. One value has no deviation.
proc mold::mc::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set result [dict create count $count mean $mean sigma "" mean_less_3sigma ""]
    if {$count > 1} {
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
        dict set result sigma $sigma
        dict set result mean_less_3sigma [expr {$mean - 3 * $sigma}]
    }
    set position 1
    set smallest [lindex $values 0]
    set index 0
    foreach value $values {
        incr index
        if {$value < $smallest} {
            set smallest $value
            set position $index
        }
    }
    dict set result minimum $smallest
    dict set result position $position
    return $result
}

proc mold::mc::summary {plan rows} {
    variable columns
    variable figures
    set size [dict get $plan size]
    set read [expr {[dict exists $size wread] ? ", wread [mold::units::format_um [dict get $size wread]] um" : ""}]
    set lines [list [format "%sbeta %s, pu %s, wpg %s um, l %s um%s, %s, %s V, %s C, seed %s, samples %d to %d" \
        [expr {[dict get $size cell] eq "sram6t" ? "" : "[dict get $size cell], "}] \
        [mold::format::number [dict get $size beta]] [mold::format::number [dict get $size ratio_pu]] \
        [mold::units::format_um [dict get $size pg]] [mold::units::format_um [dict get $size length]] $read \
        [dict get $plan section] [mold::format::number [dict get $plan vdd]] [mold::format::number [dict get $plan temp]] \
        [dict get $plan seed] [dict get $plan first] [expr {[dict get $plan first] + [dict get $plan runs] - 1}]]]
    set format "%-14s %-4s %9s %9s %12s %9s %7s"
    lappend lines [format $format figure unit mean sigma mean-3sigma minimum sample]
    foreach {name unit} $figures {
        set column [lsearch $columns $name]
        set statistics [statistics [lmap row $rows {lindex $row $column}]]
        set spread {}
        foreach key {sigma mean_less_3sigma} {
            set value [dict get $statistics $key]
            lappend spread [if {$value eq ""} {string cat -} {format %.2f $value}]
        }
        lappend lines [format $format $name $unit [format %.2f [dict get $statistics mean]] {*}$spread \
            [format %.2f [dict get $statistics minimum]] [lindex $rows [dict get $statistics position]-1 0]]
    }
    return [join $lines \n]\n
}

proc mold::mc {args} {
    set options [mold::options::parse mc $args]
    set plan [mold::mc::plan $options]
    set folder [mold::workers::folder "mold mc" [dict get $options -build] [mold::sweep::folder_name mc [dict get $options -cell]]]

    set run [mold::workers::run ::mold::mc mc $folder [dict get $plan jobs] [dict get $plan decks] $mold::mc::columns]
    set rows [dict get $run rows]
    set failures [dict get $run failures]
    if {[llength $failures]} {
        error "[llength $failures] of [dict get $run total] samples failed:\n[join $failures \n]\n[mold::workers::kept $folder [llength $rows] sample {results.csv summary.txt}]"
    }

    # the complete results and summary in place of the earlier ones
    set summary [mold::mc::summary $plan $rows]
    set results [file join $folder results.csv]
    mold::sweep::write_csv $results.new $mold::mc::columns $rows
    mold::files::write [file join $folder summary.txt.new] $summary
    mold::workers::complete $folder {results.csv summary.txt}
    puts -nonewline $summary
    puts "[llength $rows] samples in $results"
    return
}

# Counts of values in bins of the given width, each bin as {low count} and
# holding the values from low up to but not including low + width, from the
# bin of the smallest value to that of the largest.
proc mold::mc::histogram {values width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "the bin width '$width' is not a positive number"
    }
    set statistics [statistics $values]
    set first [expr {int(floor([dict get $statistics minimum] / $width))}]
    set last [expr {int(floor([tcl::mathfunc::max {*}$values] / $width))}]
    set counts [lrepeat [expr {$last - $first + 1}] 0]
    foreach value $values {
        set bin [expr {int(floor($value / $width)) - $first}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set bins {}
    set index $first
    foreach count $counts {
        lappend bins [list [expr {$index * $width}] $count]
        incr index
    }
    return $bins
}
