namespace eval mold::datasheet {
    # the files that mold signoff writes beside the report
    variable run_files {
        last_line last_line.txt
        commit commit.txt
        command command.txt
    }

    # the plots that doc/plots.tcl draws beside the datasheet, with titles
    variable plots {
        butterfly_typical.svg "Read and hold butterflies at tt, 1.2 V, 27 C"
        read_snm_beta.svg "Read SNM against beta at 1.08 V"
        mc_read_snm.svg "Read SNM over mismatch"
        column_read.svg "Column read at ss, 1.08 V, 125 C"
    }
}

# A value of a nested dict, or the default where it has none. expr's ?:
# would read a value such as a commit 12e4567 as a number.
proc mold::datasheet::get {dictionary default args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return $default
}

# A path as the datasheet shows it, from the project's root where it lies
# below it.
proc mold::datasheet::shown {path} {
    set path [file normalize $path]
    set prefix $mold::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# A number in at most five significant digits, as signoff's own table
# prints its figures, and never in exponent form.
proc mold::datasheet::number {value} {
    set text [format %.5g $value]
    if {[string match -nocase *e* $text]} {
        set text [mold::format::number $text]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc mold::datasheet::percent {value} {
    if {$value eq ""} {
        return "-"
    }
    if {abs($value) < 10} {
        return [number [format %.3g $value]]
    }
    return [format %.1f $value]
}

# A TOML file as a dict. Tcl has no TOML reader, so Python's tomllib reads
# it and hands it over as JSON.
proc mold::datasheet::read_toml {path} {
    package require json
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec $python -c $script $path 2>@1} text]} {
        error "$path cannot be read: [lindex [split [string trim $text] \n] end]"
    }
    return [json::json2dict $text]
}

# The configuration with every file that it includes, the included paths
# taken from the project's root as signoff takes them. Corners, benches and
# rows add up over the files.
proc mold::datasheet::read_config {path} {
    set merged [dict create corner {} bench {} spec {} library {}]
    set queue [list $path]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue file]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        set settings [read_toml $file]
        foreach key {corner bench spec} {
            if {[dict exists $settings $key]} {
                dict set merged $key [concat [dict get $merged $key] [dict get $settings $key]]
            }
        }
        if {[dict exists $settings library]} {
            dict set merged library [dict merge [dict get $merged library] [dict get $settings library]]
        }
        if {[dict exists $settings include]} {
            foreach include [dict get $settings include] {
                lappend queue [file join $mold::root $include]
            }
        }
    }
    foreach row [dict get $merged spec] {
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$path: the row [dict get $row name] has neither min nor max"
        }
    }
    return $merged
}

# The report of signoff run as a dict. A missing or garbled report stops
# the datasheet, since nothing in it could be trusted.
proc mold::datasheet::read_report {path} {
    package require json
    if {![file isfile $path]} {
        error "the report $path is missing"
    }
    set text [string trim [mold::files::read $path]]
    if {[string index $text 0] ne "\{" || [catch {json::json2dict $text} report]} {
        error "the report $path cannot be read as a report of signoff run"
    }
    if {[catch {dict size $report}] || ![dict exists $report verdict]} {
        error "the report $path cannot be read as a report of signoff run"
    }
    return $report
}

# The figures of spec/values.csv beside the report, as a dict of row to a
# list of {where value netlist}. signoff writes that table in the same run
# as the report. A table that is not there gives no figure at all.
proc mold::datasheet::read_values {path} {
    package require csv
    set values {}
    if {![file exists $path]} {
        return $values
    }
    set lines [split [mold::files::read $path] \n]
    if {[lrange [split [lindex $lines 0] ,] 0 2] ne {row where value}} {
        error "$path line 1: the header is not row,where,value"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        lassign $fields row where value unit netlist
        if {[llength $fields] < 3 || $row eq "" || $where eq ""
            || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path line $number: '$line' is not a row, a place and a number"
        }
        dict lappend values $row [list $where $value $netlist]
    }
    return $values
}

# The margin of one value to the bounds of a row, positive inside them,
# with the limit that gives it. bounds is {min LIMIT}, {max LIMIT} or both.
proc mold::datasheet::margin {bounds value} {
    set least {}
    foreach {kind limit} $bounds {
        set margin [expr {$kind eq "min" ? $value - $limit : $limit - $value}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $limit]
        }
    }
    return $least
}

# The least margin over figures given as {where value ...}: the margin, its
# percentage of the limit (empty for a limit of 0), and the place and value
# that give it.
proc mold::datasheet::least_margin {bounds figures} {
    set least {}
    foreach {where value} $figures {
        lassign [margin $bounds $value] margin limit
        if {$least eq "" || $margin < [dict get $least margin]} {
            set percent [expr {$limit == 0 ? "" : 100.0 * $margin / abs($limit)}]
            set least [dict create margin $margin percent $percent where $where value $value]
        }
    }
    return $least
}

proc mold::datasheet::bounds {row} {
    set bounds {}
    foreach kind {min max} {
        if {[dict exists $row $kind]} {
            lappend bounds $kind [dict get $row $kind]
        }
    }
    return $bounds
}

proc mold::datasheet::limit_text {row} {
    set unit [get $row "" unit]
    if {$unit ne ""} {
        set unit " $unit"
    }
    set parts {}
    foreach {kind limit} [bounds $row] {
        lappend parts "[dict get {min {at least} max {at most}} $kind] [number $limit]$unit"
    }
    return [join $parts " and "]
}

# The count of figures that make one corner's figure complete: every
# combination of the row's sweep, and every sample where each is judged.
proc mold::datasheet::expected {row} {
    set count 1
    if {[dict exists $row at]} {
        dict for {name list} [dict get $row at] {
            set count [expr {$count * [llength $list]}]
        }
    }
    if {[dict exists $row samples] && ![dict exists $row statistic]} {
        set count [expr {$count * [dict get $row samples]}]
    }
    return $count
}

# The sweep of a row at each corner, in words.
proc mold::datasheet::sweep_text {row} {
    set parts {}
    if {[dict exists $row at]} {
        dict for {name list} [dict get $row at] {
            lappend parts "$name [join $list {, }]"
        }
    }
    if {[dict exists $row samples]} {
        set text "[dict get $row samples] mismatch samples"
        if {[dict exists $row statistic]} {
            append text ", [dict get $row statistic]"
        }
        lappend parts $text
    }
    return [join $parts "; "]
}

# The status of a row as the report gives it: a binding row is an item of
# the spec check, a stretch row a note of it. Empty when the report lacks
# the row.
proc mold::datasheet::status {report row} {
    set name [dict get $row name]
    set spec {}
    if {[dict exists $report checks spec]} {
        set spec [dict get $report checks spec]
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        set notes [get $spec {} notes]
        foreach note $notes {
            if {[regexp {^stretch row (\S+), ([^:]+):} $note -> noted word] && $noted eq $name} {
                return $word
            }
        }
        return ""
    }
    set items [get $spec {} items]
    foreach item $items {
        if {[dict get $item name] ne $name} {
            continue
        }
        set status [dict get $item status]
        if {[dict exists $item pending]} {
            return "open, pending"
        }
        set words {pass met fail failed}
        return [get $words $status $status]
    }
    return ""
}

# One row of the datasheet: its limit, the worst figure at each of its
# corners or missing, the least margin or missing, and the status. A row
# that the report lacks is missing as a whole, and so is the least margin
# of a row with a missing figure, since the least of the rest may not be it.
proc mold::datasheet::row {config report values row} {
    set name [dict get $row name]
    set benches [lmap bench [dict get $config bench] {dict get $bench name}]
    set bounds [bounds $row]
    set layout [expr {[lindex [split [dict get $row figure] .] 0] ni $benches}]
    if {$layout} {
        set corners drawn
    } elseif {[dict exists $row corners]} {
        set corners [dict get $row corners]
    } else {
        set corners [lmap corner [dict get $config corner] {dict get $corner name}]
    }
    set result [dict create name $name limit [limit_text $row] status [status $report $row] \
        corners {} least {} netlist {}]
    set figure_key spec.$name
    set reported [get $report "" figures $figure_key]
    if {[dict get $result status] eq ""} {
        foreach corner $corners {
            dict set result corners $corner missing
        }
        return $result
    }

    # figures by corner, the first word of each place
    set found {}
    set netlists {}
    foreach entry [get $values {} $name] {
        lassign $entry where value netlist
        set corner drawn
        if {!$layout} {
            set corner [lindex [split $where " ,"] 0]
        }
        if {$corner ni $corners} {
            error "spec/values.csv gives $name at '$where', which is none of its corners [join $corners {, }]"
        }
        dict lappend found $corner $where $value
        if {$netlist ne "" && $netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    dict set result netlist [join $netlists ", "]

    # the worst at each corner, then the least over the corners
    set complete 1
    set worst {}
    foreach corner $corners {
        set figures [get $found {} $corner]
        if {[llength $figures] / 2 < ($layout ? 1 : [expected $row])} {
            dict set result corners $corner missing
            set complete 0
            continue
        }
        set least [least_margin $bounds $figures]
        dict set result corners $corner [dict get $least value]
        lappend worst [dict get $least where] [dict get $least value]
    }
    if {!$complete} {
        return $result
    }
    set least [least_margin $bounds $worst]
    if {$reported ne "" && [dict get $least value] != $reported} {
        error "the report gives $name as $reported, but the worst figure of spec/values.csv is\
            [dict get $least value] at [dict get $least where]; the two are not of one run"
    }
    dict set result least $least
    return $result
}

# The items of the report that failed and stand on the pending list, each
# {key reason}.
proc mold::datasheet::pending {report} {
    set name [get $report missing name]
    set rows {}
    if {![dict exists $report checks]} {
        return $rows
    }
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items]} {
            continue
        }
        foreach item [dict get $body items] {
            if {[dict exists $item pending]} {
                lappend rows [list $name:$check:[dict get $item name] [dict get $item pending]]
            }
        }
    }
    return $rows
}

# A file that mold signoff wrote beside the report, or missing.
proc mold::datasheet::run_file {folder name} {
    variable run_files
    set path [file join $folder [dict get $run_files $name]]
    if {![file isfile $path]} {
        return missing
    }
    set text [string trim [mold::files::read $path]]
    if {$text eq ""} {
        return missing
    }
    return $text
}

# The bits of an array by its name as mold tile gives it, or 0 for a cell
# that is no array.
proc mold::datasheet::array_bits {cell} {
    if {[regexp {_col([0-9]+)$} $cell -> rows]} {
        return $rows
    } elseif {[regexp {_array([0-9]+)x([0-9]+)$} $cell -> rows columns]} {
        return [expr {$rows * $columns}]
    } elseif {[regexp {_array([0-9]+)$} $cell -> rows]} {
        return [expr {$rows * $rows}]
    }
    return 0
}

proc mold::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

# The table of the rows given, a column for each corner that one of them
# uses, in the order of the configuration.
proc mold::datasheet::spec_table {config rows} {
    set columns {}
    foreach corner [concat [lmap corner [dict get $config corner] {dict get $corner name}] drawn] {
        foreach row $rows {
            if {[dict exists $row corners $corner]} {
                lappend columns $corner
                break
            }
        }
    }
    set lines {}
    foreach row $rows {
        set line [list [dict get $row name] [dict get $row limit]]
        foreach corner $columns {
            if {![dict exists $row corners $corner]} {
                lappend line ""
            } elseif {[dict get $row corners $corner] eq "missing"} {
                lappend line missing
            } else {
                lappend line [number [dict get $row corners $corner]]
            }
        }
        set least [dict get $row least]
        if {$least eq ""} {
            lappend line missing missing missing
        } else {
            lappend line [number [dict get $least margin]] [percent [dict get $least percent]] [dict get $least where]
        }
        set status [dict get $row status]
        if {$status eq ""} {
            set status missing
        }
        lappend line $status
        lappend lines $line
    }
    return [table [concat row limit $columns {{least margin} {% of limit} at status}] $lines]
}

# The datasheet as text.
proc mold::datasheet::text {config report values_path values report_path chosen pending_file {cell sram6t}} {
    variable plots
    set folder [file dirname $report_path]
    set name [get $report missing name]
    set figures [get $report {} figures]

    # the sign-off run
    set last_line [run_file $folder last_line]
    set verdict [dict get $report verdict]
    if {$last_line ne "missing" && ![string match "SIGNOFF $verdict*" $last_line]} {
        error "[file join $folder last_line.txt] reads '$last_line', but the report's verdict is $verdict; the two are not of one run"
    }
    set command [run_file $folder command]
    if {$command ne "missing"} {
        set command "`$command`"
    }
    set lines [list "# $name datasheet" ""]
    lappend lines "This page is generated; do not edit it. It is written by `mold datasheet` from [shown $report_path], and `make datasheet` writes it again\
        after a fresh run of signoff. The figures at each corner come from [shown $values_path], which the same run of\
        signoff wrote beside the report. A figure or row that the report lacks is written as missing." ""
    lappend lines "## Sign-off" ""
    lappend lines [table {item value} [list \
        [list command $command] \
        [list commit [run_file $folder commit]] \
        [list verdict $verdict]]] ""
    lappend lines "signoff ended its output with the line below." "" "    $last_line" ""

    # the cell
    set size [mold::sizing::size [mold::sizing::read $chosen $cell] $cell]
    lassign [mold::leaf::extent $size] width height
    set area_key ${cell}_bitcell.area_um2
    set area missing
    if {[dict exists $figures $area_key]} {
        set area [dict get $figures $area_key]
        if {abs($width * $height - $area) > 1e-6} {
            error "the report gives $area_key as $area, but the sizing of [shown $chosen] draws\
                [mold::units::format_um $width] x [mold::units::format_um $height] um; the report was made from another sizing"
        }
        set area "[number $area] um2"
    }
    # A cell without leaves has the estimate of its floorplan in place of
    # the drawn size.
    set drawn [expr {[llength [mold::cells::get $cell leaves]] > 0}]
    lappend lines "## Cell" ""
    if {$drawn} {
        lappend lines "The sizing is that of [shown $chosen], with every width on the 5 nm grid. The drawn width and height come\
            from the plan of the Magic drawing code and the area from the report." ""
    } else {
        lappend lines "The sizing is that of [shown $chosen], with every width on the 5 nm grid. The cell is not drawn yet, and\
            its width and height are the estimate of its floorplan in the Magic drawing code." ""
    }
    set quantities [list \
        [list "beta, PD width over PG width" [mold::format::number [dict get $size beta]]] \
        [list "pu, PU width over PG width" [mold::format::number [dict get $size ratio_pu]]] \
        [list "PG width" "[mold::units::format_um [dict get $size pg]] um"] \
        [list "PD width" "[mold::units::format_um [dict get $size pd]] um"] \
        [list "PU width" "[mold::units::format_um [dict get $size pu]] um"]]
    if {[dict exists $size wread]} {
        lappend quantities [list "RPD and RPG width" "[mold::units::format_um [dict get $size wread]] um"]
    }
    lappend quantities [list "channel length" "[mold::units::format_um [dict get $size length]] um"] \
        [list "[expr {$drawn ? "drawn" : "estimated"}] width x height" "[mold::units::format_um $width] x [mold::units::format_um $height] um"] \
        [list "area" $area]
    lappend lines [table {quantity value} $quantities] ""

    # Areas of the cells that signoff checked, and for an array the area
    # that each bit takes, its bits read from its name as mold tile gives it.
    set cells [get $config {} library cells]
    lappend lines "## Areas" ""
    lappend lines [table {cell area "area a bit"} [lmap cell $cells {
        set key $cell.area_um2
        set area missing
        set per_bit ""
        if {[dict exists $figures $key]} {
            set area "[number [dict get $figures $key]] um2"
            set bits [array_bits $cell]
            if {$bits} {
                set per_bit "[format %.2f [expr {[dict get $figures $key] / $bits}]] um2"
            }
        }
        list $cell $area $per_bit
    }]] ""

    # corners
    lappend lines "## Corners" ""
    lappend lines [table {corner process VDD temperature} [lmap corner [dict get $config corner] {
        list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C"
    }]] ""

    # the rows
    set entries {}
    set binding {}
    set stretch {}
    foreach row [dict get $config spec] {
        set entry [row $config $report $values $row]
        dict set entries [dict get $row name] $entry
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend stretch $entry
        } else {
            lappend binding $entry
        }
    }
    lappend lines "## Specification" ""
    lappend lines "Each figure is the worst that signoff judged at the corner, over the sweep or the samples of the row\
        there, and the column drawn holds a figure of the layout itself. The margin is the figure less the limit for\
        a least value and the limit less the figure for a greatest one, so that a negative margin lies outside the\
        limit. The least margin over the corners is given in the unit of the limit and in percent of it, at the place\
        named, and a limit of 0 has no percentage. A row with a missing figure has no least margin." ""
    lappend lines [spec_table $config $binding] ""
    if {[llength $stretch]} {
        lappend lines "### Stretch rows" "" "These rows are measured and printed, and gate nothing." ""
        lappend lines [spec_table $config $stretch] ""
    }
    lappend lines "### Rows" ""
    set described [lmap row [dict get $config spec] {
        set name [dict get $row name]
        set cell [get $row "" cell]
        set about [get $row "" about]
        list $name [dict get $row figure] $cell [sweep_text $row] [dict get $entries $name netlist] $about
    }]
    lappend lines [table {row figure cell {at each corner} netlist about} $described] ""

    # pending items
    lappend lines "## Pending items" ""
    set pending [pending $report]
    if {[llength $pending]} {
        lappend lines "These items of the report failed and stand on the pending list, which gives the reason." ""
        lappend lines [table {item reason} $pending]
    } else {
        lappend lines "No item of the report stands on the pending list."
    }

    # the project's other open rows
    set listed [lmap row $pending {lindex $row 0}]
    set others [lmap row [project_rows $pending_file] {
        if {[lindex $row 0] in $listed} continue
        set row
    }]
    lappend lines "" "## Open rows of the project" ""
    if {[llength $others]} {
        lappend lines "These rows of [shown $pending_file] name what is not built or not met yet besides the items above, each with its reason." ""
        lappend lines [table {row reason} $others]
    } else {
        lappend lines "[shown $pending_file] holds no other row."
    }

    # plots
    lappend lines "" "## Plots" ""
    lappend lines "`make datasheet` draws these with gnuplot after the sign-off run, and each caption names its run."
    foreach {file title} $plots {
        lappend lines "" "!\[$title\]($file)"
    }
    return [join $lines \n]\n
}

# The rows of the project's pending file, each {key reason}. A line that is
# no comment and no row stops the datasheet.
proc mold::datasheet::project_rows {path} {
    if {![file isfile $path]} {
        error "the pending file $path is missing"
    }
    set rows {}
    set number 0
    foreach line [split [mold::files::read $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number is no row of a key and its reason"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

proc mold::datasheet {args} {
    set options [mold::options::parse datasheet $args]
    set cell [dict get $options -cell]
    foreach {name value} [list -report build/signoff/$cell/report.json -config [mold::cells::get $cell signoff] \
            -chosen [mold::cells::get $cell sizing_file] -out [mold::cells::get $cell datasheet]] {
        if {[dict get $options $name] eq ""} {
            dict set options $name $value
        }
    }
    set report_path [dict get $options -report]
    set report [mold::datasheet::read_report $report_path]
    set config [mold::datasheet::read_config [dict get $options -config]]
    set values_path [file join [file dirname $report_path] spec values.csv]
    set values [mold::datasheet::read_values $values_path]
    set pending_file [dict get $options -pending]
    set text [mold::datasheet::text $config $report $values_path $values $report_path [dict get $options -chosen] $pending_file $cell]
    set out [dict get $options -out]
    mold::select::write_together [list $out $text]
    puts "datasheet: $out from $report_path"
    return
}
