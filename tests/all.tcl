#!/usr/bin/env tclsh
# Runs every test file in a process of its own, so that a crash in one is
# counted as a failure of that file rather than ending the run.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# A failing case listed in signoff/pending as mold:test:NAME is a listed
# miss. It is printed and counted apart, and fails the run once it passes.
set listed {}
set pending [file join [file dirname $here] signoff pending]
if {[file isfile $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^mold:test:(\S+)\s} $line -> name]} {
            dict set listed $name ""
        }
    }
    close $channel
}
set missed {}
set seen {}

# The files named on the command line, or every one.
if {[llength $argv]} {
    set paths [lmap name $argv {file join $here $name}]
} else {
    set paths [lsort [glob -directory $here *.test]]
}
foreach path $paths {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path -verbose pb 2>@1} output
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]} {
        lappend broken $name
        incr failed
        continue
    }
    foreach {line case} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        if {[dict exists $listed $case]} {
            puts "$case passes; remove its row mold:test:$case from signoff/pending"
            incr good -1
            incr bad
            lappend seen $case
        }
    }
    foreach {line case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $listed $case]} {
            lappend missed $case
            lappend seen $case
            incr bad -1
        }
    }
    incr passed $good
    incr failed [expr {$bad + $skipped}]
}

foreach name $broken {
    puts "$name: no test summary, counted as one failure"
}

# A listed case that no file ran is a failure too, when every file ran.
if {![llength $argv]} {
    foreach case [dict keys $listed] {
        if {$case ni $seen} {
            puts "$case is listed in signoff/pending but no test file ran it"
            incr failed
        }
    }
}
if {[llength $missed]} {
    puts "listed misses, each a row of signoff/pending: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
