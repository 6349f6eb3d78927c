namespace eval mold::select {
    variable required {beta read_snm_mv qcrit_fc write_time_ps write_power_uw}

    # The columns that make up a sizing, where the table has them. A
    # candidate is one full sizing; only the conditions vary within it.
    variable sizing_columns {beta pu wpg_um l_um wread_um}

    # The columns that name a point, which can never be left empty.
    variable point_columns {corner beta pu wpg_um wpd_um wpu_um l_um wread_um vdd_v temp_c}

    # the cell of the run, which sets the sizing of a candidate
    variable cell sram6t

    # The guard band of the read SNM guarantee rows, in mV.
    variable guard_band 10.0
    variable guarantee_vdd 1.08
    variable process_corners {tt ss ff sf fs}
}

# A results table: a header of column names, then one row per point, with
# comma-separated fields. Lines that start with # are comments. The columns
# that must be there default to those of the selector. Every field but the
# corner is a finite number. A comment line "# empty means not measured:"
# followed by column names lets those columns hold empty fields, which are
# read as "" and make their point infeasible.
proc mold::select::read_table {path {needed ""}} {
    variable required
    variable point_columns
    if {$needed eq ""} {
        set needed $required
    }
    if {![file isfile $path]} {
        error "results file $path does not exist"
    }
    set lines {}
    set unmeasured {}
    set number 0
    foreach line [split [mold::files::read $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^#\s*empty means not measured:(.*)$} $line -> names]} {
            foreach name [regexp -all -inline {[^\s,]+} $names] {
                dict set unmeasured $name $number
            }
        } elseif {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines [list $number $line]
        }
    }
    if {[llength $lines] < 2} {
        error "results file $path holds no rows"
    }
    set header [lmap name [split [lindex $lines 0 1] ,] {string trim $name}]
    foreach name $needed {
        if {$name ni $header} {
            error "results file $path has no column $name"
        }
    }
    dict for {name number} $unmeasured {
        if {$name ni $header} {
            error "$path line $number: there is no column $name to be not measured"
        }
        if {$name in $point_columns} {
            error "$path line $number: $name names the point and must always be given"
        }
    }

    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number line
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields under a header of [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            if {$field eq ""} {
                if {![dict exists $unmeasured $name]} {
                    error "$path line $number: $name is empty, and the file does not declare it not measured"
                }
            } elseif {$name ne "corner"} {
                set fault [mold::table::fault $field]
                if {$fault ne ""} {
                    error "$path line $number: $name '$field' $fault"
                }
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# Every sizing of the table must lie in the range that mold leaf draws,
# since the pick is drawn and -pick area reads the drawing's plan.
proc mold::select::check_sizes {rows path} {
    set index 0
    foreach row $rows {
        incr index
        foreach {column option unit} {beta -beta {} pu -pu {} wpg_um -wpg um l_um -l um wread_um -wread um} {
            if {![dict exists $row $column]} {
                continue
            }
            set value [dict get $row $column]$unit
            if {[catch {mold::options::check $option [mold::sizing::range_row $option] $value} message]} {
                error "$path, data row $index: $column: [string range $message [string length "$option: "] end]"
            }
        }
    }
}

proc mold::select::key {row} {
    variable sizing_columns
    set key {}
    foreach name $sizing_columns {
        if {[dict exists $row $name]} {
            lappend key $name [expr {double([dict get $row $name])}]
        }
    }
    return $key
}

# The worst condition of each candidate: the smallest Qcrit and read SNM,
# the largest write time and write power. A figure that was not measured
# counts as the worst value there is, and a point with any field not
# measured marks its candidate unmeasured.
proc mold::select::worst {rows} {
    set worst {}
    foreach row $rows {
        set key [key $row]
        set complete [expr {"" ni [dict values $row]}]
        foreach {name unmeasured} {qcrit_fc -Inf read_snm_mv -Inf write_time_ps Inf write_power_uw Inf} {
            if {[dict get $row $name] eq ""} {
                dict set row $name $unmeasured
            }
        }
        if {![dict exists $worst $key]} {
            dict set worst $key [dict create qcrit_fc Inf write_time_ps -Inf write_power_uw -Inf read_snm_mv Inf]
        }
        set figures [dict get $worst $key]
        foreach {name pick} {qcrit_fc min read_snm_mv min write_time_ps max write_power_uw max} {
            dict set figures $name [tcl::mathfunc::$pick [dict get $figures $name] [dict get $row $name]]
        }
        dict set worst $key $figures
        if {!$complete} {
            dict set worst $key unmeasured 1
        }
    }
    return $worst
}

# The candidates that meet each constraint at their worst condition, as
# three sets, and their intersection. No column is taken to be monotonic.
proc mold::select::feasible {rows qmin tmax pmax} {
    set worst [worst $rows]
    set charge {}
    set time {}
    set power {}
    dict for {key figures} $worst {
        if {[dict exists $figures unmeasured]} {
            continue
        }
        if {[dict get $figures qcrit_fc] >= $qmin} {
            lappend charge $key
        }
        if {[dict get $figures write_time_ps] <= $tmax} {
            lappend time $key
        }
        if {[dict get $figures write_power_uw] <= $pmax} {
            lappend power $key
        }
    }
    set all {}
    foreach key $charge {
        if {$key in $time && $key in $power} {
            lappend all $key
        }
    }
    return [dict create worst $worst charge $charge time $time power $power all [lsort -command compare $all]]
}

proc mold::select::compare {a b} {
    foreach {name x} $a {name y} $b {
        if {$x < $y} {
            return -1
        } elseif {$x > $y} {
            return 1
        }
    }
    return 0
}

# The betas of a list of candidates, in the order given.
proc mold::select::betas {keys} {
    return [lmap key $keys {mold::format::number [dict get $key beta]}]
}

# The full sizing of a candidate, with the defaults of mold leaf where the
# table has no column.
proc mold::select::sizing {key} {
    variable cell
    set options [list -beta [dict get $key beta]]
    foreach {name option unit} {pu -pu "" wpg_um -wpg um l_um -l um wread_um -wread um} {
        if {[dict exists $key $name]} {
            lappend options $option [mold::format::number [dict get $key $name]]$unit
        }
    }
    return [mold::sizing::size [dict merge [mold::sizing::defaults $cell] $options] $cell]
}

# The drawn area of a candidate in um2, from the plan of the drawing code,
# or for a cell without leaves from the estimate of its floorplan.
proc mold::select::area {key} {
    lassign [mold::leaf::extent [sizing $key]] width height
    return [expr {$width * $height}]
}

# The pick among the feasible candidates: the largest worst-case read SNM,
# or the smallest drawn cell. Ties go to the smaller sizing.
proc mold::select::pick {selection how} {
    set best {}
    set best_value {}
    foreach key [dict get $selection all] {
        switch -- $how {
            snm {
                set value [expr {-[dict get $selection worst $key read_snm_mv]}]
            }
            area {
                set value [area $key]
            }
            default {
                error "-pick: '$how' is not snm or area"
            }
        }
        if {$best eq "" || $value < $best_value - 1e-9} {
            set best $key
            set best_value $value
        }
    }
    return $best
}

# The points of the pick at one process corner and 1.08 V, on which its
# read SNM guarantee rests.
proc mold::select::guarantee_points {rows key process} {
    variable guarantee_vdd
    foreach name {corner vdd_v temp_c} {
        if {![dict exists [lindex $rows 0] $name]} {
            error "the results have no column $name, so no read SNM guarantee can be written; select on sweep results"
        }
    }
    set points {}
    foreach row $rows {
        if {[key $row] eq $key && [dict get $row corner] eq "mos_$process"
            && abs([dict get $row vdd_v] - $guarantee_vdd) < 1e-6} {
            lappend points $row
        }
    }
    if {[llength $points] == 0} {
        error "the results hold no point of the pick at mos_$process and $guarantee_vdd V"
    }
    return $points
}

# The guarantee rows: at each process corner, the picked sizing's worst read
# SNM over temperature at 1.08 V, less the guard band.
proc mold::select::guarantees {rows key} {
    variable guard_band
    variable process_corners
    set guarantees {}
    foreach process $process_corners {
        set values [lmap row [guarantee_points $rows $key $process] {dict get $row read_snm_mv}]
        dict set guarantees $process [expr {[tcl::mathfunc::min {*}$values] - $guard_band}]
    }
    return $guarantees
}

# The temperatures of each guarantee row, those at which the pick was swept
# at the process corner and 1.08 V, lowest first. signoff judges the row
# there alone, since the selector promised nothing elsewhere.
proc mold::select::guarantee_temperatures {rows key} {
    variable process_corners
    set temperatures {}
    foreach process $process_corners {
        set swept [lsort -real -unique [lmap row [guarantee_points $rows $key $process] {dict get $row temp_c}]]
        dict set temperatures $process [lmap temp $swept {mold::format::number $temp}]
    }
    return $temperatures
}

# The project's rows of the pick: the read SNM guarantees and the user's
# constraints, measured on the extracted cell at the swept conditions. The
# conditions hold the swept supplies and temperatures, and under guarantee
# the temperatures of each guarantee row.
proc mold::select::rows_text {guarantees constraints conditions} {
    variable cell
    set lines [list "# Written by mold select; do not edit. The read SNM rows hold the picked sizing" \
        "# to its worst swept read SNM at 1.08 V less 10 mV, and the constraint rows hold" \
        "# the extracted cell to the constraints that the sizing was selected for." ""]
    dict for {process value} $guarantees {
        lappend lines {[[spec]]} "name = \"read_snm_guarantee_$process\"" \
            "about = \"read SNM that the sizing promised at $process, its worst swept value over temperature at 1.08 V less 10 mV\"" \
            {figure = "snm.read_snm_mv"} "cell = \"${cell}_bitcell\"" "min = [format %.1f $value]" {unit = "mV"} \
            "corners = \[\"${process}_1v08\"\]" "reason = \"the selector guarantees each process corner at 1.08 V\"" \
            "at = {temp = \[[join [dict get $conditions guarantee $process] {, }]\]}" ""
    }
    set corners [join [lmap process [dict keys $guarantees] {string cat "\"${process}_1v08\""}] ", "]
    set at "at = {vdd = \[[join [dict get $conditions vdd] {, }]\], temp = \[[join [dict get $conditions temp] {, }]\]}"
    foreach {name figure bound value unit about} [list \
        qcrit_constraint qcrit.qcrit_fc min [dict get $constraints qmin] fC "critical charge that the sizing was selected for" \
        write_time_constraint write.write_time_ps max [dict get $constraints tmax] ps "write time that the sizing was selected for" \
        write_power_constraint write.write_power_uw max [dict get $constraints pmax] uW "write power that the sizing was selected for"] {
        lappend lines {[[spec]]} "name = \"$name\"" "about = \"$about\"" "figure = \"$figure\"" \
            "cell = \"${cell}_bitcell\"" "$bound = [mold::format::number $value]" "unit = \"$unit\"" \
            "corners = \[$corners\]" "reason = \"the constraint holds at every swept process corner, supply and temperature\"" \
            $at ""
    }
    return [join $lines \n]
}

proc mold::select::chosen_text {key constraints how results} {
    set size [sizing $key]
    return [join [list \
        "# Written by mold select from $results; do not edit." \
        "# constraints: Qcrit at least [mold::format::number [dict get $constraints qmin]] fC, write time at most [mold::format::number [dict get $constraints tmax]] ps, write power at most [mold::format::number [dict get $constraints pmax]] uW; pick $how" \
        "set beta [mold::format::number [dict get $size beta]]" \
        "set pu [mold::format::number [dict get $size ratio_pu]]" \
        "set wpg [mold::units::format_um [dict get $size pg]]um" \
        "set l [mold::units::format_um [dict get $size length]]um" \
        {*}[expr {[dict exists $size wread] ? [list "set wread [mold::units::format_um [dict get $size wread]]um"] : ""}]] \n]\n
}

# Files that belong together, given as path and text. Each text goes to a
# temporary file in its target's folder, and the temporary files replace
# their targets only once all are complete, so that a failed write leaves
# every target as it was. The folders are checked first as well, because
# root writes into a folder without write bits where a user could not.
proc mold::select::write_together {files} {
    # target folders
    foreach {path text} $files {
        set folder [file dirname $path]
        if {![file isdirectory $folder]} {
            error "cannot write $path: $folder is not a folder"
        }
        if {![file writable $folder]} {
            error "cannot write $path: the folder $folder is not writable"
        }
        if {[file exists $path] && ![file isfile $path]} {
            error "cannot write $path: it is not a regular file"
        }
    }

    # temporary files, then the renames
    set temporary {}
    try {
        foreach {path text} $files {
            set name [file join [file dirname $path] .[file tail $path].[pid]]
            lappend temporary $name
            set channel [open $name w]
            try {
                puts -nonewline $channel $text
            } finally {
                close $channel
            }
        }
        foreach {path text} $files name $temporary {
            file rename -force $name $path
        }
    } on error {message options} {
        file delete {*}$temporary
        return -options $options "cannot write $path: $message"
    }
}

# The constraints in fC, ps and uW, converted exactly from any prefix.
proc mold::select::constraints {options} {
    return [dict create \
        qmin [mold::units::parse -qmin [dict get $options -qmin] C 3fC f] \
        tmax [mold::units::parse -tmax [dict get $options -tmax] s 200ps p] \
        pmax [mold::units::parse -pmax [dict get $options -pmax] W 20uW u]]
}

# A query prints the feasible set and the pick and writes nothing. Only
# -choose writes the chosen sizing and its rows, and only from sweep results,
# whose corners the guarantee rows need.
proc mold::select {args} {
    set options [mold::options::parse select $args]
    set cell [dict get $options -cell]
    set mold::select::cell $cell
    foreach {name value} [list -pick [mold::cells::get $cell pick] \
            -results build/[mold::sweep::folder_name sweep $cell]/results.csv \
            -chosen [mold::cells::get $cell sizing_file] -rows [mold::cells::get $cell rows_file]] {
        if {[dict get $options $name] eq ""} {
            dict set options $name $value
        }
    }
    set choose [dict get $options -choose]
    set constraints [mold::select::constraints $options]
    set how [dict get $options -pick]
    set results [dict get $options -results]
    set rows [mold::select::read_table $results]
    set wread [expr {"-wread" in [mold::cells::get $cell sizing]}]
    if {$wread != [dict exists [lindex $rows 0] wread_um]} {
        error "$results [expr {$wread ? "has no column wread_um, which a sizing of $cell holds" : "has a column wread_um, which a sizing of $cell does not hold"}]"
    }
    mold::select::check_sizes $rows $results
    if {$choose} {
        foreach name {corner vdd_v temp_c} {
            if {![dict exists [lindex $rows 0] $name]} {
                error "-choose: $results has no column $name; the chosen sizing is written only from the results of mold sweep"
            }
        }
    }
    set selection [mold::select::feasible $rows {*}[dict values $constraints]]

    # table of the candidates
    set sizing_names [expr {$wread ? {beta pu wpg_um l_um wread_um} : {beta pu wpg_um l_um}}]
    set sizing_format [expr {$wread ? "%-5s %-4s %-7s %-6s %-8s" : "%-5s %-4s %-7s %-6s"}]
    puts [format "$sizing_format %9s %9s %9s %9s %9s  %s" {*}$sizing_names read_mv qcrit_fc write_ps power_uw area_um2 meets]
    dict for {key figures} [dict get $selection worst] {
        set meets {}
        foreach {set word} {charge Q time T power P} {
            if {$key in [dict get $selection $set]} {
                lappend meets $word
            }
        }
        set sizing [lmap name $sizing_names {
            expr {[dict exists $key $name] ? [mold::format::number [dict get $key $name]] : "-"}
        }]
        puts [format "$sizing_format %9.1f %9.2f %9.1f %9.2f %9.4f  %s" {*}$sizing \
            [dict get $figures read_snm_mv] [dict get $figures qcrit_fc] \
            [dict get $figures write_time_ps] [dict get $figures write_power_uw] \
            [mold::select::area $key] [join $meets ""]]
    }

    set chosen [dict get $options -chosen]
    if {[llength [dict get $selection all]] == 0} {
        puts "feasible beta: none"
        if {$choose} {
            error "no sizing meets the constraints; $chosen is left as it was"
        }
        return
    }
    puts "feasible beta: [mold::select::betas [dict get $selection all]]"
    set key [mold::select::pick $selection $how]
    set size [mold::select::sizing $key]
    set description "beta [mold::format::number [dict get $size beta]], pu [mold::format::number [dict get $size ratio_pu]],\
        wpg [mold::units::format_um [dict get $size pg]] um, l [mold::units::format_um [dict get $size length]] um"
    if {[dict exists $size wread]} {
        append description ", wread [mold::units::format_um [dict get $size wread]] um"
    }
    append description ", [format %.4f [mold::select::area $key]] um2"
    if {!$choose} {
        puts "pick ($how): $description"
        return
    }
    set guarantees [mold::select::guarantees $rows $key]
    set conditions [dict create \
        vdd [lsort -real -unique [lmap row $rows {dict get $row vdd_v}]] \
        temp [lsort -real -unique [lmap row $rows {dict get $row temp_c}]]]
    dict set conditions guarantee [mold::select::guarantee_temperatures $rows $key]
    mold::select::write_together [list \
        $chosen [mold::select::chosen_text $key $constraints $how $results] \
        [dict get $options -rows] [mold::select::rows_text $guarantees $constraints $conditions]]
    puts "pick ($how): $description; written to $chosen and [dict get $options -rows]"
    return
}
