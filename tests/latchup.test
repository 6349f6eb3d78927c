package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set scratch [file join $root build tests latchup]
set cases [file join $root tests cases latchup]
file delete -force $scratch
file mkdir $scratch

# A Python script with its exit status, its output and its error output. A
# script that cannot be started at all is an error of the test.
proc run {script args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec $::python [file join $::root $script] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output [string trim [mold::files::read $errors]]
}

# the GDS of one case description
proc layout {name} {
    set gds [file join $::scratch $name.gds]
    lassign [run tests/rule_layout.py [file join $::cases $name.txt] $gds] status output errors
    if {$status != 0} {
        error "the layout of $name was not written: $errors"
    }
    return $gds
}

proc latchup {gds top args} {
    run rules/latchup.py $gds $top {*}$args
}

# the lines of the output that start with a prefix
proc lines {output prefix} {
    lsearch -all -inline [split $output \n] "$prefix*"
}

# distance from a tie, either side of LU.b
test latchup-within {N+ whose far end lies 19.99 um from the tie passes} -body {
    lassign [latchup [layout near] top] status output
    list $status [lines $output "every tie"] [lindex [split $output \n] end]
} -result {0 {{every tie: 1 ties, N+ at most 19.991 um from a tie, at (20.989, 0.500)}} {latch-up: top, 0 failures}}

test latchup-beyond {N+ whose far end lies 20.01 um from the tie fails with its place} -body {
    lassign [latchup [layout far] top] status output
    list $status [lines $output "N+ at"]
} -result {1 {{N+ at (21.009, 0.500) lies 20.011 um from the nearest tie, beyond LU.b's 20 um}}}

# the largest of two distances, in both orders
test latchup-largest-near-first {of N+ at 5 and 7 um, the 7 um is reported when the nearer comes first} -body {
    lassign [latchup [layout two_near_first] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: 1 ties, N+ at most 7.001 um from a tie, at (0.500, -7.000)}}}

test latchup-largest-far-first {of N+ at 7 and 5 um, the 7 um is reported when the farther comes first} -body {
    lassign [latchup [layout two_far_first] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: 1 ties, N+ at most 7.001 um from a tie, at (0.500, -7.000)}}}

# what counts as N+ and as a tie
test latchup-nwell {N+ inside an n-well 30 um away is left out} -body {
    lassign [latchup [layout in_nwell] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: 1 ties, N+ at most 3.001 um from a tie, at (3.999, 0.500)}}}

test latchup-uncontacted {a P+ area without a contact 0.5 um from the N+ is no tie} -body {
    lassign [latchup [layout tie_uncontacted] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: 1 ties, N+ at most 11.001 um from a tie, at (11.999, 0.500)} {every tie: 1 P+ areas without a contact are not counted as ties}}}

test latchup-no-tie {N+ without any tie fails with its reason} -body {
    latchup [layout no_tie] top
} -result {1 {latch-up: top, LU.b 20 um
N+ lies outside an n-well and the layout has no contacted substrate tie
latch-up: top, 1 failures} {}}

test latchup-no-nplus {a layout without N+ says so and gives no figure} -body {
    lassign [latchup [layout no_nplus] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: no N+ outside an n-well, nothing to judge}}}

# inputs that the check cannot judge
test latchup-file-missing {a missing GDS is named} -body {
    set gds [file join $scratch missing.gds]
    lassign [latchup $gds top] status output errors
    list $status $output [string equal $errors "latch-up: $gds: no such file"]
} -result {2 {} 1}

test latchup-file-empty {an empty GDS is named} -body {
    set gds [file join $scratch empty.gds]
    close [open $gds w]
    lassign [latchup $gds top] status output errors
    list $status $output [string equal $errors "latch-up: $gds: the file is empty"]
} -result {2 {} 1}

test latchup-file-unreadable {a text file with a GDS name is named} -body {
    set gds [file join $scratch unreadable.gds]
    mold::files::write $gds "not a GDS file\n"
    lassign [latchup $gds top] status output errors
    list $status $output [string match "latch-up: $gds: KLayout cannot read it: *" $errors]
} -result {2 {} 1}

test latchup-top-missing {a GDS without the named top cell is refused} -body {
    set gds [layout near]
    lassign [latchup $gds sram6t_array8] status output errors
    list $status $output [string equal $errors "latch-up: $gds: no cell sram6t_array8"]
} -result {2 {} 1}

test latchup-layers-garbled {a layer file without Activ is refused} -body {
    set layers [file join $scratch layers.lyp]
    mold::files::write $layers "<name>pSD.drawing</name>\n<source>14/0@1</source>\n"
    lassign [latchup [layout near] top --layers $layers] status output errors
    list $status $output $errors
} -match glob -result {2 {} {latch-up: */layers.lyp: no layer Activ.drawing}}

test latchup-layers-missing {a missing layer file is named} -body {
    set layers [file join $scratch none.lyp]
    lassign [latchup [layout near] top --layers $layers] status output errors
    list $status $output [string equal $errors "latch-up: $layers: no such file"]
} -result {2 {} 1}

# arrays of mold tile, from leaves of the beta 3 cell
set leaves [file join $scratch leaves]
mold leaf -beta 3 -build $leaves
foreach {rows columns} {16 1 8 8 16 16} {
    mold tile -rows $rows -cols $columns -build $leaves
}

# The bitcell's farthest N+ is the top corner of the pull-down strip at the
# storage node column, and the tie's nearest point its upper corner.
proc bitcell_hand {} {
    set size [mold::sizing::size [dict merge [mold::sizing::defaults] {-beta 3}]]
    array set plan [mold::leaf::drawing bitcell_plan $size]
    set rules [interp create]
    $rules eval [list source [file join $::root mold magic common.tcl]]
    set half [expr {[$rules eval {set ::diff_contacted}] / 2}]
    interp delete $rules
    set across [expr {($plan(x_vss) - $plan(tie_half)) - ($plan(x_q) - $half)}]
    set up [expr {$plan(n_top) - $plan(tie_top)}]
    return [expr {hypot($across, $up)}]
}

test latchup-bitcell-hand {the bitcell's figure is the hand figure from its plan, within one grid step} -body {
    set hand [bitcell_hand]
    lassign [latchup [file join $leaves gds sram6t_bitcell.gds] sram6t_bitcell] status output
    regexp {N\+ at most ([0-9.]+) um from a tie} $output -> figure
    list $status [format %.4f $hand] [expr {abs($figure - $hand) <= 0.005}]
} -result {0 1.1622 1}

# Every bitcell, edge leaf and edge row leaf carries its own tie, so each
# array's figure is that of the bitcell.
foreach name {sram6t_col16 sram6t_array8 sram6t_array16} {
    test latchup-$name {every tie counted, the array's figure is the bitcell's own} -body {
        lassign [latchup [file join $leaves gds $name.gds] $name] status output
        regexp {N\+ at most ([0-9.]+) um from a tie} $output -> every
        list $status [expr {abs($every - [bitcell_hand]) <= 0.005}]
    } -result {0 1}
}

cleanupTests
