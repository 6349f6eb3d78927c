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
strap ties: no sram6t_strap placed below top
N+ lies outside an n-well and the layout has no contacted substrate tie
latch-up: top, 1 failures} {}}

test latchup-no-nplus {a layout without N+ says so and gives no figure} -body {
    lassign [latchup [layout no_nplus] top] status output
    list $status [lines $output "every tie"]
} -result {0 {{every tie: no N+ outside an n-well, nothing to judge}}}

# strap ties alone against the tiler's reach
test latchup-strap-figure {the strap ties alone leave the N+ 10.5 um away, every tie 2 um} -body {
    lassign [latchup [layout strap] top] status output
    list $status [lines $output "every tie"] [lines $output "strap ties"]
} -result {0 {{every tie: 3 ties, N+ at most 2.001 um from a tie, at (1.000, 0.000)}} {{strap ties: 2 ties in sram6t_strap, N+ at most 10.501 um from a strap tie, at (1.000, 0.500)}}}

test latchup-strap-within {a reach one grid step below the strap figure passes} -body {
    lindex [latchup [layout strap] top --reach 10.5] 0
} -result 0

test latchup-strap-beyond {a reach two grid steps below the strap figure fails} -body {
    lassign [latchup [layout strap] top --reach 10.49] status output
    list $status [lines $output "N+ lies"]
} -result {1 {{N+ lies 10.501 um from a strap tie, beyond the tiler's reckoned 10.49 um and one grid step of 0.005 um}}}

test latchup-strap-missing {a reach with no strap leaf placed fails} -body {
    lassign [latchup [layout near] top --reach 20] status output
    list $status [lines $output "--reach"]
} -result {1 {{--reach is given and no sram6t_strap is placed below top}}}

test latchup-strap-other-name {a strap leaf of another name leaves no strap figure} -body {
    lassign [latchup [layout strap] top --strap sram6t_other] status output
    list $status [lines $output "strap ties"]
} -result {0 {{strap ties: no sram6t_other placed below top}}}

test latchup-strap-no-nplus {strap rows without N+ give no strap figure, and the reach is not judged} -body {
    lassign [latchup [layout strap_only] top --reach 10] status output
    list $status [lines $output "strap ties"]
} -result {0 {{strap ties: no N+ outside an n-well, nothing to judge}}}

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

test latchup-reach-garbled {a reach that is no number is refused} -body {
    lindex [latchup [layout near] top --reach ""] 0
} -result 2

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

# The strap ties' figure is half the gap between the facing tie edges of
# two strap rows, the largest over the array.
proc strap_hand {rows} {
    set heights {}
    foreach kind {bitcell edge strap} {
        set found [mold::tile::leaf [file join $::leaves mag sram6t_$kind.mag]]
        dict set heights $kind [dict get $found height]
        if {$kind eq "strap"} {
            lassign [dict get $found tie] low high
        }
    }
    lassign [mold::tile::stack [mold::tile::plan $rows] $heights] placed
    set edges {}
    foreach entry $placed {
        lassign $entry kind orientation row y
        if {$kind eq "strap"} {
            lappend edges [expr {$y + $low}] [expr {$y + $high}]
        }
    }
    set largest 0
    foreach {below above} [lrange $edges 1 end-1] {
        set largest [expr {max($largest, ($above - $below) / 2.0)}]
    }
    return [expr {$largest * 0.005}]
}

foreach {name rows} {sram6t_col16 16 sram6t_array8 8 sram6t_array16 16} {
    test latchup-$name {every tie and the strap ties alone, against the bitcell's own figure and the tiler's placement} -body {
        set reach [string trim [mold::files::read [file join $leaves tile $name strap_reach.txt]]]
        lassign [latchup [file join $leaves gds $name.gds] $name --reach $reach] status output
        regexp {N\+ at most ([0-9.]+) um from a tie} $output -> every
        regexp {N\+ at most ([0-9.]+) um from a strap tie} $output -> strap
        set hand [strap_hand $rows]
        list $status [expr {abs($every - [bitcell_hand]) <= 0.005}] \
            [expr {abs($strap - $hand) <= 0.005}] [expr {abs($reach - $hand) < 1e-6}]
    } -result {0 1 1 1}
}

cleanupTests
