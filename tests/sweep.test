package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests sweep]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases]
set mold [file join $root bin mold]

# Run bin/mold in its own process and return its exit status and output.
proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output]
    return [list $status $output]
}

proc results {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $header value [split $line ,] {
            dict set row $name $value
        }
        lappend rows $row
    }
    return [list $header $rows]
}

proc point {rows corner beta vdd temp} {
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row beta] == $beta
            && [dict get $row vdd_v] == $vdd && [dict get $row temp_c] == $temp} {
            return $row
        }
    }
    error "no row for $corner beta $beta $vdd V $temp C"
}

proc netlist {beta path} {
    set size [mold::sizing::size [dict merge [mold::sizing::defaults] [list -beta $beta]]]
    mold::files::write $path [mold::schematic::bitcell $size]
    return $path
}

# options, each refused before any simulation
foreach {name arguments message} {
    corner {-corners {mos_tt nokit}} {-corners: corner 'nokit' is not one of*}
    vdd-garbled {-vdd {1.08 high}} {-vdd: 'high' is not a number in V*}
    vdd-negative {-vdd -1.08} {-vdd: -1.08 is outside the range 1.0 to 1.5 V}
    temp-garbled {-temp {27 hot}} {-temp: 'hot' is not a number in C*}
    width-no-number {-wpg um} {-wpg: 'um' is not a number with its unit*}
    width-unitless {-wpg 0.15} {-wpg: '0.15' has no unit*}
    width-negative {-wpg -0.15um} {-wpg: -0.15um is outside the range 0.15 to 0.40 um}
    beta-empty {-beta {}} {-beta: the list is empty*}
    corners-empty {-corners {}} {-corners: the list is empty*}
    beta-garbled {-beta {1 two}} {-beta: 'two' is not a number*}
    jobs-zero {-jobs 0} {-jobs: 0 is outside the range 1 or more}
    rise-unitless {-rise {2 5ps}} {-rise: '2' has no unit*}
    pulse-unpaired {-rise {2ps 5ps} -fall 50ps} {-rise and -fall: each pulse needs one rise and one fall time*}
    pulse-reversed {-rise 50ps -fall 5ps} {-rise and -fall: the pulse 50ps/5ps needs a positive rise shorter than its fall*}
    option-unknown {-vdds 1.2} {unknown option -vdds; mold sweep -h lists the options}
} {
    test sweep-option-$name "mold sweep refuses $arguments before simulating" -body {
        set build [file join $scratch option-$name]
        lassign [mold_run sweep {*}$arguments -build $build] status output
        list $status [string match $message [string map {"mold sweep: " "" "\nchild process exited abnormally" ""} $output]] [file exists $build]
    } -result {1 1 0}
}

# The summary gives the smallest figure of each sizing, whatever the order.
set hot {mos_fs 2 1 0.15 0.3 0.15 0.13 1.08 125 150.0 380.0 270.0 350.0 40.0 550.0 9.0 1.40 2.5 2 20 90.0 1.5 30.0 150.0}
set cold {mos_tt 2 1 0.15 0.3 0.15 0.13 1.08 -40 220.0 460.0 250.0 420.0 60.0 540.0 11.0 1.30 3.0 2 20 80.0 1.8 3.0 90.0}
foreach {name rows} [list hot-first [list $hot $cold] cold-first [list $cold $hot]] {
    test sweep-summary-$name "the summary takes the worst of each column ($name)" -body {
        lindex [split [mold::sweep::summary $mold::sweep::columns $rows] \n] 1
    } -result {2     1    0.15    0.13      150.0    380.0    250.0    350.0      2.50      90.0      1.80      150  1.30..1.40}
}

# failures of points, with a stand-in ngspice first on PATH
set fake [file join $cases sweep fake]
foreach {mode message} {
    error {*mos_tt beta 1 pu 1 wpg 0.15 um 1.08 V 27 C (point 1): Error: planted failure; log */mos_tt/p1/sweep.log*}
    exit {*mos_tt beta 1 pu 1 wpg 0.15 um 1.08 V 27 C (point 1): ngspice exited with an error*; log */mos_tt/p1/sweep.log*}
    curves {*mos_tt beta 1 pu 1 wpg 0.15 um 1.08 V 27 C (point 1): curve file */p1_hold_forward.dat does not exist; log */mos_tt/p1/sweep.log*}
    garbled {*mos_tt beta 1 pu 1 wpg 0.15 um 1.08 V 27 C (point 1): */p1_hold_forward.dat line 2: "0.9x" is not a number; log */mos_tt/p1/sweep.log*}
} {
    test sweep-fails-$mode "a sweep whose ngspice fails ($mode) names the corner and log and ends non-zero" -body {
        set build [file join $scratch fake-$mode]
        set saved $::env(PATH)
        set ::env(PATH) $fake:$saved
        set ::env(MOLD_FAKE_MODE) $mode
        try {
            lassign [mold_run sweep -beta 1 -corners mos_tt -vdd 1.08 -temp {27 125} -build $build] status output
        } finally {
            set ::env(PATH) $saved
            unset ::env(MOLD_FAKE_MODE)
        }
        list $status [string match $message $output] \
            [file exists [file join $build sweep results.csv]] \
            [file exists [file join $build sweep results.partial.csv]]
    } -result {1 1 0 1}
}

# the reduced sweep that CI runs
set reduced [file join $scratch reduced]
lassign [mold_run sweep -beta {1 3} -corners {mos_tt mos_fs} -vdd {1.08 1.32} -temp 27 -jobs 3 -build $reduced] \
    reduced_status reduced_output
puts $reduced_output
set reduced_csv [file join $reduced sweep results.csv]

test sweep-reduced-runs {the reduced sweep ends with every point} -body {
    list $reduced_status [regexp -all -line {^\[\d+/8\] } $reduced_output]
} -result {0 8}

test sweep-reduced-serial {the reduced sweep on one worker gives the same rows in the same order} -body {
    set serial [file join $scratch serial]
    lassign [mold_run sweep -beta {1 3} -corners {mos_tt mos_fs} -vdd {1.08 1.32} -temp 27 -jobs 1 -build $serial] status output
    if {$status} {
        error $output
    }
    expr {[mold::files::read [file join $serial sweep results.csv]] eq [mold::files::read $reduced_csv]}
} -result 1

test sweep-reduced-header {the results name every figure with its unit} -body {
    lindex [results $reduced_csv] 0
} -result {corner beta pu wpg_um wpd_um wpu_um l_um vdd_v temp_c read_snm_mv hold_snm_mv write_trip_mv svnm_mv sinm_ua wtv_mv wti_ua current_ratio qcrit_fc qcrit_rise_ps qcrit_fall_ps write_time_ps write_power_uw leakage_pa drv_mv}

test sweep-reduced-rows {the results hold one row per point with its snapped sizing} -body {
    set rows [lindex [results $reduced_csv] 1]
    list [llength $rows] [dict get [point $rows mos_fs 3 1.32 27] wpd_um]
} -result {8 0.45}

# N-curve against the read butterfly and the write trip. The N-curve's zeros
# are where Q, forced, and QB, read from its inverter, also satisfy Q's
# inverter, so B is the crossing of the two read curves. The square of the
# read SNM sits in the lobe from A to B, so it can be no wider than SVNM.
# The DC write must pull Q through the pass gate down past the point where
# QB's inverter takes over; with PU no wider than PG this needs BL below the
# read metastable point B = VDD - WTV. That is not a bound for every sizing,
# but it held at all 225 points of the default sweep, by 62 mV or more.
proc crossing_of_read_curves {folder prefix} {
    set forward [mold::snm::read_curve [file join $folder ${prefix}_read_forward.dat]]
    set reverse [mold::snm::read_curve [file join $folder ${prefix}_read_reverse.dat]]
    set previous {}
    set found {}
    foreach point $forward {
        lassign $point q qb
        set back [mold::snm::resample $reverse [list $qb]]
        set g [expr {[lindex $back 0] - $q}]
        if {$previous ne "" && $q > 0.2 && $q < 0.9 && $g * [lindex $previous 1] < 0} {
            lassign $previous q0 g0
            lappend found [expr {$q0 + ($q - $q0) * $g0 / ($g0 - $g)}]
        }
        set previous [list $q $g]
    }
    if {[llength $found] != 1} {
        error "the read curves cross [llength $found] times between 0.2 and 0.9 V"
    }
    return [lindex $found 0]
}

test sweep-ncurve-butterfly {B of the N-curve is the crossing of the read curves within 5 mV} -body {
    set folder [file join $reduced sweep mos_tt p3]
    set metastable [expr {1000 * [crossing_of_read_curves $folder p3]}]
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set b [expr {1080 - [dict get $row wtv_mv]}]
    expr {abs($b - $metastable) < 5 ? "ok" : "B $b mV, read curves cross at $metastable mV"}
} -result ok

test sweep-ncurve-trip {the write trip lies below VDD less WTV} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    expr {[dict get $row write_trip_mv] < 1080 - [dict get $row wtv_mv]}
} -result 1

test sweep-svnm-sign {SVNM is positive and no smaller than the read SNM} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    list [expr {[dict get $row svnm_mv] > 0}] [expr {[dict get $row read_snm_mv] <= [dict get $row svnm_mv]}]
} -result {1 1}

test sweep-svnm-beta {a stronger pull-down gives a larger SVNM} -body {
    set rows [lindex [results $reduced_csv] 1]
    expr {[dict get [point $rows mos_tt 3 1.08 27] svnm_mv] > [dict get [point $rows mos_tt 1 1.08 27] svnm_mv]}
} -result 1

# N-curve peak currents against operating points of the cell with Q held at
# the voltage of each peak, taken from the point's own N-curve file
test sweep-ncurve-currents {SINM and WTI are the currents of operating points at their peaks} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set rows [mold::table::read [file join $reduced sweep mos_tt p3 p3_ncurve.dat] 3]
    set b [expr {(1080 - [dict get $row wtv_mv]) / 1000.0}]
    set low {0 0}
    set high {0 0}
    foreach data $rows {
        lassign $data v i
        if {$v < $b && -$i > [lindex $low 1]} {
            set low [list $v [expr {-$i}]]
        }
        if {$v > $b && $i > [lindex $high 1]} {
            set high [list $v $i]
        }
    }
    set folder [file join $scratch peaks]
    mold::ngspice::prepare $folder
    set kit [mold::ngspice::kit_root]
    set lines [list "N-curve peaks of beta 3" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".include [netlist 3 [file join $folder beta3.spice]]" \
        "vdd vdd 0 1.08" "vhigh high 0 1.08" \
        "xlow high high vdd vdd 0 sram6t_bitcell" "vlow xlow.q 0 [lindex $low 0]" \
        "xhigh high high vdd vdd 0 sram6t_bitcell" "vhigh_q xhigh.q 0 [lindex $high 0]" \
        ".control" "op" "print i(vlow) i(vhigh_q)" ".endc" ".end"]
    mold::files::write [file join $folder peaks.sp] [join $lines \n]\n
    set log [mold::ngspice::run $folder [file join $folder peaks.sp]]
    regexp -line {^i\(vlow\) = (\S+)} $log -> ilow
    regexp -line {^i\(vhigh_q\) = (\S+)} $log -> ihigh
    set sinm [expr {-1e6 * $ilow}]
    set wti [expr {1e6 * $ihigh}]
    list [expr {abs($sinm - [dict get $row sinm_ua]) < 0.005 * $sinm ? "ok" : "SINM $sinm uA against [dict get $row sinm_ua]"}] \
        [expr {abs($wti - [dict get $row wti_ua]) < 0.005 * $wti ? "ok" : "WTI $wti uA against [dict get $row wti_ua]"}]
} -result {ok ok}

# current ratio against an operating point of the two devices alone
test sweep-current-ratio {the effective ratio is PD over PG from a separate operating point} -body {
    set folder [file join $scratch ratio]
    mold::ngspice::prepare $folder
    set kit [mold::ngspice::kit_root]
    mold::files::write [file join $folder ratio.sp] [join [list \
        "saturation currents of PD and PG at beta 3" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        "vpd pd 0 1.08" "vpg pg 0 1.08" \
        "xpd pd pd 0 0 sg13_lv_nmos w=0.45u l=0.13u" \
        "xpg pg pg 0 0 sg13_lv_nmos w=0.15u l=0.13u" \
        ".control" "op" "print i(vpd) / i(vpg)" ".endc" ".end"] \n]\n
    set log [mold::ngspice::run $folder [file join $folder ratio.sp]]
    regexp {i\(vpd\) / i\(vpg\) = (\S+)} $log -> expected
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set ratio [dict get $row current_ratio]
    expr {abs($ratio - $expected) < 0.001 * $expected ? "ok" : "sweep $ratio, operating point $expected"}
} -result ok

# write trip against a transient write
proc transient {netlist level folder} {
    set bench [file join $::cases trip write_transient.sp]
    set deck [mold::ngspice::bench_deck $bench $netlist mos_tt 1.08 27]
    set deck [string map [list "\n.end\n" "\n.param bl_level=$level\n.end\n"] $deck]
    mold::files::write [file join $folder transient.sp] $deck
    set log [mold::ngspice::run $folder [file join $folder transient.sp]]
    if {![regexp -line {^q_end\s*=\s*(\S+)} $log -> q] || ![regexp -line {^qb_end\s*=\s*(\S+)} $log -> qb]} {
        error "the transient printed no end state; see $folder"
    }
    set difference [expr {$q - $qb}]
    if {$difference >= 0.54} {
        return held
    } elseif {$difference <= -0.54} {
        return flipped
    }
    return "undecided at [format %.3f $difference] V"
}

test sweep-trip-transient {BL 20 mV above the trip holds the cell and 20 mV below flips it} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set trip [expr {[dict get $row write_trip_mv] / 1000.0}]
    set netlist [netlist 3 [file join $scratch transient beta3.spice]]
    list [transient $netlist [expr {$trip + 0.02}] [file join $scratch transient above]] \
        [transient $netlist [expr {$trip - 0.02}] [file join $scratch transient below]]
} -result {held flipped}

test sweep-trip-bench {the write_trip bench gives the sweep's trip within 1 mV} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set netlist [netlist 3 [file join $scratch bench beta3.spice]]
    set trip [expr {1000 * [mold::bench::write_trip $netlist mos_tt 1.08 27 [file join $scratch bench run]]}]
    expr {abs($trip - [dict get $row write_trip_mv]) < 1 ? "ok" : "bench $trip mV, sweep [dict get $row write_trip_mv] mV"}
} -result ok

# The sweep writes its own control script for these figures, and the
# selector reads them, so they must agree with the benches that signoff runs.
test sweep-benches {the qcrit, write, leakage and drv benches give the sweep's figures} -body {
    set row [point [lindex [results $reduced_csv] 1] mos_tt 3 1.08 27]
    set netlist [netlist 3 [file join $scratch benches beta3.spice]]
    set differences {}
    foreach {bench name tolerance} {
        qcrit qcrit_fc 0.02 write write_time_ps 0.01 write write_power_uw 0.01
        leakage leakage_pa 0.01 drv drv_mv 0.001
    } {
        if {![info exists figures($bench)]} {
            set figures($bench) [mold::bench::run $bench $netlist mos_tt 1.08 27 [file join $scratch benches $bench]]
        }
        set measured [dict get $figures($bench) $name]
        set swept [dict get $row $name]
        if {abs($measured - $swept) > $tolerance * abs($swept)} {
            lappend differences "$name bench $measured, sweep $swept"
        }
    }
    return $differences
} -result {}

# the start-state guard on real decks
proc trip_deck {name} {
    set folder [file join $::scratch guard $name]
    file mkdir $folder
    set netlist [netlist 2 [file join $folder cell.spice]]
    set bench [file join $::cases trip $name.sp]
    mold::files::write [file join $folder $name.sp] [mold::ngspice::bench_deck $bench $netlist mos_tt 1.08 27]
    mold::ngspice::run $folder [file join $folder $name.sp]
    mold::trip::write_trip [mold::table::read [file join $folder write_trip.dat] 3] 1.08
}

test sweep-guard-nodeset {a node set on a missing node fails the run} -body {
    trip_deck nodeset_missing
} -returnCodes error -match glob -result {ngspice failed in *: Warning : Nodeset on non-existent node - xdut.qstore*}

test sweep-guard-equal {a sweep that starts at Q = QB reports no trip} -body {
    trip_deck start_equal
} -returnCodes error -match glob -result {write trip: the sweep does not start in the stored state*}

# the sweep against signoff's snm bench on the committed schematic
test sweep-signoff-snm {a sweep of the committed sizing gives signoff's schematic SNM within 2 mV} -body {
    set channel [open [file join $root cells sram6t_bitcell.spice] r]
    set text [read $channel]
    close $channel
    regexp {beta (\S+), pu (\S+),} $text -> beta pu
    set build [file join $scratch committed]
    lassign [mold_run sweep -beta $beta -pu $pu -corners mos_tt -vdd 1.08 -temp 27 -jobs 1 -build $build] status output
    if {$status} {
        error $output
    }
    set row [lindex [results [file join $build sweep results.csv]] 1 0]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/sram6t.toml snm --schematic --corner tt_1v08 --samples 0 2>@1} output]
    cd $here
    if {![regexp -line {^snm tt_1v08 temp=27: hold_snm_mv=(\S+), read_snm_mv=(\S+)$} $output -> hold read]} {
        error "signoff sim printed no figures at 27 C: $output"
    }
    list [expr {abs($read - [dict get $row read_snm_mv]) < 2}] [expr {abs($hold - [dict get $row hold_snm_mv]) < 2}]
} -result {1 1}

# Results of an earlier run stay until a run completes. Each build below
# starts with an earlier results.csv of the header and one made-up row.
proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc earlier {name {partial ""}} {
    set build [file join $::scratch $name]
    set folder [file join $build sweep]
    mold::files::write [file join $folder results.csv] [join $::mold::sweep::columns ,]\n[join $::hot ,]\n
    if {$partial ne ""} {
        mold::files::write [file join $folder results.partial.csv] $partial
    }
    return $build
}

proc lines {path} {
    return [split [string trimright [bytes $path] \n] \n]
}

test sweep-keep-refused {a sweep refused for a bad option keeps the earlier results.csv} -body {
    set build [earlier keep-refused]
    set before [bytes [file join $build sweep results.csv]]
    lassign [mold_run sweep -beta 2 -corners mos_tt -vdd high -temp 27 -build $build] status output
    list $status [expr {[bytes [file join $build sweep results.csv]] eq $before}]
} -result {1 1}

test sweep-keep-failed {a failed sweep keeps the earlier results.csv, says where the rows are and replaces an old partial file} -body {
    set build [earlier keep-failed "corner,beta\nmos_ss,1\nmos_ff,1\n"]
    set folder [file join $build sweep]
    set before [bytes [file join $folder results.csv]]
    set saved $::env(PATH)
    set ::env(PATH) $fake:$saved
    set ::env(MOLD_FAKE_MODE) error
    try {
        lassign [mold_run sweep -beta 1 -corners mos_tt -vdd 1.08 -temp 27 -build $build] status output
    } finally {
        set ::env(PATH) $saved
        unset ::env(MOLD_FAKE_MODE)
    }
    list $status [expr {[bytes [file join $folder results.csv]] eq $before}] \
        [string match "*replacing $folder/results.partial.csv, which holds 2 rows of an earlier run that did not complete\n*" $output] \
        [string match "*\n$folder/results.partial.csv holds the 0 points that finished.\nresults.csv is kept from the earlier complete run.*" $output] \
        [lines [file join $folder results.partial.csv]]
} -result [list 1 1 1 1 [list [join $mold::sweep::columns ,]]]

# A sweep killed after its first point, with its ngspice. It runs in a
# session of its own, so that one signal to the process group ends both.
test sweep-keep-killed {a sweep killed after its first point keeps the earlier results.csv and that point's row} -body {
    set build [earlier keep-killed]
    set folder [file join $build sweep]
    set before [bytes [file join $folder results.csv]]
    set channel [open |[list setsid tclsh $mold sweep -beta 2 -corners mos_tt -vdd {1.08 1.32} -temp 27 -jobs 1 \
        -build $build 2>@1] r]
    set group [pid $channel]
    set seen 0
    while {[gets $channel line] >= 0} {
        if {[string match {\[1/2\] *} $line]} {
            set seen 1
            break
        }
    }
    if {$seen} {
        exec kill -TERM -- -$group
    }
    catch {close $channel}
    list $seen [expr {[bytes [file join $folder results.csv]] eq $before}] \
        [llength [lines [file join $folder results.partial.csv]]]
} -result {1 1 2}

test sweep-keep-complete {a complete sweep renames its results over the earlier ones and removes the partial file} -body {
    set build [earlier keep-complete "corner,beta\nmos_ss,1\n"]
    set folder [file join $build sweep]
    lassign [mold_run sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27 -jobs 1 -build $build] status output
    set rows [lrange [lines [file join $folder results.csv]] 1 end]
    list $status [string match "*replacing $folder/results.partial.csv, which holds 1 row of an earlier run that did not complete\n*" $output] \
        [llength $rows] [string match {mos_tt,2,1,*} [lindex $rows 0]] \
        [lsort [lmap path [glob -directory $folder *.csv*] {file tail $path}]]
} -result {0 1 1 1 results.csv}

cleanupTests
