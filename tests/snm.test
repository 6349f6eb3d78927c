package require tcltest 2.2
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require mold
source [file join $root tests brute_square.tcl]

set cases [file join $root tests cases snm]

proc case_file {name} {
    return [file join $::cases $name]
}

proc butterfly {name} {
    return [list [mold::snm::read_curve [case_file ${name}_forward.dat]] \
            [mold::snm::read_curve [case_file ${name}_reverse.dat]]]
}

# The brute force takes about a second per butterfly, so each order of each
# case is searched once and kept.
proc brute_lobes {name {order forward}} {
    global brute_results
    set key $name,$order
    if {![info exists brute_results($key)]} {
        lassign [butterfly $name] forward reverse
        if {$order eq "swapped"} {
            lassign [list $reverse $forward] forward reverse
        }
        set brute_results($key) [brute::lobes $forward $reverse]
    }
    return $brute_results($key)
}

# Seevinck and brute force per lobe, as millivolt differences.
proc disagreement {name {order forward}} {
    lassign [butterfly $name] forward reverse
    if {$order eq "swapped"} {
        lassign [list $reverse $forward] forward reverse
    }
    set differences {}
    foreach seevinck [mold::snm::lobes $forward $reverse] brute [brute_lobes $name $order] {
        lappend differences [expr {1000.0 * abs($seevinck - $brute)}]
    }
    return $differences
}

proc within {limit values} {
    foreach value $values {
        if {!($value <= $limit)} {
            return 0
        }
    }
    return 1
}

# A step-like inverter curve falling from VDD to 0 over 20 mV around trip.
proc steep_curve {trip} {
    set curve {}
    for {set index 0} {$index <= 120} {incr index} {
        set x [expr {$index * 0.01}]
        if {$x <= $trip - 0.01} {
            set y 1.2
        } elseif {$x >= $trip + 0.01} {
            set y 0.0
        } else {
            set y [expr {1.2 * ($trip + 0.01 - $x) / 0.02}]
        }
        lappend curve [list $x $y]
    }
    return $curve
}

proc run_post {folder} {
    global env root
    set saved [array get env SIGNOFF_*]
    unset -nocomplain env(SIGNOFF_DIR)
    set env(SIGNOFF_VDD) 1.08
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    lassign [chan pipe] reader writer
    set code [catch {exec tclsh [file join $root benches post.tcl] snm 2>@ $writer} stdout options]
    close $writer
    set stderr [read $reader]
    close $reader
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved

    # only an exit status of the script counts; a failure to start it does not
    if {$code == 0} {
        set status 0
    } elseif {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        return -options $options $stdout
    }
    return [dict create status $status stdout $stdout stderr $stderr]
}

# reading curve files

tcltest::test snm-read-1 {five points, with a comment and a blank line, pass} -body {
    set curve [mold::snm::read_curve [case_file five_points.dat]]
    list [llength $curve] [lindex $curve 0] [lindex $curve end]
} -result {5 {0.0 1.2} {1.2 0.0}}

tcltest::test snm-read-2 {four points fail} -body {
    mold::snm::read_curve [case_file four_points.dat]
} -returnCodes error -match glob -result {*four_points.dat holds 4 points, at least 5 are needed}

tcltest::test snm-read-3 {a file with no points fails} -body {
    mold::snm::read_curve [case_file empty.dat]
} -returnCodes error -match glob -result {*empty.dat holds no points}

tcltest::test snm-read-4 {a non-numeric token fails, naming file and line} -body {
    mold::snm::read_curve [case_file garbled_word.dat]
} -returnCodes error -match glob -result {*garbled_word.dat line 4: "6.0000000O-01" is not a number}

tcltest::test snm-read-5 {a line with three columns fails, naming file and line} -body {
    mold::snm::read_curve [case_file garbled_three_columns.dat]
} -returnCodes error -match glob -result {*garbled_three_columns.dat line 4: expected 2 numbers, found 3 fields}

tcltest::test snm-read-6 {a missing file fails} -body {
    mold::snm::read_curve [case_file no_such_curve.dat]
} -returnCodes error -match glob -result {curve file *no_such_curve.dat does not exist}

tcltest::test snm-read-7 {a repeated x value fails} -body {
    mold::snm::read_curve [case_file repeated_x.dat]
} -returnCodes error -match glob -result {*repeated_x.dat line 4: x does not increase strictly}

# checks on curves handed to lobes

tcltest::test snm-input-1 {lobes refuses a curve of four points} -body {
    mold::snm::lobes [lrange [steep_curve 0.6] 0 3] [steep_curve 0.6]
} -returnCodes error -result {forward curve holds 4 points, at least 5 are needed}

tcltest::test snm-input-2 {lobes refuses a curve whose x does not increase} -body {
    set reverse [steep_curve 0.6]
    lset reverse 10 0 [lindex $reverse 9 0]
    mold::snm::lobes [steep_curve 0.6] $reverse
} -returnCodes error -result {reverse curve: x does not increase strictly at point 10}

tcltest::test snm-input-3 {lobes refuses a value that is no number} -body {
    set forward [steep_curve 0.6]
    lset forward 3 1 nan
    mold::snm::lobes $forward [steep_curve 0.6]
} -returnCodes error -result {forward curve point 3 is not a pair of finite numbers: 0.03 nan}

tcltest::test snm-input-4 {lobes refuses a rising curve} -body {
    set rising {}
    foreach point [steep_curve 0.6] {
        lappend rising [list [lindex $point 0] [expr {1.2 - [lindex $point 1]}]]
    }
    mold::snm::lobes $rising [steep_curve 0.6]
} -returnCodes error -match glob -result {forward curve is not single-valued along the anti-diagonal*}

# lobe order

tcltest::test snm-order-1 {positive D is the lobe above-left: a forward curve falling at 0.3 V gives the small lobe first} -body {
    lassign [mold::snm::lobes [steep_curve 0.3] [steep_curve 0.6]] above_left below_right
    list [expr {abs($above_left - 0.3) < 0.01}] [expr {abs($below_right - 0.6) < 0.01}]
} -result {1 1}

tcltest::test snm-order-2 {the brute force puts the small lobe above-left as well} -body {
    lassign [mold::snm::lobes [steep_curve 0.3] [steep_curve 0.6]] above_left below_right
    lassign [brute::lobes [steep_curve 0.3] [steep_curve 0.6]] brute_above_left brute_below_right
    within 5 [list [expr {1000.0 * abs($above_left - $brute_above_left)}] \
            [expr {1000.0 * abs($below_right - $brute_below_right)}]]
} -result 1

tcltest::test snm-order-3 {forward and reverse swapped, the small lobe moves below-right} -body {
    lassign [mold::snm::lobes [steep_curve 0.6] [steep_curve 0.3]] above_left below_right
    list [expr {abs($above_left - 0.6) < 0.01}] [expr {abs($below_right - 0.3) < 0.01}]
} -result {1 1}

# Seevinck against brute force

tcltest::test snm-brute-1 {symmetric hold butterfly on unequal grids agrees within 5 mV per lobe} -body {
    lassign [butterfly symmetric] forward reverse
    list [expr {[llength $forward] != [llength $reverse]}] [within 5 [disagreement symmetric]]
} -result {1 1}

tcltest::test snm-brute-2 {symmetric butterfly has two equal lobes} -body {
    lassign [mold::snm::lobes {*}[butterfly symmetric]] above_left below_right
    expr {abs($above_left - $below_right) < 0.001 && $above_left > 0.4}
} -result 1

tcltest::test snm-brute-3 {asymmetric butterfly lobes differ by at least 50 mV} -body {
    lassign [mold::snm::lobes {*}[butterfly asymmetric]] above_left below_right
    expr {$below_right - $above_left >= 0.05}
} -result 1

tcltest::test snm-brute-4 {asymmetric butterfly agrees within 5 mV per lobe} -body {
    within 5 [disagreement asymmetric]
} -result 1

tcltest::test snm-brute-5 {asymmetric butterfly swapped agrees within 5 mV per lobe} -body {
    within 5 [disagreement asymmetric swapped]
} -result 1

tcltest::test snm-brute-6 {swapping forward and reverse exchanges the lobes} -body {
    lassign [butterfly asymmetric] forward reverse
    lassign [mold::snm::lobes $forward $reverse] above_left below_right
    lassign [mold::snm::lobes $reverse $forward] swapped_above_left swapped_below_right
    list [expr {abs($above_left - $swapped_below_right) < 0.001}] \
            [expr {abs($below_right - $swapped_above_left) < 0.001}] \
            [expr {$swapped_above_left > $swapped_below_right}]
} -result {1 1 1}

tcltest::test snm-margin-1 {margin picks the smaller lobe when it lies above-left} -body {
    lassign [butterfly asymmetric] forward reverse
    lassign [mold::snm::lobes $forward $reverse] above_left below_right
    expr {[mold::snm::margin $forward $reverse] == $above_left && $above_left < $below_right}
} -result 1

tcltest::test snm-margin-2 {margin picks the smaller lobe when it lies below-right} -body {
    lassign [butterfly asymmetric] forward reverse
    lassign [mold::snm::lobes $reverse $forward] above_left below_right
    expr {[mold::snm::margin $reverse $forward] == $below_right && $below_right < $above_left}
} -result 1

tcltest::test snm-closed-1 {a butterfly with one closed lobe has a margin of exactly 0} -body {
    lassign [butterfly closed] forward reverse
    list [mold::snm::margin $forward $reverse] [mold::snm::margin $reverse $forward]
} -result {0.0 0.0}

tcltest::test snm-closed-2 {the brute force finds no enclosed lobe either} -body {
    within 5 [concat [disagreement closed] [lmap side [brute_lobes closed] {expr {1000.0 * $side}}]]
} -result 1

tcltest::test snm-closed-3 {below-right of both curves no square fits anywhere, enclosed or not} -body {
    lassign [butterfly closed] forward reverse
    expr {1000.0 * [brute::open_square $forward $reverse below_right] <= 5}
} -result 1

tcltest::test snm-closed-4 {above-left the curves leave an open band, which no second crossing encloses} -body {
    lassign [butterfly closed] forward reverse
    list [llength [brute::crossings $forward $reverse]] \
            [expr {[brute::open_square $forward $reverse above_left] > 0.1}] \
            [lindex [mold::snm::lobes $forward $reverse] 0]
} -result {1 1 0.0}

tcltest::test snm-brute-7 {read butterfly has its low level near 0.15 V} -body {
    lassign [butterfly read] forward reverse
    set low [lindex $forward end 1]
    expr {$low > 0.14 && $low < 0.16}
} -result 1

tcltest::test snm-brute-8 {read butterfly agrees within 5 mV per lobe} -body {
    within 5 [disagreement read]
} -result 1

# post script of the sign-off bench

tcltest::test snm-post-1 {good run folder prints both figures, matching margin} -body {
    set run [case_file run_good]
    set expected {}
    foreach mode {hold read} {
        set forward [mold::snm::read_curve [file join $run ${mode}_forward.dat]]
        set reverse [mold::snm::read_curve [file join $run ${mode}_reverse.dat]]
        lappend expected [format "%s_snm_mv = %.3f" $mode \
                [expr {1000.0 * [mold::snm::margin $forward $reverse]}]]
    }
    set outcome [run_post $run]
    list [dict get $outcome status] [expr {[dict get $outcome stdout] eq [join $expected \n]}] \
            [dict get $outcome stderr]
} -result {0 1 {}}

tcltest::test snm-post-2 {run folder with a file missing exits non-zero and prints no figure} -body {
    set outcome [run_post [case_file run_missing]]
    list [dict get $outcome status] [string match *_snm_mv\ =* [dict get $outcome stdout]] \
            [string match {post: *read_reverse.dat does not exist*} [dict get $outcome stderr]]
} -result {1 0 1}

tcltest::test snm-post-3 {run folder with a garbled file exits non-zero and prints no figure} -body {
    set outcome [run_post [case_file run_garbled]]
    list [dict get $outcome status] [string match *_snm_mv\ =* [dict get $outcome stdout]] \
            [string match {post: *read_reverse.dat line 4:*} [dict get $outcome stderr]]
} -result {1 0 1}

tcltest::test snm-post-4 {SIGNOFF_DIR unset exits non-zero and prints no figure} -body {
    set outcome [run_post ""]
    list [dict get $outcome status] [string match *_snm_mv\ =* [dict get $outcome stdout]] \
            [dict get $outcome stderr]
} -result {1 0 {post: SIGNOFF_DIR is not set
}}

# butterflies from the bench
tcltest::test snm-bench-hold {a simulated hold butterfly, whose stable points lie at the curve ends, agrees with the brute force} -body {
    within 5.0 [disagreement bench_hold]
} -result 1

tcltest::test snm-bench-hold-swapped {the same hold butterfly in the other order agrees with the brute force} -body {
    within 5.0 [disagreement bench_hold swapped]
} -result 1

tcltest::test snm-bench-hold-open {both lobes of the simulated hold butterfly are open} -body {
    lassign [mold::snm::lobes {*}[butterfly bench_hold]] above below
    expr {$above > 0.3 && $below > 0.3}
} -result 1

tcltest::test snm-bench-read {a simulated read butterfly agrees with the brute force} -body {
    within 5.0 [disagreement bench_read]
} -result 1

tcltest::cleanupTests
