package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set scratch [file join $root build tests edge_ring]
set cases [file join $root tests cases edge_ring]
file delete -force $scratch
file mkdir $scratch

# A Python script with its exit status, its output and its error output. A
# script that cannot be started at all is an error of the test.
proc run {script args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec $::python [file join $::root $script] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output [string trim [mold::files::read $errors]]
}

# the GDS of one case description
proc layout {name} {
    set gds [file join $::scratch $name.gds]
    lassign [run tests/edge_ring_layout.py [file join $::cases $name.txt] $gds] status output errors
    if {$status != 0} {
        error "the layout of $name was not written: $errors"
    }
    return $gds
}

proc ring {gds args} {
    run rules/edge_ring.py $gds {*}$args
}

# Exit status, and whether the error output names the file and the cause.
proc refused {gds cause} {
    lassign [ring $gds] status output errors
    list $status $output [string equal $errors "edge ring: $gds: $cause"]
}

# complete rings
test edge-ring-complete {two mirrored rows of three bitcells in their ring pass} -body {
    ring [layout complete]
} -result {0 {edge ring: 6 bitcells, 0 failures} {}}

test edge-ring-arrays {the same ring with its rows as cell arrays passes with every bitcell counted} -body {
    ring [layout arrays]
} -result {0 {edge ring: 6 bitcells, 0 failures} {}}

# broken rings
test edge-ring-side-missing {a missing edge leaf at the end of a row fails on the right and on the lower right of the row above} -body {
    ring [layout side_missing]
} -result {1 {sram6t_bitcell at (6.885, 5.88) um: no bitcell or edge leaf in place, side right
sram6t_bitcell at (6.885, 9.28) um: no bitcell or edge leaf in place, side lower right
edge ring: 6 bitcells, 2 failures} {}}

test edge-ring-corner-missing {a missing corner edge leaf fails on the upper right of the corner bitcell alone} -body {
    ring [layout corner_missing]
} -result {1 {sram6t_bitcell at (6.885, 9.28) um: no bitcell or edge leaf in place, side upper right
edge ring: 6 bitcells, 1 failures} {}}

test edge-ring-array-corner-missing {an edge row written as a cell array one leaf short fails at the corner} -body {
    ring [layout arrays_corner_missing]
} -result {1 {sram6t_bitcell at (6.885, 9.28) um: no bitcell or edge leaf in place, side upper right
edge ring: 6 bitcells, 1 failures} {}}

test edge-ring-edge-shifted {an edge leaf one grid step to the right fails above its bitcell, at two corners, and overlaps its neighbour} -body {
    ring [layout edge_shifted]
} -result {1 {sram6t_bitcell at (2.295, 9.28) um: no bitcell or edge leaf in place, side upper right
sram6t_bitcell at (4.59, 9.28) um: no bitcell or edge leaf in place, side above
sram6t_bitcell at (6.885, 9.28) um: no bitcell or edge leaf in place, side upper left
sram6t_edge at (4.595, 12.68) um overlaps sram6t_edge at (6.885, 12.68) um
edge ring: 6 bitcells, 4 failures} {}}

test edge-ring-bitcell-shifted {a bitcell one grid step up fails on all eight sides, its five bitcell neighbours fail toward it, and it overlaps the bitcell above} -body {
    lassign [ring [layout bitcell_shifted]] status output errors
    set lines [split $output \n]
    set sides {}
    foreach line $lines {
        if {[regexp {^sram6t_bitcell at \(4.59, 5.885\) um: no bitcell or edge leaf in place, side (.*)$} $line -> side]} {
            lappend sides $side
        }
    }
    list $status $sides [lsearch -all -inline $lines *overlaps*] [lindex $lines end] $errors
} -result {1 {left right above below {upper left} {upper right} {lower left} {lower right}} {{sram6t_bitcell at (4.59, 5.885) um overlaps sram6t_bitcell at (4.59, 9.28) um}} {edge ring: 6 bitcells, 14 failures} {}}

test edge-ring-strap-overlap {a strap one grid step up overlaps the edge leaf above it} -body {
    ring [layout strap_overlap]
} -result {1 {sram6t_strap at (4.59, 0.005) um overlaps sram6t_edge at (4.59, 2.48) um
edge ring: 6 bitcells, 1 failures} {}}

test edge-ring-nested {a bitcell inside another cell below the top is reported} -body {
    ring [layout nested]
} -result {1 {sram6t_bitcell is placed in sram6t_wrap, below the top cell
sram6t_bitcell at (2.295, 3.4) um: no bitcell or edge leaf in place, side right
edge ring: 1 bitcells, 2 failures} {}}

test edge-ring-edge-option {an edge leaf of another name leaves only the bitcell neighbours in place} -body {
    lassign [ring [layout complete] --edge sram6t_other] status output
    list $status [lindex [split $output \n] end]
} -result {1 {edge ring: 6 bitcells, 26 failures}}

# rings with edge row leaves
test edge-ring-row-ring {two rows of bitcells between edge rows of edge row leaves pass} -body {
    ring [layout row_ring]
} -result {0 {edge ring: 6 bitcells, 0 failures} {}}

test edge-ring-row-corners {edge row leaves at the four corners of a ring of full edge leaves pass} -body {
    ring [layout row_corners]
} -result {0 {edge ring: 6 bitcells, 0 failures} {}}

test edge-ring-row-full-edge {a full edge leaf where an edge row leaf stands passes} -body {
    ring [layout row_full_edge]
} -result {0 {edge ring: 6 bitcells, 0 failures} {}}

test edge-ring-row-missing {a missing edge row leaf fails below its bitcell and at two corners} -body {
    ring [layout row_missing]
} -result {1 {sram6t_bitcell at (2.295, 4.52) um: no bitcell or edge leaf in place, side lower right
sram6t_bitcell at (4.59, 4.52) um: no bitcell or edge leaf in place, side below
sram6t_bitcell at (6.885, 4.52) um: no bitcell or edge leaf in place, side lower left
edge ring: 6 bitcells, 3 failures} {}}

test edge-ring-row-corner-missing {a missing edge row leaf at a corner fails on the lower left of the corner bitcell alone} -body {
    ring [layout row_corner_missing]
} -result {1 {sram6t_bitcell at (2.295, 4.52) um: no bitcell or edge leaf in place, side lower left
edge ring: 6 bitcells, 1 failures} {}}

test edge-ring-row-shifted-up {an edge row leaf one grid step up fails above its bitcell, at two corners, and overlaps the strap above} -body {
    ring [layout row_shifted_up]
} -result {1 {sram6t_bitcell at (2.295, 7.92) um: no bitcell or edge leaf in place, side upper right
sram6t_bitcell at (4.59, 7.92) um: no bitcell or edge leaf in place, side above
sram6t_bitcell at (6.885, 7.92) um: no bitcell or edge leaf in place, side upper left
sram6t_edge_row at (4.59, 11.325) um overlaps sram6t_strap at (4.59, 13.36) um
edge ring: 6 bitcells, 4 failures} {}}

test edge-ring-row-shifted-sideways {an edge row leaf one grid step to the right fails above its bitcell, at two corners, and overlaps its neighbour} -body {
    ring [layout row_shifted_sideways]
} -result {1 {sram6t_bitcell at (2.295, 7.92) um: no bitcell or edge leaf in place, side upper right
sram6t_bitcell at (4.59, 7.92) um: no bitcell or edge leaf in place, side above
sram6t_bitcell at (6.885, 7.92) um: no bitcell or edge leaf in place, side upper left
sram6t_edge_row at (4.595, 11.32) um overlaps sram6t_edge_row at (6.885, 11.32) um
edge ring: 6 bitcells, 4 failures} {}}

test edge-ring-row-narrow {an edge row leaf one grid step narrower than the bitcell fails on every side above and below} -body {
    lassign [ring [layout row_narrow]] status output errors
    set lines [split $output \n]
    set sides {}
    foreach line [lrange $lines 0 end-1] {
        regexp {side (.*)$} $line -> side
        dict incr sides $side
    }
    list $status [lsort -stride 2 $sides] [lindex $lines end] $errors
} -result {1 {above 3 below 3 {lower left} 3 {lower right} 3 {upper left} 3 {upper right} 3} {edge ring: 6 bitcells, 18 failures} {}}

test edge-ring-row-at-left {an edge row leaf in place of the edge leaf at the left end of a row fails on the left and on the lower left of the row above} -body {
    ring [layout row_at_left]
} -result {1 {sram6t_bitcell at (2.295, 4.52) um: no bitcell or edge leaf in place, side left
sram6t_bitcell at (2.295, 7.92) um: no bitcell or edge leaf in place, side lower left
edge ring: 6 bitcells, 2 failures} {}}

test edge-ring-row-overlap-above {an edge row leaf one grid step down overlaps the bitcell below it} -body {
    ring [layout row_overlap_above]
} -result {1 {sram6t_bitcell at (2.295, 7.92) um: no bitcell or edge leaf in place, side upper right
sram6t_bitcell at (4.59, 7.92) um: no bitcell or edge leaf in place, side above
sram6t_bitcell at (6.885, 7.92) um: no bitcell or edge leaf in place, side upper left
sram6t_bitcell at (4.59, 7.92) um overlaps sram6t_edge_row at (4.59, 11.315) um
edge ring: 6 bitcells, 4 failures} {}}

test edge-ring-row-overlap-below {an edge row leaf one grid step up overlaps the bitcell above it} -body {
    ring [layout row_overlap_below]
} -result {1 {sram6t_bitcell at (2.295, 4.52) um: no bitcell or edge leaf in place, side lower right
sram6t_bitcell at (4.59, 4.52) um: no bitcell or edge leaf in place, side below
sram6t_bitcell at (6.885, 4.52) um: no bitcell or edge leaf in place, side lower left
sram6t_edge_row at (4.59, 2.485) um overlaps sram6t_bitcell at (4.59, 4.52) um
edge ring: 6 bitcells, 4 failures} {}}

test edge-ring-row-nested {an edge row leaf inside another cell below the top is reported} -body {
    ring [layout row_nested]
} -result {1 {sram6t_edge_row is placed in sram6t_wrap, below the top cell
sram6t_bitcell at (2.295, 2.04) um: no bitcell or edge leaf in place, side upper right
sram6t_bitcell at (4.59, 2.04) um: no bitcell or edge leaf in place, side above
edge ring: 2 bitcells, 3 failures} {}}

test edge-ring-row-option {an edge row leaf of another name leaves every side above and below the bitcell rows open} -body {
    lassign [ring [layout row_ring] --row sram6t_other] status output
    list $status [lindex [split $output \n] end]
} -result {1 {edge ring: 6 bitcells, 18 failures}}

# inputs that the check cannot judge
test edge-ring-file-missing {a missing GDS is named} -body {
    refused [file join $scratch missing.gds] {no such file}
} -result {2 {} 1}

test edge-ring-file-unreadable {a text file with a GDS name is named} -body {
    set gds [file join $scratch unreadable.gds]
    mold::files::write $gds "not a GDS file\n"
    lassign [ring $gds] status output errors
    list $status $output [string match "edge ring: $gds: KLayout cannot read it: *" $errors]
} -result {2 {} 1}

test edge-ring-no-top {a GDS without cells has no top cell} -body {
    refused [layout no_cells] {0 top cells, where the check needs exactly one}
} -result {2 {} 1}

test edge-ring-two-tops {a GDS with two top cells is refused} -body {
    refused [layout two_tops] {2 top cells, where the check needs exactly one}
} -result {2 {} 1}

test edge-ring-no-bitcell {a top cell without a bitcell is refused} -body {
    refused [layout no_bitcell] {no instance of sram6t_bitcell in the top cell no_bitcell}
} -result {2 {} 1}

test edge-ring-bitcell-empty {a bitcell without shapes is refused} -body {
    refused [layout bitcell_empty] {sram6t_bitcell has an empty bounding box}
} -result {2 {} 1}

test edge-ring-row-empty {an edge row leaf without shapes is refused} -body {
    refused [layout row_empty] {sram6t_edge_row has an empty bounding box}
} -result {2 {} 1}

test edge-ring-description-garbled {the generator refuses an orientation it does not place} -body {
    set description [file join $scratch garbled.txt]
    mold::files::write $description "leaf sram6t_bitcell 2.295 3.40\nplace sram6t_bitcell 0 0 r90\n"
    lassign [run tests/edge_ring_layout.py $description [file join $scratch garbled.gds]] status output errors
    list $status $errors [file exists [file join $scratch garbled.gds]]
} -match glob -result {2 {edge ring layout: */garbled.txt:2: cannot read 'place sram6t_bitcell 0 0 r90'} 0}

# arrays of mold tile, from leaves of the beta 3 cell
set leaves [file join $scratch leaves]
mold leaf -beta 3 -build $leaves

test edge-ring-col16 {the 16-row column passes} -body {
    mold tile -rows 16 -cols 1 -build $leaves
    ring [file join $leaves gds sram6t_col16.gds]
} -output {sram6t_col16: 16 x 1 bitcells*} -match glob -result {0 {edge ring: 16 bitcells, 0 failures} {}}

test edge-ring-array8 {the 8 x 8 array passes} -body {
    mold tile -rows 8 -cols 8 -build $leaves
    ring [file join $leaves gds sram6t_array8.gds]
} -output {sram6t_array8: 8 x 8 bitcells*} -match glob -result {0 {edge ring: 64 bitcells, 0 failures} {}}

test edge-ring-array16 {the 16 x 16 array passes} -body {
    mold tile -rows 16 -cols 16 -build $leaves
    ring [file join $leaves gds sram6t_array16.gds]
} -output {sram6t_array16: 16 x 16 bitcells*} -match glob -result {0 {edge ring: 256 bitcells, 0 failures} {}}

cleanupTests
