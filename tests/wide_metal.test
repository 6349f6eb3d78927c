package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set scratch [file join $root build tests wide_metal]
set cases [file join $root tests cases wide_metal]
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

# the GDS of one case description, written on first use
proc layout {name} {
    set gds [file join $::scratch $name.gds]
    if {[file exists $gds]} {
        return $gds
    }
    lassign [run tests/rule_layout.py [file join $::cases $name.txt] $gds] status output errors
    if {$status != 0} {
        error "the layout of $name was not written: $errors"
    }
    return $gds
}

proc wide {gds top args} {
    run rules/wide_metal.py $gds $top {*}$args
}

# The exit status, the line of one rule and the summary line for one top
# cell of a case. Error output where the check ran is an error of the test.
proc judged {name top rule} {
    lassign [wide [layout $name] $top] status output errors
    if {$errors ne ""} {
        error $errors
    }
    set lines [split $output \n]
    list $status [lsearch -inline $lines "* $rule: *"] [lindex $lines end]
}

# Exit status, output, and whether the error output names the file and the cause.
proc refused {gds top cause args} {
    lassign [wide $gds $top {*}$args] status output errors
    list $status $output [string match "wide metal: $cause" $errors]
}

# M1.e
test wide-metal-m1e-inside {a line 0.215 um beside a 0.5 um Metal1 line fails M1.e} -body {
    judged metal1_e inside M1.e
} -result {1 {Metal1 M1.e: least space 0.215 um at (1.5, 0.6075), below the limit 0.22 um} {wide metal: inside, 11 rules, 1 failures}}

test wide-metal-m1e-outside {a line 0.225 um beside it passes} -body {
    judged metal1_e outside M1.e
} -result {0 {Metal1 M1.e: least space 0.225 um at (1.5, 0.6125), limit 0.22 um} {wide metal: outside, 11 rules, 0 failures}}

test wide-metal-m1e-at-limit {a line 0.22 um beside it passes} -body {
    judged metal1_e at_limit M1.e
} -result {0 {Metal1 M1.e: least space 0.22 um at (1.5, 0.61), limit 0.22 um} {wide metal: at_limit, 11 rules, 0 failures}}

test wide-metal-m1e-run-at {a parallel run of exactly 1 um is not judged} -body {
    judged metal1_e run_at M1.e
} -result {0 {Metal1 M1.e: no neighbour within 2.2 um over a run above 1 um} {wide metal: run_at, 11 rules, 0 failures}}

test wide-metal-m1e-run-over {a parallel run of 1.005 um fails} -body {
    judged metal1_e run_over M1.e
} -result {1 {Metal1 M1.e: least space 0.215 um at (0.5025, 0.6075), below the limit 0.22 um} {wide metal: run_over, 11 rules, 1 failures}}

test wide-metal-m1e-width-at {a Metal1 line of exactly 0.3 um is not wide} -body {
    judged metal1_e width_at M1.e
} -result {0 {Metal1 M1.e: no wide line} {wide metal: width_at, 11 rules, 0 failures}}

test wide-metal-m1e-width-over {a Metal1 line of 0.305 um is wide and fails} -body {
    judged metal1_e width_over M1.e
} -result {1 {Metal1 M1.e: least space 0.215 um at (1.5, 0.4125), below the limit 0.22 um} {wide metal: width_over, 11 rules, 1 failures}}

test wide-metal-m1e-reach-at {a neighbour at the search distance of 2.2 um is not found} -body {
    judged metal1_e reach_at M1.e
} -result {0 {Metal1 M1.e: no neighbour within 2.2 um over a run above 1 um} {wide metal: reach_at, 11 rules, 0 failures}}

test wide-metal-m1e-reach-inside {a neighbour 2.195 um away is found} -body {
    judged metal1_e reach_inside M1.e
} -result {0 {Metal1 M1.e: least space 2.195 um at (1.5, 1.5975), limit 0.22 um} {wide metal: reach_inside, 11 rules, 0 failures}}

test wide-metal-m1e-least-first {of spaces 0.205 and 0.215 um the less, written first, is reported} -body {
    judged metal1_e least_first M1.e
} -result {1 {Metal1 M1.e: least space 0.205 um at (1.5, 0.6025), below the limit 0.22 um} {wide metal: least_first, 11 rules, 1 failures}}

test wide-metal-m1e-least-last {the less, written last, is reported} -body {
    judged metal1_e least_last M1.e
} -result {1 {Metal1 M1.e: least space 0.205 um at (11.5, 0.6025), below the limit 0.22 um} {wide metal: least_last, 11 rules, 1 failures}}

# M1.f
test wide-metal-m1f-inside {a line 0.595 um beside a 12 um Metal1 line fails M1.f} -body {
    judged metal1_f inside M1.f
} -result {1 {Metal1 M1.f: least space 0.595 um at (7.5, 12.2975), below the limit 0.6 um} {wide metal: inside, 11 rules, 1 failures}}

test wide-metal-m1f-outside {a line 0.605 um beside it passes} -body {
    judged metal1_f outside M1.f
} -result {0 {Metal1 M1.f: least space 0.605 um at (7.5, 12.3025), limit 0.6 um} {wide metal: outside, 11 rules, 0 failures}}

test wide-metal-m1f-run-at {a parallel run of exactly 10 um is not judged} -body {
    judged metal1_f run_at M1.f
} -result {0 {Metal1 M1.f: no neighbour within 6 um over a run above 10 um} {wide metal: run_at, 11 rules, 0 failures}}

test wide-metal-m1f-run-over {a parallel run of 10.005 um fails} -body {
    judged metal1_f run_over M1.f
} -result {1 {Metal1 M1.f: least space 0.595 um at (5.0025, 12.2975), below the limit 0.6 um} {wide metal: run_over, 11 rules, 1 failures}}

test wide-metal-m1f-width-at {a Metal1 line of exactly 10 um is not wide for M1.f, though it is for M1.e} -body {
    list [judged metal1_f width_at M1.f] [lindex [judged metal1_f width_at M1.e] 1]
} -result {{0 {Metal1 M1.f: no wide line} {wide metal: width_at, 11 rules, 0 failures}} {Metal1 M1.e: least space 0.595 um at (7.5, 10.2975), limit 0.22 um}}

test wide-metal-m1f-width-over {a Metal1 line of 10.005 um is wide and fails} -body {
    judged metal1_f width_over M1.f
} -result {1 {Metal1 M1.f: least space 0.595 um at (7.5, 10.3025), below the limit 0.6 um} {wide metal: width_over, 11 rules, 1 failures}}

test wide-metal-m1f-least-first {of spaces 0.55 and 0.58 um the less, written first, is reported} -body {
    judged metal1_f least_first M1.f
} -result {1 {Metal1 M1.f: least space 0.55 um at (7.5, 12.275), below the limit 0.6 um} {wide metal: least_first, 11 rules, 1 failures}}

test wide-metal-m1f-least-last {the less, written last, is reported} -body {
    judged metal1_f least_last M1.f
} -result {1 {Metal1 M1.f: least space 0.55 um at (37.5, 12.275), below the limit 0.6 um} {wide metal: least_last, 11 rules, 1 failures}}

# Mn.e on Metal2
test wide-metal-m2e-inside {a line 0.235 um beside a 0.5 um Metal2 line fails M2.e} -body {
    judged metal2_e inside M2.e
} -result {1 {Metal2 M2.e: least space 0.235 um at (1.5, 0.6175), below the limit 0.24 um} {wide metal: inside, 11 rules, 1 failures}}

test wide-metal-m2e-outside {a line 0.245 um beside it passes} -body {
    judged metal2_e outside M2.e
} -result {0 {Metal2 M2.e: least space 0.245 um at (1.5, 0.6225), limit 0.24 um} {wide metal: outside, 11 rules, 0 failures}}

test wide-metal-m2e-run-at {a parallel run of exactly 1 um is not judged} -body {
    judged metal2_e run_at M2.e
} -result {0 {Metal2 M2.e: no neighbour within 2.4 um over a run above 1 um} {wide metal: run_at, 11 rules, 0 failures}}

test wide-metal-m2e-run-over {a parallel run of 1.005 um fails} -body {
    judged metal2_e run_over M2.e
} -result {1 {Metal2 M2.e: least space 0.235 um at (0.5025, 0.6175), below the limit 0.24 um} {wide metal: run_over, 11 rules, 1 failures}}

test wide-metal-m2e-width-at {a Metal2 line of exactly 0.39 um is not wide} -body {
    judged metal2_e width_at M2.e
} -result {0 {Metal2 M2.e: no wide line} {wide metal: width_at, 11 rules, 0 failures}}

test wide-metal-m2e-width-over {a Metal2 line of 0.395 um is wide and fails} -body {
    judged metal2_e width_over M2.e
} -result {1 {Metal2 M2.e: least space 0.235 um at (1.5, 0.5125), below the limit 0.24 um} {wide metal: width_over, 11 rules, 1 failures}}

test wide-metal-m2e-least-first {of spaces 0.22 and 0.23 um the less, written first, is reported} -body {
    judged metal2_e least_first M2.e
} -result {1 {Metal2 M2.e: least space 0.22 um at (1.5, 0.61), below the limit 0.24 um} {wide metal: least_first, 11 rules, 1 failures}}

test wide-metal-m2e-least-last {the less, written last, is reported} -body {
    judged metal2_e least_last M2.e
} -result {1 {Metal2 M2.e: least space 0.22 um at (11.5, 0.61), below the limit 0.24 um} {wide metal: least_last, 11 rules, 1 failures}}

# Mn.f on Metal3
test wide-metal-m3f-inside {a line 0.595 um beside a 12 um Metal3 line fails M3.f} -body {
    judged metal3_f inside M3.f
} -result {1 {Metal3 M3.f: least space 0.595 um at (7.5, 12.2975), below the limit 0.6 um} {wide metal: inside, 11 rules, 1 failures}}

test wide-metal-m3f-outside {a line 0.605 um beside it passes} -body {
    judged metal3_f outside M3.f
} -result {0 {Metal3 M3.f: least space 0.605 um at (7.5, 12.3025), limit 0.6 um} {wide metal: outside, 11 rules, 0 failures}}

test wide-metal-m3f-run-at {a parallel run of exactly 10 um is not judged} -body {
    judged metal3_f run_at M3.f
} -result {0 {Metal3 M3.f: no neighbour within 6 um over a run above 10 um} {wide metal: run_at, 11 rules, 0 failures}}

test wide-metal-m3f-run-over {a parallel run of 10.005 um fails} -body {
    judged metal3_f run_over M3.f
} -result {1 {Metal3 M3.f: least space 0.595 um at (5.0025, 12.2975), below the limit 0.6 um} {wide metal: run_over, 11 rules, 1 failures}}

test wide-metal-m3f-width-at {a Metal3 line of exactly 10 um is not wide} -body {
    judged metal3_f width_at M3.f
} -result {0 {Metal3 M3.f: no wide line} {wide metal: width_at, 11 rules, 0 failures}}

test wide-metal-m3f-width-over {a Metal3 line of 10.005 um is wide and fails} -body {
    judged metal3_f width_over M3.f
} -result {1 {Metal3 M3.f: least space 0.595 um at (7.5, 10.3025), below the limit 0.6 um} {wide metal: width_over, 11 rules, 1 failures}}

test wide-metal-m3f-least-first {of spaces 0.55 and 0.58 um the less, written first, is reported} -body {
    judged metal3_f least_first M3.f
} -result {1 {Metal3 M3.f: least space 0.55 um at (7.5, 12.275), below the limit 0.6 um} {wide metal: least_first, 11 rules, 1 failures}}

test wide-metal-m3f-least-last {the less, written last, is reported} -body {
    judged metal3_f least_last M3.f
} -result {1 {Metal3 M3.f: least space 0.55 um at (37.5, 12.275), below the limit 0.6 um} {wide metal: least_last, 11 rules, 1 failures}}

# TM2.bR
test wide-metal-tm2br-inside {a line 4.995 um beside a 6 um TopMetal2 line fails TM2.bR} -body {
    judged topmetal2 inside TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4.995 um at (30, 8.4975), below the limit 5 um} {wide metal: inside, 11 rules, 1 failures}}

test wide-metal-tm2br-outside {a line 5.005 um beside it passes} -body {
    judged topmetal2 outside TM2.bR
} -result {0 {TopMetal2 TM2.bR: least space 5.005 um at (30, 8.5025), limit 5 um} {wide metal: outside, 11 rules, 0 failures}}

test wide-metal-tm2br-run-at {a parallel run of exactly 50 um is not judged} -body {
    judged topmetal2 run_at TM2.bR
} -result {0 {TopMetal2 TM2.bR: no neighbour within 50 um over a run above 50 um} {wide metal: run_at, 11 rules, 0 failures}}

test wide-metal-tm2br-run-over {a parallel run of 50.005 um fails} -body {
    judged topmetal2 run_over TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4.995 um at (25.0025, 8.4975), below the limit 5 um} {wide metal: run_over, 11 rules, 1 failures}}

test wide-metal-tm2br-width-at {a TopMetal2 line of exactly 5 um is not wide} -body {
    judged topmetal2 width_at TM2.bR
} -result {0 {TopMetal2 TM2.bR: no wide line} {wide metal: width_at, 11 rules, 0 failures}}

test wide-metal-tm2br-width-over {a TopMetal2 line of 5.005 um is wide and fails} -body {
    judged topmetal2 width_over TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4.995 um at (30, 7.5025), below the limit 5 um} {wide metal: width_over, 11 rules, 1 failures}}

test wide-metal-tm2br-least-first {of spaces 4 and 4.5 um the less, written first, is reported} -body {
    judged topmetal2 least_first TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4 um at (30, 8), below the limit 5 um} {wide metal: least_first, 11 rules, 1 failures}}

test wide-metal-tm2br-least-last {the less, written last, is reported} -body {
    judged topmetal2 least_last TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4 um at (230, 8), below the limit 5 um} {wide metal: least_last, 11 rules, 1 failures}}

test wide-metal-tm2br-wide-in-inductor {a wide line within IND is not checked} -body {
    judged topmetal2 wide_in_inductor TM2.bR
} -result {0 {TopMetal2 TM2.bR: no wide line} {wide metal: wide_in_inductor, 11 rules, 0 failures}}

test wide-metal-tm2br-neighbour-in-inductor {a wide line outside IND is checked against a neighbour within it, as in the kit's deck} -body {
    judged topmetal2 neighbour_in_inductor TM2.bR
} -result {1 {TopMetal2 TM2.bR: least space 4.995 um at (30, 8.4975), below the limit 5 um} {wide metal: neighbour_in_inductor, 11 rules, 1 failures}}

# every metal, shapes and hierarchy
test wide-metal-all-metals {a wide line on each metal is judged by its own rule, and only Metal4 fails} -body {
    wide [layout shapes] all_metals
} -result {1 {Metal1 M1.e: least space 0.25 um at (1.5, 0.625), limit 0.22 um
Metal1 M1.f: no wide line
Metal2 M2.e: least space 0.3 um at (1.5, 0.65), limit 0.24 um
Metal2 M2.f: no wide line
Metal3 M3.e: least space 0.35 um at (1.5, 0.675), limit 0.24 um
Metal3 M3.f: no wide line
Metal4 M4.e: least space 0.235 um at (1.5, 0.6175), below the limit 0.24 um
Metal4 M4.f: no wide line
Metal5 M5.e: least space 0.245 um at (1.5, 0.6225), limit 0.24 um
Metal5 M5.f: no wide line
TopMetal2 TM2.bR: least space 5 um at (30, 8.5), limit 5 um
wide metal: all_metals, 11 rules, 1 failures} {}}

test wide-metal-notch {a finger of the same polygon 0.235 um from its wide Metal2 line fails} -body {
    judged shapes notch M2.e
} -result {1 {Metal2 M2.e: least space 0.235 um at (1.6, 0.6175), below the limit 0.24 um} {wide metal: notch, 11 rules, 1 failures}}

test wide-metal-placed {a wide line and its neighbour placed from cells of their own fail} -body {
    judged shapes placed M1.e
} -result {1 {Metal1 M1.e: least space 0.215 um at (1.5, 0.6075), below the limit 0.22 um} {wide metal: placed, 11 rules, 1 failures}}

test wide-metal-one-cell {the named cell is judged alone, without the cells that place it} -body {
    judged shapes line M1.e
} -result {0 {Metal1 M1.e: no neighbour within 2.2 um over a run above 1 um} {wide metal: line, 11 rules, 0 failures}}

# inputs that the check cannot judge
test wide-metal-file-missing {a missing GDS is named} -body {
    set gds [file join $scratch missing.gds]
    refused $gds inside "$gds: no such file"
} -result {2 {} 1}

test wide-metal-file-empty {an empty GDS is named} -body {
    set gds [file join $scratch empty.gds]
    mold::files::write $gds ""
    refused $gds inside "$gds: the file is empty"
} -result {2 {} 1}

test wide-metal-file-unreadable {a text file with a GDS name is named} -body {
    set gds [file join $scratch unreadable.gds]
    mold::files::write $gds "not a GDS file\n"
    refused $gds inside "$gds: KLayout cannot read it: *"
} -result {2 {} 1}

test wide-metal-file-truncated {a GDS cut short is named} -body {
    set gds [file join $scratch truncated.gds]
    set channel [open [layout metal1_e] rb]
    set head [read $channel 300]
    close $channel
    set channel [open $gds wb]
    puts -nonewline $channel $head
    close $channel
    refused $gds inside "$gds: KLayout cannot read it: *"
} -result {2 {} 1}

test wide-metal-no-top {a GDS without the named top cell is named} -body {
    set gds [layout metal1_e]
    refused $gds sram6t_array8 "$gds: no cell sram6t_array8"
} -result {2 {} 1}

test wide-metal-layers-missing {a missing layer properties file is named} -body {
    set layers [file join $scratch missing.lyp]
    refused [layout metal1_e] inside "$layers: no such file" --layers $layers
} -result {2 {} 1}

test wide-metal-layer-name-missing {layer properties without Metal3.drawing are named} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set layers [file join $scratch no_metal3.lyp]
    set text [mold::files::read $kit]
    if {![regsub {<name>Metal3\.drawing</name>} $text {<name>Metal3.renamed</name>} text]} {
        error "the kit's layer properties name no Metal3.drawing"
    }
    mold::files::write $layers $text
    refused [layout metal1_e] inside "$layers: no layer Metal3.drawing" --layers $layers
} -result {2 {} 1}

test wide-metal-description-garbled {the writer refuses a box line short of a corner} -body {
    set gds [file join $scratch garbled.gds]
    lassign [run tests/rule_layout.py [file join $cases garbled.txt] $gds] status output errors
    list $status $errors [file exists $gds]
} -match glob -result {2 {rule layout: */garbled.txt:3: cannot read 'box Metal1 0 0 3'} 0}

test wide-metal-description-unknown-layer {the writer refuses a metal the kit does not have} -body {
    set gds [file join $scratch unknown_layer.gds]
    lassign [run tests/rule_layout.py [file join $cases unknown_layer.txt] $gds] status output errors
    list $status $errors [file exists $gds]
} -match glob -result {2 {rule layout: */unknown_layer.txt:3: the kit has no layer Metal9.drawing} 0}

# the 8 x 8 array of mold tile, from leaves of the beta 3 cell
set leaves [file join $scratch leaves]
mold leaf -beta 3 -build $leaves

test wide-metal-array8 {the 8 x 8 array passes on every rule} -body {
    mold tile -rows 8 -cols 8 -build $leaves
    lassign [wide [file join $leaves gds sram6t_array8.gds] sram6t_array8] status output errors
    set lines [split $output \n]
    set judged [lsearch -all -inline -regexp $lines {^\S+ \S+: (no wide line|no neighbour within .* um over a run above .* um|least space .* um at \(.*\), limit .* um)$}]
    list $status [llength $judged] [lindex $lines end] $errors
} -output {sram6t_array8: 8 x 8 bitcells*} -match glob -result {0 11 {wide metal: sram6t_array8, 11 rules, 0 failures} {}}

cleanupTests
