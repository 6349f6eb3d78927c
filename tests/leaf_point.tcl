#!/usr/bin/env tclsh
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require mold

lassign $argv beta pu wpg l build
if {[llength $argv] != 5} {
    puts stderr "usage: leaf_point.tcl BETA PU WPG_UM L_UM BUILD"
    exit 2
}

# draw, then extract the bitcell and the edge row leaf
if {[catch {
    mold leaf -beta $beta -pu $pu -wpg ${wpg}um -l ${l}um -build $build
    set found {}
    foreach cell {sram6t_bitcell sram6t_edge_row} {
        dict set found $cell [mold::leaf::connectivity $build $cell]
    }
} message]} {
    puts "failed: [lindex [split $message \n] 0]"
    exit 1
}

# each device as its cell, model, gate, the pair of its other terminals,
# width and length
dict for {cell extracted} $found {
    puts [list ports $cell {*}[lsort [dict get $extracted ports]]]
    foreach line [dict get $extracted devices] {
        if {![regexp {^\S+ (\S+) (\S+) (\S+) \S+ (\S+) .* w=([0-9.]+)u l=([0-9.]+)u} $line -> drain gate source model width length]} {
            puts "failed: unread device line $line"
            exit 1
        }
        puts [list device $cell $model $gate [lsort [list $drain $source]] $width $length]
    }
}
