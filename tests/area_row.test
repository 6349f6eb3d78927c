package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases area]

proc check {table report chosen} {
    set paths [lmap name [list $table $report $chosen] {file join $::cases $name}]
    set status [catch {exec [info nameofexecutable] [file join $::root rules area_row.tcl] {*}$paths 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    set output [regsub {\nchild process exited abnormally$} $output ""]
    return [list $code [regsub -all [string map {. \\.} $::cases]/ $output ""]]
}

test area-row-equal {the chosen sizing's row equals the report's area} -body {
    check table.md report.json chosen_beta3.tcl
} -result {0 {area row: table.md gives 7.2688 um2 at beta 3, pu 1, PG 0.15 um, length 0.13 um, as signoff's report does}}

test area-row-equal-reversed {the row is found in either order of the table} -body {
    lindex [check table_reversed.md report.json chosen_beta3.tcl] 0
} -result 0

test area-row-arrays-after {a table of arrays after the bitcell's table is not read as its rows} -body {
    lindex [check table_arrays.md report.json chosen_beta3.tcl] 0
} -result 0

# the other row, smaller than the report, in both orders of the table
foreach table {table.md table_reversed.md} {
    test area-row-other-$table "the row of another sizing fails ($table)" -body {
        check $table report.json chosen_beta2.tcl
    } -result [list 1 "area row: FAIL: $table gives 6.9328 um2 at beta 2, pu 1, PG 0.15 um, length 0.13 um, signoff's report 7.2688 um2"]
}

foreach {name report} {over report_over.json under report_under.json} {
    test area-row-$name "a report 0.0001 um2 $name the row fails" -body {
        lindex [check table.md $report chosen_beta3.tcl] 0
    } -result 1
}

foreach {name table report chosen expected} {
    no-figure table.md report_no_figure.json chosen_beta3.tcl {gives no number for sram6t_bitcell.area_um2}
    garbled-report table.md report_garbled.json chosen_beta3.tcl {cannot be read as a report}
    missing-report table.md nothing.json chosen_beta3.tcl {is missing}
    no-row table.md report.json chosen_beta25.tcl {holds 0 rows of the chosen sizing}
    garbled-table table_garbled.md report.json chosen_beta3.tcl {'7.26.88' is not a number}
    no-header table_no_header.md report.json chosen_beta3.tcl {has no header}
    missing-table nothing.md report.json chosen_beta3.tcl {is missing}
    missing-chosen table.md report.json nothing.tcl {is missing}
} {
    test area-row-$name "the check refuses: $name" -body {
        lassign [check $table $report $chosen] code output
        list $code [string match "*$expected*" $output]
    } -result {2 1}
}

test area-row-usage {two arguments are refused} -body {
    set status [catch {exec [info nameofexecutable] [file join $root rules area_row.tcl] a b 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {area row: usage: tclsh rules/area_row.tcl TABLE REPORT CHOSEN}}

cleanupTests
