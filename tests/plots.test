package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch
set fixture [file join $root tests fixtures plots snm_typical]
set generator [file join $root doc plots.tcl]
source [file join $root tests cases column waveforms.tcl]

proc text {path} {
    return [mold::files::read $path]
}

proc lines {path} {
    return [split [text $path] \n]
}

# Sweep results at 1.08 V of two corners and two betas, each worst at a
# different end of the temperatures, and a lower read SNM at 1.2 V that the
# plot must leave out. Each row is {corner beta temp read_snm pu}.
set sweep_rows {
    {mos_tt 1 -40 210.000 1} {mos_tt 1 27 200.000 1} {mos_tt 1 125 190.000 1}
    {mos_tt 2 -40 230.000 1} {mos_tt 2 27 220.000 1} {mos_tt 2 125 215.000 1}
    {mos_ss 1 -40 180.000 1} {mos_ss 1 27 190.000 1} {mos_ss 1 125 200.000 1}
    {mos_ss 2 -40 205.000 1} {mos_ss 2 27 225.000 1} {mos_ss 2 125 230.000 1}
}

proc write_sweep {path rows} {
    set lines [list corner,beta,pu,wpg_um,wpd_um,wpu_um,l_um,vdd_v,temp_c,read_snm_mv]
    foreach row $rows {
        lassign $row corner beta temp snm pu
        foreach vdd {1.08 1.2} {
            set value [if {$vdd == 1.08} {set snm} {string cat 100.000}]
            lappend lines [join [list $corner $beta $pu 0.15 [expr {0.15 * $beta}] [expr {0.15 * $pu}] 0.13 $vdd $temp $value] ,]
        }
    }
    mold::files::write $path [join $lines \n]\n
}

proc write_summary {path section count} {
    mold::files::write $path \
        "beta 3, pu 1, wpg 0.15 um, l 0.13 um, $section, 1.08 V, 27 C, seed 7, samples 1 to $count\n"
}

# The inputs of one run: a signoff run folder with the snm bench's curves at
# the typical corner, copied from a signoff run at commit da8fde5, and the
# column bench's outputs written by waveforms.tcl with the post log of
# benches/post.tcl; the sweep results above; 40 Monte Carlo samples with
# their summary. The fixture holds the post log as post_log.txt, since git
# ignores *.log.
proc make_pristine {} {
    set folder [file join $::scratch pristine]
    set snm [file join $folder signoff spec snm typical]
    file mkdir $snm
    foreach name {hold_forward.dat hold_reverse.dat read_forward.dat read_reverse.dat} {
        file copy [file join $::fixture $name] $snm
    }
    file copy [file join $::fixture post_log.txt] [file join $snm post.log]

    set column [file join $folder signoff spec column ss_1v08_hot]
    file mkdir $column
    foreach prefix {column column_held} {
        column_waveform [file join $column ${prefix}_1.dat] 1.08 1 0.3
        column_waveform [file join $column ${prefix}_0.dat] 1.08 0 0.2
    }
    set ::env(SIGNOFF_DIR) $column
    set ::env(SIGNOFF_VDD) 1.08
    mold::files::write [file join $column post.log] \
        [exec [info nameofexecutable] [file join $::root benches post.tcl] column]\n

    write_sweep [file join $folder sweep results.csv] $::sweep_rows
    set samples [list sample,seed,read_snm_mv,hold_snm_mv,write_trip_mv]
    for {set sample 1} {$sample <= 40} {incr sample} {
        lappend samples [format %d,%d,%.3f,%.3f,%.3f $sample [expr {700000 + $sample}] \
            [expr {220 + 12 * sin($sample)}] [expr {435 + 6 * cos($sample)}] [expr {320 + 20 * sin(2 * $sample)}]]
    }
    mold::files::write [file join $folder mc results.csv] [join $samples \n]\n
    write_summary [file join $folder mc summary.txt] mos_tt_mismatch 40
}
make_pristine

proc inputs {name} {
    set folder [file join $::scratch $name]
    file copy [file join $::scratch pristine] $folder
    file mkdir [file join $folder out]
    return $folder
}

proc plots {folder args} {
    set options [dict merge [list -signoff [file join $folder signoff] -sweep [file join $folder sweep results.csv] \
        -mc [file join $folder mc results.csv] -run tests/plots.test \
        -out [file join $folder out] -work [file join $folder work]] $args]
    set status [catch {exec [info nameofexecutable] $::generator {*}$options 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

proc passes {folder args} {
    lassign [plots $folder {*}$args] status output
    if {$status} {
        error $output
    }
    return $folder
}

# The status, the message and the files of the output folder.
proc refused {folder args} {
    lassign [plots $folder {*}$args] status output
    return [list $status $output [lsort [glob -nocomplain -tails -directory [file join $folder out] *]]]
}

proc replace_line {path number text} {
    set lines [lines $path]
    lset lines [expr {$number - 1}] $text
    mold::files::write $path [join $lines \n]
}

# The squares that the butterfly plot draws, from the file that gnuplot
# plots, each {lobe x0 y0 x1 y1} once it is checked to be a closed square
# with its sides on the axes.
proc drawn_squares {path} {
    set squares {}
    set lobe {}
    set points {}
    foreach line [concat [lines $path] {{# end}}] {
        if {[string index $line 0] eq "#"} {
            if {[llength $points]} {
                lassign [lindex $points 0] x0 y0
                lassign [lindex $points 2] x1 y1
                set expected [list [list $x0 $y0] [list $x1 $y0] [list $x1 $y1] [list $x0 $y1] [list $x0 $y0]]
                if {$points ne $expected || abs(($x1 - $x0) - ($y1 - $y0)) > 1e-9 || $x1 <= $x0} {
                    error "the $lobe square of $path is no square on the axes: $points"
                }
                lappend squares [list $lobe $x0 $y0 $x1 $y1]
            }
            set lobe [lindex $line 2]
            set points {}
        } elseif {[string trim $line] ne ""} {
            lappend points [regexp -all -inline {\S+} $line]
        }
    }
    return $squares
}

proc logged {path name} {
    regexp -line "^$name = (\\S+)$" [text $path] -> value
    return $value
}

# y of a curve of {x y} rows at x, x rising
proc at {path x} {
    set previous {}
    foreach line [lines $path] {
        if {[llength $line] != 2} {
            continue
        }
        lassign $line x1 y1
        if {$previous ne "" && $x1 >= $x} {
            lassign $previous x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $line
    }
    error "$path does not reach $x"
}

set good [passes [inputs good]]

# the butterfly's squares against the bench
foreach mode {read hold} {
    test plots-square-$mode "the smaller square of the $mode butterfly that the plot draws is the snm bench's figure within 1 mV" -body {
        set sides [lmap square [drawn_squares [file join $good work ${mode}_squares.dat]] {
            expr {1000 * ([lindex $square 3] - [lindex $square 1])}
        }]
        set drawn [tcl::mathfunc::min {*}$sides]
        set bench [logged [file join $fixture post_log.txt] ${mode}_snm_mv]
        if {abs($drawn - $bench) <= 1.0} {
            string cat "two squares, the smaller within 1 mV"
        } else {
            format "[llength $sides] squares, the smaller %.3f mV against %s mV in post.log" $drawn $bench
        }
    } -result "two squares, the smaller within 1 mV"
}

test plots-square-corners {each square's diagonal runs from the reverse curve to the forward curve} -body {
    set misses {}
    foreach mode {read hold} {
        set forward [file join $fixture ${mode}_forward.dat]
        set reverse [file join $fixture ${mode}_reverse.dat]
        foreach square [drawn_squares [file join $good work ${mode}_squares.dat]] {
            lassign $square lobe x0 y0 x1 y1
            # the forward curve gives QB from Q, the reverse one Q from QB
            if {$lobe eq "above_left"} {
                set apart [list [expr {[at $reverse $y0] - $x0}] [expr {[at $forward $x1] - $y1}]]
            } else {
                set apart [list [expr {[at $forward $x0] - $y0}] [expr {[at $reverse $y1] - $x1}]]
            }
            foreach value $apart {
                if {abs($value) > 1e-6} {
                    lappend misses "$mode $lobe [format %.3g $value] V"
                }
            }
        }
    }
    set misses
} -result {}

# the other plots' marks
test plots-beta-worst {the worst read SNM over temperature at 1.08 V, last for tt and first for ss} -body {
    lsearch -all -inline -not [lines [file join $good work read_snm_beta.dat]] {}
} -result {{# mos_tt beta worst_read_snm_mv} {1.0 190.000} {2.0 215.000} {# mos_ss beta worst_read_snm_mv} {1.0 180.000} {2.0 205.000}}

# The bit line on the side storing 0 falls from its 50 % point at 225 ps, by
# 0.3 V/ns in the read of 1 and 0.2 V/ns in the read of 0.
test plots-column-marks {the 100 mV points of both reads, as the column bench takes them, on the falling bit line} -body {
    set script [text [file join $good work column_read.gp]]
    set marks [lmap {match data time level} [regexp -all -inline {\$mark(\d) << EOD\n(\S+) (\S+)\n} $script] {
        format "Q = %s at %.2f ps and %.4f V" $data $time $level
    }]
    concat $marks [regexp -all -inline {100 mV after [0-9.]+ ps} $script]
} -result {{Q = 1 at 558.33 ps and 0.9800 V} {Q = 0 at 725.00 ps and 0.9800 V} {100 mV after 333.3 ps} {100 mV after 500.0 ps}}

test plots-mc-marks {mean, mean less 3 sigma and the limit of read_snm_mc, 30 mV} -body {
    set values [lmap line [lrange [lines [file join $good mc results.csv]] 1 end-1] {lindex [split $line ,] 2}]
    set statistics [mold::mc::statistics $values]
    set marked [regexp -all -inline -line {^set arrow from (\S+), graph 0} [text [file join $good work mc_read_snm.gp]]]
    set expected [list [dict get $statistics mean] [dict get $statistics mean_less_3sigma] 30]
    lmap {line value} $marked wanted $expected {expr {abs($value - $wanted) < 1e-9}}
} -result {1 1 1}

# what gnuplot wrote
test plots-svg-labelled {every plot has both axes named, its title and the caption with the run} -body {
    set found {}
    foreach {name xlabel ylabel} {
        butterfly_typical {V(Q) (V)} {V(QB) (V)}
        read_snm_beta {beta, PD width over PG width} {read SNM (mV)}
        mc_read_snm {read SNM (mV)} samples
        column_read {time (ps)} {voltage (V)}
    } {
        set svg [text [file join $good out $name.svg]]
        set checks [list [string match "<?xml*" $svg] \
            [string match "*\n<!-- generated by doc/plots.tcl from tests/plots.test; do not edit -->\n<svg*" $svg] \
            [string match "*<text>$xlabel</text>*" $svg] [string match "*<text>$ylabel</text>*" $svg] \
            [string match "*<text>Run: tests/plots.test. Generated by doc/plots.tcl, do not edit.</text>*" $svg] \
            [regexp {<title>[A-Z][^<]+</title>} $svg] [regexp {</svg>\s*$} $svg]]
        lappend found $name $checks
    }
    set found
} -result {butterfly_typical {1 1 1 1 1 1 1} read_snm_beta {1 1 1 1 1 1 1} mc_read_snm {1 1 1 1 1 1 1} column_read {1 1 1 1 1 1 1}}

test plots-svg-no-path {no plot names the folders that it was drawn in} -body {
    lmap name [lsort [glob -directory [file join $good out] *.svg]] {
        string match "*$scratch*" [text $name]
    }
} -result {0 0 0 0}

test plots-svg-only {the output folder holds the four plots and nothing else} -body {
    lsort [glob -tails -directory [file join $good out] *]
} -result {butterfly_typical.svg column_read.svg mc_read_snm.svg read_snm_beta.svg}

# post.log against the curves, one unit of its last decimal apart
proc post_log_case {name offset} {
    set folder [inputs $name]
    set snm [file join $folder signoff spec snm typical]
    set forward [mold::snm::read_curve [file join $snm read_forward.dat]]
    set reverse [mold::snm::read_curve [file join $snm read_reverse.dat]]
    set taken [expr {1000 * [mold::snm::margin $forward $reverse]}]
    mold::files::write [file join $snm post.log] [format "hold_snm_mv = %s\nread_snm_mv = %.5f\n" \
        [logged [file join $::fixture post_log.txt] hold_snm_mv] [expr {$taken + $offset}]]
    return $folder
}

test plots-post-log-within {a post log 0.0009 mV from the curves' read SNM passes} -body {
    lindex [plots [post_log_case post_within 0.0009]] 0
} -result 0

test plots-post-log-apart {a post log 0.0011 mV from the curves' read SNM fails} -body {
    refused [post_log_case post_apart 0.0011]
} -result {1 {plots: the files in */spec/snm/typical give read SNM 256.* where post.log gives 256.*} {}} -match glob

# inputs missing or garbled, each failing with the file named and no plot
test plots-missing-curve {a missing curve file fails} -body {
    set folder [inputs missing_curve]
    file delete [file join $folder signoff spec snm typical read_reverse.dat]
    refused $folder
} -result {1 {plots: curve file */spec/snm/typical/read_reverse.dat does not exist} {}} -match glob

test plots-garbled-curve {a curve line that is not a number fails} -body {
    set folder [inputs garbled_curve]
    replace_line [file join $folder signoff spec snm typical read_forward.dat] 10 " 2.2500000000e-02  abc "
    refused $folder
} -result {1 {plots: */spec/snm/typical/read_forward.dat line 10: "abc" is not a number} {}} -match glob

test plots-missing-post-log {a missing post log fails} -body {
    set folder [inputs missing_post]
    file delete [file join $folder signoff spec snm typical post.log]
    refused $folder
} -result {1 {plots: the post log */spec/snm/typical/post.log does not exist} {}} -match glob

test plots-post-log-without-figure {a post log without the read SNM fails} -body {
    set folder [inputs post_without]
    mold::files::write [file join $folder signoff spec snm typical post.log] "hold_snm_mv = 480.979\n"
    refused $folder
} -result {1 {plots: */spec/snm/typical/post.log gives no read_snm_mv} {}} -match glob

test plots-missing-column {a missing column output fails} -body {
    set folder [inputs missing_column]
    file delete [file join $folder signoff spec column ss_1v08_hot column_0.dat]
    refused $folder
} -result {1 {plots: data file */spec/column/ss_1v08_hot/column_0.dat does not exist} {}} -match glob

test plots-garbled-column {a column line short of its fields fails} -body {
    set folder [inputs garbled_column]
    replace_line [file join $folder signoff spec column ss_1v08_hot column_1.dat] 5 "1.0e-10 0.0 1.08"
    refused $folder
} -result {1 {plots: */column_1.dat line 5: expected 37 numbers, found 3 fields} {}} -match glob

test plots-missing-sweep {missing sweep results fail} -body {
    set folder [inputs missing_sweep]
    file delete [file join $folder sweep results.csv]
    refused $folder
} -result {1 {plots: results file */sweep/results.csv does not exist} {}} -match glob

test plots-garbled-sweep {a read SNM in the sweep results that is not a number fails} -body {
    set folder [inputs garbled_sweep]
    set path [file join $folder sweep results.csv]
    replace_line $path 4 [string map {,200.000 ,2OO.000} [lindex [lines $path] 3]]
    refused $folder
} -result {1 {plots: */sweep/results.csv line 4: read_snm_mv '2OO.000' is not a number} {}} -match glob

test plots-sweep-missing-point {a temperature missing from one beta fails} -body {
    set folder [inputs sweep_missing_point]
    write_sweep [file join $folder sweep results.csv] [lsearch -all -inline -not $sweep_rows {mos_ss 2 27 *}]
    refused $folder
} -result {1 {plots: */sweep/results.csv holds no point of mos_ss, beta 2, 27 C at 1.08 V} {}} -match glob

test plots-sweep-two-sizings {sweep results of two pu fail} -body {
    set folder [inputs sweep_two_sizings]
    write_sweep [file join $folder sweep results.csv] [concat $sweep_rows {{mos_tt 1 27 205.000 1.5}}]
    refused $folder
} -result {1 {plots: */sweep/results.csv holds 2 sizings of pu, PG width and length at 1.08 V, where the plot takes one} {}} -match glob

test plots-missing-mc {missing Monte Carlo results fail} -body {
    set folder [inputs missing_mc]
    file delete [file join $folder mc results.csv]
    refused $folder
} -result {1 {plots: results file */mc/results.csv does not exist} {}} -match glob

test plots-garbled-mc {a sample that is not a number fails} -body {
    set folder [inputs garbled_mc]
    replace_line [file join $folder mc results.csv] 3 2,700002,nan,430.000,320.000
    refused $folder
} -result {1 {plots: */mc/results.csv line 3: read_snm_mv 'nan' is not a finite number} {}} -match glob

test plots-missing-mc-summary {a missing Monte Carlo summary fails} -body {
    set folder [inputs missing_summary]
    file delete [file join $folder mc summary.txt]
    refused $folder
} -result {1 {plots: the Monte Carlo summary */mc/summary.txt does not exist} {}} -match glob

test plots-mc-summary-count {a summary of more samples than the results hold fails} -body {
    set folder [inputs summary_count]
    write_summary [file join $folder mc summary.txt] mos_tt_mismatch 41
    refused $folder
} -result {1 {plots: */mc/summary.txt names samples 1 to 41, and */mc/results.csv holds 40} {}} -match glob

test plots-mc-other-corner {samples at another corner than the limit's fail} -body {
    set folder [inputs other_corner]
    write_summary [file join $folder mc summary.txt] mos_ss_mismatch 40
    refused $folder
} -result {1 {plots: the samples of */mc/results.csv ran at ss, 1.08 V, 27 C, and the limit of read_snm_mc holds at tt, 1.08 V, 27 C} {}} -match glob

test plots-garbled-limits {a limits file with a line that is no key = value fails} -body {
    set folder [inputs garbled_limits]
    set limits [file join $folder limits.toml]
    set lines [lines [file join $root signoff sram6t.limits.toml]]
    mold::files::write $limits [join [linsert $lines 3 "corner typical"] \n]
    refused $folder -limits $limits
} -result {1 {plots: */limits.toml line 4: 'corner typical' is no key = value} {}} -match glob

test plots-limits-without-row {a limits file without the row read_snm_mc fails} -body {
    set folder [inputs limits_without_row]
    set limits [file join $folder limits.toml]
    mold::files::write $limits [string map {read_snm_mc read_snm_other} [text [file join $root signoff sram6t.limits.toml]]]
    refused $folder -limits $limits
} -result {1 {plots: */limits.toml holds no spec named read_snm_mc} {}} -match glob

test plots-no-gnuplot {a machine without gnuplot fails} -body {
    set folder [inputs no_gnuplot]
    set saved $env(PATH)
    set env(PATH) [file join $folder none]
    try {
        refused $folder
    } finally {
        set env(PATH) $saved
    }
} -result {1 {plots: gnuplot is not on PATH} {}}

test plots-no-run {a run without its name fails} -body {
    refused [inputs no_run] -run " "
} -result {1 {plots: -run is not given*} {}} -match glob

test plots-earlier-kept {a failed run leaves the plots of the earlier run as they were} -body {
    set folder [passes [inputs earlier]]
    set before [lmap name [lsort [glob -directory [file join $folder out] *]] {text $name}]
    file delete [file join $folder mc summary.txt]
    lassign [refused $folder -run "another run"] status output files
    set after [lmap name [lsort [glob -directory [file join $folder out] *]] {text $name}]
    list $status $files [expr {$before eq $after}]
} -result {1 {butterfly_typical.svg column_read.svg mc_read_snm.svg read_snm_beta.svg} 1}

cleanupTests
