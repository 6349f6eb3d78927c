package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
set scratch [file join $root build tests nets]
set cases [file join $root tests cases nets]
file delete -force $scratch
file mkdir $scratch

# A Tcl script with its exit status, its output and its error output. A
# script that cannot be started at all is an error of the test.
proc run {script args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output [string trim [mold::files::read $errors]]
}

# the check on a LEF and a GDS, with a work folder for each GDS
proc nets {lef gds} {
    set work [file join $::scratch work [file rootname [file tail $gds]]]
    run [file join $::root rules floating_nets.tcl] -work $work $lef $gds
}

# the GDS of a hand-made .mag, written by magic beside the copy in scratch
proc layout {mag {name ""}} {
    if {$name eq ""} {
        set name [file rootname [file tail $mag]]
    }
    set folder [file join $::scratch layouts]
    file mkdir $folder
    file copy -force $mag [file join $folder $name.mag]
    mold::files::write [file join $folder $name.tcl] \
        "load $name\ngds write $name.gds\nputs {layout written}\nquit -noprompt\n"
    set text [mold::leaf::magic $folder $name.tcl [file join $folder $name.log]]
    if {![regexp {layout written} $text]} {
        error "magic did not write the layout of $name"
    }
    return [file join $folder $name.gds]
}

# a hand-made case changed by string map, written to scratch
proc variant {case name map} {
    set path [file join $::scratch $name[file extension $case]]
    mold::files::write $path [string map $map [mold::files::read [file join $::cases $case]]]
    return $path
}

# nets held by a device or a port
test nets-clean {a transistor passes, with a net that reaches a port alone and one that reaches a device alone} -body {
    nets [file join $cases clean.lef] [layout [file join $cases clean.mag]]
} -result {0 {floating nets: clean, 5 nets, 0 floating} {}}

# floating nets
test nets-floating {an unlabelled metal1 strip and a metal2 strip whose label is no pin both fail by name} -body {
    nets [file join $cases floating.lef] [layout [file join $cases floating.mag]]
} -result {1 {floating net m1_400_0# on m1 at (2, 0) um
floating net STRAY on m2 at (2.5, 0) um
floating nets: floating, 7 nets, 2 floating} {}}

test nets-pin-removed {the net that reaches a port alone fails once the LEF has no such pin} -body {
    set lef [variant clean.lef clean_pins {"PIN SPARE" "PIN SPARE_OTHER" "END SPARE" "END SPARE_OTHER"}]
    nets $lef [layout [file join $cases clean.mag]]
} -result {1 {floating net SPARE on m1 at (1.5, 0) um
floating nets: clean, 5 nets, 1 floating} {}}

test nets-device-removed {the drain that reaches a device alone fails once its diffusion stops one grid step short of the gate} -body {
    set mag [variant clean.mag clean_drain {"rect 126 0 196 60" "rect 127 0 196 60"}]
    nets [file join $cases clean.lef] [layout $mag clean]
} -result {1 {floating net a_127_0# on ndif at (0.635, 0) um
floating nets: clean, 5 nets, 1 floating} {}}

# inputs that the check cannot judge
test nets-usage {a call without the LEF and the GDS is refused} -body {
    run [file join $root rules floating_nets.tcl]
} -result {2 {} {floating nets: usage: tclsh rules/floating_nets.tcl [-work DIR] LEF GDS}}

test nets-gds-missing {a missing GDS is named} -body {
    nets [file join $cases clean.lef] [file join $scratch missing.gds]
} -match glob -result {2 {} {floating nets: the GDS */build/tests/nets/missing.gds is missing}}

# A GDS name is never committed, so the text file is written here.
test nets-gds-garbled {a text file with a GDS name has no top cell} -body {
    set path [file join $scratch garbled.gds]
    mold::files::write $path "not a GDS file\n"
    nets [file join $cases clean.lef] $path
} -match glob -result {2 {} {floating nets: */build/tests/nets/garbled.gds has 0 top cells, not one}}

test nets-lef-missing {a missing LEF is named} -body {
    nets [file join $scratch missing.lef] [layout [file join $cases clean.mag]]
} -match glob -result {2 {} {floating nets: the LEF */build/tests/nets/missing.lef is missing}}

test nets-lef-garbled {a LEF pin without its END is refused} -body {
    nets [file join $cases garbled.lef] [layout [file join $cases clean.mag]]
} -match glob -result {2 {} {floating nets: */tests/cases/nets/garbled.lef has no END for the pin SPARE}}

test nets-lef-other {a LEF of another macro is refused} -body {
    nets [file join $cases clean.lef] [layout [file join $cases floating.mag]]
} -match glob -result {2 {} {floating nets: the LEF's macro clean is not the GDS's top cell floating}}

test nets-no-device {a layout without a device is refused} -body {
    nets [file join $cases no_device.lef] [layout [file join $cases no_device.mag]]
} -match glob -result {2 {} {floating nets: the extraction */floating_nets_flat.ext holds no device}}

test nets-label-twice {a label on two separate nets is refused, since the device terminals name both} -body {
    set mag [variant floating.mag floating_twice {"0 STRAY" "0 S"}]
    nets [file join $cases floating.lef] [layout $mag floating]
} -match glob -result {2 {} {floating nets: the label S stands on more than one net of the extraction}}

test nets-ext-garbled {a line of the extraction that the reader does not know is refused with its number} -body {
    set script [file join $scratch read_ext.tcl]
    mold::files::write $script \
        "source [list [file join $root rules floating_nets.tcl]]\nread_ext [list [file join $cases garbled.ext]]\n"
    run $script
} -match glob -result {2 {} {floating nets: */tests/cases/nets/garbled.ext:9: cannot read 'node "D" 0 0 126 0'}}

test nets-magic-missing {a check whose magic cannot start is refused} -body {
    set gds [layout [file join $cases clean.mag]]
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nopath]
    try {
        nets [file join $cases clean.lef] $gds
    } finally {
        set ::env(PATH) $path
    }
} -match glob -result {2 {} {floating nets: magic did not run: couldn't execute "magic"*}}

test nets-kit-missing {a PDK_ROOT without the kit is refused} -body {
    set kit $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    try {
        nets [file join $cases clean.lef] [file join $scratch layouts clean.gds]
    } finally {
        set ::env(PDK_ROOT) $kit
    }
} -match glob -result {2 {} {floating nets: the kit's magic start-up file */nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc is missing}}

# arrays of mold tile, from leaves of the beta 3 cell
set leaves [file join $scratch leaves]
mold leaf -beta 3 -build $leaves

proc built {name} {
    nets [file join $::leaves lef $name.lef] [file join $::leaves gds $name.gds]
}

# The array's GDS with a strip of Metal3 added to its top cell over the
# lowest strap row, where the array has no Metal3 of its own, written by
# Magic from the tiler's .mag.
proc with_strip {name} {
    set folder [file join $::scratch strip]
    file mkdir $folder
    set text [mold::files::read [file join $::leaves tile $name $name.mag]]
    if {![regsub {<< labels >>\n} $text "<< metal3 >>\nrect 100 100 400 160\n<< labels >>\n" text]} {
        error "the .mag of $name holds no labels"
    }
    mold::files::write [file join $folder $name.mag] $text
    set script {}
    foreach cell {sram6t_bitcell sram6t_edge sram6t_strap sram6t_edge_row} {
        lappend script "gds read [file join $::leaves gds $cell.gds]"
    }
    lappend script "load $name" "gds write $name.gds" "puts {layout written}" "quit -noprompt"
    mold::files::write [file join $folder $name.tcl] [join $script \n]\n
    if {![regexp {layout written} [mold::leaf::magic $folder $name.tcl [file join $folder $name.log]]]} {
        error "magic did not write $name with the strip"
    }
    nets [file join $::leaves lef $name.lef] [file join $folder $name.gds]
}

test nets-col16 {the 16-row column has no floating net} -body {
    mold tile -rows 16 -cols 1 -build $leaves
    built sram6t_col16
} -output {sram6t_col16: 16 x 1 bitcells*} -match glob -result {0 {floating nets: sram6t_col16, 56 nets, 0 floating} {}}

test nets-array8 {the 8 x 8 array has no floating net} -body {
    mold tile -rows 8 -cols 8 -build $leaves
    built sram6t_array8
} -output {sram6t_array8: 8 x 8 bitcells*} -match glob -result {0 {floating nets: sram6t_array8, 158 nets, 0 floating} {}}

test nets-array8-strip {the 8 x 8 array with a strip of Metal3 that touches nothing fails on the strip} -body {
    with_strip sram6t_array8
} -result {1 {floating net m3_100_100# on m3 at (0.5, 0.5) um
floating nets: sram6t_array8, 159 nets, 1 floating} {}}

cleanupTests
