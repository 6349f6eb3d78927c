namespace eval mold::pattern {
    # The pattern bench on sram6t_array8 writes the columns of pattern.dat in
    # this order: time, the word lines, BL and BLB of each column, then QB
    # of each cell row by row.
    variable rows 8
    variable columns 8

    # The bench's sense reads BL less BLB this long after the word line's
    # 50 % point, 2.7 times the slowest time to 100 mV of the column bench.
    variable strobe 300e-12

    # A read is right only with this differential in the direction of the
    # written bit, the limit of the bitline differential row, in V.
    variable sense 0.1
}

# The planned accesses in their order, each {cycle operation row phase}:
# the checkerboard written into every row and read back, then its inverse.
proc mold::pattern::sequence {} {
    variable rows
    set accesses {}
    set cycle 0
    foreach phase {0 1} {
        foreach operation {write read} {
            for {set row 0} {$row < $rows} {incr row} {
                lappend accesses [list $cycle $operation $row $phase]
                incr cycle
            }
        }
    }
    return $accesses
}

# The value on Q of a cell in a phase: the checkerboard, then its inverse.
proc mold::pattern::stored {row column phase} {
    return [expr {($row + $column + $phase) % 2}]
}

proc mold::pattern::wordline_column {row} {
    return [expr {1 + $row}]
}

proc mold::pattern::bitline_column {column} {
    variable rows
    return [expr {1 + $rows + 2 * $column}]
}

proc mold::pattern::node_column {row column} {
    variable rows
    variable columns
    return [expr {1 + $rows + 2 * $columns + $row * $columns + $column}]
}

# The value on Q that a cell holds before its first write, the inverse of
# the first pattern, so that every cell is written both ways.
proc mold::pattern::initial {row column} {
    return [expr {1 - [stored $row $column 0]}]
}

# The times at which a column rises or falls through a level, interpolated.
proc mold::pattern::crossings {samples column level {direction rise}} {
    set found {}
    set previous {}
    foreach sample $samples {
        set time [lindex $sample 0]
        set value [lindex $sample $column]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$direction eq "rise" ? ($v0 < $level && $value >= $level) : ($v0 > $level && $value <= $level)} {
                lappend found [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
            }
        }
        set previous [list $time $value]
    }
    return $found
}

# The index of the last sample at or before a time, by bisection.
proc mold::pattern::before {samples time} {
    set low 0
    set high [expr {[llength $samples] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $samples $middle 0] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# The values of some columns at a time inside the data, interpolated.
proc mold::pattern::values {samples time columns} {
    set index [before $samples $time]
    set first [lindex $samples $index]
    set second [lindex $samples [expr {min($index + 1, [llength $samples] - 1)}]]
    set t0 [lindex $first 0]
    set t1 [lindex $second 0]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    return [lmap column $columns {
        set v0 [lindex $first $column]
        expr {$v0 + ([lindex $second $column] - $v0) * $share}
    }]
}

# The cells whose state differs from the one last written, as QB reads it:
# QB under VDD/2 holds 1 on Q. Cells not yet written and the skipped row
# are left out.
proc mold::pattern::disturbed {samples time written vdd skipped} {
    variable rows
    variable columns
    set count 0
    for {set row 0} {$row < $rows} {incr row} {
        if {$row == $skipped} {
            continue
        }
        set wanted {}
        set nodes {}
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $written $row $column]} {
                lappend wanted [dict get $written $row $column]
                lappend nodes [node_column $row $column]
            }
        }
        foreach value [values $samples $time $nodes] expected $wanted {
            if {($value < $vdd / 2.0) != $expected} {
                incr count
            }
        }
    }
    return $count
}

# The strobe time of each access of the sequence, as {cycle time}, from the
# rises of the word lines. Each access must show as the rise of its own word
# line, with no other word line high at its strobe. An access missing from
# the data is an error, or where partial is set ends the list; one access
# too many is an error.
proc mold::pattern::strobes {samples vdd {partial 0}} {
    variable rows
    variable strobe
    set found {}
    set wordlines {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend wordlines [wordline_column $row]
        foreach time [crossings $samples [wordline_column $row] [expr {$vdd / 2.0}]] {
            lappend found [list $time $row]
        }
    }
    set found [lsort -real -index 0 $found]
    set end [lindex $samples end 0]
    set accesses [sequence]
    set strobes {}
    set index -1
    foreach access $accesses {
        lassign $access cycle operation row phase
        if {[incr index] >= [llength $found]} {
            if {$partial} {
                return $strobes
            }
            error [format "the data end at %.1f ps, before the %s of row %d in cycle %d" \
                [expr {1e12 * $end}] $operation $row $cycle]
        }
        lassign [lindex $found $index] rise raised
        if {$raised != $row} {
            error "cycle $cycle raises the word line of row $raised, not of row $row"
        }
        set at [expr {$rise + $strobe}]
        if {$at > $end} {
            if {$partial} {
                return $strobes
            }
            error [format "the data end at %.1f ps, before the strobe of the %s of row %d in cycle %d at %.1f ps" \
                [expr {1e12 * $end}] $operation $row $cycle [expr {1e12 * $at}]]
        }
        set high [lmap value [values $samples $at $wordlines] {expr {$value >= $vdd / 2.0}}]
        if {[lsearch -all $high 1] ne [list $row]} {
            error [format "at the strobe of cycle %d, %.1f ps, the word lines of rows {%s} are high, not row %d alone" \
                $cycle [expr {1e12 * $at}] [lsearch -all $high 1] $row]
        }
        lappend strobes $cycle $at
    }
    if {[llength $found] > [llength $accesses]} {
        lassign [lindex $found [llength $accesses]] rise row
        error [format "the word line of row %d rises at %.1f ps, after the %d accesses of the sequence" \
            $row [expr {1e12 * $rise}] [llength $accesses]]
    }
    return $strobes
}

# BL and BLB of every column at a time, in the order of the data.
proc mold::pattern::bitlines {samples time} {
    variable columns
    set lines {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines [bitline_column $column] [expr {[bitline_column $column] + 1}]
    }
    return [values $samples $time $lines]
}

# The time between a read and the next access at which every cell must
# hold what was last written: halfway from the fall of the read's word line
# to the next word line's rise.
proc mold::pattern::pause {samples vdd row after next} {
    foreach time [crossings $samples [wordline_column $row] [expr {$vdd / 2.0}] fall] {
        if {$time > $after && $time < $next} {
            return [expr {($time + $next) / 2.0}]
        }
    }
    error [format "the word line of row %d does not fall between its strobe at %.1f ps and the next access at %.1f ps" \
        $row [expr {1e12 * $after}] [expr {1e12 * $next}]]
}

# The figures and the sensed words of a run, from the rows of pattern.dat.
# A read bit is 1 or 0 where the differential reaches the sense level in
# that direction, and x where it does not. A run that lacks an access of
# the sequence gives no figures.
proc mold::pattern::judge {samples vdd} {
    variable columns
    variable strobe
    variable sense
    set accesses [sequence]
    set strobes [strobes $samples $vdd]
    set end [lindex $samples end 0]

    # reads against the written values, and the other rows at each read
    set written {}
    set read_errors 0
    set disturbed 0
    set smallest {}
    set words {}
    foreach access $accesses next [lrange $accesses 1 end] {
        lassign $access cycle operation row phase
        if {$operation eq "write"} {
            for {set column 0} {$column < $columns} {incr column} {
                dict set written $row $column [stored $row $column $phase]
            }
            continue
        }
        set at [dict get $strobes $cycle]
        set bits {}
        set levels [bitlines $samples $at]
        for {set column 0} {$column < $columns} {incr column} {
            lassign [lrange $levels [expr {2 * $column}] [expr {2 * $column + 1}]] bl blb
            set differential [expr {$bl - $blb}]
            if {$differential >= $sense} {
                set bit 1
            } elseif {$differential <= -$sense} {
                set bit 0
            } else {
                set bit x
            }
            append bits $bit
            set expected [dict get $written $row $column]
            if {$bit ne $expected} {
                incr read_errors
            }
            set margin [expr {$expected ? $differential : 0.0 - $differential}]
            if {$smallest eq "" || $margin < $smallest} {
                set smallest $margin
            }
        }
        lappend words [list $cycle $row $bits]
        incr disturbed [disturbed $samples $at $written $vdd $row]

        # Before the next pattern overwrites them, every row is checked, the
        # row just read too, since no later read reaches its cells.
        if {[lindex $next 1] eq "write"} {
            set rise [expr {[dict get $strobes [lindex $next 0]] - $strobe}]
            incr disturbed [disturbed $samples [pause $samples $vdd $row $at $rise] $written $vdd -1]
        }
    }

    # every cell at the end, the last row read too
    incr disturbed [disturbed $samples $end $written $vdd -1]

    set figures [dict create bit_errors [expr {$read_errors + $disturbed}] cycles [llength $accesses] \
        read_errors $read_errors disturbed_cells $disturbed min_differential_mv [expr {1000 * $smallest}]]
    return [list $figures $words]
}

# The words as the bench's sense read them, a line each.
proc mold::pattern::words_text {words} {
    set lines [lmap word $words {
        lassign $word cycle row bits
        format "cycle %d row %d bits %s" $cycle $row $bits
    }]
    return [join $lines \n]\n
}

# The figures of the pattern bench from its run folder. The sensed words go
# to pattern_reads.txt there, for the comparison with the Verilog model.
proc mold::pattern::figures {folder vdd} {
    variable rows
    variable columns
    set samples [mold::table::read [file join $folder pattern.dat] [expr {1 + $rows + 2 * $columns + $rows * $columns}]]
    lassign [judge $samples $vdd] figures words
    mold::files::write [file join $folder pattern_reads.txt] [words_text $words]
    return $figures
}

# The words of a text of "cycle K row R bits B" lines, as {cycle row bits},
# which must be the reads of the sequence in their order.
proc mold::pattern::parse_words {text what} {
    variable columns
    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^cycle (\[0-9\]+) row (\[0-9\]+) bits (\[01x\]{$columns})\$" [string trim $line] -> cycle row bits]} {
            error "$what line $number is not a read of $columns bits: '[string trim $line]'"
        }
        lappend words [list [scan $cycle %d] [scan $row %d] $bits]
    }
    set planned [lmap access [sequence] {
        lassign $access cycle operation row
        if {$operation ne "read"} {
            continue
        }
        list $cycle $row
    }]
    set given [lmap word $words {lrange $word 0 1}]
    if {$given ne $planned} {
        error "$what holds the reads {$given}, not the reads of the sequence {$planned}"
    }
    return $words
}

# The reads in which two lists of words differ, each as a line.
proc mold::pattern::differences {model circuit} {
    set found {}
    foreach one $model other $circuit {
        lassign $one cycle row bits
        if {$bits ne [lindex $other 2]} {
            lappend found "cycle $cycle row $row: the model reads $bits, the transistor-level run [lindex $other 2]"
        }
    }
    return $found
}
