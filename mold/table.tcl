namespace eval mold::table {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The rows of a file of numeric columns as ngspice's wrdata writes it, each
# as {line_number row}. Every row must hold exactly the given number of
# columns; what names the kind of file in the messages.
proc mold::table::parse {path columns what} {
    variable number_pattern
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $what $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $line_number: expected $columns numbers, found [llength $fields] fields"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path line $line_number: \"$field\" is not a number"
            }
            lappend row [scan $field %g]
        }
        lappend rows [list $line_number $row]
    }
    return $rows
}

proc mold::table::read {path columns {minimum_rows 3}} {
    set rows [lmap entry [parse $path $columns "data file"] {lindex $entry 1}]
    if {[llength $rows] < $minimum_rows} {
        error "data file $path holds [llength $rows] rows, fewer than $minimum_rows"
    }
    return $rows
}
