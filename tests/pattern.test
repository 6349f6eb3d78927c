package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set cases [file join $root tests cases pattern]
set scratch [file join $root build tests pattern]
file delete -force $scratch
file mkdir $scratch
source [file join $cases generate.tcl]

# The post script on a case copied in as pattern.dat: its exit status and
# output.
proc post {case} {
    set folder [file join $::scratch [file rootname $case]]
    file mkdir $folder
    file copy -force [file join $::cases $case] [file join $folder pattern.dat]
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $::root benches post.tcl] pattern 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# The figures of synthetic samples, without the reads.
proc judged {args} {
    set rows [lmap line [split [string trim [synthetic {*}$args]] \n] {
        lmap field $line {scan $field %g}
    }]
    lindex [mold::pattern::judge $rows 1.2] 0
}

# The comparison script on a case: its exit status and output.
proc compare {case} {
    set status 0
    if {[catch {exec tclsh [file join $::root benches pattern_model.tcl] [file join $::cases $case] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "the comparison did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# sequence
test pattern-sequence {32 accesses, the checkerboard written and read, then its inverse} -body {
    set accesses [mold::pattern::sequence]
    list [llength $accesses] [lindex $accesses 0] [lindex $accesses 8] [lindex $accesses 16] [lindex $accesses end]
} -result {32 {0 write 0 0} {8 read 0 0} {16 write 0 1} {31 read 7 1}}

test pattern-stored {the checkerboard holds (row + column) mod 2 on Q, the inverse the other value} -body {
    list [mold::pattern::stored 0 0 0] [mold::pattern::stored 0 1 0] [mold::pattern::stored 1 0 0] [mold::pattern::stored 3 4 1]
} -result {0 1 1 0}

# post script on the hand-made outputs
test pattern-post-correct {all reads correct give no error in 32 cycles} -body {
    post correct.dat
} -result {0 {bit_errors = 0.000
cycles = 32.000
read_errors = 0.000
disturbed_cells = 0.000
min_differential_mv = 300.000}}

test pattern-post-wrong-first {one wrong bit in the first read gives one error} -body {
    post wrong_first.dat
} -match glob -result {0 {bit_errors = 1.000
cycles = 32.000
read_errors = 1.000
disturbed_cells = 0.000
min_differential_mv = -300.000}}

test pattern-post-wrong-last {one wrong bit in the last read gives one error} -body {
    post wrong_last.dat
} -match glob -result {0 {bit_errors = 1.000*read_errors = 1.000*}}

test pattern-post-disturbed {a cell of another row that has changed at a read is an error} -body {
    post disturbed.dat
} -match glob -result {0 {bit_errors = 1.000*read_errors = 0.000
disturbed_cells = 1.000*}}

test pattern-post-missing-read {data that end before the last read fail} -body {
    post missing_read.dat
} -result {1 {post: the data end at 30750.0 ps, before the read of row 7 in cycle 31}}

test pattern-post-missing-strobe {data that end between the last word line's rise and its strobe fail} -body {
    post missing_strobe.dat
} -result {1 {post: the data end at 31300.0 ps, before the strobe of the read of row 7 in cycle 31 at 31575.0 ps}}

test pattern-post-garbled {a field that is no number fails} -body {
    post garbled.dat
} -match glob -result {1 {post: *garbled*pattern.dat line 1: "1,2" is not a number}}

test pattern-post-empty {an empty output fails} -body {
    post empty.dat
} -match glob -result {1 {post: data file *pattern.dat holds 0 rows, fewer than 3}}

test pattern-post-reads {the post script writes the sensed words beside the data} -body {
    post correct.dat
    string equal [mold::files::read [file join $scratch correct pattern_reads.txt]] \
        [mold::files::read [file join $cases reads_correct.txt]]
} -result 1

# smallest differential and sense edges
test pattern-smallest-last {the smaller differential is taken when it comes last} -body {
    format %.3f [dict get [judged -margin {8 0.1 31 0.05}] min_differential_mv]
} -result 50.000

test pattern-smallest-first {the smaller differential is taken when it comes first} -body {
    format %.3f [dict get [judged -margin {8 0.05 31 0.1}] min_differential_mv]
} -result 50.000

# The sense level: a read is right only with 100 mV or more in the direction
# of the written bit. Cycle 9 reads row 1, whose column 2 holds 1 and
# column 5 holds 0, and each pair of levels is given to the two cells in
# both orders; the word shows which cell was judged wrong.
proc read_judged {levels} {
    set rows [lmap line [split [string trim [synthetic -level $levels]] \n] {lmap field $line {scan $field %g}}]
    lassign [mold::pattern::judge $rows 1.2] figures words
    list [dict get $figures read_errors] [lindex [lsearch -inline -index 0 $words 9] 2] \
        [format %.1f [dict get $figures min_differential_mv]]
}

foreach {name second fifth result} {
    99-101 0.099 0.101 {1 10x01010 99.0}
    101-99 0.101 0.099 {1 10101x10 99.0}
    wrong-right -0.3 0.3 {1 10001010 -300.0}
    right-wrong 0.3 -0.3 {1 10101110 -300.0}
    zero-right 0.0 0.3 {1 10x01010 0.0}
    right-zero 0.3 0.0 {1 10101x10 0.0}
} {
    test pattern-sense-$name "reads of [expr {1000 * $second}] and [expr {1000 * $fifth}] mV in the written direction" -body {
        read_judged [list 9 2 $second 9 5 $fifth]
    } -result $result
}

test pattern-sense-both-right {two reads of 101 mV are right} -body {
    read_judged {9 2 0.101 9 5 0.101}
} -result {0 10101010 101.0}

test pattern-small-differential {reads of 1 mV of the right sign are errors, one a column} -body {
    dict get [judged -margin {9 0.001}] read_errors
} -result 8

# A cell of the last row read in the first half, upset after its read and
# before the inverse overwrites it, is found when the half ends.
test pattern-post-upset-last-row {a cell of row 7 upset after its read in cycle 15 is a disturbed cell} -body {
    post upset_last_row.dat
} -match glob -result {0 {bit_errors = 1.000*read_errors = 0.000
disturbed_cells = 1.000*}}

test pattern-pause-no-fall {a word line that does not fall between its strobe and the next access fails} -body {
    set rows [lmap line [split [string trim [synthetic]] \n] {lmap field $line {scan $field %g}}]
    mold::pattern::pause $rows 1.2 7 15.575e-9 15.7e-9
} -returnCodes error -result {the word line of row 7 does not fall between its strobe at 15575.0 ps and the next access at 15700.0 ps}

test pattern-second-wordline {two word lines high at a strobe fail} -body {
    set rows [lmap line [split [string trim [synthetic]] \n] {lmap field $line {scan $field %g}}]
    set rows [lmap row $rows {
        set time [lindex $row 0]
        if {abs($time - 12.575e-9) < 1e-15} {
            lset row [mold::pattern::wordline_column 6] 1.2
        }
        set row
    }]
    mold::pattern::judge $rows 1.2
} -returnCodes error -result {at the strobe of cycle 12, 12575.0 ps, the word lines of rows {4 6} are high, not row 4 alone}

test pattern-wrong-order {a word line out of the sequence fails} -body {
    set rows [lmap line [split [string trim [synthetic]] \n] {lmap field $line {scan $field %g}}]
    set rows [lmap row $rows {
        set time [lindex $row 0]
        if {$time >= 2e-9 && $time < 3e-9} {
            set two [lindex $row [mold::pattern::wordline_column 2]]
            lset row [mold::pattern::wordline_column 2] [lindex $row [mold::pattern::wordline_column 5]]
            lset row [mold::pattern::wordline_column 5] $two
        }
        set row
    }]
    mold::pattern::judge $rows 1.2
} -returnCodes error -result {cycle 2 raises the word line of row 5, not of row 2}

test pattern-strobes-partial {a run cut short gives the strobes up to its end where partial is set} -body {
    set rows [lmap line [split [string trim [synthetic -cycles 9]] \n] {lmap field $line {scan $field %g}}]
    set strobes [mold::pattern::strobes $rows 1.2 1]
    list [expr {[llength $strobes] / 2}] [lindex $strobes end-1] [format %.1f [expr {1e12 * [lindex $strobes end]}]]
} -result {9 8 8575.0}

test pattern-strobes-whole {a run cut short fails where partial is not set} -body {
    set rows [lmap line [split [string trim [synthetic -cycles 9]] \n] {lmap field $line {scan $field %g}}]
    mold::pattern::strobes $rows 1.2
} -returnCodes error -result {the data end at 8750.0 ps, before the read of row 1 in cycle 9}

# The bench's initial conditions: QB of every cell at the inverse of the
# value on Q that it holds before its first write.
test pattern-bench-initial {every cell of the bench starts from the inverse of its first pattern} -body {
    set found {}
    foreach {all row column value} [regexp -all -inline {v\(xdut\.xbit_(\d+)_(\d+)\.qb\)=(\S+)} [mold::files::read [file join $root benches pattern.sp]]] {
        dict set found $row,$column $value
    }
    set wrong {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set wanted [expr {[mold::pattern::initial $row $column] ? "0" : "{vdd}"}]
            if {![dict exists $found $row,$column] || [dict get $found $row,$column] ne $wanted} {
                lappend wrong $row,$column
            }
        }
    }
    list [dict size $found] $wrong
} -result {64 {}}

# The bench on the schematic sram6t_array8 at tt, 1.2 V, 27 C, with the
# cell of row 0, column 0 given a Q-side pull-up of 1.5 um, which its access
# device cannot overcome, so that it cannot be written from 1 to 0. Only a
# cell that starts from the inverse of its first pattern is written that way
# at (0,0), where the checkerboard holds 0 first.
test pattern-bench-weak-write {a cell that cannot be written from 1 to 0 at (0,0) gives bit errors} -body {
    set folder [file join $scratch weak_write]
    file mkdir $folder
    set weak [string map {"sram6t_bitcell " "sram6t_bitcell_weak "} [mold::files::read [file join $root cells sram6t_bitcell.spice]]]
    if {![regsub -line {^(XPUL .* w=)\S+} $weak {\11.5u} weak]} {
        error "the bitcell schematic has no device XPUL"
    }
    set array [mold::files::read [file join $root cells sram6t_array8.spice]]
    if {![regsub -line {^(Xbit_0_0 .*) sram6t_bitcell$} $array {\1 sram6t_bitcell_weak} array]} {
        error "the array schematic has no cell Xbit_0_0"
    }
    set parts [lmap cell {sram6t_bitcell sram6t_edge sram6t_strap sram6t_edge_row} {mold::files::read [file join $root cells $cell.spice]}]
    mold::files::write [file join $folder cells.spice] [join [concat $parts [list $weak $array]] \n]
    set deck [mold::ngspice::bench_deck [file join $root benches pattern.sp] [file join $folder cells.spice] mos_tt 1.2 27]
    mold::files::write [file join $folder run.sp] $deck
    mold::ngspice::run $folder [file join $folder run.sp]
    set figures [mold::pattern::figures $folder 1.2]
    set first [lindex [split [mold::files::read [file join $folder pattern_reads.txt]] \n] 0]
    list [expr {[dict get $figures bit_errors] > 0}] $first
} -result {1 {cycle 8 row 0 bits 11010101}}

# the Verilog model against the transistor-level reads
test pattern-model-equal {the model's reads equal those of a correct run} -body {
    compare reads_correct.txt
} -match glob -result {0 {pattern model: 0 of 16 reads differ from *reads_correct.txt}}

test pattern-model-first-bit {one bit that differs in the first read fails} -body {
    compare reads_first_bit.txt
} -match glob -result {1 {cycle 8 row 0: the model reads 01010101, the transistor-level run 11010101
pattern model: 1 of 16 reads differ from *}}

test pattern-model-last-bit {one bit that differs in the last read fails} -body {
    compare reads_last_bit.txt
} -match glob -result {1 {cycle 31 row 7: the model reads 01010101, the transistor-level run 01010100
pattern model: 1 of 16 reads differ from *}}

test pattern-model-missing-read {a run that lacks a read cannot be compared} -body {
    compare reads_missing.txt
} -match glob -result {2 {pattern model: *reads_missing.txt holds the reads {*}, not the reads of the sequence {*}}}

test pattern-model-garbled {a garbled read cannot be compared} -body {
    compare reads_garbled.txt
} -match glob -result {2 {pattern model: *reads_garbled.txt line 5 is not a read of 8 bits: 'cycle 12 row 4 bits 0101O101'}}

test pattern-model-no-file {missing reads cannot be compared} -body {
    compare reads_none.txt
} -match glob -result {2 {pattern model: the transistor-level reads *reads_none.txt do not exist}}

cleanupTests
