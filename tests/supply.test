package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

# Leaf heights in magic's units as drawn at the chosen sizing: the bitcell
# 3.245 um, the edge row 1.885 um and the strap 2.48 um. The geometry is
# that of the bitcell of 2.24 um, its ground line at 1.15 um and the edge
# leaf's supply line at 0.105 um.
set heights {bitcell 649 edge_row 377 strap 496}
set geometry {width 2.24 ground_x 1.15 supply_x 0.105}
set grid 0.005

proc reckon {rows columns currents {pitch ""}} {
    lassign [mold::tile::stack [mold::tile::plan $rows $pitch] $::heights] placed
    mold::supply::drop $placed $::heights $::grid $columns $::geometry $currents
}

# The hand figures of the 16-row column take the kit's targets at 27 C
# with TC1 over 98 K: Metal2 0.088 ohm/sq and 3500 ppm/K on the 0.20 um
# ground line and the 0.21 um supply line, Metal1 0.110 ohm/sq and
# 3400 ppm/K on the 0.16 um rail, and Via1 9 ohm with Metal2's factor.
set metal2 [expr {0.088 * (1 + 3500e-6 * 98)}]
set metal1 [expr {0.110 * (1 + 3400e-6 * 98)}]
set via [expr {9.0 * (1 + 3500e-6 * 98)}]

# Row 7 of the column lies 27.4625 um above the lower strap's centre and
# 30.7075 um below the upper one's.
set below [expr {2.48 + 1.885 + 7.5 * 3.245 - 1.24}]
set above [expr {2.48 + 2 * 1.885 + 16 * 3.245 + 1.24 - (2.48 + 1.885 + 7.5 * 3.245)}]
set along [expr {$below * $above / ($below + $above)}]

proc ratio {figure hand} {
    expr {$figure / $hand > 0.9 && $figure / $hand < 1.1}
}

test supply-column-read {a read of the 16-row column drops 33 uA through the cell's via and the ground line to both straps} -body {
    set figures [reckon 16 1 {read 33 write 2.8}]
    set hand [expr {1e3 * 33e-6 * ($via + $metal2 * $along / 0.20)}]
    list [format %.4f $hand] [ratio [dict get $figures vss_mv] $hand] [dict get $figures vss_row]
} -result {0.6816 1 7}

test supply-column-write {a write of the 16-row column feeds 2.8 uA along the rail from both edge columns} -body {
    set figures [reckon 16 1 {read 33 write 2.8}]
    set feed [expr {$via + $metal2 * $along / 0.21}]
    set left [expr {$feed + $metal1 * (2.24 + 1.15 - 0.105) / 0.16}]
    set right [expr {$feed + $metal1 * (2 * 2.24 + 0.105 - 2.24 - 1.15) / 0.16}]
    set hand [expr {1e3 * 2.8e-6 * $left * $right / ($left + $right)}]
    list [format %.4f $hand] [ratio [dict get $figures vdd_mv] $hand] [dict get $figures vdd_row] [dict get $figures vdd_column]
} -result {0.0312 1 7 0}

test supply-current-scale {twice the current gives twice the drop} -body {
    set one [reckon 16 4 {read 10 write 1}]
    set two [reckon 16 4 {read 20 write 2}]
    list [format %.3f [expr {[dict get $two vss_mv] / [dict get $one vss_mv]}]] \
        [format %.3f [expr {[dict get $two vdd_mv] / [dict get $one vdd_mv]}]]
} -result {2.000 2.000}

# the pitch a drop just past the limit leaves
proc pitch_at {rows columns currents} {
    lindex [mold::tile::pitch $rows $columns $::heights $::geometry $currents] 0
}

# The read current at which a 16-row column drops the limit with its straps
# at the ends, from the drop of 1 uA.
set per_ua [dict get [reckon 16 1 {read 1 write 1}] vss_mv]

test supply-pitch-read-within {a read current that drops 4.99 mV keeps the straps at the ends} -body {
    pitch_at 16 1 [list read [expr {4.99 / $per_ua}] write 1]
} -result 16

test supply-pitch-read-past {a read current that drops 5.01 mV takes a strap row in the middle} -body {
    pitch_at 16 1 [list read [expr {5.01 / $per_ua}] write 1]
} -result 8

set per_write [dict get [reckon 16 16 {read 1 write 1}] vdd_mv]

test supply-pitch-write-past {a write current that drops 5.01 mV on VDD takes the next smaller pitch, 4.99 mV does not} -body {
    list [pitch_at 16 16 [list read 1 write [expr {4.99 / $per_write}]]] \
        [pitch_at 16 16 [list read 1 write [expr {5.01 / $per_write}]]]
} -result {16 8}

test supply-pitch-none {a drop past the limit at every pitch is refused with the figures at a strap every 2 rows} -body {
    pitch_at 16 64 {read 33 write 100}
} -returnCodes error -match glob -result {a whole-row read drops * mV on VSS and a whole-row write * mV on VDD at the farthest cell with a strap row every 2 rows, beyond the 5 mV that sets the strap pitch*}

test supply-within {the limit itself passes and a drop just past it on either supply fails} -body {
    lmap pair {{5.0 5.0} {5.001 1.0} {1.0 5.001}} {
        mold::supply::within [dict create vss_mv [lindex $pair 0] vdd_mv [lindex $pair 1]]
    }
} -result {1 0 0}

# Groups of 2 and 6 bitcell rows between three straps, in both orders. The
# farthest cell is in the group of 6, whichever comes first.
proc uneven {sizes} {
    set placed {}
    set y 0
    set row 0
    set rows {strap}
    foreach size $sizes {
        lappend rows edge_row {*}[lrepeat $size bitcell] edge_row strap
    }
    foreach kind $rows {
        lappend placed [list $kind R0 [expr {$kind eq "bitcell" ? $row : "-"}] $y]
        if {$kind eq "bitcell"} {
            incr row
        }
        incr y [dict get $::heights $kind]
    }
    mold::supply::drop $placed $::heights $::grid 4 $::geometry {read 33 write 2.8}
}

test supply-farthest-either-order {the farthest cell is found in the longer group whichever order the groups come in} -body {
    set first [uneven {2 6}]
    set second [uneven {6 2}]
    list [dict get $first vss_row] [dict get $second vss_row] \
        [expr {abs([dict get $first vss_mv] - [dict get $second vss_mv]) < 1e-9}] \
        [dict get $first vdd_row] [dict get $second vdd_row]
} -result {4 2 1 4 2}

# Sinks on a line of 5 ohm grounded at both ends, 2 mA at 2 ohm and 1 mA at
# 3 ohm from the left: each gives I x (L - a) / L x x before it and
# I x a / L x (L - x) past it.
test supply-rail-either-side {a rail's largest drop follows the heavier load to either side} -body {
    set left [mold::supply::rail {1.0 1.0 1.0} {0 2e-3 1e-3 0} 1.0 1.0]
    set right [mold::supply::rail {1.0 1.0 1.0} {0 1e-3 2e-3 0} 1.0 1.0]
    list [lmap value $left {format %.4f [expr {1e3 * $value}]}] [lmap value $right {format %.4f [expr {1e3 * $value}]}]
} -result {{1.6000 3.2000 2.8000 1.4000} {1.4000 2.8000 3.2000 1.6000}}

test supply-rail-hand {one load in the middle of a rail fed at both ends sees the two paths in parallel} -body {
    format %.4f [expr {1e3 * [lindex [mold::supply::rail {2.0 2.0} {0 1e-3 0} 1.0 1.0] 1]}]
} -result 1.5000

# garbled and missing inputs
test supply-no-strap-above {a bitcell row without a strap row above is refused} -body {
    mold::supply::drop {{strap R0 - 0} {edge_row MX - 496} {bitcell R0 0 873}} $heights $grid 1 $geometry {read 33 write 2.8}
} -returnCodes error -result {the bitcell row at 5.987 um has no strap row on both sides}

test supply-no-bitcell {a plan without a bitcell row is refused} -body {
    mold::supply::drop {{strap R0 - 0}} $heights $grid 1 $geometry {read 33 write 2.8}
} -returnCodes error -result {the plan holds no bitcell row}

test supply-current-zero {a read current of zero is refused} -body {
    reckon 16 1 {read 0 write 2.8}
} -returnCodes error -result {the read and write currents must be positive, not 0 and 2.8 uA}

test supply-current-missing {a missing write current is refused} -body {
    reckon 16 1 {read 33}
} -returnCodes error -match glob -result {key "write" not known in dictionary}

test supply-current-garbled {a current that is no number is refused} -body {
    reckon 16 1 {read abc write 2.8}
} -returnCodes error -match glob -result {*}

test supply-rail-segments {a rail with a segment too few is refused} -body {
    mold::supply::rail {1.0} {0 1e-3 0} 1.0 1.0
} -returnCodes error -result {a rail of 3 nodes needs 2 segments, not 1}

test supply-line-width {a line of no width is refused} -body {
    mold::supply::line metal2 1.0 0
} -returnCodes error -result {a line of length 1.0 um and width 0 um has no resistance}

cleanupTests
