#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

proc fail {reason} {
    puts stderr "post: $reason"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/post.tcl BENCH"
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![string is double -strict $::env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
}

# All figures are taken before any is printed, so a failure leaves no
# partial result on stdout.
if {[catch {
    package require mold
    set figures [mold::measure::bench [lindex $argv 0] $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
} reason]} {
    fail $reason
}

dict for {name value} $figures {
    puts [format "%s = %.3f" $name $value]
}
