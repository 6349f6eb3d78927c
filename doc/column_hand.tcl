#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/column_hand.tcl EXTRACTED RUN_FOLDER"
    exit 2
}
lassign $argv netlist run
set ::env(PDK) ihp-sg13g2

if {[catch {
    # the load as the bench states it
    set deck [mold::files::read [file join $root benches column.sp]]
    if {![regexp -line {^\.param load=(\S+)$} $deck -> load]} {
        error "benches/column.sp states no load"
    }
    set load [mold::column::value $load "the bench's load"]

    set hand [mold::column::hand $netlist BL0 [file join $root cells sram6t_bitcell.spice] \
        $load mos_ss 1.08 125 [file join $root build column_hand]]
    set bench [mold::measure::column $run 1.08]
} message]} {
    puts stderr "column_hand: $message"
    exit 1
}

puts [format "bit line BL0: wiring %.2f fF, %d junctions %.2f fF, load %.2f fF, total %.2f fF" \
    [dict get $hand wiring_ff] [dict get $hand devices] [dict get $hand junction_ff] \
    [dict get $hand load_ff] [dict get $hand total_ff]]
puts [format "read current at the operating point: %.2f uA" [dict get $hand read_ua]]
set status 0
foreach {figure hand_figure words} {
    t_100mv_ps t_100mv_ps "time to 100 mV, ps"
    bl_diff_mv bl_diff_mv "differential 1 ns after the wordline's 50 % point, mV"
    read_current_ua read_ua "read current into VSS with the bit lines held at VDD, uA"
} {
    set agrees [mold::column::agrees [dict get $bench $figure] [dict get $hand $hand_figure]]
    puts [format "%s: bench %.1f, hand %.1f, ratio %.2f, %s" $words [dict get $bench $figure] \
        [dict get $hand $hand_figure] [expr {[dict get $bench $figure] / [dict get $hand $hand_figure]}] \
        [expr {$agrees ? "within" : "outside"}]]
    if {!$agrees} {
        set status 1
    }
}
exit $status
