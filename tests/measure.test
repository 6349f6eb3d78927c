package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests measure]
file delete -force $scratch
file mkdir $scratch

# Qcrit

# The records that the qcrit bench prints for a cell that flips from the
# charge truth upwards, with the bisection that the bench runs.
proc qcrit_records {rise fall truth {steps 12} {vdd 1.08}} {
    set lines {}
    set low 0.5
    set high 20
    foreach charge [list $low $high] {
        set final [expr {$charge >= $truth ? -$vdd : $vdd}]
        lappend lines "mold qcrit: rise $rise fall $fall bracket $charge final $final"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [format %.6g [expr {($low + $high) / 2.0}]]
        set final [expr {$middle >= $truth ? -$vdd : $vdd}]
        lappend lines "mold qcrit: rise $rise fall $fall step $middle final $final"
        if {$final < 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $lines
}

test qcrit-one-pulse {the bisection gives the charge within 1 %} -body {
    set qcrit [mold::measure::qcrit [join [qcrit_records 5 50 2.7] \n] 1.08]
    expr {abs([dict get $qcrit qcrit_fc] - 2.7) < 0.027}
} -result 1

foreach {name first second} {fast-first {2 20 2.77} {5 50 3.68} slow-first {5 50 3.68} {2 20 2.77}} {
    test qcrit-smaller-$name "the smaller charge of two pulses is reported ($name)" -body {
        set text [join [concat [qcrit_records {*}$first] [qcrit_records {*}$second]] \n]
        set qcrit [mold::measure::qcrit $text 1.08]
        list [format %.1f [dict get $qcrit qcrit_fc]] [dict get $qcrit rise_ps] [dict get $qcrit fall_ps]
    } -result {2.8 2 20}
}

test qcrit-lower-flips {a cell that flips at the lower bracket fails} -body {
    mold::measure::qcrit [join [qcrit_records 5 50 0.3] \n] 1.08
} -returnCodes error -result {the 5/50 ps pulse flips the cell at its lower bracket of 0.5 fC}

test qcrit-wrong-sense {a pulse that never flips the cell fails rather than report its top bracket} -body {
    mold::measure::qcrit [join [qcrit_records 5 50 1e9] \n] 1.08
} -returnCodes error -result {the 5/50 ps pulse does not flip the cell at its upper bracket of 20 fC}

test qcrit-undecided {a transient that ends between the states fails} -body {
    set lines [qcrit_records 5 50 2.7]
    lset lines 5 [string map {"final -1.08" "final 0.1" "final 1.08" "final 0.1"} [lindex $lines 5]]
    mold::measure::qcrit [join $lines \n] 1.08
} -returnCodes error -match glob -result {the 5/50 ps pulse at * fC ends undecided, Q less QB 100.0 mV}

test qcrit-step-off {a step that does not halve the bracket fails} -body {
    set lines [qcrit_records 5 50 2.7]
    lset lines 3 [string map {"step 5.375" "step 5.5"} [lindex $lines 3]]
    mold::measure::qcrit [join $lines \n] 1.08
} -returnCodes error -result {the 5/50 ps pulse: a step at 5.5 fC does not halve the bracket 0.5 to 10.25 fC}

test qcrit-unresolved {three steps leave the charge wider than 1 %} -body {
    mold::measure::qcrit [join [qcrit_records 5 50 2.7 3] \n] 1.08
} -returnCodes error -match glob -result {the 5/50 ps pulse leaves the bracket * wider than 1.0 % of the charge}

test qcrit-no-steps {brackets alone fail} -body {
    mold::measure::qcrit [join [qcrit_records 5 50 2.7 0] \n] 1.08
} -returnCodes error -result {the 5/50 ps pulse has no bisection steps}

test qcrit-missing {a log without records fails} -body {
    mold::measure::qcrit "Circuit: qcrit\nNote: no analysis\n" 1.08
} -returnCodes error -result {the log holds no qcrit records}

test qcrit-garbled {a garbled number fails} -body {
    set lines [qcrit_records 5 50 2.7]
    lset lines 3 [string map {"final 1.08" "final 1.O8" "final -1.08" "final -1.O8"} [lindex $lines 3]]
    mold::measure::qcrit [join $lines \n] 1.08
} -returnCodes error -match glob -result {a qcrit record: final '-1.O8' is not a number}

test qcrit-odd-record {a record of unpaired fields fails} -body {
    mold::measure::qcrit "mold qcrit: rise 5 fall 50 bracket\n" 1.08
} -returnCodes error -match glob -result {the qcrit record * does not hold pairs of key and value}

# write time and power

# A write whose Q rises linearly from 0 to vdd between two times, in 1 ps
# samples up to 1.2 ns, with the supply current given by a script of t.
# BL stands at vdd and BLB at 0, with currents given by scripts of t too.
proc write_rows {vdd from to current {end 1.2e-9} {bl_current {expr {0.0}}} {blb_current {expr {0.0}}}} {
    set rows {}
    for {set step 0} {$step * 1e-12 <= $end + 1e-18} {incr step} {
        set t [expr {$step * 1e-12}]
        set q [expr {$t <= $from ? 0.0 : ($t >= $to ? $vdd : $vdd * ($t - $from) / ($to - $from))}]
        lappend rows [list $t $q [expr {$vdd - $q}] [apply [list t $current] $t] \
            $vdd [apply [list t $bl_current] $t] 0.0 [apply [list t $blb_current] $t]]
    }
    return $rows
}

test write-ramp {a ramp of 100 ps from 0 to VDD takes 80 ps from 10 to 90 %} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] 1.08]
    format %.3f [dict get $figures write_time_ps]
} -result 80.000

test write-ramp-slow {a ramp of 250 ps takes 200 ps from 10 to 90 %} -body {
    set figures [mold::measure::write [write_rows 1.2 150e-12 400e-12 {expr {-1e-6}}] 1.2]
    format %.3f [dict get $figures write_time_ps]
} -result 200.000

test write-power-constant {a steady 1 uA from a 1.08 V supply is 1.08 uW} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] 1.08]
    list [format %.4f [dict get $figures write_power_uw]] [format %.4f [dict get $figures write_energy_fj]]
} -result {1.0800 1.0800}

# The trapezoid counts half of the sample on each edge of the pulse, so
# 100 ps between the first and last samples at 2 uA count as 101 ps.
test write-power-pulse {a 2 uA pulse inside the cycle gives 1.08 V times 2 uA times 101 ps} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {$t >= 300e-12 && $t <= 400e-12 ? -2e-6 : 0.0}}] 1.08]
    format %.4f [dict get $figures write_energy_fj]
} -result 0.2182

test write-power-bitline {a steady 1 uA from BL at 1.08 V is 1.08 uW, with no supply current} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {0.0}} 1.2e-9 {expr {-1e-6}}] 1.08]
    lmap name {write_power_uw supply_energy_fj bitline_energy_fj} {format %.4f [dict get $figures $name]}
} -result {1.0800 0.0000 1.0800}

test write-power-sources {1 uA from the supply and 2 uA from BL add up, and BLB at 0 V gives nothing} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}} 1.2e-9 {expr {-2e-6}} {expr {5e-6}}] 1.08]
    lmap name {write_power_uw supply_energy_fj bitline_energy_fj} {format %.4f [dict get $figures $name]}
} -result {3.2400 1.0800 2.1600}

test write-power-outside {current before the cycle starts is not counted} -body {
    set figures [mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {$t < 90e-12 ? -5e-6 : 0.0}}] 1.08]
    expr {abs([dict get $figures write_energy_fj]) < 1e-9}
} -result 1

# supply current over the cycle from 100 to 1100 ps
proc supply_currents {rows} {
    set figures [mold::measure::write_figures $rows 1.08]
    lmap name {supply_current_ua supply_peak_ua} {format %.4f [dict get $figures $name]}
}

test write-supply-constant {a steady 1 uA from the supply is an average and a peak of 1 uA} -body {
    supply_currents [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}]
} -result {1.0000 1.0000}

# The pulses lie on whole samples, so each adds its height times 101 ps to
# the 1 ns of the steady 1 uA.
foreach {name first second} {larger-first 5e-6 3e-6 larger-second 3e-6 5e-6} {
    test write-supply-peak-$name "the larger of two pulses is the peak ($name)" -body {
        supply_currents [write_rows 1.08 200e-12 300e-12 [list expr "-1e-6 - (\$t >= 300e-12 && \$t <= 400e-12 ? $first : 0.0) - (\$t >= 700e-12 && \$t <= 800e-12 ? $second : 0.0)"]]
    } -result {1.8080 6.0000}
}

# The samples next to the cycle lie at 99 and 1101 ps.
test write-supply-outside {pulses that end at 99 ps and start at 1101 ps add nothing} -body {
    supply_currents [write_rows 1.08 200e-12 300e-12 {expr {$t <= 99e-12 || $t >= 1101e-12 ? -9e-6 : -1e-6}}]
} -result {1.0000 1.0000}

test write-supply-reversed {a current that flows back into the supply fails} -body {
    supply_currents [write_rows 1.08 200e-12 300e-12 {expr {1e-6}}]
} -returnCodes error -result {the average supply current of the write, -1.000 uA, is not drawn from VDD}

test write-supply-small {a steady 1 nA from the supply is a figure} -body {
    supply_currents [write_rows 1.08 200e-12 300e-12 {expr {-1e-9}}]
} -result {0.0010 0.0010}

test write-supply-none {no supply current fails} -body {
    supply_currents [write_rows 1.08 200e-12 300e-12 {expr {0.0}}]
} -returnCodes error -result {the average supply current of the write, 0.000 uA, is not drawn from VDD}

test write-bench-figures {the write bench prints the write time and power and both supply currents} -body {
    set folder [file join $scratch write_figures]
    file mkdir $folder
    mold::files::write [file join $folder write.dat] [join [lmap row [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] {join $row}] \n]\n
    dict map {name value} [mold::measure::bench write $folder 1.08] {format %.3f $value}
} -result {write_time_ps 80.000 write_power_uw 1.080 supply_current_ua 1.000 supply_peak_ua 1.000}

test write-file-supply-missing {a write file without the supply current fails} -body {
    set folder [file join $scratch supply_missing]
    file mkdir $folder
    mold::files::write [file join $folder write.dat] [join [lmap row [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] {
        join [lreplace $row 3 3]
    }] \n]\n
    mold::measure::bench write $folder 1.08
} -returnCodes error -match glob -result {*expected 8 numbers, found 7 fields}

test write-falling {a node that falls instead of rising fails} -body {
    set rows [lmap row [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] {
        lassign $row t q qb
        list $t $qb $q {*}[lrange $row 3 end]
    }]
    mold::measure::write $rows 1.08
} -returnCodes error -match glob -result {the write does not start with 0 on Q*}

test write-incomplete {a node that stops at 85 % fails} -body {
    set rows [lmap row [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] {
        lassign $row t q
        set q [expr {min($q, 0.85 * 1.08)}]
        list $t $q [expr {1.08 - $q}] {*}[lrange $row 3 end]
    }]
    mold::measure::write $rows 1.08
} -returnCodes error -match glob -result {the signal never crosses 0.972 V (rise)}

test write-short {data that end before the cycle fails} -body {
    mold::measure::write [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}} 1.0e-9] 1.08
} -returnCodes error -match glob -result {the data run from 0.0 to * short of *}

test write-file-garbled {a garbled write file fails} -body {
    mold::table::read [file join $root tests cases trip garbled_number.dat] 8
} -returnCodes error -match glob -result {*expected 8 numbers, found 3 fields}

test write-file-supply-only {a write file without the bit line columns fails} -body {
    set empty_write [file join $scratch supply_only]
    file mkdir $empty_write
    mold::files::write [file join $empty_write write.dat] [join [lmap row [write_rows 1.08 200e-12 300e-12 {expr {-1e-6}}] {
        join [lrange $row 0 3]
    }] \n]\n
    mold::measure::bench write $empty_write 1.08
} -returnCodes error -match glob -result {*expected 8 numbers, found 4 fields}

# leakage

proc leakage_record {state supply bl blb {vdd 1.08}} {
    set q [expr {$state ? $vdd : 2e-7}]
    set qb [expr {$state ? 2e-7 : $vdd}]
    return "mold leakage: state $state q $q qb $qb supply $supply bl $bl blb $blb"
}

foreach {name first second} {
    one-larger-first {1 -1.4e-11 -2e-13 -3.5e-12} {0 -6e-12 -1e-12 -1e-13}
    one-larger-second {0 -6e-12 -1e-12 -1e-13} {1 -1.4e-11 -2e-13 -3.5e-12}
} {
    test leakage-larger-$name "the larger current of the two states is reported ($name)" -body {
        set text [leakage_record {*}$first]\n[leakage_record {*}$second]
        format %.3f [dict get [mold::measure::leakage $text 1.08] leakage_pa]
    } -result 17.700
}

test leakage-zero-larger {the state holding 0 can give the larger current} -body {
    set text [leakage_record 1 -1e-12 0 0]\n[leakage_record 0 -3e-11 0 -1e-12]
    format %.3f [dict get [mold::measure::leakage $text 1.08] leakage_pa]
} -result 31.000

test leakage-not-held {an operating point that lost its value fails} -body {
    set text "mold leakage: state 1 q 0.55 qb 0.53 supply -1e-11 bl 0 blb 0\n[leakage_record 0 -1e-11 0 0]"
    mold::measure::leakage $text 1.08
} -returnCodes error -match glob -result {the leakage point holding 1 does not hold it*}

test leakage-one-state {a log with one state fails} -body {
    mold::measure::leakage [leakage_record 1 -1e-11 0 0] 1.08
} -returnCodes error -match glob -result {the log holds leakage records for the states {1}*}

test leakage-garbled {a garbled current fails} -body {
    mold::measure::leakage "[leakage_record 1 -1e-11 0 0]\n[leakage_record 0 -1e-11x 0 0]" 1.08
} -returnCodes error -match glob -result {*supply '-1e-11x' is not a number}

test leakage-reversed {currents flowing back into the supplies fail} -body {
    mold::measure::leakage "[leakage_record 1 1e-11 0 0]\n[leakage_record 0 1e-11 0 0]" 1.08
} -returnCodes error -match glob -result {the standby current * pA is not drawn from the supplies}

# the 8T's read bit line, counted as a third bit line and alone
test leakage-rbl-counted {the read bit line current adds to the standby current} -body {
    set text "[leakage_record 1 -1e-11 0 0] rbl -2e-12\n[leakage_record 0 -1e-11 0 0] rbl -5e-12"
    set result [mold::measure::leakage $text 1.08]
    list [format %.3f [dict get $result leakage_pa]] [format %.3f [dict get $result rbl_leakage_pa]]
} -result {15.000 5.000}

test leakage-rbl-one-state {a read bit line current in one state only fails} -body {
    mold::measure::leakage "[leakage_record 1 -1e-11 0 0] rbl -2e-12\n[leakage_record 0 -1e-11 0 0]" 1.08
} -returnCodes error -result {the read bit line current is in the leakage record of one state only}

test leakage-rbl-garbled {a garbled read bit line current fails} -body {
    mold::measure::leakage "[leakage_record 1 -1e-11 0 0] rbl -2e-12\n[leakage_record 0 -1e-11 0 0] rbl x" 1.08
} -returnCodes error -match glob -result {*rbl 'x' is not a number}

# the 8T's read current
test read-current {the current drawn from RBL with 0 on Q is reported in uA} -body {
    format %.3f [dict get [mold::measure::read_current "mold read: state 0 q 0.001 qb 1.079 rbl -4.2e-05" 1.08] read_current_ua]
} -result 42.000

test read-current-not-held {a read that lost the 0 on Q fails} -body {
    mold::measure::read_current "mold read: state 0 q 0.55 qb 0.53 rbl -4.2e-05" 1.08
} -returnCodes error -match glob -result {the read point does not hold 0 on Q*}

test read-current-reversed {a current flowing back into RBL fails} -body {
    mold::measure::read_current "mold read: state 0 q 0.001 qb 1.079 rbl 4.2e-05" 1.08
} -returnCodes error -match glob -result {the read current * does not flow from RBL into the cell}

test read-current-missing {a log without a read record fails} -body {
    mold::measure::read_current "mold leakage: state 0" 1.08
} -returnCodes error -result {the log holds 0 read records, one expected}

test read-current-twice {a log with two read records fails} -body {
    set record "mold read: state 0 q 0.001 qb 1.079 rbl -4.2e-05"
    mold::measure::read_current $record\n$record 1.08
} -returnCodes error -result {the log holds 2 read records, one expected}

test read-current-garbled {a garbled read current fails} -body {
    mold::measure::read_current "mold read: state 0 q 0.001 qb 1.079 rbl -4.2e-05x" 1.08
} -returnCodes error -match glob -result {*rbl '-4.2e-05x' is not a number}

# retention voltage

# Butterflies of two inverters of gain g at mid-supply, which hold two
# states only for g above 2, one pair of files for each supply.
proc drv_case {name gains} {
    set folder [file join $::scratch drv $name]
    file mkdir $folder
    set lines {}
    foreach {supply gain} $gains {
        foreach direction {forward reverse} {
            set channel [open [file join $folder drv_${supply}_$direction.dat] w]
            for {set step 0} {$step <= 200} {incr step} {
                set x [expr {$supply * $step / 200.0}]
                set y [expr {$supply * 0.5 * (1 - tanh($gain * ($x / $supply - 0.5)))}]
                puts $channel [format "%.8e %.8e" $x $y]
            }
            close $channel
        }
        lappend lines "mold drv: supply $supply"
    }
    return [list [join $lines \n] $folder]
}

test drv-lowest {the retention voltage is the lowest supply that holds} -body {
    lassign [drv_case rising {0.04 1 0.06 1 0.08 1 0.1 6 0.12 6 0.14 6}] text folder
    mold::measure::drv $text $folder
} -result {drv_mv 100.0}

test drv-stays {a supply that holds below one that does not is not the retention voltage} -body {
    lassign [drv_case island {0.04 1 0.06 6 0.08 1 0.1 6 0.12 6 0.14 6}] text folder
    mold::measure::drv $text $folder
} -result {drv_mv 100.0}

test drv-order {records in falling order give the same figure} -body {
    lassign [drv_case falling {0.14 6 0.12 6 0.1 6 0.08 1 0.06 1 0.04 1}] text folder
    mold::measure::drv $text $folder
} -result {drv_mv 100.0}

test drv-holds-at-lowest {a cell that holds at the lowest supply fails} -body {
    lassign [drv_case low {0.04 6 0.06 6 0.08 6}] text folder
    mold::measure::drv $text $folder
} -returnCodes error -result {the cell still holds at the lowest supply of the grid, 0.04 V}

test drv-never-holds {a cell that does not hold at the highest supply fails} -body {
    lassign [drv_case high {0.04 1 0.06 1 0.08 1}] text folder
    mold::measure::drv $text $folder
} -returnCodes error -result {the cell holds no state at the highest supply of the grid, 0.08 V}

test drv-missing-file {a supply without its curves fails} -body {
    lassign [drv_case missing {0.04 1 0.06 6 0.08 6}] text folder
    file delete [file join $folder drv_0.06_reverse.dat]
    mold::measure::drv $text $folder
} -returnCodes error -match glob -result {curve file *drv_0.06_reverse.dat does not exist}

test drv-short-grid {fewer than three supplies fail} -body {
    lassign [drv_case short {0.04 1 0.06 6}] text folder
    mold::measure::drv $text $folder
} -returnCodes error -result {the log names 2 supplies of the retention grid, at least 3 needed}

# the bench dispatch
test bench-unknown {an unknown bench name fails} -body {
    mold::measure::bench nokit $scratch 1.08
} -returnCodes error -match glob -result {no bench named 'nokit'*}

set empty [file join $scratch empty]
file mkdir $empty
mold::files::write [file join $empty run.log] "Circuit: an ngspice run that stopped early\n"
foreach {bench message} {
    write {data file *write.dat does not exist}
    write_trip {data file *write_trip.dat does not exist}
    snm {curve file *hold_forward.dat does not exist}
    qcrit {the log holds no qcrit records}
    leakage {the log holds leakage records for the states {}*}
    drv {the log names 0 supplies of the retention grid, at least 3 needed}
} {
    test bench-empty-$bench "the $bench bench fails on a run that left no output" -body {
        mold::measure::bench $bench $empty 1.08
    } -returnCodes error -match glob -result $message
}

test bench-log-missing {a bench whose log is missing fails} -body {
    mold::measure::bench leakage [file join $scratch nothing] 1.08
} -returnCodes error -match glob -result {the ngspice log * does not exist}

test measure-value-at {a value between two samples is interpolated, one on a sample is taken as it is} -body {
    set rows {{0 0.0} {1e-9 1.0} {2e-9 3.0}}
    list [format %.6f [mold::measure::value_at $rows 1 1.5e-9]] [mold::measure::value_at $rows 1 1e-9]
} -result {2.000000 1.0}

test measure-value-at-beyond {a time past the last sample is refused} -body {
    mold::measure::value_at {{0 0.0} {1e-9 1.0}} 1 1.1e-9
} -returnCodes error -result {the data run from 0 to 1e-9 s, short of 1.1e-9 s}

cleanupTests
