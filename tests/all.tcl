#!/usr/bin/env tclsh
# Runs every test file in a process of its own, so that a crash in one is
# counted as a failure of that file rather than ending the run.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# The files named on the command line, or every one.
if {[llength $argv]} {
    set paths [lmap name $argv {file join $here $name}]
} else {
    set paths [lsort [glob -directory $here *.test]]
}
foreach path $paths {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        lappend broken $name
        incr failed
        continue
    }
    incr passed $good
    incr failed [expr {$bad + $skipped}]
}

foreach name $broken {
    puts "$name: no test summary, counted as one failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
