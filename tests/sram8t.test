package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests sram8t]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases select]
set mold [file join $root bin mold]

proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc results {path} {
    set lines [split [string trim [mold::files::read $path]] \n]
    set header [split [lindex $lines 0] ,]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        set row
    }]
}

# an unknown cell, for every command
foreach command {leaf tile sweep select mc signoff datasheet} {
    test sram8t-cell-unknown-$command "mold $command refuses -cell nokit, naming the cells" -body {
        mold_run $command -cell nokit
    } -result {1 {mold *: -cell: 'nokit' is not a cell of mold; the cells are sram6t, sram8t}} -match glob
}

# wread at the kit's least width and just below it
foreach {command arguments} {
    sweep {-cell sram8t -beta 2 -corners mos_tt -vdd 1.08 -temp 27}
    mc {-cell sram8t -beta 2 -runs 1}
    leaf {-cell sram8t -beta 2}
} {
    test sram8t-wread-below-$command "mold $command refuses a wread 5 nm under the kit's least width" -body {
        mold_run $command {*}$arguments -wread 0.145um -build [file join $scratch below]
    } -result {1 {mold *: -wread: 0.145um is outside the range 0.15 to 0.40 um}} -match glob
    test sram8t-wread-6t-$command "mold $command refuses wread for the 6T" -body {
        mold_run $command {*}[lreplace $arguments 1 1 sram6t] -wread 0.3um -build [file join $scratch six]
    } -result {1 {mold *: -wread: sram6t has no read stack; -wread is for sram8t}} -match glob
}

test sram8t-wread-least {the schematic is written at the kit's least width} -body {
    set build [file join $scratch least]
    lassign [mold_run leaf -cell sram8t -beta 2 -wread 0.15um -build $build] status output
    list $status [regexp -all -line {^XRP[DG] .* w=0.15u l=0.13u$} [mold::files::read [file join $build cells sram8t_bitcell.spice]]]
} -result {0 2}

# the schematic writer
test sram8t-schematic {the 6T core on WWL, WBL and WBLB and the read stack of wread onto RBL} -body {
    set size [mold::sizing::size {-beta 2.5 -pu 1 -wpg 0.15um -l 0.13um -wread 0.2um} sram8t]
    regexp -all -inline -line {^(?:\.subckt|X).*$} [mold::schematic::sram8t_bitcell $size]
} -result {{.subckt sram8t_bitcell WBL WBLB RBL WWL RWL VDD VSS} {XPGL Q WWL WBL VSS sg13_lv_nmos w=0.15u l=0.13u} {XPDL Q QB VSS VSS sg13_lv_nmos w=0.375u l=0.13u} {XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u} {XPGR QB WWL WBLB VSS sg13_lv_nmos w=0.15u l=0.13u} {XPDR QB Q VSS VSS sg13_lv_nmos w=0.375u l=0.13u} {XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u} {XRPD RX QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u} {XRPG RBL RWL RX VSS sg13_lv_nmos w=0.2u l=0.13u}}

test sram8t-schematic-committed {the committed schematic is that of sizing/sram8t.tcl} -body {
    set size [mold::sizing::size [mold::sizing::read [file join $root sizing sram8t.tcl] sram8t] sram8t]
    expr {[mold::schematic::sram8t_bitcell $size] eq [mold::files::read [file join $root cells sram8t_bitcell.spice]]}
} -result 1

# the selector on candidates that differ only in wread, in both orders
foreach name {sram8t_wread sram8t_wread_reversed} {
    test sram8t-select-$name "the worst is taken over each full sizing with its wread ($name)" -body {
        lassign [mold_run select -cell sram8t -results [file join $cases $name.csv]] status output
        list $status [regexp -line {^feasible beta: 2.5$} $output] \
            [regexp -line {^pick \(area\): beta 2.5, pu 1, wpg 0.15 um, l 0.13 um, wread 0.4 um, } $output]
    } -result {0 1 1}
}

test sram8t-select-area {-pick area takes the smaller wread where both are feasible} -body {
    lassign [mold_run select -cell sram8t -results [file join $cases sram8t_area.csv]] status output
    list $status [regexp -line {^pick \(area\): .*, wread 0.3 um, 9.0000 um2$} $output]
} -result {0 1}

test sram8t-select-snm {-pick snm takes the larger read SNM of the same table} -body {
    lassign [mold_run select -cell sram8t -pick snm -results [file join $cases sram8t_area.csv]] status output
    list $status [regexp -line {^pick \(snm\): .*, wread 0.4 um, } $output]
} -result {0 1}

test sram8t-select-no-wread {an 8T selection from a table without wread_um is refused} -body {
    lassign [mold_run select -cell sram8t -results [file join $cases sizings.csv]] status output
    list $status [string match "*has no column wread_um, which a sizing of sram8t holds" $output]
} -result {1 1}

test sram8t-select-6t-wread {a 6T selection from a table with wread_um is refused} -body {
    lassign [mold_run select -results [file join $cases sram8t_area.csv]] status output
    list $status [string match "*has a column wread_um, which a sizing of sram6t does not hold" $output]
} -result {1 1}

# Selecting one cell leaves the other's sizing file and configuration as
# they were: each -choose runs in a folder of copies with its defaults.
proc choose_in_copy {name cell results} {
    set folder [file join $::scratch choose $name]
    file mkdir [file join $folder sizing] [file join $folder signoff]
    foreach file {sizing/sram6t.tcl sizing/sram8t.tcl signoff/selection.toml signoff/sram8t.selection.toml signoff/sram6t.toml signoff/sram8t.toml} {
        file copy -force [file join $::root $file] [file join $folder $file]
    }
    set here [pwd]
    cd $folder
    try {
        lassign [mold_run select -cell $cell -choose -results $results] status output
    } finally {
        cd $here
    }
    set changed {}
    foreach file {sizing/sram6t.tcl sizing/sram8t.tcl signoff/selection.toml signoff/sram8t.selection.toml signoff/sram6t.toml signoff/sram8t.toml} {
        if {[mold::files::read [file join $folder $file]] ne [mold::files::read [file join $::root $file]]} {
            lappend changed $file
        }
    }
    return [list $status $changed]
}

test sram8t-choose-leaves-6t {choosing the 8T writes only the 8T's sizing file and rows} -body {
    choose_in_copy eight sram8t [file join $cases sram8t_corners.csv]
} -result {0 {sizing/sram8t.tcl signoff/sram8t.selection.toml}}

test sram8t-choose-leaves-8t {choosing the 6T writes only the 6T's sizing file and rows} -body {
    choose_in_copy six sram6t [file join $cases sweep_grid.csv]
} -result {0 {sizing/sram6t.tcl signoff/selection.toml}}

# One 6T point and the 8T at three read stack widths, at tt, 1.08 V, 27 C.
set sweep6 [file join $scratch sweep6]
set sweep8 [file join $scratch sweep8]
set status6 [mold_run sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27 -build $sweep6]
set status8 [mold_run sweep -cell sram8t -beta 2 -wread {0.2um 0.3um 0.4um} -corners mos_tt -vdd 1.08 -temp 27 -build $sweep8]

test sram8t-sweep-columns {the 8T results hold wread as a sized column and the two read figures} -body {
    set header [split [lindex [split [mold::files::read [file join $sweep8 sweep_sram8t results.csv]] \n] 0] ,]
    list [lindex $status8 0] [lsearch $header wread_um] [lrange $header end-1 end]
} -result {0 7 {read_current_ua rbl_leakage_pa}}

# The read stack loads QB only with a gate, so the 8T's static margins are
# those of its 6T core.
foreach wread {0.2 0.3 0.4} {
    test sram8t-snm-core-$wread "the half-selected read SNM and hold SNM equal the 6T's within 1 mV at wread $wread um" -body {
        set six [lindex [results [file join $sweep6 sweep results.csv]] 0]
        foreach row [results [file join $sweep8 sweep_sram8t results.csv]] {
            if {[dict get $row wread_um] == $wread} {
                set eight $row
            }
        }
        list [expr {abs([dict get $six read_snm_mv] - [dict get $eight read_snm_mv]) <= 1.0}] \
            [expr {abs([dict get $six hold_snm_mv] - [dict get $eight hold_snm_mv]) <= 1.0}]
    } -result {1 1}
}

# The read current against a second simulation of RPG and RPD in series
# with both gates at VDD, and against the hand figure of one device's
# current halved, as for one device of twice the length in the square law.
# The RBL leakage against the off current of one RPG with RX at ground.
set second [file join $scratch second]
file mkdir $second
set library [file join [mold::ngspice::kit_root] libs.tech ngspice models cornerMOSlv.lib]
mold::files::write [file join $second devices.sp] [join [list \
    "* read stack and single devices at tt, 1.08 V, 27 C" \
    ".lib $library mos_tt" \
    ".options temp=27" \
    "vrbl rbl 0 1.08" \
    "vgate gate 0 1.08" \
    "xrpg rbl gate rx 0 sg13_lv_nmos w=0.3u l=0.13u" \
    "xrpd rx gate 0 0 sg13_lv_nmos w=0.3u l=0.13u" \
    "vone one 0 1.08" \
    "xone one gate 0 0 sg13_lv_nmos w=0.3u l=0.13u" \
    "voff off 0 1.08" \
    "xoff off 0 0 0 sg13_lv_nmos w=0.3u l=0.13u" \
    ".control" "set num_threads=1" "op" \
    {echo "second: stack $&i(vrbl) one $&i(vone) off $&i(voff)"} \
    ".endc" ".end"] \n]\n
set text [mold::ngspice::run $second [file join $second devices.sp]]
regexp {second: stack (\S+) one (\S+) off (\S+)} $text -> stack one off
foreach row [results [file join $sweep8 sweep_sram8t results.csv]] {
    if {[dict get $row wread_um] == 0.3} {
        set read $row
    }
}

test sram8t-read-current {the read current at wread 0.3 um agrees with the stack within 2 % and with half one device's current within 20 %} -body {
    set current [dict get $read read_current_ua]
    set stack_ua [expr {-1e6 * $stack}]
    set hand_ua [expr {-1e6 * $one / 2}]
    list [expr {abs($current / $stack_ua - 1) < 0.02}] [expr {$current > $hand_ua / 1.2 && $current < $hand_ua * 1.2}]
} -result {1 1}

test sram8t-rbl-leakage {the RBL leakage at wread 0.3 um is within a factor 1.5 of one RPG's off current} -body {
    set ratio [expr {[dict get $read rbl_leakage_pa] / (-1e12 * $off)}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

cleanupTests
