#!/usr/bin/env tclsh
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require mold

# Each current of the supply reckoning beside the bench figure that it
# stands for, at ss, 1.08 V and 125 C: {current bench folder figure}.
set sources {
    read column ss_1v08_hot read_current_ua
    write write ss_1v08_temp_125 supply_current_ua
}

if {[llength $argv] != 1} {
    puts stderr "usage: supply_currents.tcl SIGNOFF_RUN_FOLDER"
    exit 2
}
set run [lindex $argv 0]

proc stop {message} {
    puts stderr "supply currents: $message"
    exit 2
}

set failures 0
foreach {current bench folder name} $sources {
    if {[catch {mold::measure::posted [file join $run spec $bench $folder] [list $name]} figures]} {
        stop $figures
    }
    set measured [dict get $figures $name]
    set reckoned [dict get $mold::supply::currents $current]
    set verdict within
    if {$measured > $reckoned} {
        set verdict "beyond; the reckoning of the strap pitch takes too little"
        incr failures
    }
    puts [format "%s current: %s bench %s %.3f uA, reckoning %.3f uA, %s" $current $bench $folder $measured $reckoned $verdict]
}
exit [expr {$failures ? 1 : 0}]
