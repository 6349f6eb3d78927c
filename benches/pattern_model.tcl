#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

# exit 1 for reads that differ, 2 for a comparison that could not run
proc fail {reason} {
    puts stderr "pattern model: $reason"
    exit 2
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/pattern_model.tcl PATTERN_READS"
}
set reads [lindex $argv 0]

if {[catch {
    package require mold
    if {![file isfile $reads]} {
        error "the transistor-level reads $reads do not exist"
    }
    set circuit [mold::pattern::parse_words [mold::files::read $reads] $reads]

    # the model through the bench's sequence
    set folder [file join $root build pattern_model]
    file mkdir $folder
    set compiled [file join $folder pattern_tb.vvp]
    file delete $compiled
    set sources [list [file join $root verilog sram6t_array8.v] [file join $root benches pattern_tb.v]]
    if {[catch {exec iverilog -g2005 -o $compiled {*}$sources 2>@1} output] || ![file isfile $compiled]} {
        error "iverilog wrote no $compiled: $output"
    }
    if {[catch {exec vvp -n $compiled 2>@1} output]} {
        error "vvp failed on $compiled: $output"
    }
    set model [mold::pattern::parse_words $output "the model's reads"]
} reason]} {
    fail $reason
}

set found [mold::pattern::differences $model $circuit]
foreach line $found {
    puts $line
}
puts "pattern model: [llength $found] of [llength $model] reads differ from $reads"
exit [expr {[llength $found] > 0}]
