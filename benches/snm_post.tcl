#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

proc fail {reason} {
    puts stderr "snm_post: $reason"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run $::env(SIGNOFF_DIR)

# All figures are taken before any is printed, so a failure leaves no
# partial result on stdout.
if {[catch {
    package require mold
    set figures [mold::snm::figures $run]
} reason]} {
    fail $reason
}

puts [format "hold_snm_mv = %.3f" [dict get $figures hold_snm_mv]]
puts [format "read_snm_mv = %.3f" [dict get $figures read_snm_mv]]
