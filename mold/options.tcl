namespace eval mold::options {
    # The ranges of the physical options and of the array's size, shared by
    # every command. beta, pu, wpg and l bound what the leaf generator
    # draws, wread starts at the kit's least width, vdd is the rating of the kit's lv devices and temp the range
    # of the kit's models.
    variable ranges {
        beta {1 3}
        pu {1 2}
        wpg {0.15 0.40}
        l {0.13 0.20}
        wread {0.15 0.40}
        vdd {1.0 1.5}
        temp {-40 125}
        rows {2 64}
        cols {1 64}
    }

    variable commands {
        leaf "draws the bitcell, edge, strap and edge row leaves of one sizing and writes their schematics"
        tile "tiles the drawn leaves into an array and writes its GDS, netlist, LEF and Verilog model"
        sweep "simulates every combination of sizing and condition on the schematic"
        select "finds the sizings that meet the constraints and, with -choose, records the pick"
        mc "simulates read SNM, hold SNM and write trip of one sizing over mismatch"
        signoff "runs signoff run on a configuration as it is and writes the datasheet of its report"
        datasheet "writes the datasheet of the block from a report of signoff run"
    }

    # Each row is the option, its kind, default, range, unit and meaning. A
    # kind in the plural takes a list, each element checked alone. A range
    # is {least most}, inclusive, with an empty end unbounded, the name of
    # a shared range above, or the words of a choice.
    variable tables {
        leaf {
            -cell cell sram6t {} {} "cell to draw; for sram8t, whose leaves are not drawn yet, only the bitcell schematic is written"
            -beta number {} beta {} "ratio of the PD width to the PG width; without it the whole sizing comes from -chosen"
            -pu number {} pu {} "ratio of the PU width to the PG width"
            -wpg measure {} wpg um "width of PG"
            -l measure {} l um "channel length of every device"
            -wread measure {} wread um "width of RPD and RPG, sram8t only"
            -kit choice ihp-sg13g2 {ihp-sg13g2} {} "kit to draw for"
            -chosen path {} {} {} "sizing file read without -beta, by default the cell's in sizing/ of the project"
            -build path build {} {} "build folder"
        }
        tile {
            -cell cell sram6t {} {} "cell to tile; sram8t has no leaves yet"
            -rows whole 16 rows {} "bitcell rows, an even number"
            -cols whole 16 cols {} "bitcell columns"
            -name name {} {} {} "array name, by default sram6t_colR, sram6t_arrayR or sram6t_arrayRxC"
            -build path build {} {} "build folder that holds the leaves and takes the array"
        }
        sweep {
            -cell cell sram6t {} {} "cell to size"
            -beta numbers {1 1.5 2 2.5 3} beta {} "ratios of the PD width to the PG width"
            -pu numbers 1 pu {} "ratios of the PU width to the PG width"
            -wpg measures 0.15um wpg um "widths of PG"
            -l measures 0.13um l um "channel lengths"
            -wread measures {} wread um "widths of RPD and RPG, sram8t only, by default 0.2um 0.3um 0.4um"
            -corners corners {mos_tt mos_ss mos_ff mos_sf mos_fs} {} {} "process corners of cornerMOSlv.lib"
            -vdd numbers {1.08 1.2 1.32} vdd V "supplies"
            -temp numbers {-40 27 125} temp C "temperatures"
            -rise measures {2ps 5ps} {0 {}} ps "rise times of the Qcrit pulses, paired with -fall"
            -fall measures {20ps 50ps} {0 {}} ps "fall times of the Qcrit pulses"
            -jobs whole {} {1 {}} {} "ngspice runs at a time, by default the core count"
            -build path build {} {} "build folder"
        }
        select {
            -cell cell sram6t {} {} "cell whose results are read and whose files -choose writes"
            -qmin measure 3fC {0 {}} fC "least critical charge"
            -tmax measure 200ps {0 {}} ps "largest write time"
            -pmax measure 20uW {0 {}} uW "largest write power"
            -results path {} {} {} "table of sweep results, by default build/sweep/results.csv for sram6t and build/sweep_sram8t/results.csv for sram8t"
            -pick choice {} {snm area} {} "largest worst read SNM or smallest drawn cell, by default snm for sram6t and area for sram8t"
            -choose flag 0 {} {} "write the pick to -chosen and its rows to -rows"
            -chosen path {} {} {} "sizing file that -choose writes, by default sizing/CELL.tcl"
            -rows path {} {} {} "signoff rows that -choose writes, by default signoff/selection.toml for sram6t and signoff/sram8t.selection.toml for sram8t"
        }
        mc {
            -cell cell sram6t {} {} "cell to sample"
            -beta number {} beta {} "ratio of the PD width to the PG width; without it the whole sizing comes from -chosen"
            -pu number {} pu {} "ratio of the PU width to the PG width"
            -wpg measure {} wpg um "width of PG"
            -l measure {} l um "channel length of every device"
            -wread measure {} wread um "width of RPD and RPG, sram8t only"
            -chosen path {} {} {} "sizing file read without -beta, by default the cell's in sizing/ of the project"
            -runs whole 40 {1 99999} {} "number of samples"
            -first whole 1 {1 99999} {} "number of the first sample"
            -seed whole 7 {0 21473} {} "seed of the run"
            -corner corner mos_tt {} {} "process corner, with its mismatch section"
            -vdd number 1.08 vdd V "supply"
            -temp number 27 temp C "temperature"
            -jobs whole {} {1 {}} {} "ngspice runs at a time, by default the core count"
            -build path build {} {} "build folder"
        }
        signoff {
            -cell cell sram6t {} {} "cell whose configuration and sizing are taken"
            -config path {} {} {} "configuration that signoff run takes, unchanged, by default signoff/CELL.toml"
            -out path {} {} {} "datasheet written from the report of the run, by default the cell's in doc/"
        }
        datasheet {
            -cell cell sram6t {} {} "cell whose configuration and sizing are taken"
            -report path {} {} {} "report of signoff run, with spec/values.csv and the files of mold signoff beside it, by default build/signoff/CELL/report.json"
            -config path {} {} {} "configuration that made the report, for its rows, limits and corners, by default signoff/CELL.toml"
            -chosen path {} {} {} "sizing of the cell, by default sizing/CELL.tcl"
            -pending path signoff/pending {} {} "the project's pending list, whose other rows the datasheet lists"
            -out path {} {} {} "datasheet, by default the cell's in doc/"
        }
    }
}

proc mold::options::table {command} {
    variable tables
    if {![dict exists $tables $command]} {
        error "unknown command '$command'; the commands are [join [dict keys $tables] {, }]"
    }
    set table {}
    foreach {name kind default range unit meaning} [dict get $tables $command] {
        dict set table $name [dict create kind $kind default $default range $range unit $unit meaning $meaning]
    }
    return $table
}

proc mold::options::defaults {command} {
    return [dict map {name row} [table $command] {dict get $row default}]
}

# The range of a row as {least most}, a choice's words or empty.
proc mold::options::bounds {row} {
    variable ranges
    set range [dict get $row range]
    if {[llength $range] == 1 && [dict exists $ranges $range]} {
        return [dict get $ranges $range]
    }
    return $range
}

proc mold::options::range_text {row} {
    set range [bounds $row]
    switch -- [dict get $row kind] {
        choice {
            return [join $range " or "]
        }
        corner - corners {
            return [join $mold::ngspice::corners ", "]
        }
        cell {
            return [join [mold::cells::names] " or "]
        }
        flag - path - name {
            return ""
        }
    }
    if {$range eq ""} {
        return ""
    }
    lassign $range least most
    if {$most eq "" && $least == 0 && [dict get $row kind] in {measure measures}} {
        set text "positive"
    } elseif {$most eq ""} {
        set text "$least or more"
    } else {
        set text "$least to $most"
    }
    return $text
}

# One value of an option, or an error naming the option, the value and
# what is expected.
proc mold::options::check {name row value} {
    set kind [string trimright [dict get $row kind] s]
    set unit [dict get $row unit]
    set example [lindex [dict get $row default] 0]
    switch -- $kind {
        number {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                set as [expr {$example eq "" ? "" : ", as in $example"}]
                error "$name: '$value' is not a number[expr {$unit eq "" ? "" : " in $unit"}]$as"
            }
            set number [expr {double($value)}]
        }
        measure {
            set example [expr {$example eq "" ? "1$unit" : $example}]
            set number [mold::units::parse $name $value [string range $unit 1 end] $example [string index $unit 0]]
        }
        whole {
            if {![regexp {^[0-9]+$} $value]} {
                error "$name: '$value' is not a whole number"
            }
            set number [scan $value %d]
        }
        choice {
            if {$value ni [bounds $row]} {
                error "$name: '$value' is not [range_text $row]"
            }
            return
        }
        corner {
            if {[catch {mold::ngspice::check_corner $value} message]} {
                error "$name: $message"
            }
            return
        }
        cell {
            mold::cells::get $value ports
            return
        }
        default {
            if {$value eq ""} {
                error "$name: the value is empty"
            }
            return
        }
    }

    # range
    set range [bounds $row]
    if {$range eq ""} {
        return
    }
    lassign $range least most
    if {$most eq "" && $least == 0 && $kind eq "measure"} {
        if {$number <= 0} {
            error "$name: $value is not positive"
        }
    } elseif {$number < $least || ($most ne "" && $number > $most)} {
        error "$name: $value is outside the range [string trim "[range_text $row] $unit"]"
    }
}

# Options of the form -name value, and flags, each checked against its row
# before any work. -h prints the table and ends the calling command there.
proc mold::options::parse {command arguments} {
    set table [table $command]
    set options [defaults $command]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set name [lindex $arguments $index]
        if {$name in {-h -help --help}} {
            puts [help $command]
            return -level 2 {}
        }
        if {![dict exists $table $name]} {
            error "unknown option $name; mold $command -h lists the options"
        }
        set row [dict get $table $name]
        if {[dict get $row kind] eq "flag"} {
            dict set options $name 1
            continue
        }
        if {$index + 1 == [llength $arguments]} {
            error "$name needs a value; mold $command -h lists the options"
        }
        set value [lindex $arguments [incr index]]

        # a list is checked element by element
        if {[string index [dict get $row kind] end] eq "s"} {
            if {[catch {llength $value} count]} {
                error "$name: '$value' is not a list"
            }
            if {$count == 0} {
                error "$name: the list is empty"
            }
            foreach element $value {
                check $name $row $element
            }
        } else {
            check $name $row $value
        }
        dict set options $name $value
    }
    return $options
}

proc mold::options::help {command} {
    variable commands
    set lines [list "mold $command: [dict get $commands $command]" ""]
    set rows [list {option default range unit meaning}]
    dict for {name row} [table $command] {
        set default [dict get $row default]
        if {[dict get $row kind] eq "flag"} {
            set default "off"
        } elseif {$default eq ""} {
            set default "-"
        }
        lappend rows [list $name $default [range_text $row] [dict get $row unit] [dict get $row meaning]]
    }
    set widths {0 0 0 0}
    foreach row $rows {
        foreach column {0 1 2 3} {
            lset widths $column [expr {max([lindex $widths $column], [string length [lindex $row $column]])}]
        }
    }
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    foreach row $rows {
        lappend lines [string trimright [format "$format  %s" {*}$row]]
    }
    if {$command eq "leaf"} {
        variable ranges
        set drawn [lmap name {beta pu wpg l} {string cat [lindex [dict get $ranges $name] 0] " to " [lindex [dict get $ranges $name] 1]}]
        lappend lines "" "mold leaf draws leaves clean in magic's rule check at every combination of beta [lindex $drawn 0], pu [lindex $drawn 1],\
            PG width [lindex $drawn 2] um and length [lindex $drawn 3] um, with widths on the 5 nm grid."
    }
    if {$command in {leaf mc}} {
        set defaults [mold::sizing::defaults sram8t]
        set text "With -beta, the sizing options not given take [join [dict values [dict filter $defaults key -pu -wpg -l]] {, }] for -pu, -wpg and -l"
        if {$command eq "mc"} {
            append text ", and [dict get $defaults -wread] for -wread of sram8t"
        }
        lappend lines "" "$text."
    }
    return [join $lines \n]
}

proc mold::options::usage {} {
    variable commands
    set lines [list "usage: mold COMMAND \[-option value ...\]" "" "commands:"]
    dict for {name text} $commands {
        lappend lines [format "  %-9s %s" $name $text]
    }
    lappend lines "" "mold COMMAND -h lists the options of a command with their defaults, ranges and units."
    return [join $lines \n]
}
