package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests leaf_grid]
file delete -force $scratch
file mkdir $scratch

# the sizes of the grid
set sizes {}
set channel [open [file join $root tests cases leaf grid.txt]]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend sizes $line
    }
}
close $channel

# Each size is drawn and extracted by a process of its own, as many at a
# time as the machine has cores.
set jobs [mold::sweep::cores]
set queue [lsearch -all $sizes *]
set running 0
set output {}
proc start_point {} {
    global queue running sizes scratch root
    set index [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set command [list [info nameofexecutable] [file join $root tests leaf_point.tcl] {*}[lindex $sizes $index] [file join $scratch $index]]
    set pipe [open "|$command 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list read_point $pipe $index]
    incr running
}
proc read_point {pipe index} {
    global output running
    dict append output $index [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe}]} {
            dict append output $index "exit: failed\n"
        }
        incr running -1
        set ::point_done $index
    }
}
while {[llength $queue] || $running} {
    while {[llength $queue] && $running < $jobs} {
        start_point
    }
    vwait ::point_done
}

# the sizing of one line of the grid
proc sizing {size} {
    lassign $size beta pu wpg l
    mold::sizing::size [dict merge [mold::sizing::defaults] [list -beta $beta -pu $pu -wpg ${wpg}um -l ${l}um]]
}

# the devices that a sizing should show in a cell, as leaf_point.tcl
# prints them
proc expected_devices {cell size} {
    set sizing [sizing $size]
    set length [mold::units::format_um [dict get $sizing length]]
    set table(sram6t_bitcell) {
        sg13_lv_nmos WL {BL Q} pg
        sg13_lv_nmos WL {BLB QB} pg
        sg13_lv_nmos QB {Q VSS} pd
        sg13_lv_nmos Q {QB VSS} pd
        sg13_lv_pmos QB {Q VDD} pu
        sg13_lv_pmos Q {QB VDD} pu
    }
    set table(sram6t_edge_row) {
        sg13_lv_nmos VSS {BL VSS} pg
        sg13_lv_nmos VSS {BLB VSS} pg
        sg13_lv_nmos VSS {VSS VSS} pd
        sg13_lv_nmos VSS {VSS VSS} pd
    }
    set devices {}
    foreach {model gate pair width} $table($cell) {
        lappend devices [list device $cell $model $gate $pair [mold::units::format_um [dict get $sizing $width]] $length]
    }
    return [lsort $devices]
}

# the output of one point, or an error where it drew nothing
proc drawn {index} {
    set text [dict get $::output $index]
    if {![regexp {sram6t_bitcell: [0-9.]+ x [0-9.]+ um} $text] || [regexp -line {^(failed|exit):.*$} $text failure]} {
        error "not drawn: [string trim $text]"
    }
    return $text
}

proc extracted {text cell} {
    lsort [regexp -all -inline -line "^device $cell .*\$" $text]
}

foreach size $sizes index [lsearch -all $sizes *] {
    test leaf-grid-$index "beta, pu, PG and length $size drawn clean, with the extracted bitcell at its sizing" -body {
        set found [extracted [drawn $index] sram6t_bitcell]
        expr {$found eq [expected_devices sram6t_bitcell $size] ? "matches" : "extracted $found"}
    } -result matches

    # The edge row leaf is as wide as the bitcell and as tall as the
    # bitcell's n-well edge, and shows its four devices off at ground.
    test leaf-grid-row-$index "the edge row leaf at $size is drawn clean at its size, with its ports and devices" -body {
        set text [drawn $index]
        array set plan [mold::leaf::drawing bitcell_plan [sizing $size]]
        set wanted [list [mold::units::format_um $plan(width)] [mold::units::format_um $plan(nwell_bottom)]]
        if {![regexp -line {^sram6t_edge_row: ([0-9.]+) x ([0-9.]+) um$} $text -> width height]} {
            error "no size printed for sram6t_edge_row: [string trim $text]"
        }
        set ports [regexp -inline -line {^ports sram6t_edge_row .*$} $text]
        set found [extracted $text sram6t_edge_row]
        list [expr {[list $width $height] eq $wanted ? "size" : "size $width x $height against $wanted"}] $ports \
            [expr {$found eq [expected_devices sram6t_edge_row $size] ? "devices" : "extracted $found"}]
    } -result {size {{ports sram6t_edge_row BL BLB VDD VSS}} devices}
}

test leaf-grid-count {the grid holds every corner of the range box and at least 16 sizes inside it} -body {
    set corners {}
    set inside 0
    foreach size [lsort -unique $sizes] {
        lassign $size beta pu wpg l
        if {$beta in {1 3} && $pu in {1 2} && $wpg in {0.15 0.40} && $l in {0.13 0.20}} {
            lappend corners $size
        } else {
            incr inside
        }
    }
    list [llength $corners] [expr {$inside >= 16}]
} -result {16 1}

cleanupTests
