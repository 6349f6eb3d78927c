namespace eval brute {}

# The forward curve as plane points (x, y) and the reverse curve with its
# columns exchanged, both as flat lists.
proc brute::plane_points {curve exchange} {
    set points {}
    foreach pair $curve {
        lassign $pair first second
        if {$exchange} {
            lappend points $second $first
        } else {
            lappend points $first $second
        }
    }
    return $points
}

# interpolation at rising sample points in one pass
proc brute::sample {curve points} {
    set values {}
    set index 0
    set last [expr {[llength $curve] - 1}]
    foreach at $points {
        while {$index < $last - 1 && [lindex $curve [expr {$index + 1}] 0] < $at} {
            incr index
        }
        lassign [lindex $curve $index] x0 y0
        lassign [lindex $curve [expr {$index + 1}]] x1 y1
        lappend values [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
    }
    return $values
}

# Points where the two polylines meet, segment against segment, sorted by x
# and with near duplicates dropped.
proc brute::crossings {forward reverse} {
    set a [plane_points $forward 0]
    set b [plane_points $reverse 1]
    set found {}
    foreach {ax0 ay0} [lrange $a 0 end-2] {ax1 ay1} [lrange $a 2 end] {
        foreach {bx0 by0} [lrange $b 0 end-2] {bx1 by1} [lrange $b 2 end] {
            if {max($ax0, $ax1) < min($bx0, $bx1) || max($bx0, $bx1) < min($ax0, $ax1)
                    || max($ay0, $ay1) < min($by0, $by1) || max($by0, $by1) < min($ay0, $ay1)} {
                continue
            }
            set rx [expr {$ax1 - $ax0}]
            set ry [expr {$ay1 - $ay0}]
            set sx [expr {$bx1 - $bx0}]
            set sy [expr {$by1 - $by0}]
            set denominator [expr {$rx * $sy - $ry * $sx}]
            if {$denominator == 0} {
                continue
            }
            set t [expr {(($bx0 - $ax0) * $sy - ($by0 - $ay0) * $sx) / $denominator}]
            set s [expr {(($bx0 - $ax0) * $ry - ($by0 - $ay0) * $rx) / $denominator}]
            if {$t >= 0 && $t <= 1 && $s >= 0 && $s <= 1} {
                lappend found [list [expr {$ax0 + $t * $rx}] [expr {$ay0 + $t * $ry}]]
            }
        }
    }

    set unique {}
    foreach point [lsort -real -index 0 $found] {
        lassign $point x y
        if {[llength $unique] > 0} {
            lassign [lindex $unique end] px py
            if {abs($x - $px) < 1e-6 && abs($y - $py) < 1e-6} {
                continue
            }
        }
        lappend unique $point
    }
    return $unique
}

# Largest square of grid points, all inside, by the usual dynamic program.
# Inside above-left means on or below the forward curve and on or right of
# the reverse curve; inside below-right is the opposite. Returns the sides
# {above_left below_right} in volts.
proc brute::squares_in_box {forward reverse x_low x_high y_low y_high step} {
    set xs {}
    for {set i 0} {$x_low + $i * $step <= $x_high} {incr i} {
        lappend xs [expr {$x_low + $i * $step}]
    }
    set ys {}
    for {set j 0} {$y_low + $j * $step <= $y_high} {incr j} {
        lappend ys [expr {$y_low + $j * $step}]
    }
    set forward_at_x [sample $forward $xs]
    set reverse_at_y [sample $reverse $ys]

    set zeros [lrepeat [llength $xs] 0]
    set upper_previous $zeros
    set lower_previous $zeros
    set upper_best 0
    set lower_best 0
    foreach y $ys g $reverse_at_y {
        set upper_row {}
        set lower_row {}
        set upper_left 0
        set lower_left 0
        set upper_diagonal 0
        set lower_diagonal 0
        foreach x $xs f $forward_at_x upper_up $upper_previous lower_up $lower_previous {
            if {$y <= $f && $x >= $g} {
                set upper_left [expr {1 + min($upper_left, $upper_up, $upper_diagonal)}]
                if {$upper_left > $upper_best} {
                    set upper_best $upper_left
                }
            } else {
                set upper_left 0
            }
            if {$y >= $f && $x <= $g} {
                set lower_left [expr {1 + min($lower_left, $lower_up, $lower_diagonal)}]
                if {$lower_left > $lower_best} {
                    set lower_best $lower_left
                }
            } else {
                set lower_left 0
            }
            lappend upper_row $upper_left
            lappend lower_row $lower_left
            set upper_diagonal $upper_up
            set lower_diagonal $lower_up
        }
        set upper_previous $upper_row
        set lower_previous $lower_row
    }
    return [list [expr {max(0, $upper_best - 1) * $step}] [expr {max(0, $lower_best - 1) * $step}]]
}

# A lobe is the region the two curves enclose between two successive
# crossings; falling curves keep it inside the box the two crossings span.
# Returns {above_left below_right} in volts, 0 where no lobe is enclosed.
proc brute::lobes {forward reverse {step 0.001}} {
    set upper 0.0
    set lower 0.0
    set points [crossings $forward $reverse]
    foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
        lassign $start x0 y0
        lassign $end x1 y1
        lassign [squares_in_box $forward $reverse [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] \
                [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $step] box_upper box_lower
        set upper [expr {max($upper, $box_upper)}]
        set lower [expr {max($lower, $box_lower)}]
    }
    return [list $upper $lower]
}

# Largest square anywhere in the plane on one side of both curves, enclosed
# or not: side is above_left or below_right.
proc brute::open_square {forward reverse side {step 0.001}} {
    set x_low [lindex $forward 0 0]
    set x_high [lindex $forward end 0]
    set y_low [lindex $reverse 0 0]
    set y_high [lindex $reverse end 0]
    set sides [squares_in_box $forward $reverse $x_low $x_high $y_low $y_high $step]
    return [lindex $sides [expr {$side eq "above_left" ? 0 : 1}]]
}
