#!/usr/bin/env tclsh
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require mold

proc refuse {cause} {
    puts stderr "area row: $cause"
    exit 2
}

# The rows of the area table, each a dict of beta, pu, pg, length and
# area. Every row of the table under the header must hold seven numbers.
proc read_table {path} {
    if {![file isfile $path]} {
        refuse "the area table $path is missing"
    }
    set header "| beta | pu | PG width, um | length, um | width, um | height, um | area, um2 |"
    set rows {}
    set under 0
    set number 0
    foreach line [split [mold::files::read $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq $header} {
            set under 1
            continue
        }
        if {!$under || [string match {| ---*} $line]} {
            continue
        }

        # the first line that is no table row ends the table
        if {[string index $line 0] ne "|"} {
            if {[llength $rows]} {
                break
            }
            continue
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 7} {
            refuse "$path line $number holds [llength $fields] fields, not 7"
        }
        foreach field $fields {
            if {[mold::table::fault $field] ne ""} {
                refuse "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields beta pu pg length width height area
        lappend rows [dict create beta $beta pu $pu pg $pg length $length area $area]
    }
    if {!$under} {
        refuse "$path has no header $header"
    }
    if {![llength $rows]} {
        refuse "$path holds no rows"
    }
    return $rows
}

if {[llength $argv] != 3} {
    refuse "usage: tclsh rules/area_row.tcl TABLE REPORT CHOSEN"
}
lassign $argv table_path report_path chosen_path

# the row of the chosen sizing
if {[catch {mold::sizing::size [dict merge [mold::sizing::defaults] [mold::sizing::read $chosen_path]]} size]} {
    refuse $size
}
set found {}
foreach row [read_table $table_path] {
    if {abs([dict get $row beta] - [dict get $size beta]) < 1e-9
        && abs([dict get $row pu] - [dict get $size ratio_pu]) < 1e-9
        && abs([dict get $row pg] - [dict get $size pg]) < 1e-9
        && abs([dict get $row length] - [dict get $size length]) < 1e-9} {
        lappend found $row
    }
}
set described "beta [mold::format::number [dict get $size beta]], pu [mold::format::number [dict get $size ratio_pu]], PG [mold::units::format_um [dict get $size pg]] um, length [mold::units::format_um [dict get $size length]] um"
if {[llength $found] != 1} {
    refuse "$table_path holds [llength $found] rows of the chosen sizing, $described, not one"
}
set table_area [dict get [lindex $found 0] area]

# the area that signoff measured
if {[catch {mold::datasheet::read_report $report_path} report]} {
    refuse $report
}
set key sram6t_bitcell.area_um2
if {![dict exists $report figures $key] || [mold::table::fault [dict get $report figures $key]] ne ""} {
    refuse "$report_path gives no number for $key"
}
set report_area [dict get $report figures $key]

# The table prints the product of two lengths on the 5 nm grid, which is
# exact to six places.
if {abs($table_area - $report_area) > 5e-7} {
    puts "area row: FAIL: $table_path gives $table_area um2 at $described, signoff's report $report_area um2"
    exit 1
}
puts "area row: $table_path gives $table_area um2 at $described, as signoff's report does"
