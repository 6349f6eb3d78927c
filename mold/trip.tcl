namespace eval mold::trip {
    # Currents closer to zero than this count as zero on the N-curve; it is
    # ngspice's default absolute current tolerance.
    variable current_tolerance 1e-12
}

# The start-state guard of every DC sweep that relies on a stored state.
# Points are {x difference} in sweep order, the difference being the node
# that stores 1 at the start less the one that stores 0. The sweep must start
# at least VDD/2 one way, end at least VDD/2 the other way and change sign
# once. Returns x where the difference crosses zero.
proc mold::trip::crossing {what points vdd} {
    if {[llength $points] < 2} {
        error "$what: the sweep holds [llength $points] points"
    }
    set half [expr {$vdd / 2.0}]
    set first [lindex $points 0 1]
    set last [lindex $points end 1]
    if {$first < $half} {
        error [format "%s: the sweep does not start in the stored state; the difference is %.1f mV at the first point, at least %.1f mV needed" \
            $what [expr {1000 * $first}] [expr {1000 * $half}]]
    }
    if {$last > -$half} {
        error [format "%s: the sweep does not end flipped; the difference is %.1f mV at the last point, at most %.1f mV needed" \
            $what [expr {1000 * $last}] [expr {-1000 * $half}]]
    }

    # count sign changes
    set changes 0
    set sign 1
    set positive 0
    set after -1
    set index 0
    foreach point $points {
        set difference [lindex $point 1]
        if {$difference > 0} {
            if {$sign < 0} {
                incr changes
                set sign 1
            }
            set positive $index
        } elseif {$difference < 0 && $sign > 0} {
            incr changes
            set sign -1
            if {$after < 0} {
                set after $index
            }
        }
        incr index
    }
    if {$changes != 1} {
        error "$what: the difference changes sign $changes times, once expected"
    }

    # A point exactly at zero is the crossing itself.
    if {$after - $positive > 1} {
        return [lindex $points [expr {$positive + 1}] 0]
    }
    lassign [lindex $points $positive] x0 d0
    lassign [lindex $points $after] x1 d1
    return [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
}

# Write trip from rows {line one zero ...} of one side's bit line swept
# down, where one is the node that stores 1 at the start and zero the other,
# in V.
proc mold::trip::write_trip {rows vdd {what "write trip"}} {
    set points [lmap row $rows {
        list [lindex $row 0] [expr {[lindex $row 1] - [lindex $row 2]}]
    }]
    return [crossing $what $points $vdd]
}

# The write trip of both sides in mV, from the sweep of BL with 1 on Q and
# that of BLB with 1 on QB. As the SNM is the smaller lobe, the cell's trip
# is that of the weaker side, the smaller.
proc mold::trip::both_sides {bl blb vdd} {
    set trips {}
    foreach side {bl blb} rows [list $bl $blb] {
        dict set trips write_trip_${side}_mv [expr {1000 * [write_trip $rows $vdd "write trip on the [string toupper $side] side"]}]
    }
    set smaller [expr {min([dict get $trips write_trip_bl_mv], [dict get $trips write_trip_blb_mv])}]
    return [dict merge [dict create write_trip_mv $smaller] $trips]
}

proc mold::trip::zero {x0 i0 x1 i1} {
    return [expr {$x0 + ($x1 - $x0) * $i0 / ($i0 - $i1)}]
}

# N-curve figures from rows {q i qb}, with q swept up from 0 and i the
# current of the forcing source as ngspice gives it (into its positive
# terminal), so that the current into Q is -i. The zeros are the stable
# point A, the metastable point B and the stable point C, where C is the end
# of the sweep when the current stays negative up to VDD.
proc mold::trip::ncurve {rows vdd} {
    variable current_tolerance
    set points [lmap row $rows {
        list [lindex $row 0] [expr {[lindex $row 2] - [lindex $row 0]}]
    }]
    crossing "N-curve" $points $vdd

    # runs of one sign of the current into Q
    set runs {}
    set index 0
    foreach row $rows {
        set current [expr {-[lindex $row 1]}]
        if {abs($current) > $current_tolerance} {
            set sign [expr {$current > 0 ? 1 : -1}]
            if {[llength $runs] && [lindex $runs end 0] == $sign} {
                lset runs end 2 $index
            } else {
                lappend runs [list $sign $index $index]
            }
        }
        incr index
    }
    set signs [lmap run $runs {lindex $run 0}]
    if {$signs ne {-1 1 -1} && $signs ne {-1 1 -1 1}} {
        set words [lmap sign $signs {expr {$sign > 0 ? "+" : "-"}}]
        error "N-curve: the current into Q runs [join $words { }], where - + - or - + - + is expected"
    }

    # zeros between the runs
    set zeros {}
    foreach left [lrange $runs 0 end-1] right [lrange $runs 1 end] {
        set row0 [lindex $rows [lindex $left 2]]
        set row1 [lindex $rows [lindex $right 1]]
        lappend zeros [zero [lindex $row0 0] [expr {-[lindex $row0 1]}] \
            [lindex $row1 0] [expr {-[lindex $row1 1]}]]
    }
    lassign $zeros a b c
    if {$c eq ""} {
        set c [lindex $rows end 0]
    }

    # peaks within the runs
    set sinm 0.0
    lassign [lindex $runs 1] sign from to
    foreach row [lrange $rows $from $to] {
        set sinm [expr {max($sinm, -[lindex $row 1])}]
    }
    set wti 0.0
    lassign [lindex $runs 2] sign from to
    foreach row [lrange $rows $from $to] {
        set wti [expr {max($wti, [lindex $row 1])}]
    }

    return [dict create \
        a_mv [expr {1000 * $a}] b_mv [expr {1000 * $b}] c_mv [expr {1000 * $c}] \
        svnm_mv [expr {1000 * ($b - $a)}] sinm_ua [expr {1e6 * $sinm}] \
        wtv_mv [expr {1000 * ($c - $b)}] wti_ua [expr {1e6 * $wti}]]
}
