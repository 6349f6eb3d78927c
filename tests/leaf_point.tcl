#!/usr/bin/env tclsh
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require mold

lassign $argv beta pu wpg l build
if {[llength $argv] != 5} {
    puts stderr "usage: leaf_point.tcl BETA PU WPG_UM L_UM BUILD"
    exit 2
}

# draw, then extract the bitcell
if {[catch {
    mold leaf -beta $beta -pu $pu -wpg ${wpg}um -l ${l}um -build $build
    set found [mold::leaf::connectivity $build sram6t_bitcell]
} message]} {
    puts "failed: [lindex [split $message \n] 0]"
    exit 1
}

# each device as model, gate, the pair of its other terminals, width and length
foreach line [dict get $found devices] {
    if {![regexp {^\S+ (\S+) (\S+) (\S+) \S+ (\S+) .* w=([0-9.]+)u l=([0-9.]+)u} $line -> drain gate source model width length]} {
        puts "failed: unread device line $line"
        exit 1
    }
    puts [list device $model $gate [lsort [list $drain $source]] $width $length]
}
