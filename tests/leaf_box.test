package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set scratch [file join $root build tests leaf_box]
file delete -force $scratch
file mkdir $scratch

set leaves {sram6t_bitcell sram6t_edge sram6t_strap sram6t_edge_row}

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

# The leaves of one beta drawn by bin/mold, with its exit status and
# output. A failed drawing is judged by the cases that use it.
proc draw {beta} {
    set build [file join $::scratch beta$beta]
    set status [catch {exec [info nameofexecutable] [file join $::root bin mold] leaf -beta $beta -build $build 2>@1} output]
    list $status $output $build
}

# The size that mold leaf printed for each leaf, in um. A leaf without
# its line is an error, never a pass.
proc printed {output} {
    set sizes {}
    foreach {line cell width height} [regexp -all -inline -line {^(\S+): ([0-9.]+) x ([0-9.]+) um$} $output] {
        dict set sizes $cell [list $width $height]
    }
    foreach cell $::leaves {
        if {![dict exists $sizes $cell]} {
            error "mold leaf printed no size for $cell"
        }
    }
    return $sizes
}

# The boxes of a GDS by layer, with "all layers" for the box over every
# layer, each as left bottom right top in um.
proc boxes {gds} {
    lassign [run tests/leaf_box.py $gds] status output errors
    if {$status != 0} {
        error "tests/leaf_box.py exited $status on $gds: $errors"
    }
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\S+: (all layers|\d+/\d+): (\S+) (\S+) (\S+) (\S+) um$} $line -> layer left bottom right top]} {
            error "tests/leaf_box.py printed a line that the test cannot read: '$line'"
        }
        dict set found $layer [list $left $bottom $right $top]
    }
    if {![dict exists $found "all layers"]} {
        error "tests/leaf_box.py printed no box over all layers for $gds"
    }
    return $found
}

# Where the box of a GDS over every layer differs from 0 0 WIDTH HEIGHT,
# with each layer that reaches past that box; empty where they are equal.
proc differences {gds width height} {
    set found [boxes $gds]
    lassign [dict get $found "all layers"] left bottom right top
    if {$left == 0 && $bottom == 0 && $right == $width && $top == $height} {
        return {}
    }
    set past {}
    dict for {layer box} [dict remove $found "all layers"] {
        lassign $box layer_left layer_bottom layer_right layer_top
        if {$layer_left < 0 || $layer_bottom < 0 || $layer_right > $width || $layer_top > $height} {
            lappend past $layer
        }
    }
    list "box $left $bottom $right $top um against 0 0 $width $height um" "past it: $past"
}

# Every leaf of one drawing against its printed size.
proc judged {drawing} {
    lassign $drawing status output build
    if {$status != 0} {
        error "mold leaf failed: $output"
    }
    set sizes [printed $output]
    lmap cell $::leaves {
        lassign [dict get $sizes $cell] width height
        list $cell [differences [file join $build gds $cell.gds] $width $height]
    }
}

# A copy of a GDS with one more pSD box, given in um.
proc with_implant {source target left bottom right top} {
    exec $::python - $source $target $left $bottom $right $top << {
import sys
import klayout.db as db
source, target, *corners = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
top.shapes(layout.layer(14, 0)).insert(db.DBox(*(float(value) for value in corners)))
layout.write(target)
}
    return $target
}

set beta3 [draw 3]
set beta2 [draw 2]

# the drawn leaves
test leaf-box-beta3 {every leaf of the beta 3 cell has its box over all layers at its printed size from 0,0} -body {
    judged $beta3
} -result {{sram6t_bitcell {}} {sram6t_edge {}} {sram6t_strap {}} {sram6t_edge_row {}}}

test leaf-box-beta2 {every leaf of the beta 2 cell has its box over all layers at its printed size from 0,0} -body {
    judged $beta2
} -result {{sram6t_bitcell {}} {sram6t_edge {}} {sram6t_strap {}} {sram6t_edge_row {}}}

# The slice table comes from the procedure that gives the drawn positions,
# and its sums must be the drawn box at each beta.
foreach {beta drawing} [list 3 $beta3 2 $beta2] {
    test leaf-box-slices-beta$beta "the slices of the beta $beta cell add up to its drawn box" -body {
        lassign $drawing status output build
        if {$status != 0} {
            error "mold leaf failed: $output"
        }
        set size [mold::sizing::size [dict merge [mold::sizing::defaults] [list -beta $beta]]]
        set sums {}
        dict for {axis slices} [mold::leaf::slices $size] {
            lappend sums [mold::units::format_um [tcl::mathop::+ {*}[lmap slice $slices {lindex $slice 1}]]]
        }
        lassign [dict get [boxes [file join $build gds sram6t_bitcell.gds]] "all layers"] left bottom right top
        list $sums [dict get [printed $output] sram6t_bitcell] [list $right $top]
    } -result [lrepeat 3 [expr {$beta == 3 ? {2.24 3.245} : {2.24 3.095}}]]
}

test leaf-box-implant {the bitcell's pSD, which magic derives from its mask hints, is part of the box} -body {
    set found [boxes [file join [lindex $beta3 2] gds sram6t_bitcell.gds]]
    dict exists $found 14/0
} -result 1

# Limits of the comparison, on a leaf of one active box of 2.295 x 3.40 um
# that does not change with the drawing.
set plain [file join $scratch plain.gds]
mold::files::write [file join $scratch plain.txt] "leaf sram6t_bitcell 2.295 3.40\n"
run tests/edge_ring_layout.py [file join $scratch plain.txt] $plain

test leaf-box-plain {a leaf whose only box is its size passes} -body {
    differences $plain 2.295 3.40
} -result {}

test leaf-box-at-edge {an implant that ends on the right and upper edges keeps the box} -body {
    differences [with_implant $plain [file join $scratch at_edge.gds] 1.795 2.9 2.295 3.40] 2.295 3.40
} -result {}

test leaf-box-past-right {an implant one grid step past the right edge widens the box} -body {
    differences [with_implant $plain [file join $scratch past_right.gds] 1.795 0 2.3 0.5] 2.295 3.40
} -result {{box 0 0 2.3 3.4 um against 0 0 2.295 3.40 um} {past it: 14/0}}

test leaf-box-past-bottom {an implant one grid step below the lower edge moves the corner off 0,0} -body {
    differences [with_implant $plain [file join $scratch past_bottom.gds] 0.5 -0.005 1.0 0.5] 2.295 3.40
} -result {{box 0 -0.005 2.295 3.4 um against 0 0 2.295 3.40 um} {past it: 14/0}}

test leaf-box-smaller {a box one grid step narrower than the printed size differs too} -body {
    differences $plain 2.3 3.40
} -result {{box 0 0 2.295 3.4 um against 0 0 2.3 3.40 um} {past it: }}

test leaf-box-printed-missing {output of mold leaf without the strap's line is refused} -body {
    printed "sram6t_bitcell: 2.295 x 3.4 um\nsram6t_edge: 2.295 x 3.4 um\n"
} -returnCodes error -result {mold leaf printed no size for sram6t_strap}

# inputs that the script cannot measure
test leaf-box-file-missing {a missing GDS is named} -body {
    set gds [file join $scratch missing.gds]
    lassign [run tests/leaf_box.py $gds] status output errors
    list $status $output [string equal $errors "leaf box: $gds: no such file"]
} -result {2 {} 1}

test leaf-box-file-unreadable {a text file with a GDS name is named} -body {
    set gds [file join $scratch unreadable.gds]
    mold::files::write $gds "not a GDS file\n"
    lassign [run tests/leaf_box.py $gds] status output errors
    list $status $output [string match "leaf box: $gds: KLayout cannot read it: *" $errors]
} -result {2 {} 1}

test leaf-box-two-tops {a GDS with two top cells is refused} -body {
    set gds [file join $scratch two_tops.gds]
    run tests/edge_ring_layout.py [file join $root tests cases edge_ring two_tops.txt] $gds
    lassign [run tests/leaf_box.py $gds] status output errors
    list $status $output [string equal $errors "leaf box: $gds: 2 top cells, where the box needs exactly one"]
} -result {2 {} 1}

test leaf-box-no-top {a GDS without cells is refused} -body {
    set gds [file join $scratch no_cells.gds]
    run tests/edge_ring_layout.py [file join $root tests cases edge_ring no_cells.txt] $gds
    lassign [run tests/leaf_box.py $gds] status output errors
    list $status $output [string equal $errors "leaf box: $gds: 0 top cells, where the box needs exactly one"]
} -result {2 {} 1}

test leaf-box-empty {a top cell without shapes is refused} -body {
    set gds [file join $scratch empty.gds]
    mold::files::write [file join $scratch empty.txt] "leaf sram6t_bitcell 0 0\n"
    run tests/edge_ring_layout.py [file join $scratch empty.txt] $gds
    lassign [run tests/leaf_box.py $gds] status output errors
    list $status $output [string equal $errors "leaf box: $gds: sram6t_bitcell has no shapes"]
} -result {2 {} 1}

test leaf-box-unread-failure {a script that fails stops the comparison rather than passing it} -body {
    differences [file join $scratch missing.gds] 2.295 3.4
} -returnCodes error -match glob -result {tests/leaf_box.py exited 2 on *missing.gds: leaf box: *: no such file}

cleanupTests
