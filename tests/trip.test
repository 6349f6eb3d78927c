package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set cases [file join $root tests cases trip]

# A write sweep from vdd down to 0 in 1 mV steps, with Q less QB given by a
# script of the bit line voltage.
proc write_rows {vdd difference} {
    set rows {}
    for {set step 0} {$step <= round($vdd * 1000)} {incr step} {
        set bl [expr {$vdd - $step * 1e-3}]
        set d [apply [list bl $difference] $bl]
        lappend rows [list $bl [expr {$vdd / 2 + $d / 2}] [expr {$vdd / 2 - $d / 2}]]
    }
    return $rows
}

# A cell that holds until the bit line falls to 0.35 V and then flips.
proc flip_at {vdd trip} {
    return [write_rows $vdd [format {expr {$bl > %s ? %s : -%s}} $trip $vdd $vdd]]
}

# An N-curve of the current into Q, (v - a)(v - b)(v - c) in mA, with QB high
# below b and low above it. The file holds -i, as ngspice gives it.
proc ncurve_rows {vdd a b c} {
    set rows {}
    for {set step 0} {$step <= round($vdd * 1000)} {incr step} {
        set v [expr {$step * 1e-3}]
        set current [expr {1e-3 * ($v - $a) * ($v - $b) * ($v - $c)}]
        lappend rows [list $v [expr {-$current}] [expr {$v < $b ? $vdd : 0.0}]]
    }
    return $rows
}

# The largest of |(v - a)(v - b)(v - c)| in mA between two roots, on a fine
# grid, as the reference for the peak currents.
proc cubic_peak {a b c from to} {
    set peak 0.0
    for {set step 0} {$step <= 100000} {incr step} {
        set v [expr {$from + ($to - $from) * $step / 100000.0}]
        set peak [expr {max($peak, abs(1e-3 * ($v - $a) * ($v - $b) * ($v - $c)))}]
    }
    return $peak
}

# data files
test table-missing {a missing data file fails} -body {
    mold::table::read [file join $cases no_such_file.dat] 3
} -returnCodes error -match glob -result {data file * does not exist}

test table-garbled {a garbled number fails with its line} -body {
    mold::table::read [file join $cases garbled_number.dat] 3
} -returnCodes error -match glob -result {*line 3: "1.O6e+00" is not a number}

test table-column {a row with a column left out fails} -body {
    mold::table::read [file join $cases missing_column.dat] 3
} -returnCodes error -match glob -result {*line 2: expected 3 numbers, found 2 fields}

test table-short {a file of two rows is too short} -body {
    mold::table::read [file join $cases two_rows.dat] 3
} -returnCodes error -match glob -result {*holds 2 rows, fewer than 3}

test table-empty {an empty file fails} -body {
    mold::table::read [file join $cases empty.dat] 3
} -returnCodes error -match glob -result {*holds 0 rows*}

# write trip
test trip-step {a step in Q less QB gives the midpoint of its interval} -body {
    format %.4f [mold::trip::write_trip [flip_at 1.08 0.3505] 1.08]
} -result 0.3505

test trip-linear {a linear crossing is interpolated between samples} -body {
    format %.5f [mold::trip::write_trip [write_rows 1.2 {expr {4.0 * ($bl - 0.41234)}}] 1.2]
} -result 0.41234

test trip-zero-sample {a sample exactly at zero is the crossing} -body {
    set rows {{1.0 1.0 0.0} {0.9 0.9 0.2} {0.8 0.5 0.5} {0.7 0.1 0.9} {0.0 0.0 1.0}}
    mold::trip::write_trip $rows 1.0
} -result 0.8

test trip-start-at-half {a start exactly VDD/2 apart is accepted} -body {
    set rows {{1.0 0.75 0.25} {0.5 0.5 0.5001} {0.0 0.0 1.0}}
    format %.3f [mold::trip::write_trip $rows 1.0]
} -result 0.500

test trip-start-below-half {a start 1 mV short of VDD/2 apart fails} -body {
    set rows {{1.0 0.7495 0.2505} {0.5 0.5 0.5001} {0.0 0.0 1.0}}
    mold::trip::write_trip $rows 1.0
} -returnCodes error -match glob -result {write trip: the sweep does not start in the stored state*499.0 mV*}

test trip-start-equal {a start at Q = QB fails} -body {
    mold::trip::write_trip [write_rows 1.08 {expr {$bl > 1.0 ? 0.0 : -1.08}}] 1.08
} -returnCodes error -match glob -result {write trip: the sweep does not start in the stored state*}

test trip-start-reversed {a cell that starts holding 0 on Q fails} -body {
    mold::trip::write_trip [write_rows 1.08 {expr {-1.08}}] 1.08
} -returnCodes error -match glob -result {write trip: the sweep does not start in the stored state*}

test trip-end-above-half {an end 1 mV short of -VDD/2 fails} -body {
    set rows {{1.0 1.0 0.0} {0.5 0.2 0.6} {0.0 0.2505 0.7495}}
    mold::trip::write_trip $rows 1.0
} -returnCodes error -match glob -result {write trip: the sweep does not end flipped*-499.0 mV*}

test trip-never-flips {a cell that holds to the end fails} -body {
    mold::trip::write_trip [write_rows 1.08 {expr {1.08}}] 1.08
} -returnCodes error -match glob -result {write trip: the sweep does not end flipped*}

test trip-three-changes {a difference that changes sign three times fails} -body {
    mold::trip::write_trip [write_rows 1.08 {expr {$bl > 0.6 ? 1.0 : ($bl > 0.5 ? -0.1 : ($bl > 0.4 ? 0.1 : -1.0))}}] 1.08
} -returnCodes error -result {write trip: the difference changes sign 3 times, once expected}

test trip-empty {an empty sweep fails} -body {
    mold::trip::write_trip {} 1.08
} -returnCodes error -match glob -result {write trip: the sweep holds 0 points}

# both sides, the weaker taken whichever side it is on, with sides near
# those of sample 7 of `mold mc` at its defaults, 312.6 mV on BL and
# 268.6 mV on BLB
foreach {name bl blb} {
    bl-weaker 0.2685 0.3125
    blb-weaker 0.3125 0.2685
} {
    test trip-both-sides-$name "the write trip is the smaller side's ($name)" -body {
        set trips [mold::trip::both_sides [flip_at 1.08 $bl] [flip_at 1.08 $blb] 1.08]
        lmap key {write_trip_mv write_trip_bl_mv write_trip_blb_mv} {format %.1f [dict get $trips $key]}
    } -result [list 268.5 [format %.1f [expr {1000 * $bl}]] [format %.1f [expr {1000 * $blb}]]]
}

test trip-both-sides-blb-holds {a BLB side that never flips fails and is named} -body {
    mold::trip::both_sides [flip_at 1.08 0.3] [write_rows 1.08 {expr {1.08}}] 1.08
} -returnCodes error -match glob -result {write trip on the BLB side: the sweep does not end flipped*}

test trip-both-sides-bl-empty {an empty BL side fails and is named} -body {
    mold::trip::both_sides {} [flip_at 1.08 0.3] 1.08
} -returnCodes error -result {write trip on the BL side: the sweep holds 0 points}

test trip-bench-blb-missing {a write trip run without its BLB sweep fails} -body {
    set folder [file join $root build tests trip bl_only]
    file mkdir $folder
    mold::files::write [file join $folder write_trip.dat] [join [lmap row [flip_at 1.08 0.3] {join $row}] \n]\n
    mold::measure::bench write_trip $folder 1.08
} -returnCodes error -match glob -result {data file *write_trip_blb.dat does not exist}

# N-curve
test ncurve-points {the zeros of a cubic N-curve are A, B and C} -body {
    set figures [mold::trip::ncurve [ncurve_rows 1.08 0.15 0.55 1.08] 1.08]
    lmap name {a_mv b_mv c_mv svnm_mv wtv_mv} {format %.2f [dict get $figures $name]}
} -result {150.00 550.00 1080.00 400.00 530.00}

test ncurve-peaks {SINM and WTI are the peak currents between the zeros} -body {
    set figures [mold::trip::ncurve [ncurve_rows 1.08 0.15 0.55 1.08] 1.08]
    set sinm [expr {1e6 * [cubic_peak 0.15 0.55 1.08 0.15 0.55]}]
    set wti [expr {1e6 * [cubic_peak 0.15 0.55 1.08 0.55 1.08]}]
    list [expr {abs([dict get $figures sinm_ua] - $sinm) < 0.01 * $sinm}] \
        [expr {abs([dict get $figures wti_ua] - $wti) < 0.01 * $wti}]
} -result {1 1}

test ncurve-c-inside {a fourth run sets C at its zero below VDD} -body {
    set figures [mold::trip::ncurve [ncurve_rows 1.2 0.1 0.5 1.1] 1.2]
    lmap name {c_mv wtv_mv} {format %.2f [dict get $figures $name]}
} -result {1100.00 600.00}

# The same currents in two orders, so that a pick of the first or the last
# peak instead of the largest shows.
foreach {name first second} {larger-first 5e-6 3e-6 larger-second 3e-6 5e-6} {
    test ncurve-sinm-$name "SINM is the largest current of the A to B run ($name)" -body {
        set rows [list {0.0 1e-6 1.0} {0.1 -1e-6 1.0} [list 0.2 -$first 1.0] {0.3 -2e-6 1.0} \
            [list 0.4 -$second 1.0] {0.5 1e-6 0.0} {0.6 4e-6 0.0} {0.7 2e-6 0.0} {1.0 0.0 0.0}]
        format %.3f [dict get [mold::trip::ncurve $rows 1.0] sinm_ua]
    } -result 5.000
    test ncurve-wti-$name "WTI is the largest current of the B to C run ($name)" -body {
        set rows [list {0.0 1e-6 1.0} {0.1 -1e-6 1.0} {0.2 -2e-6 1.0} {0.5 1e-6 0.0} \
            [list 0.6 $first 0.0] {0.7 2e-6 0.0} [list 0.8 $second 0.0] {1.0 0.0 0.0}]
        format %.3f [dict get [mold::trip::ncurve $rows 1.0] wti_ua]
    } -result 5.000
}

test ncurve-start-equal {an N-curve that starts at Q = QB fails} -body {
    set rows [ncurve_rows 1.08 0.15 0.55 1.08]
    lset rows 0 2 0.0
    mold::trip::ncurve $rows 1.08
} -returnCodes error -match glob -result {N-curve: the sweep does not start in the stored state*}

test ncurve-no-flip {an N-curve whose QB never falls fails} -body {
    set rows [lmap row [ncurve_rows 1.08 0.15 0.55 1.08] {lset row 2 1.08}]
    mold::trip::ncurve $rows 1.08
} -returnCodes error -match glob -result {N-curve: the sweep does not end flipped*}

test ncurve-no-metastable {a current that never turns positive fails} -body {
    set rows [lmap row [ncurve_rows 1.08 0.15 0.55 1.08] {lset row 1 1e-6}]
    mold::trip::ncurve $rows 1.08
} -returnCodes error -result {N-curve: the current into Q runs -, where - + - or - + - + is expected}

test ncurve-wrong-sense {a current of the wrong sign fails} -body {
    set rows [lmap row [ncurve_rows 1.08 0.15 0.55 1.08] {lset row 1 [expr {-[lindex $row 1]}]}]
    mold::trip::ncurve $rows 1.08
} -returnCodes error -match glob -result {N-curve: the current into Q runs + - +*}

cleanupTests
