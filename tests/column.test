package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests column]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases column]
source [file join $cases waveforms.tcl]

# A run folder with the outputs of both stored values, each given as the
# arguments of column_waveform after the stored value. The held runs take
# the same shapes.
proc run_folder {name one zero} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach prefix {column column_held} {
        column_waveform [file join $folder ${prefix}_1.dat] 1.08 1 {*}$one
        column_waveform [file join $folder ${prefix}_0.dat] 1.08 0 {*}$zero
    }
    return $folder
}

proc post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.08
    set status [catch {exec tclsh [file join $::root benches post.tcl] column 2>@1} output]
    return [list $status $output]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.1f $value}
}

# the smaller of the two stored values
test column-smaller-last {the smaller differential is the second run's, of the stored 0} -body {
    rounded [mold::measure::column [run_folder zero_smaller 0.3 0.2] 1.08]
} -result {bl_diff_mv 200.0 t_100mv_ps 500.0 read_current_ua 30.0 bl_diff_one_mv 300.0 bl_diff_zero_mv 200.0}

test column-smaller-first {the smaller differential is the first run's, of the stored 1} -body {
    rounded [mold::measure::column [run_folder one_smaller 0.2 0.3] 1.08]
} -result {bl_diff_mv 200.0 t_100mv_ps 500.0 read_current_ua 30.0 bl_diff_one_mv 200.0 bl_diff_zero_mv 300.0}

test column-saturated {a bit line that has fallen to 0 gives VDD} -body {
    dict get [rounded [mold::measure::column [run_folder saturated 5 5] 1.08]] bl_diff_mv
} -result 1080.0

# the current into VSS
proc read_current {one zero} {
    set folder [run_folder current_[incr ::current_case] [list 0.3 -current $one] [list 0.3 -current $zero]]
    format %.3f [dict get [mold::measure::column $folder 1.08] read_current_ua]
}

test column-current-settled {the current at 1225 ps, 1 ns after the wordline's 50 % point, and not the larger one before} -body {
    read_current {0 0 225e-12 60e-6 1000e-12 35e-6 1225e-12 33e-6} {0 0 225e-12 10e-6}
} -result 33.000

foreach {name one zero} {
    one-larger {0 0 1225e-12 33e-6} {0 0 1225e-12 31e-6}
    zero-larger {0 0 1225e-12 31e-6} {0 0 1225e-12 33e-6}
} {
    test column-current-$name "the larger current of the two stored values is taken ($name)" -body {
        read_current $one $zero
    } -result 33.000
}

test column-current-between {the current at 1225 ps between samples at 1200 and 1250 ps is interpolated} -body {
    read_current {1200e-12 20e-6 1250e-12 90e-6} {0 20e-6}
} -result 55.000

test column-current-held-missing {a missing held run fails} -body {
    set folder [run_folder held_missing 0.3 0.3]
    file delete [file join $folder column_held_0.dat]
    mold::measure::column $folder 1.08
} -returnCodes error -match glob -result {data file */column_held_0.dat does not exist}

test column-current-reversed {a current that flows out of VSS into the column fails} -body {
    read_current {0 20e-6} {0 -30e-6}
} -returnCodes error -result {the current into VSS in the held read of 0, -30.000 uA, does not flow out of the column}

test column-current-zero {no current into VSS fails} -body {
    read_current {0 0} {0 20e-6}
} -returnCodes error -result {the current into VSS in the held read of 1, 0.000 uA, does not flow out of the column}

test column-current-small {a current of 1 nA into VSS is a figure} -body {
    read_current {0 1e-9} {0 1e-9}
} -result 0.001

# cells that lose their data
test column-accessed-flips {the accessed cell flipping fails the read} -body {
    mold::measure::column [run_folder flips {0.3 -flip 15} 0.3] 1.08
} -returnCodes error -match glob -result {the cell of row 15, storing 1 in the read of 1 flips at 700.0 ps}

test column-other-flips {another cell flipping fails the read} -body {
    mold::measure::column [run_folder other_flips 0.3 {0.3 -flip 4}] 1.08
} -returnCodes error -match glob -result {the cell of row 4, storing 1 in the read of 0 flips at 700.0 ps}

test column-margin-below {a cell ending 5 mV under VDD/2 between Q and QB fails} -body {
    mold::measure::column [run_folder margin_below 0.3 {0.3 -margin {3 0.535}}] 1.08
} -returnCodes error -match glob -result {the cell of row 3, storing 1 in the read of 0 holds only 535.0 mV*}

test column-margin-above {a cell ending 5 mV over VDD/2 between Q and QB holds} -body {
    dict get [rounded [mold::measure::column [run_folder margin_above 0.3 {0.3 -margin {3 0.545}}] 1.08]] bl_diff_mv
} -result 300.0

# runs that give no figure
test column-slow {a differential that never reaches 100 mV fails} -body {
    mold::measure::column [run_folder slow 0.05 0.3] 1.08
} -returnCodes error -match glob -result {the differential of the read of 1 never reaches 100 mV*}

test column-short {data that end before 1 ns after the wordline fail} -body {
    mold::measure::column [run_folder short {0.3 -end 1.0e-9} 0.3] 1.08
} -returnCodes error -match glob -result {the data end at 1000.0 ps, before 1225.0 ps*}

test column-post-prints {the post script prints the figures} -body {
    post [file join $scratch zero_smaller]
} -result {0 {bl_diff_mv = 200.000
t_100mv_ps = 500.000
read_current_ua = 30.000
bl_diff_one_mv = 300.000
bl_diff_zero_mv = 200.000}}

test column-post-missing {a missing output fails the post script with no figure} -body {
    set folder [run_folder missing 0.3 0.3]
    file delete [file join $folder column_0.dat]
    post $folder
} -match glob -result {1 {post: data file */column_0.dat does not exist*}}

test column-post-garbled {a garbled number fails the post script with no figure} -body {
    set folder [run_folder garbled 0.3 0.3]
    set path [file join $folder column_1.dat]
    set text [mold::files::read $path]
    mold::files::write $path [regsub {1\.080000e\+00} $text {1.08O000e+00}]
    post $folder
} -match glob -result {1 {post: */column_1.dat line *: "1.08O000e+00" is not a number*}}

test column-post-empty {an empty output fails the post script with no figure} -body {
    set folder [run_folder empty 0.3 0.3]
    mold::files::write [file join $folder column_1.dat] ""
    post $folder
} -match glob -result {1 {post: data file */column_1.dat holds 0 rows*}}

test column-post-columns {an output short of a cell fails the post script} -body {
    set folder [run_folder columns 0.3 0.3]
    set path [file join $folder column_0.dat]
    set rows [lmap line [split [string trim [mold::files::read $path]] \n] {
        expr {[string index $line 0] eq "#" ? $line : [join [lrange $line 0 end-2]]}
    }]
    mold::files::write $path [join $rows \n]\n
    post $folder
} -match glob -result {1 {post: */column_0.dat line 2: expected 37 numbers, found 35 fields*}}

test column-post-current-missing {an output without the current into VSS fails the post script} -body {
    set folder [run_folder current_missing 0.3 0.3]
    set path [file join $folder column_1.dat]
    set rows [lmap line [split [string trim [mold::files::read $path]] \n] {
        expr {[string index $line 0] eq "#" ? $line : [join [lrange $line 0 end-1]]}
    }]
    mold::files::write $path [join $rows \n]\n
    post $folder
} -match glob -result {1 {post: */column_1.dat line 2: expected 37 numbers, found 36 fields*}}

test column-post-current-reversed {a current of the wrong sign fails the post script with no figure} -body {
    post [run_folder current_reversed {0.3 -current {0 -30e-6}} 0.3]
} -match glob -result {1 {post: the current into VSS in the held read of 1, -30.000 uA, does not flow out of the column*}}

test column-post-current-garbled {a garbled current fails the post script with no figure} -body {
    set folder [run_folder current_garbled 0.3 0.3]
    set path [file join $folder column_0.dat]
    set text [mold::files::read $path]
    mold::files::write $path [regsub {3\.000000e-05\n} $text "3.0000O0e-05\n"]
    post $folder
} -match glob -result {1 {post: */column_0.dat line *: "3.0000O0e-05" is not a number*}}

# hand figures from an extracted netlist
test column-wiring {the capacitors on every piece of the net are summed, and only those} -body {
    format %.2f [expr {1e15 * [mold::column::wiring [file join $cases netlist.spice] BL0]}]
} -result 4.50

test column-wiring-missing {a missing netlist fails} -body {
    mold::column::wiring [file join $scratch nothing.spice] BL0
} -returnCodes error -match glob -result {the extracted netlist * does not exist}

test column-wiring-garbled {a garbled capacitance fails} -body {
    set path [file join $scratch garbled.spice]
    mold::files::write $path [string map {2.5f 2.5.f} [mold::files::read [file join $cases netlist.spice]]]
    mold::column::wiring $path BL0
} -returnCodes error -match glob -result {*the capacitor C0: '2.5.f' is not a number}

test column-wiring-none {a net without capacitors fails} -body {
    mold::column::wiring [file join $cases netlist.spice] WL1
} -returnCodes error -match glob -result {*holds no capacitor on the net WL1}

test column-diffusions {the drains and sources on the net, with their areas} -body {
    lmap diffusion [mold::column::diffusions [file join $cases netlist.spice] BL0] {
        lassign $diffusion area perimeter
        format "%.4f %.2f" [expr {1e12 * $area}] [expr {1e6 * $perimeter}]
    }
} -result {{0.1245 1.32} {0.1245 1.32}}

test column-diffusions-missing {a device on the net without its areas fails} -body {
    set path [file join $scratch areas.spice]
    mold::files::write $path [string map {"as=0.1245p " ""} [mold::files::read [file join $cases netlist.spice]]]
    mold::column::diffusions $path BL0
} -returnCodes error -match glob -result {*a device on BL0 gives no as and ps*}

test column-agrees {a ratio of 1.2 agrees, 2 and 0.5 do not} -body {
    list [mold::column::agrees 120 100] [mold::column::agrees 200 100] [mold::column::agrees 50 100]
} -result {1 0 0}

cleanupTests
