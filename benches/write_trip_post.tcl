#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

proc fail {reason} {
    puts stderr "write_trip_post: $reason"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![string is double -strict $::env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
}

if {[catch {
    package require mold
    set rows [mold::table::read [file join $::env(SIGNOFF_DIR) write_trip.dat] 3]
    set trip [mold::trip::write_trip $rows $::env(SIGNOFF_VDD)]
} reason]} {
    fail $reason
}

puts [format "write_trip_mv = %.3f" [expr {1000 * $trip}]]
