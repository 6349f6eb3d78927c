package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set python /opt/eda/bin/python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set scratch [file join $root build tests mag_gds]
set cases [file join $root tests cases mag_gds]
file delete -force $scratch
file mkdir $scratch

# A Python script of the project run in scratch, with its exit status, its
# output and its error output. A script that cannot be started at all is an
# error of the test.
proc run {script args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    set here [pwd]
    cd $::scratch
    try {
        if {[catch {exec $::python [file join $::root $script] {*}$args 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $output
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
    }
    list $status $output [string trim [mold::files::read $errors]]
}

# the GDS of one case description, named relative to scratch
proc layout {name} {
    lassign [run tests/rule_layout.py [file join $::cases $name.txt] $name.gds] status output errors
    if {$status != 0} {
        error "the layout of $name was not written: $errors"
    }
    return $name.gds
}

proc xor {first second cell} {
    run tests/gds_xor.py $first $second $cell
}

# the XOR on layouts of its own
test mag-gds-xor-same {a layout against a second writing of its description passes} -body {
    layout reference
    file copy -force [file join $scratch reference.gds] [file join $scratch again.gds]
    xor reference.gds again.gds tie
} -result {0 {gds xor: tie, 4 layers, 0 differing} {}}

test mag-gds-xor-narrower {a pSD box one database unit narrower fails with the area of that unit} -body {
    xor [layout reference] [layout narrower] tie
} -result {1 {layer 14/0: XOR 0.0005 um2
gds xor: tie, 4 layers, 1 differing} {}}

test mag-gds-xor-box-removed {a pSD box removed fails on pSD with the area of the box} -body {
    xor [layout reference] [layout box_removed] tie
} -result {1 {layer 14/0: XOR 0.25 um2
gds xor: tie, 4 layers, 1 differing} {}}

test mag-gds-xor-below-top {a contact cell placed one grid step to the right fails on both of its layers} -body {
    xor [layout reference] [layout contact_shifted] tie
} -result {1 {layer 6/0: XOR 0.0016 um2
layer 8/0: XOR 0.0026 um2
gds xor: tie, 4 layers, 2 differing} {}}

test mag-gds-xor-layer-second {a layer in the second file only fails, naming that file} -body {
    xor [layout reference] [layout extra_layer] tie
} -result {1 {layer 10/0: XOR 0.2 um2, only in extra_layer.gds
gds xor: tie, 5 layers, 1 differing} {}}

test mag-gds-xor-layer-first {a layer in the first file only fails, naming that file} -body {
    xor [layout extra_layer] [layout reference] tie
} -result {1 {layer 10/0: XOR 0.2 um2, only in extra_layer.gds
gds xor: tie, 5 layers, 1 differing} {}}

# inputs that the XOR cannot judge
test mag-gds-xor-usage {a call without the cell name is refused} -body {
    run tests/gds_xor.py [layout reference] reference.gds
} -result {2 {} {gds xor: usage: python3 tests/gds_xor.py GDS GDS CELL}}

test mag-gds-xor-missing {a missing file is named} -body {
    xor [layout reference] missing.gds tie
} -result {2 {} {gds xor: missing.gds: no such file}}

test mag-gds-xor-empty {an empty file is named} -body {
    mold::files::write [file join $scratch empty.gds] ""
    xor empty.gds [layout reference] tie
} -result {2 {} {gds xor: empty.gds: the file is empty}}

# A GDS name is never committed, so the text file is written here.
test mag-gds-xor-garbled {a text file with a GDS name is named} -body {
    mold::files::write [file join $scratch garbled.gds] "not a GDS file\n"
    xor [layout reference] garbled.gds tie
} -match glob -result {2 {} {gds xor: garbled.gds: KLayout cannot read it: *}}

test mag-gds-xor-no-cell {a cell that a file lacks is named with the file} -body {
    xor [layout reference] [layout reference] bitcell
} -result {2 {} {gds xor: reference.gds: no cell bitcell}}

# Magic run in the leaf's mag folder, as a designer opens the leaf, writing
# the GDS of the saved .mag to another folder.
proc reloaded {build cell} {
    set folder [file join $build reloaded]
    file mkdir $folder
    set script [file join $folder $cell.tcl]
    mold::files::write $script \
        "load $cell\ngds write [file join $folder $cell.gds]\nputs {layout written}\nquit -noprompt\n"
    set text [mold::leaf::magic [file join $build mag] $script [file join $folder $cell.log]]
    if {![regexp {layout written} $text]} {
        error "magic did not write the GDS of $cell from its .mag"
    }
    return [file join $folder $cell.gds]
}

# the XOR of the leaf's GDS from mold leaf and from its .mag, with the
# scratch folder left out of the file names
proc leaf_xor {build cell} {
    set result [xor [file join $build gds $cell.gds] [reloaded $build $cell] $cell]
    string map [list $build/ ""] $result
}

# leaves at the default sizing and at both far corners of the drawable range
set sizes {
    default {} {sram6t_bitcell: 2.24 x 3.245 um*}
    smallest {-beta 1 -pu 1 -wpg 0.15um -l 0.13um} {sram6t_bitcell: 2.24 x 3.095 um*}
    largest {-beta 3 -pu 2 -wpg 0.40um -l 0.20um} {sram6t_bitcell: 2.34 x 4.795 um*}
}
set layers {sram6t_bitcell 14 sram6t_edge 12 sram6t_strap 9 sram6t_edge_row 9}
foreach {size options drawn} $sizes {
    test mag-gds-$size-drawn "mold leaf draws the leaves at the $size sizing" -body {
        mold leaf {*}$options -build [file join $scratch $size]
        return
    } -output $drawn -match glob -result {}

    foreach {cell count} $layers {
        test mag-gds-$size-$cell "the .mag of $cell at the $size sizing gives the GDS that mold leaf wrote" -body {
            leaf_xor [file join $scratch $size] $cell
        } -result [list 0 "gds xor: $cell, $count layers, 0 differing" {}]
    }
}

# defects of a .mag that the comparison finds, in copies of the default leaves
proc variant {build cell pattern replacement} {
    set path [file join $build mag $cell.mag]
    set text [mold::files::read $path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "$path holds no line of $pattern"
    }
    mold::files::write $path $text
}

test mag-gds-hint-empty {a bitcell whose .mag holds an empty pSD mask hint fails on pSD} -body {
    set build [file join $scratch hint]
    file copy [file join $scratch default] $build
    variant $build sram6t_bitcell {^string MASKHINTS_PSD .*$} {string MASKHINTS_PSD}
    leaf_xor $build sram6t_bitcell
} -result {1 {layer 14/0: XOR 0.08985 um2
gds xor: sram6t_bitcell, 14 layers, 1 differing} {}}

test mag-gds-label-renamed {a bitcell whose .mag names its bit line label BIT fails on that label in both files} -body {
    set build [file join $scratch label]
    file copy [file join $scratch default] $build
    variant $build sram6t_bitcell {^(rlabel metal2 [0-9 ]+ 0) BL$} {\1 BIT}
    leaf_xor $build sram6t_bitcell
} -result {1 {layer 10/25: label BL at (0.52, 1.625) um only in gds/sram6t_bitcell.gds
layer 10/25: label BIT at (0.52, 1.625) um only in reloaded/sram6t_bitcell.gds
gds xor: sram6t_bitcell, 14 layers, 1 differing} {}}

cleanupTests
