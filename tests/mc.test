package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests mc]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases]
set mold [file join $root bin mold]

proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output]
    return [list $status $output]
}

proc text {path} {
    return [mold::files::read $path]
}

# The results of a run as lines, header first; a failed run is an error.
proc mc_lines {name args} {
    set build [file join $::scratch $name]
    lassign [mold_run mc {*}$args -build $build] status output
    if {$status} {
        error $output
    }
    return [split [string trim [text [file join $build mc results.csv]]] \n]
}

# options, each refused before anything is written
foreach {name arguments message} {
    runs-zero {-runs 0} {-runs: 0 is outside the range 1 to 99999}
    runs-negative {-runs -1} {-runs: '-1' is not a whole number*}
    runs-garbled {-runs abc} {-runs: 'abc' is not a whole number*}
    runs-fraction {-runs 1.5} {-runs: '1.5' is not a whole number*}
    seed-garbled {-seed abc} {-seed: 'abc' is not a whole number*}
    seed-large {-seed 21474} {-seed: 21474 is outside the range 0 to 21473}
    first-zero {-first 0} {-first: 0 is outside the range 1 to 99999}
    beyond-sample {-first 99991 -runs 10} {-first and -runs: the last sample, 100000, is beyond 99999*}
    beta-low {-beta 0.5} {-beta: 0.5 is outside the range 1 to 3}
    beta-high {-beta 3.5} {-beta: 3.5 is outside the range 1 to 3}
    beta-garbled {-beta two} {-beta: 'two' is not a number*}
    corner-unknown {-corner nokit} {-corner: corner 'nokit' is not one of*}
    corner-two {-corner {mos_tt mos_ss}} {-corner: corner 'mos_tt mos_ss' is not one of*}
    vdd-garbled {-vdd high} {-vdd: 'high' is not a number in V, as in 1.08}
    temp-garbled {-temp hot} {-temp: 'hot' is not a number in C, as in 27}
    pu-without-beta {-pu 1.2} {-pu needs -beta*}
    option-unknown {-samples 40} {unknown option -samples; mold mc -h lists the options}
} {
    test mc-option-$name "mold mc refuses $arguments before simulating" -body {
        set build [file join $scratch option-$name]
        lassign [mold_run mc {*}$arguments -build $build] status output
        list $status [string match $message [string map {"mold mc: " "" "\nchild process exited abnormally" ""} $output]] [file exists $build]
    } -result {1 1 0}
}

# the last sample that a seed can reach is accepted
test mc-option-last "the last sample and the largest seed pass the checks" -body {
    dict get [mold::mc::plan [dict merge [mold::mc::defaults] {-beta 2 -first 99999 -runs 1 -seed 21473}]] decks
} -match glob -result {sample99999 {99999 {* seed 2147399999}}}

# ngspice takes the largest seed of the range, and refuses the next seed's
# first sample past a signed 32-bit number, which fails the run.
foreach {name seed result} {
    largest 2147399999 {}
    past 2147483648 {*Cannot convert 'option seed=2147483648' to seed value, skipped!*}
} {
    test mc-ngspice-seed-$name "ngspice's answer to the seed $seed" -body {
        set folder [file join $scratch seed-$name]
        mold::files::write [file join $folder seed.sp] [join [list "seed $seed" ".options seed=$seed" \
            "v1 a 0 1" "r1 a 0 1k" ".control" "op" ".endc" ".end"] \n]\n
        if {[catch {mold::ngspice::run $folder [file join $folder seed.sp]} message]} {
            return $message
        }
        return ""
    } -match glob -result $result
}

# mismatch sections
set library [file join $cases mc cornerMOSlv.lib]
test mc-section-found {the mismatch section of a corner is named} -body {
    mold::mc::section mos_ss $library
} -result mos_ss_mismatch

test mc-section-missing {a corner without a mismatch section is refused} -body {
    mold::mc::section mos_tt $library
} -returnCodes error -result "-corner: $library has no mismatch section mos_tt_mismatch for mos_tt"

test mc-section-library {a missing corner library is refused} -body {
    mold::mc::section mos_tt [file join $cases mc missing.lib]
} -returnCodes error -match glob -result {the corner library */missing.lib is missing}

# statistics against hand figures: mean 5, squares 32, sigma sqrt(32/7)
foreach {name values position} {
    smallest-first {2 4 4 4 5 5 7 9} 1
    smallest-last {9 4 4 4 5 5 7 2} 8
} {
    test mc-statistics-$name "mean, sigma, mean less 3 sigma and minimum ($name)" -body {
        set result [mold::mc::statistics $values]
        list [dict get $result count] [format %.6f [dict get $result mean]] [format %.6f [dict get $result sigma]] \
            [format %.6f [dict get $result mean_less_3sigma]] [dict get $result minimum] [dict get $result position]
    } -result [list 8 5.000000 2.138090 -1.414270 2 $position]
}

test mc-statistics-tie {of equal smallest values the first is given} -body {
    dict get [mold::mc::statistics {3 1 2 1}] position
} -result 2

test mc-statistics-one {one value has a mean and no sigma} -body {
    set result [mold::mc::statistics {4.5}]
    list [dict get $result mean] [dict get $result sigma] [dict get $result mean_less_3sigma] [dict get $result position]
} -result {4.5 {} {} 1}

test mc-statistics-garbled {a value that is not a number fails} -body {
    mold::mc::statistics {1.0 2.O 3.0}
} -returnCodes error -result {'2.O' is not a number}

test mc-statistics-empty {no values fail} -body {
    mold::mc::statistics {}
} -returnCodes error -result {no values}

# histogram bins, a value on a bin's edge counted in the bin above
foreach {name values} {
    rising {181 184.9 185 186 199.5}
    falling {199.5 186 185 184.9 181}
} {
    test mc-histogram-$name "values fall into 5 mV bins ($name)" -body {
        mold::mc::histogram $values 5
    } -result {{180 2} {185 2} {190 0} {195 1}}
}

test mc-histogram-garbled {a value that is not a number fails} -body {
    mold::mc::histogram {181 abc} 5
} -returnCodes error -result {'abc' is not a number}

test mc-histogram-width {a bin width that is not positive fails} -body {
    mold::mc::histogram {181 182} 0
} -returnCodes error -result {the bin width '0' is not a positive number}

# seeds
set four [mc_lines four -beta 2 -runs 4 -seed 7 -jobs 2]
set eight [mc_lines eight -beta 2 -runs 8 -seed 7 -jobs 3]

test mc-seed-repeat {the same seed twice gives identical results} -body {
    expr {[mc_lines again -beta 2 -runs 4 -seed 7 -jobs 4] eq $four}
} -result 1

test mc-seed-prefix {a 4-sample run equals the first 4 samples of an 8-sample run} -body {
    list [llength $eight] [expr {[lrange $eight 0 4] eq $four}]
} -result {9 1}

test mc-seed-alone {one sample run alone gives its figures in the longer run} -body {
    expr {[lindex [mc_lines alone -beta 2 -first 6 -runs 1 -seed 7] 1] eq [lindex $eight 6]}
} -result 1

test mc-seed-other {another seed gives other samples} -body {
    set other [mc_lines other -beta 2 -runs 4 -seed 8 -jobs 2]
    set same 0
    foreach line [lrange $other 1 end] {
        set figures [lrange [split $line ,] 2 end]
        foreach reference [lrange $four 1 end] {
            if {$figures eq [lrange [split $reference ,] 2 end]} {
                incr same
            }
        }
    }
    list [lindex $other 0] [llength $other] $same
} -result {sample,seed,read_snm_mv,hold_snm_mv,write_trip_mv 5 0}

test mc-seed-spread {the samples of one seed differ from each other} -body {
    llength [lsort -unique [lmap line [lrange $eight 1 end] {lindex [split $line ,] 2}]]
} -result 8

test mc-summary {the summary gives each figure and the sample of its minimum} -body {
    set summary [text [file join $scratch eight mc summary.txt]]
    set reads [lmap line [lrange $eight 1 end] {lindex [split $line ,] 2}]
    set smallest [lindex [lsort -real $reads] 0]
    set sample [expr {[lsearch $reads $smallest] + 1}]
    regexp -line {^read_snm_mv\s+mV\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $summary -> mean sigma low minimum at
    list [expr {$minimum == [format %.2f $smallest]}] [expr {$at == $sample}] \
        [expr {abs($low - ($mean - 3 * $sigma)) < 0.02}] [regexp -line {^hold_snm_mv } $summary] \
        [regexp -line {^write_trip_mv } $summary]
} -result {1 1 1 1 1}

# The analyses of a sample run again at the end of its own deck, after every
# alterparam and reset between, must give the same figures, so that all
# analyses of a sample see one draw of the mismatch.
test mc-reset-same-mismatch {a sample's analyses repeated after the others give the same figures} -body {
    set plan [mold::mc::plan [dict merge [mold::mc::defaults] {-beta 2 -first 3 -runs 1 -seed 7}]]
    set points [dict get $plan decks sample3]
    set point [dict get $points 3]
    set lines {}
    foreach line [split [mold::mc::deck $points [mold::ngspice::kit_root]] \n] {
        if {$line eq "echo mold: point 3 done"} {
            lappend lines {*}[mold::sweep::static_block 4 $point]
        }
        lappend lines $line
    }
    set folder [file join $scratch repeated]
    mold::files::write [file join $folder repeated.sp] [join $lines \n]
    mold::ngspice::run $folder [file join $folder repeated.sp]
    set first [mold::mc::figures $folder 3 $point ""]
    set again [mold::mc::figures $folder 4 $point ""]
    list [expr {$first eq $again}] [format %.3f [dict get $first read_snm_mv]] \
        [expr {[format %.3f [dict get $first read_snm_mv]] eq [lindex [split [lindex $eight 3] ,] 2]}]
} -match glob -result {1 * 1}

# The write trip of the sample with the lowest trip against transients of the
# same sample, on each side. The sample's deck is run again with a wordline
# pulse of 5 ns, ten times the longest flip delay that the architecture
# quotes, and each bit line in turn held 20 mV above and below that side's
# trip, with the cell holding 1 on the node beside it. The deck's own DC
# sweeps must repeat both trips, so that the transients see the same
# mismatch, and the sample's trip must be the smaller side's.
test mc-trip-transient {each bit line 20 mV above a sample's trip on its side holds it and 20 mV below flips it} -body {
    set trips [lmap line [lrange $eight 1 end] {lindex [split $line ,] 4}]
    set trip [lindex [lsort -real $trips] 0]
    set sample [expr {[lsearch $trips $trip] + 1}]
    set run [file join $scratch eight mc sample$sample]
    set sides [mold::trip::both_sides [mold::table::read [file join $run p${sample}_write_trip.dat] 5] \
        [mold::table::read [file join $run p${sample}_write_trip_blb.dat] 3] 1.08]
    set plan [mold::mc::plan [dict merge [mold::mc::defaults] [list -beta 2 -first $sample -runs 1 -seed 7]]]
    set points [dict get $plan decks sample$sample]
    set point [dict get $points $sample]
    set deck [mold::mc::deck $points [mold::ngspice::kit_root]]
    set long [string map {620p 5.12n 640p 5.14n} [lsearch -inline [split $deck \n] {vwl *}]]
    set lines {}
    foreach line [split $deck \n] {
        if {[string match {vwl *} $line]} {
            set line $long
        } elseif {[string match {echo mold: point * done} $line]} {
            foreach side {bl blb} state {1 0} other {blb bl} {
                set level [expr {[dict get $sides write_trip_${side}_mv] / 1000.0}]
                foreach {name offset} {above 0.02 below -0.02} {
                    lappend lines {*}[mold::sweep::setting write_pulse 1 state $state ${other}_level 1 \
                        ${side}_level [expr {($level + $offset) / 1.08}]] \
                        reset "tran 1p 6n" "let q_end = v(xdut.q)\[length(v(xdut.q)) - 1\]" \
                        "let qb_end = v(xdut.qb)\[length(v(xdut.qb)) - 1\]" "echo mold transient: $side $name \$&q_end \$&qb_end" "destroy all"
                }
            }
        }
        lappend lines $line
    }
    set folder [file join $scratch trip_transient]
    mold::files::write [file join $folder transient.sp] [join $lines \n]
    set log [mold::ngspice::run $folder [file join $folder transient.sp]]
    set again [mold::trip::both_sides [mold::table::read [file join $folder p${sample}_write_trip.dat] 5] \
        [mold::table::read [file join $folder p${sample}_write_trip_blb.dat] 3] 1.08]
    set states {}
    foreach side {bl blb} {
        foreach name {above below} {
            if {![regexp -line "^mold transient: $side $name (\\S+) (\\S+)\$" $log -> q qb]} {
                error "the transient $side $name printed no end state; see $folder"
            }
            set difference [expr {$side eq "bl" ? $q - $qb : $qb - $q}]
            lappend states [expr {$difference >= 0.54 ? "held" : $difference <= -0.54 ? "flipped" : "undecided"}]
        }
    }
    list [expr {$again eq $sides}] [expr {abs([dict get $sides write_trip_mv] - $trip) < 0.001}] {*}$states
} -result {1 1 held flipped held flipped}

# Without mismatch every sample is the nominal cell, which must be the sweep's
# point: the plain section stands in for the mismatch section here.
test mc-plain {with the plain section every sample equals the sweep's point} -setup {
    rename mold::mc::section mold::mc::section_with_mismatch
    proc mold::mc::section {corner library} {
        return $corner
    }
} -body {
    set build [file join $scratch plain]
    mold mc -beta 2 -runs 3 -seed 7 -jobs 3 -build $build
    set rows [lrange [split [string trim [text [file join $build mc results.csv]]] \n] 1 end]
    set sweep [file join $scratch plain_sweep]
    lassign [mold_run sweep -beta 2 -corners mos_tt -vdd 1.08 -temp 27 -jobs 1 -build $sweep] status output
    if {$status} {
        error $output
    }
    set swept [split [lindex [split [string trim [text [file join $sweep sweep results.csv]]] \n] 1] ,]
    set expected [join [lrange $swept 9 11] ,]
    set deck [text [file join $build mc sample1 mc.sp]]
    list [regexp -line {^\.lib \S+ mos_tt$} $deck] [lmap row $rows {expr {[join [lrange [split $row ,] 2 end] ,] eq $expected}}]
} -cleanup {
    rename mold::mc::section {}
    rename mold::mc::section_with_mismatch mold::mc::section
} -result {1 {1 1 1}}

test mc-deck-section {a sample's deck loads the mismatch section with its own seed} -body {
    set deck [text [file join $scratch eight mc sample5 mc.sp]]
    list [regexp -line {^\.lib \S+cornerMOSlv.lib mos_tt_mismatch$} $deck] [regexp -line {^\.options seed=700005$} $deck] \
        [regexp -line {^set num_threads=1$} $deck]
} -result {1 1 1}

test mc-progress {each finished sample prints a progress line} -body {
    set build [file join $scratch progress]
    lassign [mold_run mc -beta 2 -runs 3 -seed 11 -build $build] status output
    list $status [regexp -all -line {^\[\d/3\] sample \d seed 110000\d: read \S+ mV, hold \S+ mV, trip \S+ mV$} $output]
} -result {0 3}

# failures, with a stand-in ngspice first on PATH
set fake [file join $cases sweep fake]
foreach {mode message} {
    error {*sample 1 seed 700001 (point 1): Error: planted failure; log */sample1/mc.log*}
    exit {*sample 1 seed 700001 (point 1): ngspice exited with an error*}
    curves {*sample 2 seed 700002 (point 2): curve file */sample2/p2_hold_forward.dat does not exist; log */sample2/mc.log*}
    garbled {*sample 2 seed 700002 (point 2): */sample2/p2_hold_forward.dat line 2: "0.9x" is not a number*}
} {
    test mc-fails-$mode "a sample whose ngspice output fails ($mode) fails the run" -body {
        set build [file join $scratch fake-$mode]
        set saved $::env(PATH)
        set ::env(PATH) $fake:$saved
        set ::env(MOLD_FAKE_MODE) $mode
        try {
            lassign [mold_run mc -beta 2 -runs 2 -seed 7 -build $build] status output
        } finally {
            set ::env(PATH) $saved
            unset ::env(MOLD_FAKE_MODE)
        }
        list $status [string match $message $output] \
            [file exists [file join $build mc results.csv]] [file exists [file join $build mc summary.txt]] \
            [file exists [file join $build mc results.partial.csv]]
    } -result {1 1 0 0 1}
}

# Results of an earlier run stay until a run completes. Each build below
# starts with an earlier results.csv and summary.txt, both made up.
proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc earlier {name {partial ""}} {
    set build [file join $::scratch $name]
    set folder [file join $build mc]
    mold::files::write [file join $folder results.csv] "[join $::mold::mc::columns ,]\n1,700001,150.0,380.0,270.0\n"
    mold::files::write [file join $folder summary.txt] "an earlier summary\n"
    if {$partial ne ""} {
        mold::files::write [file join $folder results.partial.csv] $partial
    }
    return $build
}

test mc-keep-failed {a failed run keeps the earlier results.csv and summary.txt and says where the rows are} -body {
    set build [earlier keep-failed]
    set folder [file join $build mc]
    set before [lmap file {results.csv summary.txt} {bytes [file join $folder $file]}]
    set saved $::env(PATH)
    set ::env(PATH) $fake:$saved
    set ::env(MOLD_FAKE_MODE) error
    try {
        lassign [mold_run mc -beta 2 -runs 1 -seed 7 -build $build] status output
    } finally {
        set ::env(PATH) $saved
        unset ::env(MOLD_FAKE_MODE)
    }
    list $status [expr {[lmap file {results.csv summary.txt} {bytes [file join $folder $file]}] eq $before}] \
        [string match "*\n$folder/results.partial.csv holds the 0 samples that finished.\nresults.csv and summary.txt are kept from the earlier complete run.*" $output] \
        [string trim [bytes [file join $folder results.partial.csv]]]
} -result [list 1 1 1 [join $mold::mc::columns ,]]

test mc-keep-complete {a complete run renames its results and summary over the earlier ones and removes the partial file} -body {
    set build [earlier keep-complete "sample,seed\n3,700003\n"]
    set folder [file join $build mc]
    lassign [mold_run mc -beta 2 -runs 1 -seed 7 -jobs 1 -build $build] status output
    list $status [string match "replacing $folder/results.partial.csv, which holds 1 row of an earlier run that did not complete\n*" $output] \
        [lrange [split [bytes [file join $folder results.csv]] \n] 1 end] \
        [regexp -line {^read_snm_mv } [bytes [file join $folder summary.txt]]] \
        [lsort [lmap path [glob -directory $folder *.csv* *.txt*] {file tail $path}]]
} -match glob -result {0 1 {1,700001,* {}} 1 {results.csv summary.txt}}

cleanupTests
