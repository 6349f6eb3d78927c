#!/usr/bin/env tclsh
# Writes the hand-made outputs of the pattern bench in this folder. Each is
# what ngspice's wrdata would write for the sequence of the bench, sampled
# six times a cycle: time, 8 word lines, BL and BLB of 8 columns, QB of 64
# cells. Run it from anywhere; the .dat files here are its output.

set vdd 1.2
set cycle 1e-9

# sample times within a cycle, with the strobe at 575 ps, 300 ps after the
# word line's 50 % point at 275 ps
set offsets {0 250e-12 300e-12 575e-12 700e-12 750e-12}

# The samples of a run as text. Options:
#   -wrong {cycle column}   the read of that cycle senses the column wrongly
#   -margin {cycle volts}   the read of that cycle has this differential
#   -level {cycle column volts}  that cell's read has this differential in
#                           the direction of its stored bit, negative for
#                           the wrong sign
#   -disturb {cycle row column}  that cell reads wrong on QB at that strobe
#   -upset {cycle row column}    that cell flips at the word line's last
#                           high sample of that cycle and stays flipped
#   -cycles N               the data end after N cycles
#   -last OFFSET            the last cycle ends after that sample index
proc synthetic {args} {
    global vdd cycle offsets
    set options [dict merge {-wrong {} -margin {} -level {} -disturb {} -upset {} -cycles 32 -last end} $args]
    set margins [dict create {*}[dict get $options -margin]]
    set levels {}
    foreach {k c volts} [dict get $options -level] {
        dict set levels $k,$c $volts
    }

    # cell state on Q, every cell starting at the inverse of the checkerboard
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set state($row,$column) [expr {1 - ($row + $column) % 2}]
        }
    }
    set lines {}
    for {set k 0} {$k < [dict get $options -cycles]} {incr k} {
        set phase [expr {$k >= 16}]
        set operation [expr {$k % 16 < 8 ? "write" : "read"}]
        set row [expr {$k % 8}]
        set offsets_used $offsets
        if {$k == [dict get $options -cycles] - 1} {
            set offsets_used [lrange $offsets 0 [dict get $options -last]]
        }
        set index -1
        foreach offset $offsets_used {
            incr index
            set time [expr {$k * $cycle + $offset}]
            set line [format %.6e $time]

            # word lines high at the samples 2 to 4
            for {set r 0} {$r < 8} {incr r} {
                append line " " [expr {$r == $row && $index >= 2 && $index <= 4 ? $vdd : 0.0}]
            }

            # bit lines part only at the strobe of a read
            set margin [expr {[dict exists $margins $k] ? [dict get $margins $k] : 0.3}]
            for {set c 0} {$c < 8} {incr c} {
                set bl $vdd
                set blb $vdd
                if {$operation eq "read" && $index == 3} {
                    set bit $state($row,$c)
                    set swing $margin
                    if {[dict get $options -wrong] eq [list $k $c]} {
                        set bit [expr {1 - $bit}]
                    }
                    if {[dict exists $levels $k,$c]} {
                        set swing [dict get $levels $k,$c]
                    }
                    if {$swing < 0} {
                        set bit [expr {1 - $bit}]
                        set swing [expr {-$swing}]
                    }
                    if {$bit} {
                        set blb [expr {$vdd - $swing}]
                    } else {
                        set bl [expr {$vdd - $swing}]
                    }
                }
                append line " $bl $blb"
            }

            # a write takes effect from the word line's fall
            if {$operation eq "write" && $index == 4} {
                for {set c 0} {$c < 8} {incr c} {
                    set state($row,$c) [expr {($row + $c + $phase) % 2}]
                }
            }
            if {$index == 4 && [llength [dict get $options -upset]]} {
                lassign [dict get $options -upset] upset_cycle upset_row upset_column
                if {$upset_cycle == $k} {
                    set state($upset_row,$upset_column) [expr {1 - $state($upset_row,$upset_column)}]
                }
            }
            for {set r 0} {$r < 8} {incr r} {
                for {set c 0} {$c < 8} {incr c} {
                    set q $state($r,$c)
                    if {[dict get $options -disturb] eq [list $k $r $c] && $index == 3} {
                        set q [expr {1 - $q}]
                    }
                    append line " " [expr {$q ? 0.0 : $vdd}]
                }
            }
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

proc write_case {name text} {
    set channel [open [file join [file dirname [file normalize [info script]]] $name] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    write_case correct.dat [synthetic]
    write_case wrong_first.dat [synthetic -wrong {8 0}]
    write_case wrong_last.dat [synthetic -wrong {31 7}]
    write_case disturbed.dat [synthetic -disturb {12 3 5}]
    write_case upset_last_row.dat [synthetic -upset {15 7 3}]
    write_case missing_read.dat [synthetic -cycles 31]
    write_case missing_strobe.dat [synthetic -last 2]
    regsub { 1\.2 } [synthetic] { 1,2 } garbled
    write_case garbled.dat $garbled
    write_case empty.dat ""
}
