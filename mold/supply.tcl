namespace eval mold::supply {
    # Sheet resistances in ohm/sq and the Via1 resistance in ohm, the
    # targets of the SG13G2 Process Specification, sections 2.13 and 2.14,
    # measured at 27 C.
    variable sheet {metal1 0.110 metal2 0.088}
    variable via 9.0

    # TC1 of the same section 2.13, per kelvin from 27 C. The document gives
    # no temperature coefficient for vias, so Via1 takes that of Metal2.
    variable coefficient {metal1 3400e-6 metal2 3500e-6 via 3500e-6}
    variable reference 27.0
    variable temperature 125.0

    # Widths in um of the lines that carry the supply: each column's ground
    # line on Metal2 (Mn.a), the supply line of the edge columns on Metal2,
    # and a bitcell row's supply rail on Metal1, a contact high.
    variable widths {ground 0.20 supply 0.21 rail 0.16}

    # the most drop at the farthest cell, in mV
    variable limit 5.0

    # Each cell's currents in uA at ss, 1.08 V and 125 C, rounded up from the
    # benches' figures that the README's section on the strap pitch gives:
    # the column bench's read current with its bit lines held at VDD, and the
    # write bench's average supply current over its cycle. make
    # supply-currents fails when a signoff run's figure passes them.
    variable currents {read 35.0 write 2.75}
}

# A sheet or via resistance at the reckoning's temperature.
proc mold::supply::hot {kind value} {
    variable coefficient
    variable reference
    variable temperature
    return [expr {$value * (1.0 + [dict get $coefficient $kind] * ($temperature - $reference))}]
}

# A line's resistance in ohm, from its length and width in um.
proc mold::supply::line {metal length width} {
    variable sheet
    if {$length < 0 || $width <= 0} {
        error "a line of length $length um and width $width um has no resistance"
    }
    return [expr {[hot $metal [dict get $sheet $metal]] * $length / $width}]
}

proc mold::supply::parallel {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

# The centres of the strap rows and of the bitcell rows, in um from the
# lower edge, from the placed rows {kind orientation row y} and the
# heights of the kinds, both in magic's units.
proc mold::supply::centres {placed heights grid} {
    set straps {}
    set cells {}
    foreach entry $placed {
        lassign $entry kind orientation row y
        set centre [expr {($y + [dict get $heights $kind] / 2.0) * $grid}]
        if {$kind eq "strap"} {
            lappend straps $centre
        } elseif {$kind eq "bitcell"} {
            lappend cells [list $row $centre]
        }
    }
    return [list [lsort -real $straps] $cells]
}

# The resistance from a bitcell row's centre to the supply, on one column
# line of the given metal and width: the line runs to the nearest strap
# row below and above, and each strap row holds the supply.
proc mold::supply::column {straps centre metal width} {
    set below {}
    set above {}
    foreach strap $straps {
        if {$strap < $centre} {
            set below $strap
        } elseif {$above eq ""} {
            set above $strap
        }
    }
    if {$below eq "" || $above eq ""} {
        error [format "the bitcell row at %.3f um has no strap row on both sides" $centre]
    }
    return [parallel [line $metal [expr {$centre - $below}] $width] [line $metal [expr {$above - $centre}] $width]]
}

# The drop in V at each node of a rail whose two end nodes reach the
# supply through a resistance each. segments holds the resistance between
# neighbouring nodes and loads the current drawn at each node. The
# tridiagonal system of the node voltages is solved by elimination.
proc mold::supply::rail {segments loads left right} {
    set count [llength $loads]
    if {[llength $segments] != $count - 1} {
        error "a rail of $count nodes needs [expr {$count - 1}] segments, not [llength $segments]"
    }
    set diagonal {}
    set offdiagonal {}
    for {set node 0} {$node < $count} {incr node} {
        set conductance 0.0
        if {$node == 0} {
            set conductance [expr {$conductance + 1.0 / $left}]
        }
        if {$node == $count - 1} {
            set conductance [expr {$conductance + 1.0 / $right}]
        }
        if {$node > 0} {
            set conductance [expr {$conductance + 1.0 / [lindex $segments $node-1]}]
        }
        if {$node < $count - 1} {
            set conductance [expr {$conductance + 1.0 / [lindex $segments $node]}]
            lappend offdiagonal [expr {-1.0 / [lindex $segments $node]}]
        }
        lappend diagonal $conductance
    }

    # forward elimination
    set pivots [list [lindex $diagonal 0]]
    set right_side [list [lindex $loads 0]]
    for {set node 1} {$node < $count} {incr node} {
        set factor [expr {[lindex $offdiagonal $node-1] / [lindex $pivots end]}]
        lappend pivots [expr {[lindex $diagonal $node] - $factor * [lindex $offdiagonal $node-1]}]
        lappend right_side [expr {[lindex $loads $node] - $factor * [lindex $right_side end]}]
    }

    # back substitution
    set drops [list [expr {[lindex $right_side end] / [lindex $pivots end]}]]
    for {set node [expr {$count - 2}]} {$node >= 0} {incr node -1} {
        set drop [expr {([lindex $right_side $node] - [lindex $offdiagonal $node] * [lindex $drops 0]) / [lindex $pivots $node]}]
        set drops [linsert $drops 0 $drop]
    }
    return $drops
}

# The reckoned drop at the farthest cell of an array, in mV, on VSS for a
# read of a whole row and on VDD for a write of a whole row, each with the
# bitcell row (and for VDD the column) where it is largest. Every bitcell
# row is taken in turn as the accessed row.
#
# geometry holds width (the bitcell's), ground_x (a column's ground line and
# the bitcell's pull-up source) and supply_x (the edge column's supply line
# and its via to the rail), all in um. currents holds read and write, each
# cell's current in uA.
#
# On VSS each accessed cell draws the read current through its Via1 onto its
# column's ground line. On VDD the row's rail on Metal1 is fed at both ends
# through the Via1 of an edge leaf from the edge columns' supply lines, and
# each cell draws the write current at its pull-up source. The lines on
# Metal2 reach the supply at the centre of the nearest strap row below and
# above.
proc mold::supply::drop {placed heights grid columns geometry currents} {
    variable widths
    variable via
    lassign [centres $placed $heights $grid] straps cells
    if {![llength $cells]} {
        error "the plan holds no bitcell row"
    }
    set hot_via [hot via $via]
    set read [expr {[dict get $currents read] * 1e-6}]
    set write [expr {[dict get $currents write] * 1e-6}]
    if {$read <= 0 || $write <= 0} {
        error "the read and write currents must be positive, not [dict get $currents read] and [dict get $currents write] uA"
    }

    # rail nodes from the left via to the right one
    set width [dict get $geometry width]
    set positions [list [dict get $geometry supply_x]]
    for {set column 0} {$column < $columns} {incr column} {
        lappend positions [expr {($column + 1) * $width + [dict get $geometry ground_x]}]
    }
    lappend positions [expr {($columns + 1) * $width + [dict get $geometry supply_x]}]
    set segments {}
    foreach from [lrange $positions 0 end-1] to [lrange $positions 1 end] {
        lappend segments [line metal1 [expr {$to - $from}] [dict get $widths rail]]
    }
    set loads [concat 0.0 [lrepeat $columns $write] 0.0]

    set worst [dict create vss_mv -1 vdd_mv -1]
    foreach cell $cells {
        lassign $cell row centre

        # read: one cell on each ground line
        set ground [column $straps $centre metal2 [dict get $widths ground]]
        set vss [expr {1e3 * $read * ($hot_via + $ground)}]
        if {$vss > [dict get $worst vss_mv]} {
            dict set worst vss_mv $vss
            dict set worst vss_row $row
        }

        # write: the rail fed from both edge columns
        set feed [expr {$hot_via + [column $straps $centre metal2 [dict get $widths supply]]}]
        set drops [rail $segments $loads $feed $feed]
        for {set column 0} {$column < $columns} {incr column} {
            set vdd [expr {1e3 * [lindex $drops $column+1]}]
            if {$vdd > [dict get $worst vdd_mv]} {
                dict set worst vdd_mv $vdd
                dict set worst vdd_row $row
                dict set worst vdd_column $column
            }
        }
    }
    return $worst
}

# Whether a reckoning stays within the limit on both supplies.
proc mold::supply::within {figures} {
    variable limit
    return [expr {[dict get $figures vss_mv] <= $limit && [dict get $figures vdd_mv] <= $limit}]
}
