#!/usr/bin/env tclsh
# usage: tclsh doc/pattern_solver.tcl RUN_FOLDER OUT_FOLDER
# Reruns the deck of one pattern run (run.sp with its cells.spice, as
# signoff sim leaves them) with a 1 ps step and with the default solver, one
# ngspice each, all at once, and prints how far the bit lines at each read
# strobe lie from those of each of the two.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

proc fail {reason} {
    puts stderr "pattern solver: $reason"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh doc/pattern_solver.tcl RUN_FOLDER OUT_FOLDER"
}
lassign $argv source out
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set spiceinit [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice .spiceinit]
foreach path [list [file join $source run.sp] [file join $source cells.spice] $spiceinit] {
    if {![file isfile $path]} {
        fail "$path does not exist"
    }
}
set deck [mold::files::read [file join $source run.sp]]
if {![regexp -line {^\.param vdd=([0-9.]+)$} $deck -> vdd]} {
    fail "[file join $source run.sp] sets no vdd"
}
set option_pattern {(?n)^\.option klu rshunt=1e12$}
set tran_pattern {(?n)^\.tran 1p \{32 \* cycle\} 0 50p$}
if {![regexp $option_pattern $deck] || ![regexp $tran_pattern $deck]} {
    fail "[file join $source run.sp] lacks the bench's .option and .tran lines"
}

set variants {
    chosen     klu    50p 32
    klu_1ps    klu    1p  32
    sparse_50p sparse 50p 32
}

# decks
file mkdir $out
foreach {name solver step cycles} $variants {
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $source cells.spice] $spiceinit $folder
    set text $deck
    if {$solver eq "sparse"} {
        regsub $option_pattern $text ".option rshunt=1e12" text
    }
    regsub $tran_pattern $text ".tran 1p {$cycles * cycle} 0 $step" text
    mold::files::write [file join $folder run.sp] $text
}

# all runs at once
set here [pwd]
foreach {name solver step cycles} $variants {
    cd [file join $out $name]
    set pipe($name) [open "|ngspice -b run.sp 2>@1" r]
    set start($name) [clock milliseconds]
    cd $here
}
foreach {name solver step cycles} $variants {
    set log [read $pipe($name)]
    if {[catch {close $pipe($name)} reason]} {
        fail "ngspice failed in [file join $out $name]: $reason"
    }
    set seconds($name) [expr {([clock milliseconds] - $start($name)) / 1000.0}]
    mold::files::write [file join $out $name run.log] $log
}

# bit lines at each read strobe
set reads {}
foreach access [mold::pattern::sequence] {
    lassign $access cycle operation
    if {$operation eq "read"} {
        lappend reads $cycle
    }
}
foreach {name solver step cycles} $variants {
    set samples [mold::table::read [file join $out $name pattern.dat] 89]
    set levels($name) {}
    foreach {cycle at} [mold::pattern::strobes $samples $vdd 1] {
        if {$cycle in $reads} {
            dict set levels($name) $cycle [mold::pattern::bitlines $samples $at]
        }
    }
}

# The largest difference of any bit line at the reads that both runs hold.
proc furthest {one other} {
    set largest 0.0
    set common 0
    dict for {cycle values} $one {
        if {![dict exists $other $cycle]} {
            continue
        }
        incr common
        foreach a $values b [dict get $other $cycle] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
    }
    list $common $largest
}

puts "| run | solver | largest step | cycles | ngspice time | reads compared with klu_1ps | largest difference | reads compared with sparse_50p | largest difference |"
puts "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
foreach {name solver step cycles} $variants {
    lassign [furthest $levels($name) $levels(klu_1ps)] klu_reads klu_difference
    lassign [furthest $levels($name) $levels(sparse_50p)] sparse_reads sparse_difference
    puts [format "| %s | %s | %s | %d | %.0f s | %d | %.2f mV | %d | %.2f mV |" $name $solver $step $cycles \
        $seconds($name) $klu_reads [expr {1000 * $klu_difference}] $sparse_reads [expr {1000 * $sparse_difference}]]
}
