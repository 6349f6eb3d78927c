package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests tile]
file delete -force $scratch
file mkdir $scratch

# leaves of the beta 3 cell, drawn once
set leaves [file join $scratch leaves]
mold leaf -beta 3 -build $leaves

# A build folder with a copy of the leaves, so that a test can spoil one.
proc copy_build {name} {
    set build [file join $::scratch $name]
    file mkdir $build
    foreach folder {mag gds} {
        file copy -force [file join $::leaves $folder] $build
    }
    return $build
}

# What a refused command leaves among the views besides the leaves:
# nothing.
proc leftovers {build} {
    set found {}
    foreach folder {gds cells lef verilog} {
        foreach pattern {sram6t_col* sram6t_array*} {
            lappend found {*}[glob -nocomplain -directory [file join $build $folder] $pattern]
        }
    }
    return $found
}

proc refused {build args} {
    set status [catch {mold tile {*}$args -build $build} message]
    list $status $message [leftovers $build]
}

# refusals
test tile-rows-zero {no rows are refused} -body {
    refused [copy_build zero] -rows 0 -cols 1
} -result {1 {-rows: 0 is outside the range 2 to 64} {}}

test tile-rows-word {rows given as a word are refused} -body {
    refused [copy_build word] -rows abc -cols 1
} -result {1 {-rows: 'abc' is not a whole number} {}}

test tile-rows-negative {negative rows are refused} -body {
    refused [copy_build negative] -rows -2 -cols 1
} -result {1 {-rows: '-2' is not a whole number} {}}

test tile-cols-fraction {a fraction of a column is refused} -body {
    refused [copy_build fraction] -rows 16 -cols 1.5
} -result {1 {-cols: '1.5' is not a whole number} {}}

test tile-rows-above {two rows above the largest size are refused} -body {
    refused [copy_build rows_above] -rows 66 -cols 1
} -result {1 {-rows: 66 is outside the range 2 to 64} {}}

test tile-cols-above {one column above the largest size is refused} -body {
    refused [copy_build cols_above] -rows 2 -cols 65
} -result {1 {-cols: 65 is outside the range 1 to 64} {}}

test tile-rows-odd {an odd number of rows is refused} -body {
    refused [copy_build odd] -rows 3 -cols 1
} -result {1 {-rows: 3 is odd; rows come in mirrored pairs} {}}

test tile-option-unknown {an unknown option is named} -body {
    refused [copy_build unknown] -row 16
} -result {1 {unknown option -row; mold tile -h lists the options} {}}

test tile-name-leaf {an array may not take a leaf's name} -body {
    refused [copy_build named] -rows 2 -cols 1 -name sram6t_edge
} -match glob -result {1 {-name: 'sram6t_edge' is not a name for an array*} {}}

test tile-leaf-missing {a missing leaf GDS is refused} -body {
    set build [copy_build missing]
    file delete [file join $build gds sram6t_edge.gds]
    lassign [refused $build -rows 16 -cols 1] status message left
    list $status [string match "the leaf GDS */gds/sram6t_edge.gds is missing; run mold leaf first" $message] $left
} -result {1 1 {}}

test tile-leaf-garbled {a leaf GDS that magic cannot read leaves no array behind} -body {
    set build [copy_build garbled]
    mold::files::write [file join $build gds sram6t_strap.gds] "not a GDS file\n"
    lassign [refused $build -rows 16 -cols 1] status message left
    list $status [string match "magic read no cell sram6t_strap from */gds/sram6t_strap.gds*" $message] $left
} -result {1 1 {}}

test tile-leaf-resized {a leaf GDS of another sizing than its .mag is refused} -body {
    set other [file join $scratch beta2]
    mold leaf -beta 2 -build $other
    set build [copy_build resized]
    file copy -force [file join $other gds sram6t_edge.gds] [file join $build gds sram6t_edge.gds]
    lassign [refused $build -rows 16 -cols 1] status message left
    list $status [string match "sram6t_edge has the box {0 0 2.24 3.095} um in its GDS*" $message] $left
} -output {*beta 2*} -match glob -result {1 1 {}}

# plan
test tile-names {the names of a column, a square and another array} -body {
    list [mold::tile::name 16 1] [mold::tile::name 8 8] [mold::tile::name 4 3]
} -result {sram6t_col16 sram6t_array8 sram6t_array4x3}

test tile-plan-column {16 rows at the ends' pitch: one group between edge rows, a strap below and above} -body {
    set kinds {}
    foreach entry [mold::tile::plan 16] {
        lassign $entry kind orientation row
        lappend kinds [expr {$kind eq "bitcell" ? "$orientation$row" : "$kind$orientation"}]
    }
    set kinds
} -result {strapR0 edge_rowMX R00 MX1 R02 MX3 R04 MX5 R06 MX7 R08 MX9 R010 MX11 R012 MX13 R014 MX15 edge_rowR0 strapR0}

test tile-plan-remainder {10 rows at a pitch of 8: a group of 8 and one of 2} -body {
    lmap entry [mold::tile::plan 10 8] {lindex $entry 0}
} -result {strap edge_row bitcell bitcell bitcell bitcell bitcell bitcell bitcell bitcell edge_row strap edge_row bitcell bitcell edge_row strap}

test tile-plan-pitch {16 rows at a pitch of 6: groups of 6, 6 and 4} -body {
    set groups {}
    set count 0
    foreach entry [mold::tile::plan 16 6] {
        if {[lindex $entry 0] eq "bitcell"} {
            incr count
        } elseif {$count} {
            lappend groups $count
            set count 0
        }
    }
    set groups
} -result {6 6 4}

# The strap pitch from the supply drop, on the leaf heights of the beta 3
# cell: the fewest groups of rows, each at most the pitch. The tests of
# mold::supply hold the reckoning itself.
proc pitch_for {rows columns currents} {
    set heights {}
    foreach kind {bitcell edge strap edge_row} {
        dict set heights $kind [dict get [mold::tile::leaf [file join $::leaves mag sram6t_$kind.mag]] height]
    }
    lindex [mold::tile::pitch $rows $columns $heights {width 2.24 ground_x 1.15 supply_x 0.105} $currents] 0
}

test tile-pitch-ends {the built arrays keep their straps at the ends at the design's currents} -body {
    lmap {rows columns} {16 1 8 8 16 16} {pitch_for $rows $columns $mold::supply::currents}
} -result {16 8 16}

test tile-pitch-groups {64 rows with a large read current take the pitch of the fewest groups that keep within} -body {
    list [pitch_for 64 1 {read 150 write 1}] [pitch_for 64 1 {read 300 write 1}]
} -result {32 6}

# netlist
test tile-netlist-column {the column's netlist has its ports and leaves} -body {
    set text [mold::tile::netlist sram6t_col16 [mold::tile::plan 16] 16 1]
    regexp -line {^\.subckt (.*)$} $text -> ports
    list $ports [regexp -all -line {sram6t_bitcell$} $text] [regexp -all -line {sram6t_edge$} $text] \
        [regexp -all -line {sram6t_edge_row$} $text] [regexp -all -line {sram6t_strap$} $text] \
        [regexp -all -line {^Xbit_15_0 BL0 BLB0 WL15 VDD VSS } $text]
} -result {{sram6t_col16 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS} 16 32 6 6 1}

test tile-netlist-dummies {dummy cells of the edge columns have bit lines of their own, the edge rows above a column its bit lines} -body {
    set text [mold::tile::netlist sram6t_array2x2 [mold::tile::plan 2] 2 2]
    list [regexp -all -line {^Xedge_\S+ DUMMY_BL_LEFT DUMMY_BLB_LEFT WL\d } $text] \
        [regexp -all -line {^Xrow_\S+ DUMMY_BL_LEFT DUMMY_BLB_LEFT VDD VSS } $text] \
        [regexp -all -line {^Xrow_\S+ BL1 BLB1 VDD VSS } $text] [regexp -all -line {^Xbit_\S+ BL1 BLB1 } $text]
} -result {2 2 2 2}

# layout
test tile-column {the 16-row column is written with its four views and labels} -body {
    set build [copy_build column]
    mold tile -rows 16 -cols 1 -build $build
    set text [mold::files::read [file join $build tile sram6t_col16 sram6t_col16.mag]]
    set ports [lsort -unique [lmap {line name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport } $text] {set name}]]
    set labels [regexp -all -line {^rlabel } $text]
    set views [lmap view {gds/sram6t_col16.gds cells/sram6t_col16.spice lef/sram6t_col16.lef verilog/sram6t_col16.v} {
        file isfile [file join $build $view]
    }]
    list $views [llength $ports] [lrange $ports 0 3] [lrange $ports end-1 end] $labels
} -output {sram6t_col16: 16 x 1 bitcells, 6.72 x 60.65 um, 2 strap rows*} -match glob \
    -result {{1 1 1 1} 20 {BL0 BLB0 VDD VSS} {WL8 WL9} 44}

# The point of a leaf's label under a use's transform "a b c d e f".
proc transformed {transform x y} {
    lassign $transform a b c d e f
    list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]
}

test tile-storage-labels {each bitcell's QB is labelled on its metal1 in the top cell, by row and column, in both orientations} -body {
    set build [copy_build storage]
    mold tile -rows 4 -cols 2 -build $build
    set text [mold::files::read [file join $build tile sram6t_array4x2 sram6t_array4x2.mag]]
    lassign [dict get [dict get [mold::tile::leaf [file join $build mag sram6t_bitcell.mag]] labels] QB] layer x y

    # bitcell uses in the order of the rows, from the bottom
    set uses [regexp -all -inline -line {^use sram6t_bitcell bitcell_(\d+)_(\d+)\ntimestamp 0\ntransform (.*)$} $text]
    set found {}
    foreach {all index at transform} $uses {
        lappend found [list $index $at $transform]
    }
    set indices [lsort -integer -unique [lmap use $found {lindex $use 0}]]
    set wrong {}
    set orientations {}
    foreach {all label_layer label_x label_y name} [regexp -all -inline -line {^rlabel (\S+) (\S+) (\S+) \S+ \S+ \S+ (xbit_\S+)$} $text] {
        regexp {xbit_(\d+)_(\d+)_qb} $name -> row column
        set use [lsearch -inline -index 0 -all $found [lindex $indices $row]]
        set use [lsearch -inline -index 1 $use [expr {$column + 1}]]
        set transform [lindex $use 2]
        lappend orientations [lindex $transform 4]
        if {$label_layer ne $layer || [transformed $transform $x $y] ne [list $label_x $label_y]} {
            lappend wrong $name
        }
    }
    list [llength $orientations] [lsort -unique $orientations] $wrong
} -output {sram6t_array4x2: 4 x 2 bitcells*} -match glob -result {8 {-1 1} {}}

test tile-supply-labels {the supplies are labelled on their metal2 lines at the outer edge of both straps, VSS on every column and VDD on the edge columns} -body {
    set build [copy_build supplies]
    mold tile -rows 2 -cols 1 -build $build
    set text [mold::files::read [file join $build tile sram6t_col2 sram6t_col2.mag]]
    lsearch -all -inline -regexp [split $text \n] {^rlabel .* V(DD|SS)$}
} -output {*} -match glob -result {{rlabel metal2 21 1 21 1 0 VDD} {rlabel metal2 230 1 230 1 0 VSS} {rlabel metal2 678 1 678 1 0 VSS} {rlabel metal2 917 1 917 1 0 VDD} {rlabel metal2 1126 1 1126 1 0 VSS} {rlabel metal2 21 3043 21 3043 0 VDD} {rlabel metal2 230 3043 230 3043 0 VSS} {rlabel metal2 678 3043 678 3043 0 VSS} {rlabel metal2 917 3043 917 3043 0 VDD} {rlabel metal2 1126 3043 1126 3043 0 VSS}}

# The views and the .mag of an array as bytes, or missing.
proc array_files {build name} {
    lmap path [list gds/$name.gds cells/$name.spice lef/$name.lef verilog/$name.v tile/$name/$name.mag] {
        set path [file join $build $path]
        if {![file isfile $path]} {
            string cat missing
        } else {
            set channel [open $path rb]
            set data [read $channel]
            close $channel
            set data
        }
    }
}

# The folders under build/tile.
proc tile_folders {build} {
    lsort [lmap path [glob -nocomplain -directory [file join $build tile] *] {file tail $path}]
}

test tile-keep-missing {a run refused for a missing leaf keeps the array of an earlier run as it was} -body {
    set build [copy_build keep_missing]
    mold tile -rows 2 -cols 1 -build $build
    set before [array_files $build sram6t_col2]
    file delete [file join $build gds sram6t_edge.gds]
    set status [catch {mold tile -rows 2 -cols 1 -build $build}]
    list $status [lsearch $before missing] [expr {[array_files $build sram6t_col2] eq $before}] [tile_folders $build]
} -output {*} -match glob -result {1 -1 1 sram6t_col2}

test tile-keep-failed {a run whose magic fails on a patched leaf keeps the array of an earlier run as it was} -body {
    set build [copy_build keep_failed]
    mold tile -rows 2 -cols 1 -build $build
    set before [array_files $build sram6t_col2]
    file copy -force [file join $build gds sram6t_strap.gds] [file join $build gds sram6t_bitcell.gds]
    set status [catch {mold tile -rows 2 -cols 1 -build $build} message]
    list $status [string match "magic read no cell sram6t_bitcell from *; see */tile/sram6t_col2.new/write.log" $message] \
        [lsearch $before missing] [expr {[array_files $build sram6t_col2] eq $before}] [tile_folders $build] \
        [lsort [glob -tails -directory [file join $build tile sram6t_col2.new] *]]
} -output {*} -match glob -result {1 1 -1 1 {sram6t_col2 sram6t_col2.new} {write.log write.tcl}}

test tile-keep-replaced {a complete run renames its views over those of an earlier array of the same name} -body {
    set build [copy_build keep_replaced]
    mold tile -rows 2 -cols 1 -name keep -build $build
    mold tile -rows 4 -cols 1 -name keep -build $build
    lassign [array_files $build keep] gds netlist lef verilog layout
    list [string match "* keep, generated by mold tile for 4 x 1 bitcells*" $netlist] [regexp -line {xbit_3_0_qb$} $layout] \
        [regexp -line {^\s*PIN WL3$} $lef] [regexp {WL3} $verilog] [tile_folders $build]
} -output {*} -match glob -result {1 1 1 1 keep}

cleanupTests
