package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests select]
file delete -force $scratch
file mkdir $scratch
set fixtures [file join $root tests fixtures tradeoffs]
set cases [file join $root tests cases select]
set mold [file join $root bin mold]

proc feasible {path qmin tmax pmax} {
    set selection [mold::select::feasible [mold::select::read_table $path] $qmin $tmax $pmax]
    return [mold::select::betas [dict get $selection all]]
}

proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output]
    return [list $status $output]
}

# the published tables, as the reference document gives them
foreach {table qmin tmax pmax expected} {
    1 1.7 48 10 {1.5 2}
    3 6 260 52 {2 2.2}
    4 3.3 50 15 {1.6 1.8}
    1 2.1 48 10 {}
} {
    test select-table-$table-$qmin "Table $table with $qmin fC, $tmax ps and $pmax uW" -body {
        feasible [file join $fixtures table$table.csv] $qmin $tmax $pmax
    } -result $expected
}

# several conditions per beta, whose best and worst lie on both sides of a
# limit, in both row orders
foreach name {conditions conditions_reversed} {
    test select-cases-$name "the worst condition of each beta decides ($name)" -body {
        feasible [file join $cases $name.csv] 3 100 5
    } -result 2.5
}

# each limit at the worst value of beta 2.5 and just past it
foreach {name qmin tmax pmax expected} {
    charge-at 3.3 100 5 2.5
    charge-past 3.31 100 5 {}
    time-at 3 95 5 2.5
    time-past 3 94.9 5 {}
    power-at 3 100 4.5 2.5
    power-past 3 100 4.49 {}
} {
    test select-limit-$name "a limit at and just past the worst value ($name)" -body {
        feasible [file join $cases conditions.csv] $qmin $tmax $pmax
    } -result $expected
}

test select-sizings {a full sizing is one candidate, so pu 2 is not judged by the pu 1 rows} -body {
    set selection [mold::select::feasible [mold::select::read_table [file join $cases sizings.csv]] 4 200 20]
    dict get [lindex [dict get $selection all] 0] pu
} -result 2.0

test select-sizings-count {each sizing is a candidate of its own} -body {
    set selection [mold::select::feasible [mold::select::read_table [file join $cases sizings.csv]] 4 200 20]
    list [dict size [dict get $selection worst]] [llength [dict get $selection all]]
} -result {2 1}

# picks
foreach {order} {forward reversed} {
    test select-pick-snm-$order "the default pick is the largest worst read SNM ($order)" -body {
        set rows [mold::select::read_table [file join $cases sweep.csv]]
        if {$order eq "reversed"} {
            set rows [lreverse $rows]
        }
        dict get [mold::select::pick [mold::select::feasible $rows 0 1000 1000] snm] beta
    } -result 3.0
    test select-pick-area-$order "the area pick is the smallest drawn cell ($order)" -body {
        set rows [mold::select::read_table [file join $cases sweep.csv]]
        if {$order eq "reversed"} {
            set rows [lreverse $rows]
        }
        dict get [mold::select::pick [mold::select::feasible $rows 0 1000 1000] area] beta
    } -result 2.0
}

test select-guarantees {the guarantee is the worst read SNM over temperature at 1.08 V less 10 mV} -body {
    set rows [mold::select::read_table [file join $cases sweep.csv]]
    set key [mold::select::pick [mold::select::feasible $rows 0 1000 1000] snm]
    mold::select::guarantees $rows $key
} -result {tt 196.5 ss 190.0 ff 185.0 sf 205.0 fs 170.6}

test select-guarantees-table {a table without corners gives no guarantee} -body {
    set rows [mold::select::read_table [file join $fixtures table1.csv]]
    mold::select::guarantees $rows [mold::select::key [lindex $rows 0]]
} -returnCodes error -match glob -result {the results have no column corner*}

# bad input
foreach {name arguments message} {
    unitless {-qmin 3} {-qmin: '3' has no unit*}
    wrong-unit {-tmax 200pF} {-tmax: '200pF' is not in s*}
    unknown-prefix {-pmax 20qW} {-pmax: '20qW' has an unknown prefix 'q'*}
    garbled-number {-qmin 3x5fC} {-qmin: '3x5fC' is not a number with its unit*}
    pick {-pick speed} {-pick: 'speed' is not snm or area*}
} {
    test select-option-$name "mold select refuses $arguments" -body {
        lassign [mold_run select {*}$arguments -results [file join $cases sweep.csv] \
            -chosen [file join $scratch option.tcl] -rows [file join $scratch option.toml]] status output
        list $status [string match "mold select: $message" $output] [file exists [file join $scratch option.tcl]]
    } -result {1 1 0}
}

foreach {name message} {
    garbled {*line 3: qcrit_fc '1.6x' is not a number}
    missing_column {*has no column write_power_uw}
    short_row {*line 3: 4 fields under a header of 5}
    no_such_file {results file * does not exist}
} {
    test select-file-$name "a bad results file stops the selector ($name)" -body {
        mold::select::read_table [file join $cases $name.csv]
    } -returnCodes error -match glob -result $message
}

# the command: a query writes nothing, -choose writes the pick and its rows
proc file_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# A query runs with the default -chosen and -rows, resolved in a folder of
# copies, so that a selector that wrote them could not touch the project's.
proc query_in_copy {name args} {
    set folder [file join $::scratch query $name]
    file mkdir [file join $folder sizing] [file join $folder signoff]
    file copy -force [file join $::root sizing sram6t.tcl] [file join $folder sizing sram6t.tcl]
    file copy -force [file join $::root signoff selection.toml] [file join $folder signoff selection.toml]
    set here [pwd]
    cd $folder
    try {
        lassign [mold_run select {*}$args] status output
    } finally {
        cd $here
    }
    set unchanged [expr {[file_bytes [file join $folder sizing sram6t.tcl]] eq [file_bytes [file join $::root sizing sram6t.tcl]]
        && [file_bytes [file join $folder signoff selection.toml]] eq [file_bytes [file join $::root signoff selection.toml]]}]
    return [list $status $output $unchanged]
}

foreach {table qmin tmax pmax expected} {
    1 1.7fC 48ps 10uW {1.5 2}
    2 1.7fC 48ps 10uW {1.4 1.6 1.8 2}
    3 6fC 260ps 52uW {2 2.2}
    4 3.3fC 50ps 15uW {1.6 1.8}
    5 1.7fC 48ps 10uW none
} {
    test select-query-table-$table "a query on Table $table exits 0 and leaves the chosen sizing alone" -body {
        lassign [query_in_copy table$table -results [file join $fixtures table$table.csv] \
            -qmin $qmin -tmax $tmax -pmax $pmax] status output unchanged
        list $status [regexp -line -- "^feasible beta: $expected\$" $output] $unchanged
    } -result {0 1 1}
}

test select-query-none {a query with no solution says none, exits 0 and leaves the chosen sizing alone} -body {
    lassign [query_in_copy none -results [file join $cases sweep.csv] -qmin 10fC] status output unchanged
    list $status [regexp -line {^feasible beta: none$} $output] $unchanged
} -result {0 1 1}

test select-query-pick {a query names its pick without writing it} -body {
    lassign [query_in_copy pick -results [file join $cases sweep.csv]] status output unchanged
    list $status [regexp -line {^pick \(snm\): beta 3, pu 1, wpg 0.15 um, l 0.13 um, 7.2688 um2$} $output] $unchanged
} -result {0 1 1}

test select-choose-table {-choose on a published table is refused before anything is written} -body {
    lassign [query_in_copy choose-table -results [file join $fixtures table1.csv] -qmin 1.7fC -tmax 48ps -pmax 10uW -choose] \
        status output unchanged
    list $status [string match "mold select: -choose: * has no column corner; the chosen sizing is written only from the results of mold sweep*" $output] $unchanged
} -result {1 1 1}

test select-choose-none {-choose with no solution exits non-zero and leaves the old choice} -body {
    lassign [query_in_copy choose-none -choose -results [file join $cases sweep.csv] -qmin 10fC] status output unchanged
    list $status [regexp -line {^feasible beta: none$} $output] \
        [string match "*no sizing meets the constraints; sizing/sram6t.tcl is left as it was*" $output] $unchanged
} -result {1 1 1 1}

foreach {name arguments message} {
    value-missing {-choose -results sweep.csv -qmin} {-qmin needs a value*}
    choose-value {-choose 1} {unknown option 1*}
} {
    test select-choose-$name "mold select refuses $arguments" -body {
        lassign [query_in_copy $name {*}$arguments] status output unchanged
        list $status [string match "mold select: $message" $output] $unchanged
    } -result {1 1 1}
}

test select-command-pick {-choose writes the full sizing and the project's rows} -body {
    set chosen [file join $scratch pick chosen.tcl]
    set rows [file join $scratch pick selection.toml]
    file mkdir [file join $scratch pick]
    lassign [mold_run select -qmin 3fC -tmax 200ps -pmax 20uW -results [file join $cases sweep.csv] \
        -chosen $chosen -rows $rows -choose] status output
    set text [mold::files::read $rows]
    regexp {name = "read_snm_guarantee_fs"\n(.*?)\n\n} $text -> guarantee
    regexp {name = "qcrit_constraint"\n(.*?)\n\n} $text -> constraint
    list $status [regexp {feasible beta: 3} $output] [mold::sizing::read $chosen] \
        [regexp -line {^min = 170.6$} $guarantee] [regexp -line {^min = 3$} $constraint] \
        [regexp -line {^at = \{vdd = \[1.08, 1.32\], temp = \[27, 125\]\}$} $constraint]
} -result {0 1 {-beta 3 -pu 1 -wpg 0.15um -l 0.13um} 1 1 1}

# The guarantee rows are judged at the temperatures at which the pick was
# swept at each process corner and 1.08 V, as the results give them.
proc choose_into {name results} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    lassign [mold_run select -qmin 3fC -tmax 200ps -pmax 20uW -results $results \
        -chosen [file join $folder chosen.tcl] -rows [file join $folder selection.toml] -choose] status output
    if {$status} {
        error $output
    }
    return $folder
}

proc guarantee_at {folder} {
    set text [mold::files::read [file join $folder selection.toml]]
    set found {}
    foreach {all process at} [regexp -all -inline {name = "read_snm_guarantee_(\w+)"\n(?:[^\n]+\n)*?(at = [^\n]*)\n} $text] {
        lappend found $process $at
    }
    return $found
}

test select-guarantee-swept {the guarantee rows hold the two swept temperatures and not -40 C} -body {
    guarantee_at [choose_into swept [file join $cases sweep.csv]]
} -result [concat {*}[lmap process {tt ss ff sf fs} {list $process {at = {temp = [27, 125]}}}]]

test select-guarantee-three {three swept temperatures give three, the pick's at 1.08 V alone} -body {
    guarantee_at [choose_into three [file join $cases sweep_three.csv]]
} -result [concat {*}[lmap process {tt ss ff sf fs} {list $process {at = {temp = [0, 27, 85]}}}]]

test select-guarantee-valid {signoff reads the written rows} -body {
    set folder [choose_into valid [file join $cases sweep_three.csv]]
    set config [file join $folder sram6t.toml]
    mold::files::write $config [string map \
        [list {"signoff/selection.toml"} "\"[file join $folder selection.toml]\""] \
        [mold::files::read [file join $::root signoff sram6t.toml]]]
    set here [pwd]
    cd $::root
    try {
        set status [catch {exec signoff validate $config 2>@1} output]
    } finally {
        cd $here
    }
    list $status $output
} -result {0 {The keys, types and limits are valid. No check was run.}}

# -choose writes both files or neither. A folder that is missing or is a
# regular file stands for one that cannot be written, since the tests may
# run as root, who writes into a folder without write bits.
proc choose_pair {name chosen_folder rows_folder} {
    set folder [file join $::scratch pair $name]
    file mkdir $folder
    set paths {}
    foreach {kind source} [list $chosen_folder sizing/sram6t.tcl $rows_folder signoff/selection.toml] {
        set target [file join $folder [file dirname $source]]
        switch -- $kind {
            folder {
                file mkdir $target
                file copy -force [file join $::root $source] $target
            }
            file {
                mold::files::write $target "a regular file\n"
            }
        }
        lappend paths [file join $target [file tail $source]]
    }
    lassign $paths chosen rows
    lassign [mold_run select -results [file join $::cases sweep.csv] -chosen $chosen -rows $rows -choose] status output
    set unchanged {}
    foreach path $paths source {sizing/sram6t.tcl signoff/selection.toml} {
        if {[file isfile $path]} {
            lappend unchanged [expr {[file_bytes $path] eq [file_bytes [file join $::root $source]]}]
        } else {
            lappend unchanged none
        }
    }
    set left [glob -nocomplain -types {f hidden} -directory [file join $folder sizing] *]
    lappend left {*}[glob -nocomplain -types {f hidden} -directory [file join $folder signoff] *]
    return [list $status $output $unchanged $left]
}

foreach {name chosen_folder rows_folder failing unchanged} {
    rows-missing folder missing signoff {1 none}
    rows-file folder file signoff {1 none}
    chosen-missing missing folder sizing {none 1}
    chosen-file file folder sizing {none 1}
} {
    test select-choose-pair-$name "-choose leaves both files as they were when one folder cannot take its file ($name)" -body {
        lassign [choose_pair $name $chosen_folder $rows_folder] status output unchanged left
        list $status [string match "*cannot write */$failing/*: */$failing is not a folder*" $output] $unchanged $left
    } -result [list 1 1 $unchanged {}]
}

test select-choose-pair-written {-choose replaces both files and leaves no temporary file} -body {
    lassign [choose_pair written folder folder] status output unchanged left
    list $status $unchanged $left
} -result {0 {0 0} {}}

# sizes on the kit's grid of 0.005 um
test select-size-snap {a snapped width prints as its grid value} -body {
    lmap steps {35 41 57 70 83 113 140 188} {mold::units::snap [expr {$steps * 0.005}]}
} -result {0.175 0.205 0.285 0.35 0.415 0.565 0.7 0.94}

test select-size-snap-all {every grid value from 0.13 to 2 um prints as its decimal} -body {
    set noisy {}
    for {set steps 26} {$steps <= 400} {incr steps} {
        set value [mold::units::snap [expr {$steps * 0.005}]]
        set decimal [format %d.%03d [expr {$steps * 5 / 1000}] [expr {$steps * 5 % 1000}]]
        if {$value ne [expr {double($decimal)}]} {
            lappend noisy $value
        }
    }
    set noisy
} -result {}

test select-size-format {a size is printed on the grid} -body {
    list [mold::units::format_um 0.30000000000000004] [mold::units::format_um 0.1526] [mold::units::format_um 0.1774]
} -result {0.3 0.155 0.175}

test select-size-chosen {-choose writes a width of 35 grid steps as 0.175 um} -body {
    set text [mold::files::read [file join [choose_into grid [file join $cases sweep_grid.csv]] chosen.tcl]]
    regexp -all -line {^set (wpg 0.175um|l 0.13um|beta 2|pu 1)$} $text
} -result 4

test select-size-leaf {mold leaf reports widths of 35 and 70 grid steps without noise} -body {
    mold leaf -beta 2 -wpg 0.175um -build [file join $scratch grid-leaf]
} -match glob -output {*sizing: beta 2, pg 0.175 um, pd 0.35 um, pu 0.175 um, l 0.13 um*} -result *

# Bounds are inclusive whatever the prefix. Beta 1.4 of Table II has a Qcrit
# of 1.70 fC, a write time of 40.54 ps and a write power of 7.67 uW, and one
# step of the table's last digit past a bound drops it. The rows are read in
# both orders.
proc table2 {order option value} {
    set rows [mold::select::read_table [file join $::fixtures table2.csv]]
    if {$order eq "reversed"} {
        set rows [lreverse $rows]
    }
    set options [dict merge {-qmin 0fC -tmax 1000ps -pmax 1000uW} [list $option $value]]
    set constraints [mold::select::constraints $options]
    set selection [mold::select::feasible $rows {*}[dict values $constraints]]
    return [expr {1.4 in [mold::select::betas [dict get $selection all]]}]
}

foreach order {forward reversed} {
    foreach {option at past} {
        -qmin {1.7fC 1700aC 0.0017pC 1.7e3aC} {1.71fC 1710aC 0.00171pC}
        -tmax {40.54ps 40540fs 0.04054ns} {40.53ps 40530fs 0.04053ns}
        -pmax {7.67uW 7670nW 0.00767mW} {7.66uW 7660nW 0.00766mW}
    } {
        test select-exact$option-$order "a bound equal to beta 1.4's figure keeps it in any prefix ($option, $order)" -body {
            lmap value $at {table2 $order $option $value}
        } -result [lrepeat [llength $at] 1]
        test select-past$option-$order "a bound one digit past beta 1.4's figure drops it ($option, $order)" -body {
            lmap value $past {table2 $order $option $value}
        } -result [lrepeat [llength $past] 0]
    }
}

test select-leaf-full-sizing {mold leaf takes pu and PG width from the chosen file} -body {
    set chosen [file join $scratch full.tcl]
    mold::files::write $chosen "set beta 2\nset pu 2\nset wpg 0.2um\nset l 0.13um\n"
    mold leaf -chosen $chosen -build [file join $scratch full]
    set text [mold::files::read [file join $scratch full cells sram6t_bitcell.spice]]
    regexp {widths in um: pg 0.2, pd 0.4, pu 0.4} $text
} -result 1

test select-leaf-mixed {an explicit pu without -beta is refused} -body {
    mold leaf -pu 2 -chosen [file join $scratch full.tcl] -build [file join $scratch mixed]
} -returnCodes error -match glob -result {-pu needs -beta*}

# the ends of each range that mold leaf draws, accepted by both picks
foreach pick {snm area} {
    test select-sizes-ends-$pick "sizings at the ends of every range are read and picked by $pick" -body {
        lindex [mold_run select -results [file join $cases sizes_ends.csv] -pick $pick] 0
    } -result 0
}

# one field just past an end, in the first or the second row
foreach {column row value range} {
    beta 1 0.99 {1 to 3}
    beta 2 3.01 {1 to 3}
    pu 1 0.99 {1 to 2}
    pu 2 2.01 {1 to 2}
    wpg_um 1 0.145 {0.15 to 0.40 um}
    wpg_um 2 0.405 {0.15 to 0.40 um}
    l_um 1 0.125 {0.13 to 0.20 um}
    l_um 2 0.205 {0.13 to 0.20 um}
} {
    test select-sizes-past-$column-$row "a $column of $value in a results table is refused" -body {
        set lines [split [string trim [mold::files::read [file join $cases sizes_ends.csv]]] \n]
        set header [split [lindex $lines 2] ,]
        set line [expr {2 + $row}]
        set fields [split [lindex $lines $line] ,]
        lset fields [lsearch $header $column] $value
        lset lines $line [join $fields ,]
        set path [file join $scratch past_$column$row.csv]
        mold::files::write $path [join $lines \n]\n
        lassign [mold_run select -results $path] status output
        list $status [lindex [split $output \n] 0]
    } -result [list 1 "mold select: [file join $scratch past_$column$row.csv], data row $row: $column: $value[expr {[string match *um $range] ? "um" : ""}] is outside the range $range"]
}

cleanupTests
