#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

namespace eval plots {
    variable usage "usage: tclsh doc/plots.tcl -signoff RUN_FOLDER -sweep RESULTS.csv -mc RESULTS.csv -run TEXT\
            \[-out FOLDER\] \[-work FOLDER\] \[-limits LIMITS.toml\]"

    # the corners of the limits file that the benches' plots show
    variable butterfly_corner typical
    variable column_corner ss_1v08_hot

    variable sweep_vdd 1.08
    variable mc_row read_snm_mc
    variable bin_width 2.5

    # post.log prints three decimals, so a figure taken again from the same
    # files agrees with it to one unit of the last.
    variable logged_tolerance 0.001

    variable plots {butterfly_typical read_snm_beta mc_read_snm column_read}
    variable terminal "set terminal svg size 760,600 font 'sans,12' noenhanced background '#ffffff'"
}

proc plots::quoted {text} {
    return '[string map {' ''} $text]'
}

proc plots::number {value} {
    return [expr {$value == round($value) ? int(round($value)) : $value}]
}

# The [[corner]] and [[spec]] tables of a limits file, each a dict of its
# keys, with the quotes of a string taken off.
proc plots::tables {path kind} {
    if {![file isfile $path]} {
        error "the limits file $path does not exist"
    }
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [split [mold::files::read $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        } else {
            error "$path line $number: '$line' is no key = value"
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc plots::table {path kind name keys} {
    foreach table [tables $path $kind] {
        if {[dict exists $table name] && [dict get $table name] eq $name} {
            foreach key $keys {
                if {![dict exists $table $key]} {
                    error "$path: the $kind $name has no $key"
                }
                if {$key in {vdd temp min} && [mold::table::fault [dict get $table $key]] ne ""} {
                    error "$path: the $key of the $kind $name, '[dict get $table $key]', is not a number"
                }
            }
            return $table
        }
    }
    error "$path holds no $kind named $name"
}

proc plots::condition {corner} {
    return "[dict get $corner process], [number [dict get $corner vdd]] V, [number [dict get $corner temp]] C"
}


proc plots::agree {what taken folder figures name} {
    variable logged_tolerance
    set logged [dict get $figures $name]
    if {abs($taken - $logged) > $logged_tolerance} {
        error [format "the files in %s give %s %.3f where post.log gives %s" $folder $what $taken $logged]
    }
}

# The largest square of each lobe, above-left and below-right, as its lower
# left and upper right corner in the plane of the butterfly, or empty where
# the lobe is missing. mold::snm::lobes gives the sides. Each square has its
# diagonal along the plane's diagonal, from the reverse to the forward curve
# where the two lie farthest apart, found on the grid on which lobes samples
# them.
proc plots::squares {forward reverse} {
    set root2 [expr {sqrt(2.0)}]
    set sides [mold::snm::lobes $forward $reverse]
    set forward_rotated [mold::snm::rotate forward $forward 0]
    set reverse_rotated [mold::snm::rotate reverse $reverse 1]
    set grid [mold::snm::common_grid $forward_rotated $reverse_rotated]
    set forward_v [mold::snm::resample $forward_rotated $grid]
    set reverse_v [mold::snm::resample $reverse_rotated $grid]

    set squares {}
    foreach side $sides sense {1 -1} {
        if {$side <= 0} {
            lappend squares {}
            continue
        }
        set distance Inf
        foreach u $grid vf $forward_v vr $reverse_v {
            set difference [expr {$sense * ($vf - $vr)}]
            if {$difference > 0 && abs($difference - $side * $root2) < $distance} {
                set distance [expr {abs($difference - $side * $root2)}]
                set found [list $u $vf $vr]
            }
        }
        if {$distance > 1e-9} {
            error [format "no point of the butterfly is %.3f mV apart along the diagonal, the square of mold::snm::lobes" \
                [expr {1000 * $side}]]
        }
        lassign $found u vf vr
        set corners [lsort -real -index 0 [list \
            [list [expr {($vf - $u) / $root2}] [expr {($vf + $u) / $root2}]] \
            [list [expr {($vr - $u) / $root2}] [expr {($vr + $u) / $root2}]]]]
        lappend squares [concat {*}$corners]
    }
    return $squares
}

# the snm bench's butterflies and their squares
proc plots::butterfly {folder work} {
    set figures [mold::measure::posted $folder {hold_snm_mv read_snm_mv}]
    set result {}
    foreach mode {hold read} {
        set forward [mold::snm::read_curve [file join $folder ${mode}_forward.dat]]
        set reverse [mold::snm::read_curve [file join $folder ${mode}_reverse.dat]]
        set squares [squares $forward $reverse]
        set snm [expr {1000 * [mold::snm::margin $forward $reverse]}]
        agree "$mode SNM" $snm $folder $figures ${mode}_snm_mv

        # Q across, QB up: the reverse curve with its columns exchanged
        mold::files::write [file join $work ${mode}_forward.dat] \
            "# q_v qb_v\n[join [lmap point $forward {join $point { }}] \n]\n"
        mold::files::write [file join $work ${mode}_reverse.dat] \
            "# q_v qb_v\n[join [lmap point $reverse {join [lreverse $point] { }}] \n]\n"

        set lines [list "# $mode squares, above-left then below-right, each with its side in mV"]
        foreach square $squares lobe {above_left below_right} {
            if {![llength $square]} {
                lappend lines "# $mode $lobe none" "" ""
                continue
            }
            lassign $square x0 y0 x1 y1
            lappend lines "# $mode $lobe [format %.3f [expr {1000 * ($x1 - $x0)}]]" \
                "$x0 $y0" "$x1 $y0" "$x1 $y1" "$x0 $y1" "$x0 $y0" "" ""
        }
        mold::files::write [file join $work ${mode}_squares.dat] [join $lines \n]
        dict set result $mode [dict create snm $snm squares $squares]
    }
    return $result
}

# The worst read SNM over temperature of each corner and beta at the supply,
# from sweep results of one pu, PG width and length, with every corner,
# beta and temperature present.
proc plots::beta_curves {path vdd} {
    set rows [mold::select::read_table $path {corner beta pu wpg_um l_um vdd_v temp_c read_snm_mv}]
    set corners {}
    set betas {}
    set temperatures {}
    set sizings {}
    set points {}
    foreach row $rows {
        if {[dict get $row vdd_v] != $vdd} {
            continue
        }
        set snm [dict get $row read_snm_mv]
        if {$snm eq ""} {
            error "$path: the read SNM of [dict get $row corner], beta [dict get $row beta],\
                    [dict get $row temp_c] C at $vdd V was not measured"
        }
        set corner [dict get $row corner]
        set beta [expr {double([dict get $row beta])}]
        set temperature [expr {double([dict get $row temp_c])}]
        dict set sizings [list [expr {double([dict get $row pu])}] [expr {double([dict get $row wpg_um])}] \
            [expr {double([dict get $row l_um])}]] ""
        if {$corner ni $corners} {
            lappend corners $corner
        }
        lappend betas $beta
        lappend temperatures $temperature
        dict lappend points [list $corner $beta] [list $temperature $snm]
    }
    if {![llength $corners]} {
        error "$path holds no point at $vdd V"
    }
    if {[dict size $sizings] > 1} {
        error "$path holds [dict size $sizings] sizings of pu, PG width and length at $vdd V, where the plot takes one"
    }
    set betas [lsort -real -unique $betas]
    set temperatures [lsort -real -unique $temperatures]

    set curves {}
    foreach corner $corners {
        set curve {}
        foreach beta $betas {
            set key [list $corner $beta]
            set found [expr {[dict exists $points $key] ? [dict get $points $key] : {}}]
            foreach temperature $temperatures {
                if {[lsearch -real -index 0 $found $temperature] < 0} {
                    error "$path holds no point of $corner, beta [number $beta], [number $temperature] C at $vdd V"
                }
            }
            lappend curve [list $beta [tcl::mathfunc::min {*}[lmap point $found {lindex $point 1}]]]
        }
        lappend curves $corner $curve
    }
    return [dict create curves $curves temperatures $temperatures sizing [lindex [dict keys $sizings] 0]]
}

# The samples of mold mc with the condition that its summary names.
proc plots::mc_samples {path} {
    set rows [mold::select::read_table $path {sample read_snm_mv}]
    set values {}
    foreach row $rows {
        if {[dict get $row read_snm_mv] eq ""} {
            error "$path: the read SNM of sample [dict get $row sample] was not measured"
        }
        lappend values [dict get $row read_snm_mv]
    }
    if {[llength $values] < 2} {
        error "$path holds [llength $values] sample, and σ needs two"
    }
    set summary [file join [file dirname $path] summary.txt]
    if {![file isfile $summary]} {
        error "the Monte Carlo summary $summary does not exist"
    }
    set first [lindex [split [mold::files::read $summary] \n] 0]
    if {![regexp {^beta (\S+), pu (\S+), wpg (\S+) um, l (\S+) um, (mos_(\w+)_mismatch), (\S+) V, (\S+) C, seed (\d+), samples (\d+) to (\d+)$} \
            $first -> beta pu wpg length section process vdd temp seed from to]} {
        error "$summary line 1 names no sizing and condition: '$first'"
    }
    if {$to - $from + 1 != [llength $values]} {
        error "$summary names samples $from to $to, and $path holds [llength $values]"
    }
    return [dict create values $values beta $beta pu $pu wpg $wpg length $length section $section \
        process $process vdd $vdd temp $temp seed $seed]
}

# The column bench's bit lines for both stored values, with the point where
# the differential first reaches 100 mV as the bench measures it.
proc plots::column {folder vdd work} {
    set figures [mold::measure::posted $folder {t_100mv_ps bl_diff_one_mv bl_diff_zero_mv}]
    set columns $mold::measure::column_fields
    set result {}
    foreach data {1 0} name {one zero} {
        set path [file join $folder column_$data.dat]
        set rows [mold::table::read $path $columns]
        if {[catch {mold::measure::column_read $rows $vdd $data} measured]} {
            error "$path: $measured"
        }
        lassign $measured differential delay
        agree "the differential of the read of $data in mV" [expr {1000 * $differential}] $folder $figures bl_diff_${name}_mv
        set wordline [mold::measure::crossing_time $rows 1 [expr {$vdd / 2.0}] rise]
        set time [expr {$wordline + $delay}]

        # the bit line on the side storing 0 falls
        set falling [expr {$data ? 3 : 2}]
        set previous [list [lindex $rows 0 0] [lindex $rows 0 $falling]]
        foreach row $rows {
            lassign $row now
            set value [lindex $row $falling]
            if {$now >= $time} {
                lassign $previous t0 v0
                set level [expr {$now > $t0 ? $v0 + ($value - $v0) * ($time - $t0) / ($now - $t0) : $value}]
                break
            }
            set previous [list $now $value]
        }
        mold::files::write [file join $work column_$data.dat] \
            "# time_ps wl15_v bl_v blb_v\n[join [lmap row $rows {format {%.4f %.6f %.6f %.6f} \
                [expr {1e12 * [lindex $row 0]}] {*}[lrange $row 1 3]}] \n]\n"
        dict set result $data [dict create wordline_ps [expr {1e12 * $wordline}] time_ps [expr {1e12 * $time}] \
            delay_ps [expr {1e12 * $delay}] level_v $level]
    }
    set longer [expr {max([dict get $result 1 delay_ps], [dict get $result 0 delay_ps])}]
    agree "the time to 100 mV in ps" $longer $folder $figures t_100mv_ps
    return $result
}

# The lines of the caption under a plot, the run and the generator last,
# each short enough for the width of the plot.
proc plots::caption {text run} {
    set lines {}
    foreach paragraph [list $text "Run: $run. Generated by doc/plots.tcl, do not edit."] {
        set line {}
        foreach word [split $paragraph " "] {
            if {$line ne "" && [string length "$line $word"] > 110} {
                lappend lines $line
                set line $word
            } else {
                set line [string trim "$line $word"]
            }
        }
        lappend lines $line
    }
    return $lines
}

# the lower edge of the plot area above a caption of the given lines
proc plots::bottom {count} {
    return [expr {0.115 + 0.035 * $count}]
}

# The common head of a plot: terminal, output, title and the caption under
# the plot. A multiplot gives its title and margins itself.
proc plots::head {svg title caption run} {
    set lines [list $plots::terminal "set encoding utf8" "set output [quoted $svg]" "set grid"]
    set caption [caption $caption $run]
    if {$title ne ""} {
        lappend lines "set title [quoted $title]" "set bmargin at screen [bottom [llength $caption]]"
    }
    set height [expr {0.025 + 0.035 * ([llength $caption] - 1)}]
    set tag 101
    foreach line $caption {
        lappend lines "set label $tag [quoted $line] at screen 0.02, screen $height left font ',10'"
        set height [expr {$height - 0.035}]
        incr tag
    }
    return $lines
}

proc plots::butterfly_script {work svg title butterfly corner run} {
    set lines [head $svg $title \
        "Largest square of each lobe. The smaller square of a butterfly is its SNM, as the snm bench measures it." $run]
    lappend lines "set xlabel 'V(Q) (V)'" "set ylabel 'V(QB) (V)'" "set size ratio -1" \
        "set xrange \[0:[dict get $corner vdd]\]" "set yrange \[0:[dict get $corner vdd]\]" \
        "set key outside right top"
    set plot {}
    foreach mode {hold read} colour {#1f4e79 #b03030} {
        set snm [format %.1f [dict get $butterfly $mode snm]]
        lappend plot "[quoted [file join $work ${mode}_forward.dat]] using 1:2 with lines lw 2 lc rgb '$colour' title '$mode, Q swept'" \
            "[quoted [file join $work ${mode}_reverse.dat]] using 1:2 with lines lw 2 dt 2 lc rgb '$colour' title '$mode, QB swept'" \
            "[quoted [file join $work ${mode}_squares.dat]] using 1:2 with lines lw 1 lc rgb '$colour' title '$mode squares, SNM $snm mV'"
        foreach square [dict get $butterfly $mode squares] {
            if {![llength $square]} {
                continue
            }
            lassign $square x0 y0 x1 y1
            lappend lines "set label [quoted [format %.1f [expr {1000 * ($x1 - $x0)}]]] at [expr {($x0 + $x1) / 2}], [expr {($y0 + $y1) / 2}] center tc rgb '$colour' font ',10'"
        }
    }
    lappend lines "plot [join $plot {, }]"
    return $lines
}

proc plots::beta_script {work svg title curves run} {
    set sizing [dict get $curves sizing]
    lassign $sizing pu wpg length
    set temperatures [lmap value [dict get $curves temperatures] {number $value}]
    set lines [head $svg $title \
        "Worst of [join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C at each point. pu [number $pu], PG [number $wpg] um, L [number $length] um." $run]
    lappend lines "set xlabel 'beta, PD width over PG width'" "set ylabel 'read SNM (mV)'" \
        "set key outside right top" "set xtics 0.5"
    set data {}
    set plot {}
    set index 0
    set colours {#1f4e79 #b03030 #2e7d32 #d2691e #6a3d9a #000000}
    foreach {corner curve} [dict get $curves curves] {
        lappend data "# $corner beta worst_read_snm_mv"
        foreach point $curve {
            lappend data [join $point " "]
        }
        lappend data "" ""
        set label [regsub {^mos_} $corner {}]
        lappend plot "[quoted [file join $work read_snm_beta.dat]] index $index using 1:2 with linespoints lw 2 pt [expr {5 + 2 * $index}] lc rgb '[lindex $colours [expr {$index % [llength $colours]}]]' title '$label'"
        incr index
    }
    mold::files::write [file join $work read_snm_beta.dat] [join $data \n]
    lappend lines "plot [join $plot {, }]"
    return $lines
}

proc plots::mc_script {work svg title samples limit run} {
    variable bin_width
    variable mc_row
    set values [dict get $samples values]
    set statistics [mold::mc::statistics $values]
    set bins [mold::mc::histogram $values $bin_width]
    mold::files::write [file join $work mc_bins.dat] \
        "# low_mv samples\n[join [lmap bin $bins {join $bin { }}] \n]\n"

    set mean [dict get $statistics mean]
    set floor [dict get $statistics mean_less_3sigma]
    set low [expr {10 * floor((min($limit, $floor, [lindex $bins 0 0]) - 10) / 10.0)}]
    set high [expr {10 * ceil(([lindex $bins end 0] + $bin_width + 10) / 10.0)}]
    set tallest [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
    set lines [head $svg $title \
        "beta [dict get $samples beta], pu [dict get $samples pu], PG [dict get $samples wpg] um, L [dict get $samples length] um at [dict get $samples section], [dict get $samples vdd] V, [dict get $samples temp] C, seed [dict get $samples seed], bins of $bin_width mV." $run]
    lappend lines "set xlabel 'read SNM (mV)'" "set ylabel 'samples'" \
        "set xrange \[$low:$high\]" "set yrange \[0:[expr {int(ceil($tallest * 1.25))}]\]" \
        "set style fill solid 0.6 border rgb '#34506e'" "unset key"
    foreach value [list $mean $floor $limit] colour {#1f4e79 #b03030 #000000} \
            text [list [format "mean %.1f mV" $mean] [format "mean − 3σ %.1f mV" $floor] \
            [format "limit %s mV of %s" [number $limit] $mc_row]] place {"left offset 0.5" "right offset -0.5" "left offset 0.5"} height {0.88 0.95 0.95} {
        lappend lines "set arrow from $value, graph 0 to $value, graph 1 nohead lw 2 dt 2 lc rgb '$colour'" \
            "set label [quoted $text] at $value, graph $height $place, 0 tc rgb '$colour'"
    }

    # whole samples on the count axis, at most eight steps
    foreach step {1 2 5 10 20 50 100 200 500} {
        if {$tallest * 1.25 / $step <= 8} {
            break
        }
    }
    lappend lines "set ytics $step"
    lappend lines "plot [quoted [file join $work mc_bins.dat]] using (\$1 + [expr {$bin_width / 2.0}]):2:([expr {double($bin_width)}]) with boxes lc rgb '#8aa9c9' title 'samples'"
    return $lines
}

proc plots::column_script {work svg title column corner run} {
    set vdd [dict get $corner vdd]
    set caption "The filled dot marks where the bit lines first lie 100 mV apart, timed from WL15 at VDD/2, the open dot."
    set lines [head $svg "" $caption $run]
    set count [llength [caption $caption $run]]
    lappend lines "set multiplot layout 2,1 title [quoted $title]\
            margins 0.1, 0.8, [bottom $count], 0.9 spacing 0, 0.1" \
        "set xrange \[0:1400\]" "set yrange \[-0.05:[expr {$vdd + 0.1}]\]" \
        "set xlabel 'time (ps)'" "set ylabel 'voltage (V)'" "set key outside right top"
    foreach data {1 0} {
        set marks [dict get $column $data]
        set time [dict get $marks time_ps]
        set level [dict get $marks level_v]
        set path [quoted [file join $work column_$data.dat]]
        lappend lines "set label 1 [quoted "Q = $data"] at graph 0.02, graph 0.1 left" \
            "set label 2 [quoted [format "100 mV after %.1f ps" [dict get $marks delay_ps]]] at $time, $level left offset 1, -1 font ',10'" \
            "\$mark$data << EOD" "$time $level" "[dict get $marks wordline_ps] [expr {$vdd / 2.0}]" EOD \
            "plot $path using 1:2 with lines lw 1 lc rgb '#808080' title 'WL15',\
                $path using 1:3 with lines lw 2 lc rgb '#1f4e79' title 'BL',\
                $path using 1:4 with lines lw 2 lc rgb '#b03030' title 'BLB',\
                \$mark$data every ::0::0 using 1:2 with points pt 7 ps 1 lc rgb '#000000' title '100 mV',\
                \$mark$data every ::1::1 using 1:2 with points pt 6 ps 1 lc rgb '#808080' title 'VDD/2'" \
            {*}[lmap tag [lsearch -all [caption $caption $run] *] {string cat "unset label [expr {101 + $tag}]"}]
    }
    lappend lines "unset multiplot"
    return $lines
}

# gnuplot draws each plot in the work folder. A comment after the XML
# declaration says that the file is generated, and the title of the plot
# replaces gnuplot's own in the title element.
proc plots::draw {work name title lines run} {
    set script [file join $work $name.gp]
    mold::files::write $script [join $lines \n]\n
    # gnuplot warns on the degree sign under a locale without UTF-8, as an
    # empty environment gives, so it runs under C.UTF-8.
    if {[catch {exec env LC_ALL=C.UTF-8 gnuplot $script 2>@1} output] || $output ne ""} {
        error "gnuplot failed on $script: $output"
    }
    set svg [file join $work $name.svg]
    if {![file isfile $svg]} {
        error "gnuplot wrote no $svg"
    }
    set text [mold::files::read $svg]
    if {![regexp {^(<\?xml[^>]*\?>\n)(.*)$} $text -> declaration body] || ![string match *</svg>* $body]} {
        error "gnuplot wrote $svg without an XML declaration or the end of the svg"
    }
    set comment "<!-- generated by doc/plots.tcl from [string map {-- {- -}} $run]; do not edit -->"
    set body [string map [list <title>Gnuplot</title> <title>[string map {& &amp; < &lt; > &gt;} $title]</title>] $body]
    mold::files::write $svg $declaration$comment\n$body
}

proc plots::main {arguments} {
    variable usage
    variable plots
    variable butterfly_corner
    variable column_corner
    variable sweep_vdd
    variable mc_row
    global root

    set options [dict create -out [file join $root doc] -work [file join $root build plots] \
        -limits [file join $root signoff sram6t.limits.toml]]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {name value} $arguments {
        if {$name ni {-signoff -sweep -mc -run -out -work -limits}} {
            error "unknown option $name\n$usage"
        }
        dict set options $name $value
    }
    foreach name {-signoff -sweep -mc -run} {
        if {![dict exists $options $name] || [string trim [dict get $options $name]] eq ""} {
            error "$name is not given\n$usage"
        }
    }
    foreach name {signoff sweep mc run out work limits} {
        set $name [dict get $options -$name]
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH"
    }
    if {![file isdirectory $out]} {
        error "the output folder $out does not exist"
    }
    if {![file isdirectory $signoff]} {
        error "the signoff run folder $signoff does not exist"
    }
    set work [file normalize $work]
    file mkdir $work

    # every input read and checked before gnuplot runs
    set typical [table $limits corner $butterfly_corner {process vdd temp}]
    set hot [table $limits corner $column_corner {process vdd temp}]
    set row [table $limits spec $mc_row {min corners}]
    set butterfly [butterfly [file join $signoff spec snm $butterfly_corner] $work]
    set column [column [file join $signoff spec column $column_corner] [dict get $hot vdd] $work]
    set curves [beta_curves $sweep $sweep_vdd]
    set samples [mc_samples $mc]

    # the limit row holds at one corner, which must be the condition of the samples
    if {![regexp {^\[\s*"([^"]+)"\s*\]$} [dict get $row corners] -> mc_corner]} {
        error "$limits: the spec $mc_row names not one corner"
    }
    set condition [table $limits corner $mc_corner {process vdd temp}]
    foreach key {process vdd temp} {
        set wanted [dict get $condition $key]
        set given [dict get $samples $key]
        if {$key eq "process" ? $wanted ne $given : $wanted != $given} {
            error "the samples of $mc ran at [dict get $samples process], [dict get $samples vdd] V,\
                    [dict get $samples temp] C, and the limit of $mc_row holds at [condition $condition]"
        }
    }

    set titles [dict create \
        butterfly_typical "Butterflies of the extracted sram6t_bitcell at [condition $typical]" \
        read_snm_beta "Read SNM against beta at $sweep_vdd V, schematic" \
        mc_read_snm "Read SNM over mismatch, [llength [dict get $samples values]] samples" \
        column_read "Read of row 15 of the extracted sram6t_col16 at [condition $hot]"]
    set scripts [dict create \
        butterfly_typical [list butterfly_script $butterfly $typical] \
        read_snm_beta [list beta_script $curves] \
        mc_read_snm [list mc_script $samples [dict get $row min]] \
        column_read [list column_script $column $hot]]
    foreach name $plots {
        set title [dict get $titles $name]
        set given [lassign [dict get $scripts $name] script]
        draw $work $name $title [$script $work [file join $work $name.svg] $title {*}$given $run] $run
    }

    # Every plot goes beside its place under a temporary name first, so a
    # failed copy leaves the plots of the earlier run as they were.
    set written {}
    if {[catch {
        foreach name $plots {
            set target [file join $out $name.svg]
            file copy -force [file join $work $name.svg] $target.new
            lappend written $target
        }
    } message]} {
        foreach target $written {
            file delete $target.new
        }
        error $message
    }
    foreach target $written {
        file rename -force $target.new $target
        puts "wrote $target"
    }
}

if {[catch {plots::main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
