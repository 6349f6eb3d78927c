package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold
package require json

set cases [file join $root tests cases datasheet]
set config [file join $cases sram6t.toml]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch
set mold [file join $root bin mold]

proc mold_run {args} {
    set status [catch {exec tclsh $::mold {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
}

# The datasheet of a fixture, or the exit status and message.
proc datasheet {case args} {
    set out [file join $::scratch $case.md]
    file delete $out
    lassign [mold_run datasheet -report [file join $::cases $case report.json] -config $::config \
        -pending [file join $::cases pending] -out $out {*}$args] status output
    if {$status} {
        return [list $status $output [file exists $out]]
    }
    return [mold::files::read $out]
}

# The cells of a row of a specification table, by the table's header.
proc spec_row {text name} {
    set header {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string range $line 2 end-2] |] {string trim $cell}]
        if {[lindex $cells 0] eq "row"} {
            set header $cells
        } elseif {[lindex $header 1] eq "limit" && [lindex $cells 0] eq $name} {
            set row {}
            foreach column $header cell $cells {
                dict set row $column $cell
            }
            return $row
        }
    }
    return {}
}

proc table_row {text first} {
    foreach line [split $text \n] {
        set cells [lmap cell [split [string range $line 2 end-2] |] {string trim $cell}]
        if {[lindex $cells 0] eq $first} {
            return $cells
        }
    }
    return {}
}

test datasheet-pass {a PASS report gives every figure, the last line, the commit and the command} -body {
    set text [datasheet pass]
    list [regexp -line {\| missing \||^    missing$} $text] [table_row $text verdict] [table_row $text commit] [table_row $text command] \
        [regexp -line {^    SIGNOFF PASS sram6t: 1 passed$} $text] \
        [regexp {No item of the report stands on the pending list} $text]
} -result {0 {verdict PASS} {commit da8fde5} {command {`signoff run signoff/sram6t.toml`}} 1 1}

test datasheet-pass-cell {the sizing, the drawn size and the area of the cell} -body {
    set text [datasheet pass]
    list [table_row $text "beta, PD width over PG width"] [table_row $text "PD width"] \
        [table_row $text "drawn width x height"] [table_row $text area] [table_row $text sram6t_array8]
} -result {{{beta, PD width over PG width} 3} {{PD width} {0.45 um}} {{drawn width x height} {2.24 x 3.245 um}} {area {7.2688 um2}} {sram6t_array8 {837.98 um2} {13.09 um2}}}

test datasheet-pass-rows {the figure at each corner, the least margin and its place} -body {
    set text [datasheet pass]
    set row [spec_row $text hold_snm]
    set stretch [spec_row $text retention_voltage]
    set errors [spec_row $text pattern_errors]
    list [dict get $row limit] [dict filter $row key *_1v08] [dict get $row {least margin}] [dict get $row at] \
        [dict get $stretch fs_1v08] [dict get $stretch {least margin}] [dict get $stretch at] \
        [dict get $errors {% of limit}]
} -result {{at least 250 mV} {tt_1v08 409.83 ss_1v08 433.15 ff_1v08 386.02 sf_1v08 418.33 fs_1v08 392.91} 136.02 {ff_1v08 temp=125} 150 250 {fs_1v08 temp=-40} -}

test datasheet-project-rows {the project's own pending rows and the plots follow the report's items} -body {
    set text [datasheet open]
    list [regexp -line {^\| mold:rules:latch_up \| the KLayout reach check of LU.b is not written yet \|$} $text] \
        [regexp -line {^\| mold:test:lef-openroad-tracks \| } $text] \
        [llength [regexp -all -inline -line {^!\[[^]]+\]\([a-z_]+\.svg\)$} $text]]
} -result {1 1 4}

test datasheet-pending-garbled {a pending file with a line that is no row fails with the file named} -body {
    set path [file join $scratch garbled_pending]
    mold::files::write $path "mold:rules:latch_up\n"
    lrange [datasheet open -pending $path] 0 1
} -result [list 1 "mold datasheet: [file join $scratch garbled_pending] line 1 is no row of a key and its reason"]

test datasheet-open {an OPEN report lists both pending items with their reasons} -body {
    set text [datasheet open]
    list [table_row $text verdict] [lindex [table_row $text sram6t:lvs:sram6t_strap] 1] \
        [table_row $text sram6t:drc:sram6t_strap] \
        [regexp -line {^    SIGNOFF OPEN sram6t \(not signed off\): 7 passed; open: lvs; not applicable: goals$} $text]
} -match glob -result {{verdict OPEN} {tool: signoff's lvs stops with "the schematic holds no device"*} {sram6t:drc:sram6t_strap {a second pending item of the fixture, written by generate.py}} 1}

test datasheet-missing {a figure, a row, the last line and the commit missing from the report are written as missing} -body {
    set text [datasheet missing]
    set read [spec_row $text read_snm]
    set trip [spec_row $text write_trip]
    set leakage [spec_row $text leakage]
    list [dict get $read fs_1v08] [dict get $read tt_1v08] [dict get $read {least margin}] [dict get $read status] \
        [lsort -unique [lrange [dict values $trip] 2 end]] [dict get $trip tt_1v08] \
        [dict get $leakage typical] [dict get $leakage status] [table_row $text sram6t_edge] \
        [table_row $text commit] [regexp -line {^    missing$} $text]
} -result {missing 207.08 missing failed {{} missing} missing missing missing {sram6t_edge missing {}} {commit missing} 1}

test datasheet-garbled {a garbled report fails with the file named} -body {
    datasheet garbled
} -result [list 1 "mold datasheet: the report [file join $cases garbled report.json] cannot be read as a report of signoff run" 0]

test datasheet-absent {a missing report fails with the file named} -body {
    datasheet absent
} -result [list 1 "mold datasheet: the report [file join $cases absent report.json] is missing" 0]

test datasheet-values-garbled {a garbled line of spec/values.csv fails with the file and line named} -body {
    set folder [file join $scratch values_garbled]
    file delete -force $folder
    file mkdir [file join $folder spec]
    file copy [file join $cases pass report.json] $folder
    set values [split [mold::files::read [file join $cases pass spec values.csv]] \n]
    lset values 5 "read_snm,ss_1v08 temp=27,24x9.471,mV,layout"
    mold::files::write [file join $folder spec values.csv] [join $values \n]
    set out [file join $scratch values_garbled.md]
    lassign [mold_run datasheet -report [file join $folder report.json] -config $config -pending [file join $cases pending] -out $out] status output
    list $status $output [file exists $out]
} -result [list 1 "mold datasheet: [file join $scratch values_garbled spec values.csv] line 6: 'read_snm,ss_1v08 temp=27,24x9.471,mV,layout' is not a row, a place and a number" 0]

test datasheet-other-sizing {a report of another sizing than -chosen fails} -body {
    set chosen [file join $scratch beta2.tcl]
    mold::files::write $chosen "set beta 2\nset pu 1\nset wpg 0.15um\nset l 0.13um\n"
    datasheet pass -chosen $chosen
} -match glob -result {1 {mold datasheet: the report gives sram6t_bitcell.area_um2 as 7.2688, but the sizing of */beta2.tcl draws 2.24 x 3.095 um; the report was made from another sizing} 0}

test datasheet-other-last-line {a last line of another verdict than the report's fails} -body {
    set folder [file join $scratch other_line]
    file delete -force $folder
    file copy [file join $cases open] $folder
    file copy -force [file join $cases pass report.json] $folder
    set out [file join $scratch other_line.md]
    lassign [mold_run datasheet -report [file join $folder report.json] -config $config -pending [file join $cases pending] -out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {mold datasheet: */last_line.txt reads 'SIGNOFF OPEN sram6t *', but the report's verdict is PASS; the two are not of one run} 0}

# the least margin of a least and a greatest bound, just inside and just
# outside, and over two places given in both orders
foreach {name bounds figures margin where} {
    min-inside {min 90} {a 90.001} 0.001 a
    min-outside {min 90} {a 89.999} -0.001 a
    max-inside {max 200} {a 199.999} 0.001 a
    max-outside {max 200} {a 200.001} -0.001 a
    min-first-least {min 90} {a 92 b 95} 2 a
    min-last-least {min 90} {b 95 a 92} 2 a
    max-first-least {max 200} {a 180 b 150} 20 a
    max-last-least {max 200} {b 150 a 180} 20 a
    both-bounds {min 10 max 20} {a 11 b 18.5} 1 a
} {
    test datasheet-margin-$name "the least margin of $figures to $bounds" -body {
        set least [mold::datasheet::least_margin $bounds $figures]
        list [format %.6f [dict get $least margin]] [dict get $least where]
    } -result [list [format %.6f $margin] $where]
}

test datasheet-margin-percent {the margin in percent of the limit, with its sign} -body {
    lmap {bounds figures} {{min 90} {a 99} {max 200} {a 210} {max 0} {a 0}} {
        set percent [dict get [mold::datasheet::least_margin $bounds $figures] percent]
        if {$percent eq ""} {
            set percent none
        } else {
            format %.3f $percent
        }
    }
} -result {10.000 -5.000 none}

test datasheet-margin-corners {the worst figure at each corner and the least over the corners, both orders} -body {
    set row {name read_snm figure snm.read_snm_mv min 90 unit mV corners {tt_1v08 fs_1v08} at {temp {-40 125}}}
    set configuration {bench {{name snm}} corner {}}
    set report {verdict PASS figures {spec.read_snm 95.5} checks {spec {items {{name read_snm status pass text {}}}}}}
    set results {}
    foreach order {{tt_1v08 fs_1v08} {fs_1v08 tt_1v08}} {
        set values {}
        foreach corner $order {
            set figures [dict get {tt_1v08 {100.25 97.5} fs_1v08 {96 95.5}} $corner]
            foreach temp {-40 125} figure $figures {
                dict lappend values read_snm [list "$corner temp=$temp" $figure layout]
            }
        }
        set entry [mold::datasheet::row $configuration $report $values $row]
        lappend results [dict get $entry corners] [dict get $entry least where] [dict get $entry least margin]
    }
    set results
} -result {{tt_1v08 97.5 fs_1v08 95.5} {fs_1v08 temp=125} 5.5 {tt_1v08 97.5 fs_1v08 95.5} {fs_1v08 temp=125} 5.5}

# the same figure taken by hand from the report's own text
test datasheet-hand-read-snm {the least read SNM margin equals the one taken by hand from report.json} -body {
    set report [json::json2dict [mold::files::read [file join $cases pass report.json]]]
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq "read_snm"} {
            regexp {^([0-9.]+) mV \(at least ([0-9.]+)\)} [dict get $item text] -> figure limit
        }
    }
    set hand [expr {$figure - $limit}]
    set sheet [dict get [spec_row [datasheet pass] read_snm] {least margin}]
    list $hand [expr {abs($sheet - $hand) <= 0.0005}]
} -result {91.156 1}

# mold signoff on a configuration that signoff refuses
test datasheet-signoff-refused {mold signoff exits with signoff's status and message on an unknown key} -body {
    set copy [file join $scratch unknown_key.toml]
    mold::files::write $copy "unknown_key = 1\n[mold::files::read [file join $root signoff sram6t.toml]]"
    set out [file join $scratch refused.md]
    lassign [mold_run signoff -config $copy -out $out] status output
    list $status [regexp -line {^SIGNOFF ERROR: unknown setting unknown_key} $output] \
        [regexp -line {^mold signoff: signoff run \S+unknown_key.toml ended with status 2; no datasheet} $output] \
        [file exists $out]
} -result {2 1 1 0}

# mold signoff on a stand-in for signoff that copies a fixture as its report
set fake_bin [file join $scratch bin]
file mkdir $fake_bin
mold::files::write [file join $fake_bin signoff] {#!/bin/sh
echo "$@" > "$DATASHEET_ARGUMENTS"
folder=build/signoff/datasheet_test
rm -rf "$folder"
mkdir -p "$folder/spec"
cp "tests/cases/datasheet/$DATASHEET_CASE/report.json" "$folder/"
cp "tests/cases/datasheet/$DATASHEET_CASE/spec/values.csv" "$folder/spec/"
echo "PASS  lock         2 of 2 items passed"
echo "$DATASHEET_LAST_LINE"
exit "$DATASHEET_STATUS"
}
file attributes [file join $fake_bin signoff] -permissions 0755
set fake_config [file join $scratch fake.toml]
mold::files::write $fake_config "name = \"datasheet_test\"\ninclude = \[\"tests/cases/datasheet/sram6t.toml\"\]\n"

proc fake_signoff {case status last_line} {
    set saved $::env(PATH)
    set ::env(PATH) $::fake_bin:$saved
    array set ::env [list DATASHEET_CASE $case DATASHEET_STATUS $status DATASHEET_LAST_LINE $last_line \
        DATASHEET_ARGUMENTS [file join $::scratch arguments.txt]]
    set out [file join $::scratch fake.md]
    file delete $out
    try {
        lassign [mold_run signoff -config $::fake_config -out $out] status output
    } finally {
        set ::env(PATH) $saved
    }
    set folder [file join $::root build signoff datasheet_test]
    set files [lmap name {last_line.txt commit.txt command.txt} {string trim [mold::files::read [file join $folder $name]]}]
    set text [expr {[file exists $out] ? [mold::files::read $out] : ""}]
    return [list $status $output [string trim [mold::files::read [file join $::scratch arguments.txt]]] $files $text]
}

test datasheet-signoff-open {mold signoff runs signoff unchanged, prints its output and writes the datasheet} -body {
    set line "SIGNOFF OPEN sram6t (not signed off): 7 passed; open: lvs; not applicable: goals"
    lassign [fake_signoff open 0 $line] status output arguments files text
    list $status [lindex [split $output \n] 0] $arguments [lindex $files 0] [lindex $files 2] \
        [regexp {^[0-9a-f]{7,}(, with uncommitted changes)?$} [lindex $files 1]] \
        [regexp -line "^    [string map {( \\( ) \\)} $line]\$" $text] \
        [regexp [string map {( \\( ) \\)} "| commit | [lindex $files 1] |"] $text]
} -cleanup {
    file delete -force [file join $root build signoff datasheet_test]
} -result {0 {PASS  lock         2 of 2 items passed} {run build/tests/datasheet/fake.toml} {SIGNOFF OPEN sram6t (not signed off): 7 passed; open: lvs; not applicable: goals} {signoff run build/tests/datasheet/fake.toml} 1 1 1}

test datasheet-signoff-fail {a failed run ends mold signoff with signoff's status, and its datasheet is written} -body {
    lassign [fake_signoff missing 1 "SIGNOFF FAIL sram6t (not signed off)"] status output arguments files text
    list $status [lindex [split $output \n] end] [lindex $files 0] [dict get [spec_row $text read_snm] fs_1v08]
} -cleanup {
    file delete -force [file join $root build signoff datasheet_test]
} -result {1 {mold signoff: signoff run build/tests/datasheet/fake.toml ended with status 1} {SIGNOFF FAIL sram6t (not signed off)} missing}

test datasheet-array-bits {the bits of an array from its name, and none for a leaf} -body {
    lmap cell {sram6t_col16 sram6t_array8 sram6t_array4x3 sram6t_bitcell sram6t_edge_row} {
        mold::datasheet::array_bits $cell
    }
} -result {16 64 12 0 0}

cleanupTests
