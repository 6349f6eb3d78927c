package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set scratch [file join $root build tests lef]
file delete -force $scratch
file mkdir $scratch

# leaves of the beta 3 cell and the three arrays of the specification
set build [file join $scratch build]
mold leaf -beta 3 -build $build
foreach {rows columns} {16 1 8 8 16 16} {
    mold tile -rows $rows -cols $columns -build $build
}

proc lef_of {name} {
    return [file join $::build lef $name.lef]
}

proc gds_of {name} {
    return [file join $::build gds $name.gds]
}

# The match script's exit status and output for a LEF and a GDS: 1 for
# faults found, 2 for a check that could not run.
proc match {lef gds} {
    set status 0
    if {[catch {exec $::python [file join $::root rules lef_match.py] $lef $gds 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error "the match script did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# A copy of an array's LEF with one edit, as a regsub on its text.
proc edited {name pattern replacement} {
    set text [mold::files::read [lef_of $name]]
    if {![regsub -- $pattern $text $replacement text]} {
        error "the edit $pattern matches nothing in [lef_of $name]"
    }
    set path [file join $::scratch [incr ::edits].lef]
    mold::files::write $path $text
    return $path
}

# size on the site grid
test lef-site {the kit's standard-cell site is read from its LEF} -body {
    mold::tile::site_size
} -result {0.48 3.78}

test lef-size-whole {a size of whole sites stays as it is} -body {
    mold::tile::lef_size 0.48 3.78 {0.48 3.78}
} -result {0.480 3.780}

test lef-size-step {one grid step past whole sites takes one site more} -body {
    mold::tile::lef_size 0.485 3.785 {0.48 3.78}
} -result {0.960 7.560}

test lef-size-arrays {the arrays' sizes rounded up to whole sites} -body {
    lmap name {sram6t_col16 sram6t_array8 sram6t_array16} {
        regexp -line {^\s*SIZE (\S+) BY (\S+) ;} [mold::files::read [lef_of $name]] -> width height
        list $width $height
    }
} -result {{6.720 64.260} {22.560 37.800} {40.320 64.260}}

# magic's LEF as mold tile takes it
test lef-obsolete-statement {the statement that OpenROAD calls obsolete is dropped} -body {
    regexp {NOWIREEXTENSIONATPIN} [mold::files::read [lef_of sram6t_array8]]
} -result 0

test lef-taken {a LEF of the right size with every pin is taken} -body {
    set ports [mold::tile::ports 8 8]
    string length [mold::tile::lef [lef_of sram6t_array8] {22.560 37.800} $ports]
} -match regexp -result {^[0-9]+$}

test lef-other-size {a LEF of another size is refused} -body {
    mold::tile::lef [lef_of sram6t_array8] {23.040 37.800} [mold::tile::ports 8 8]
} -returnCodes error -match glob -result {the LEF * does not give the block's size of 23.040 by 37.800 um}

test lef-pin-missing {a LEF without a pin of a port is refused} -body {
    mold::tile::lef [edited sram6t_array8 {PIN WL7\n} "PIN WL_7\n"] {22.560 37.800} [mold::tile::ports 8 8]
} -returnCodes error -match glob -result {the LEF * has no pin WL7}

test lef-file-missing {a LEF that magic did not write is refused} -body {
    mold::tile::lef [file join $scratch none.lef] {22.560 37.800} {}
} -returnCodes error -match glob -result {magic wrote no LEF *none.lef}

# Each pin's rectangles on its metal, from a LEF.
proc pin_rects {path pin} {
    set text [mold::files::read $path]
    if {![regexp "PIN $pin\n(.*?)END $pin\n" $text -> body]} {
        error "no pin $pin in $path"
    }
    regexp -all -inline -line {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $body
}

test lef-pins-edges {the word line pins start at the left edge, the bit line and VSS pins at the lower edge} -body {
    set path [lef_of sram6t_array8]
    set touching {}
    foreach pin {WL0 WL7} {
        lappend touching [lindex [pin_rects $path $pin] 1]
    }
    foreach pin {BL0 BLB7 VSS} {
        lappend touching [lindex [pin_rects $path $pin] 2]
    }
    set touching
} -result {0.000 0.000 0.000 0.000 0.000}

# The x centres in um of a pin's rectangles that touch an edge of the
# drawn block, the lower edge at y 0 or the upper one at the given height.
proc pins_at {path pin edge {height 0}} {
    set centres {}
    foreach {line left bottom right top} [pin_rects $path $pin] {
        if {($edge eq "lower" && $bottom == 0) || ($edge eq "upper" && abs($top - $height) < 1e-6)} {
            lappend centres [format %.3f [expr {($left + $right) / 2}]]
        }
    }
    lsort -real $centres
}

# every column's ground line and the edge columns' supply line, in um
proc lines_of {columns offset {every 1}} {
    set centres {}
    for {set at 0} {$at < $columns + 2} {incr at} {
        if {$every || $at == 0 || $at == $columns + 1} {
            lappend centres [format %.3f [expr {$at * 2.24 + $offset}]]
        }
    }
    return $centres
}

test lef-vss-every-column {each array's LEF has a VSS pin on every column's ground line at the lower and the upper edge} -body {
    lmap {name columns height} {sram6t_col16 1 60.65 sram6t_array8 8 34.69 sram6t_array16 16 60.65} {
        set path [lef_of $name]
        set lower [pins_at $path VSS lower]
        set upper [pins_at $path VSS upper $height]
        list [llength $lower] [expr {$lower eq [lines_of $columns 1.15]}] [expr {$upper eq [lines_of $columns 1.15]}]
    }
} -result {{3 1 1} {10 1 1} {18 1 1}}

test lef-vdd-edge-columns {each array's LEF has a VDD pin on both edge columns' supply lines at the lower and the upper edge} -body {
    lmap {name columns height} {sram6t_col16 1 60.65 sram6t_array8 8 34.69 sram6t_array16 16 60.65} {
        set path [lef_of $name]
        set expected [lines_of $columns 0.105 0]
        list [expr {[pins_at $path VDD lower] eq $expected}] [expr {[pins_at $path VDD upper $height] eq $expected}]
    }
} -result {{1 1} {1 1} {1 1}}

# size and origin against the GDS
test lef-match-arrays {the three arrays' LEFs match their GDS} -body {
    lmap name {sram6t_col16 sram6t_array8 sram6t_array16} {
        match [lef_of $name] [gds_of $name]
    }
} -result {{0 {lef match: sram6t_col16, 0 faults}} {0 {lef match: sram6t_array8, 0 faults}} {0 {lef match: sram6t_array16, 0 faults}}}


test lef-match-smaller {a LEF one site narrower than the layout fails} -body {
    match [edited sram6t_array8 {SIZE 22\.560 BY} {SIZE 22.080 BY}] [gds_of sram6t_array8]
} -match glob -result {1 {the LEF width 22.08 um is less than the drawn 22.4 um*}}
test lef-match-larger {a LEF one site taller than the least fails} -body {
    match [edited sram6t_array8 {BY 37\.800} {BY 41.580}] [gds_of sram6t_array8]
} -match glob -result {1 {the LEF height 41.58 um is not the least whole-site height 37.8 um*}}
test lef-match-off-grid {a LEF size off the site grid fails} -body {
    match [edited sram6t_array8 {SIZE 22\.560 BY} {SIZE 22.565 BY}] [gds_of sram6t_array8]
} -match glob -result {1 {the LEF width 22.565 um is not a whole number of 0.48 um sites*}}
test lef-match-origin {a LEF whose origin moves the block fails} -body {
    match [edited sram6t_array8 {ORIGIN 0\.000 0\.000} {ORIGIN 0.025 0.000}] [gds_of sram6t_array8]
} -match glob -result {1 {the layout starts at 0 0 and the LEF's origin is 0.025 0, not both at 0 0*}}
test lef-match-other-block {a LEF of another block fails} -body {
    match [lef_of sram6t_col16] [gds_of sram6t_array8]
} -result {2 {lef match: the LEF's macro sram6t_col16 is not the GDS's top cell sram6t_array8}}
test lef-match-no-lef {a missing LEF fails} -body {
    match [file join $scratch none.lef] [gds_of sram6t_array8]
} -match glob -result {2 {lef match: the LEF */none.lef is missing}}
test lef-match-no-size {a LEF without its size fails} -body {
    match [edited sram6t_array8 {  SIZE [^\n]*\n} ""] [gds_of sram6t_array8]
} -match glob -result {2 {lef match: * gives no SIZE or ORIGIN for sram6t_array8}}
test lef-match-garbled-size {a size that is no number fails} -body {
    match [edited sram6t_array8 {SIZE 22\.560 BY} {SIZE 22.5x0 BY}] [gds_of sram6t_array8]
} -match glob -result {2 {lef match: * gives a SIZE or ORIGIN that is no number for sram6t_array8}}
test lef-match-no-gds {a missing GDS fails} -body {
    match [lef_of sram6t_array8] [file join $scratch none.gds]
} -match glob -result {2 {lef match: the GDS */none.gds is missing}}
test lef-match-garbled-gds {a GDS that KLayout cannot read fails} -body {
    set path [file join $scratch garbled.gds]
    mold::files::write $path "not a GDS file\n"
    match [lef_of sram6t_array8] $path
} -match glob -result {2 {lef match: KLayout cannot read */garbled.gds*}}

# placement in OpenROAD
proc place {name how} {
    set folder [file join $::scratch place_${how}_$name]
    file mkdir $folder
    set ::env(LEF) [lef_of $name]
    set ::env(MACRO) $name
    set ::env(PLACE) $how
    set here [pwd]
    cd $folder
    set status [catch {exec openroad -no_init -exit [file join $::root tests cases lef place.tcl] 2>@1} output]
    cd $here
    set notes [lsearch -all -inline -regexp [split $output \n] {^\[(WARNING|ERROR)|^Error}]
    set placed [lsearch -all -inline -regexp [split $output \n] {^placed }]
    list $status $notes $placed
}
test lef-openroad-place {each array's LEF is read and the block placed on the site grid, with no warning or error} -body {
    lmap name {sram6t_col16 sram6t_array8 sram6t_array16} {
        place $name inst
    }
} -result {{0 {} {{placed sram6t_col16 20160 22680 26880 86940 FIRM}}} {0 {} {{placed sram6t_array8 20160 22680 42720 60480 FIRM}}} {0 {} {{placed sram6t_array16 20160 22680 60480 86940 FIRM}}}}

# The macro placer aligns pins to the routing tracks, and the arrays' pins
# lie on the bitcell's pitch, so it warns; the case is a listed miss.
test lef-openroad-tracks {the macro placer places sram6t_array8 with its pins on the routing tracks, with no warning} -body {
    lindex [place sram6t_array8 macro] 1
} -result {}

cleanupTests
