# Outputs of the column bench, written as ngspice's wrdata writes them with
# wr_singlescale: time, the wordline, BL, BLB, Q and QB of rows 0 to 15, then
# the current into VSS. The wordline rises from 200 to 250 ps. The bit line
# on the side storing 0 falls at the given rate in V/ns from its 50 % point;
# the other stays at VDD. The current into VSS is 30 uA from the 50 % point
# unless -current gives other corners {time ampere ...}, joined by straight
# lines and held beyond the first and the last. The shapes are made up for
# the tests and come from no run.

proc current_at {corners time} {
    set previous {}
    foreach {t value} $corners {
        if {$time <= $t} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    return [lindex $corners end]
}

proc column_waveform {path vdd data rate args} {
    set options [dict merge {-end 1.4e-9 -margin {} -flip {} -current {0 0 225e-12 30e-6}} $args]
    set end [dict get $options -end]
    set times {0 100e-12 200e-12 225e-12 250e-12}
    for {set time 300e-12} {$time <= $end + 1e-15} {set time [expr {$time + 50e-12}]} {
        lappend times $time
    }

    # the corners of the current are samples too
    foreach {time value} [dict get $options -current] {
        if {$time > 0 && $time < $end} {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set lines [list "# written by tests/cases/column/waveforms.tcl"]
    foreach time $times {
        set wordline [expr {$time <= 200e-12 ? 0.0 : min($vdd, $vdd * ($time - 200e-12) / 50e-12)}]
        set fallen [expr {max(0.0, $vdd - $rate * 1e9 * max(0.0, $time - 225e-12))}]
        set bl [expr {$data ? $vdd : $fallen}]
        set blb [expr {$data ? $fallen : $vdd}]
        set row [list $time $wordline $bl $blb]
        for {set cell 0} {$cell < 16} {incr cell} {
            set stored [expr {$cell == 15 ? $data : 1 - $data}]
            set high $vdd
            set low 0.0

            # a cell that keeps only the given margin by the end
            if {[lindex [dict get $options -margin] 0] eq $cell && $time >= 800e-12} {
                set high [lindex [dict get $options -margin] 1]
            }

            # a cell that flips after 700 ps
            if {[dict get $options -flip] eq $cell && $time >= 700e-12} {
                set stored [expr {1 - $stored}]
            }
            lappend row {*}[expr {$stored ? [list $high $low] : [list $low $high]}]
        }
        lappend row [current_at [dict get $options -current] $time]
        lappend lines [join [lmap value $row {format %.6e $value}] " "]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
