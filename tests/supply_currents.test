package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests supply_currents]
file delete -force $scratch
file mkdir $scratch

set read [dict get $mold::supply::currents read]
set write [dict get $mold::supply::currents write]

# A run folder with the two benches' post.log, each holding the text given,
# or none where the text is empty.
proc run_folder {name column write} {
    set run [file join $::scratch $name]
    foreach {bench folder text} [list column ss_1v08_hot $column write ss_1v08_temp_125 $write] {
        if {$text ne ""} {
            file mkdir [file join $run spec $bench $folder]
            mold::files::write [file join $run spec $bench $folder post.log] $text
        }
    }
    return $run
}

proc check {run} {
    set status [catch {exec [info nameofexecutable] [file join $::root rules supply_currents.tcl] $run 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc column_log {value} {
    return "bl_diff_mv = 895.2\nread_current_ua = $value\n"
}

proc write_log {value} {
    return "write_time_ps = 149.3\nsupply_current_ua = $value\n"
}

test supply-currents-equal {bench figures equal to the reckoning's pass} -body {
    lindex [check [run_folder equal [column_log $read] [write_log $write]]] 0
} -result 0

test supply-currents-read-past {a read current 0.001 uA past the reckoning's fails, the write within} -body {
    lassign [check [run_folder read_past [column_log [expr {$read + 0.001}]] [write_log [expr {$write - 0.5}]]]] status output
    list $status [regexp -all {beyond} $output] [regexp {read current: .* beyond} $output]
} -result {1 1 1}

test supply-currents-write-past {a write current 0.001 uA past the reckoning's fails, the read within} -body {
    lassign [check [run_folder write_past [column_log [expr {$read - 5}]] [write_log [expr {$write + 0.001}]]]] status output
    list $status [regexp -all {beyond} $output] [regexp {write current: .* beyond} $output]
} -result {1 1 1}

test supply-currents-missing {a missing post.log of the write bench cannot be judged} -body {
    lassign [check [run_folder missing [column_log $read] ""]] status output
    list $status [string match "*\nsupply currents: the post log */write/ss_1v08_temp_125/post.log does not exist" $output]
} -result {2 1}

test supply-currents-garbled {a figure that is no number cannot be judged} -body {
    lassign [check [run_folder garbled [column_log abc] [write_log $write]]] status output
    list $status [string match "supply currents: *: read_current_ua 'abc' is not a number" $output]
} -result {2 1}

test supply-currents-no-figure {a post.log without the figure cannot be judged} -body {
    lassign [check [run_folder no_figure "bl_diff_mv = 895.2\n" [write_log $write]]] status output
    list $status [string match "supply currents: * gives no read_current_ua" $output]
} -result {2 1}

test supply-currents-twice {a figure printed twice cannot be judged} -body {
    lassign [check [run_folder twice "[column_log $read]read_current_ua = $read\n" [write_log $write]]] status output
    list $status [string match "supply currents: * gives read_current_ua twice" $output]
} -result {2 1}

test supply-currents-usage {no run folder is a usage error} -body {
    set status [catch {exec [info nameofexecutable] [file join $root rules supply_currents.tcl]} output options]
    list $status [lindex [dict get $options -errorcode] 2]
} -result {1 2}

cleanupTests
