package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests leaf]
file delete -force $scratch
file mkdir $scratch

proc size_of {args} {
    return [mold::sizing::size [dict merge [mold::sizing::defaults] $args]]
}

# options
test leaf-kit-unknown {a kit that mold does not draw for is refused} -body {
    mold leaf -kit nokit -build $scratch/nokit
} -returnCodes error -result {-kit: 'nokit' is not ihp-sg13g2}

test leaf-width-unitless {a width without its unit is refused} -body {
    mold leaf -beta 2 -wpg 0.15 -build $scratch/unitless
} -returnCodes error -match glob -result {-wpg: '0.15' has no unit*}

test leaf-length-unitless {a length without its unit is refused} -body {
    mold leaf -beta 2 -l 130 -build $scratch/unitless
} -returnCodes error -match glob -result {-l: '130' has no unit*}

test leaf-width-wrong-unit {a width in another unit is refused} -body {
    mold leaf -beta 2 -wpg 0.15uF -build $scratch/farad
} -returnCodes error -match glob -result {-wpg: '0.15uF' is not in m*}

test leaf-width-garbled {a garbled width is refused} -body {
    mold leaf -beta 2 -wpg 0.1.5um -build $scratch/garbled
} -returnCodes error -match glob -result {-wpg: '0.1.5um' is not a number*}

test leaf-width-negative {a negative width is refused} -body {
    mold leaf -beta 2 -wpg -0.15um -build $scratch/negative
} -returnCodes error -result {-wpg: -0.15um is outside the range 0.15 to 0.40 um}

test leaf-beta-zero {a ratio of zero is refused by its range} -body {
    mold leaf -beta 0 -build $scratch/zero
} -returnCodes error -result {-beta: 0 is outside the range 1 to 3}

test leaf-option-unknown {an unknown option is named} -body {
    mold leaf -width 1 -build $scratch/unknown
} -returnCodes error -result {unknown option -width; mold leaf -h lists the options}

test leaf-option-odd {an option without a value is refused} -body {
    mold leaf -beta
} -returnCodes error -result {-beta needs a value; mold leaf -h lists the options}

# limits of the kit
test leaf-width-below {a pass gate 5 nm under the kit's minimum, the least width drawn, is refused} -body {
    size_of -beta 2 -wpg 0.145um
} -returnCodes error -result {-wpg: 0.145um is outside the range 0.15 to 0.40 um}

test leaf-width-at {a pass gate at the kit's minimum is drawn} -body {
    dict get [size_of -beta 2 -wpg 0.15um] pg
} -result 0.15

test leaf-pull-up-below {a pull-up ratio under 1, which would take the pull-up under the minimum, is refused} -body {
    size_of -beta 2 -pu 0.9
} -returnCodes error -result {-pu: 0.9 is outside the range 1 to 2}

test leaf-length-below {a length 5 nm under the minimum is refused} -body {
    size_of -beta 2 -l 0.125um
} -returnCodes error -result {-l: 0.125um is outside the range 0.13 to 0.20 um}

test leaf-length-at {the minimum length is accepted} -body {
    dict get [size_of -beta 2 -l 130nm] length
} -result 0.13

# sizing
test leaf-snap {widths are snapped to the 5 nm grid and reported snapped} -body {
    set size [size_of -beta 2.13 -pu 1.5]
    list [dict get $size pd] [dict get $size pu] [dict get $size pg]
} -result {0.32 0.225 0.15}

test leaf-chosen {without -beta the chosen sizing is read} -body {
    set child [interp create]
    $child eval [list source [file join $::root sizing sram6t.tcl]]
    set beta [$child eval {set beta}]
    interp delete $child
    expr {[dict get [size_of {*}[mold::sizing::read [file join $::root sizing sram6t.tcl]]] beta] == $beta}
} -result 1

test leaf-schematic-sizes {the schematic writer gives the sizing's widths} -body {
    set text [mold::schematic::bitcell [size_of -beta 3 -pu 1.5]]
    lsort [regexp -all -inline {X\w+ \S+ \S+ \S+ \S+ \S+ w=\S+} $text]
} -result {{XPDL Q QB VSS VSS sg13_lv_nmos w=0.45u} {XPDR QB Q VSS VSS sg13_lv_nmos w=0.45u} {XPGL Q WL BL VSS sg13_lv_nmos w=0.15u} {XPGR QB WL BLB VSS sg13_lv_nmos w=0.15u} {XPUL Q QB VDD VDD sg13_lv_pmos w=0.225u} {XPUR QB Q VDD VDD sg13_lv_pmos w=0.225u}}

# drawing
test leaf-draws {the leaf is drawn clean in magic's rule check at beta 3} -body {
    mold leaf -beta 3 -build $scratch/beta3
    list [file isfile $scratch/beta3/gds/sram6t_bitcell.gds] [file isfile $scratch/beta3/cells/sram6t_bitcell.spice]
} -output {*beta 3*} -match glob -result {1 1}

# A copy of the tool with the planted spacing error of
# tests/faults/poly_active_space.patch, whose leaves magic's check refuses.
proc faulty_copy {} {
    set copy [file join $::scratch faulty]
    file delete -force $copy
    file mkdir $copy
    foreach folder {bin mold sizing} {
        file copy [file join $::root $folder] $copy
    }
    exec patch -d $copy -p1 -s -i [file join $::root tests faults poly_active_space.patch]
    return $copy
}

proc views {build} {
    set found {}
    foreach folder {mag gds cells} pattern {*.mag *.gds *.spice} {
        foreach path [lsort [glob -nocomplain -directory [file join $build $folder] $pattern]] {
            lappend found [file join $folder [file tail $path]] [mold::files::read $path]
        }
    }
    return $found
}

test leaf-refused-none {a sizing that fails magic's check leaves no view in a new build folder} -body {
    set copy [faulty_copy]
    set build [file join $scratch refused_new]
    set status [catch {exec [info nameofexecutable] [file join $copy bin mold] leaf -beta 3 -build $build 2>@1} output]
    list $status [regexp {sram6t_bitcell has [0-9]+ errors in magic's rule check} $output] [views $build] [file exists [file join $build leaf.new]]
} -result {1 1 {} 0}

test leaf-refused-kept {a sizing that fails magic's check leaves the earlier clean views as they were} -body {
    set copy [faulty_copy]
    set build [file join $scratch refused_kept]
    mold leaf -beta 2 -build $build
    set before [views $build]
    set status [catch {exec [info nameofexecutable] [file join $copy bin mold] leaf -beta 3 -build $build 2>@1} output]
    list $status [regexp {errors in magic's rule check} $output] [expr {[views $build] eq $before}] [llength $before] [file exists [file join $build leaf.new]]
} -output {*beta 2*} -match glob -result {1 1 1 24 0}

# Magic stamps each .mag with the time it was saved, and the GDS with the
# date, so those are left out of the comparison.
proc drawn_views {build} {
    set found {}
    foreach {name text} [views $build] {
        if {[file extension $name] ne ".gds"} {
            dict set found $name [regsub -all -line {^timestamp .*$} $text ""]
        }
    }
    return $found
}

test leaf-replaced {a clean sizing replaces every view of the earlier one} -body {
    set build [file join $scratch replaced]
    mold leaf -beta 2 -build $build
    mold leaf -beta 3 -build $build
    set fresh [file join $scratch replaced_fresh]
    mold leaf -beta 3 -build $fresh
    list [expr {[drawn_views $build] eq [drawn_views $fresh]}] [llength [glob -directory $build/gds *.gds]]
} -output {*beta 3*} -match glob -result {1 4}

test leaf-labels {pins and the storage nodes are labelled on metal in the top cell} -body {
    set channel [open $scratch/beta3/mag/sram6t_bitcell.mag]
    set text [read $channel]
    close $channel
    lsort [lmap {all layer name} [regexp -all -inline -line {^rlabel (metal\d) .* (\S+)$} $text] {list $name $layer}]
} -result {{BL metal2} {BLB metal2} {Q metal1} {QB metal1} {VDD metal1} {VSS metal2} {WL metal3}}

test leaf-ports {only the five pins are ports} -body {
    set channel [open $scratch/beta3/mag/sram6t_bitcell.mag]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {all name} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport } $text] {
        lappend ports $name
    }
    lsort $ports
} -result {BL BLB VDD VSS WL}

test leaf-edge-strap {the edge and strap leaves are drawn beside the bitcell, as wide as it} -body {
    lmap cell {sram6t_edge sram6t_strap} {
        set text [mold::files::read $scratch/beta3/mag/$cell.mag]
        regexp -line {^string FIXED_BBOX 0 0 (\d+) \d+$} $text -> width
        list [file isfile $scratch/beta3/gds/$cell.gds] [file isfile $scratch/beta3/cells/$cell.spice] $width
    }
} -result {{1 1 448} {1 1 448}}

test leaf-edge-schematic {the edge leaf holds the bitcell's devices with Q and QB tied and the access devices on its word line} -body {
    set text [mold::schematic::sram6t_edge [size_of -beta 3]]
    list [regexp -all -inline -line {^\.subckt .*$} $text] [lsort [regexp -all -inline -line {^X\w+ \S+ \S+ \S+ \S+} $text]]
} -result {{{.subckt sram6t_edge BL BLB WL VDD VSS}} {{XPDL VSS VDD VSS VSS} {XPDR VDD VSS VSS VSS} {XPGL VSS WL BL VSS} {XPGR VDD WL BLB VSS} {XPUL VSS VDD VDD VDD} {XPUR VDD VSS VDD VDD}}}

test leaf-edge-extracted {the extracted edge leaf has the ports of its schematic and six devices} -body {
    set found [mold::leaf::connectivity $scratch/beta3 sram6t_edge]
    list [lsort [dict get $found ports]] [llength [dict get $found devices]]
} -result {{BL BLB VDD VSS WL} 6}

test leaf-edge-row-schematic {the edge row leaf holds the bitcell's four nmos devices, all held off at ground} -body {
    set text [mold::schematic::sram6t_edge_row [size_of -beta 3]]
    list [regexp -all -inline -line {^\.subckt .*$} $text] [lsort [regexp -all -inline -line {^X\w+ \S+ \S+ \S+ \S+ \S+ w=\S+ l=\S+} $text]]
} -result {{{.subckt sram6t_edge_row BL BLB VDD VSS}} {{XPDL VSS VSS VSS VSS sg13_lv_nmos w=0.45u l=0.13u} {XPDR VSS VSS VSS VSS sg13_lv_nmos w=0.45u l=0.13u} {XPGL VSS VSS BL VSS sg13_lv_nmos w=0.15u l=0.13u} {XPGR VSS VSS BLB VSS sg13_lv_nmos w=0.15u l=0.13u}}}

# Magic names the drain and source of a device in either order, so each
# device is given with its other terminals sorted.
test leaf-edge-row-extracted {the extracted edge row leaf has the ports of its schematic and four devices at ground} -body {
    set found [mold::leaf::connectivity $scratch/beta3 sram6t_edge_row]
    set devices [lmap line [dict get $found devices] {
        regexp {^\S+ (\S+) (\S+) (\S+) (\S+) (\S+) .* w=(\S+) l=(\S+)$} $line -> drain gate source body model width length
        list $model $gate [lsort [list $drain $source]] $body $width $length
    }]
    list [lsort [dict get $found ports]] [lsort $devices]
} -result {{BL BLB VDD VSS} {{sg13_lv_nmos VSS {BL VSS} VSS 0.15u 0.13u} {sg13_lv_nmos VSS {BLB VSS} VSS 0.15u 0.13u} {sg13_lv_nmos VSS {VSS VSS} VSS 0.45u 0.13u} {sg13_lv_nmos VSS {VSS VSS} VSS 0.45u 0.13u}}}

# The box is read from each .mag in magic's units of 5 nm and set beside
# the plan's width and n-well edge.
test leaf-edge-row-size {the edge row leaf is as wide as the bitcell and as tall as the bitcell's n-well edge} -body {
    set boxes {}
    foreach cell {sram6t_bitcell sram6t_edge_row} {
        regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} [mold::files::read $scratch/beta3/mag/$cell.mag] -> width height
        dict set boxes $cell [list $width $height]
    }
    array set plan [mold::leaf::drawing bitcell_plan [size_of -beta 3]]
    list [lindex [dict get $boxes sram6t_bitcell] 0] [dict get $boxes sram6t_edge_row] \
        [expr {round($plan(nwell_bottom) / 0.005)}] [file isfile $scratch/beta3/gds/sram6t_edge_row.gds] \
        [file isfile $scratch/beta3/cells/sram6t_edge_row.spice]
} -result {448 {448 377} 377 1 1}

# signoff's LVS refuses a cell whose schematic holds no device, so the strap
# is held to its extraction here: both supplies reach their ports apart and
# nothing but wiring is drawn.
test leaf-strap-extracted {the extracted strap has its two supplies apart and no device} -body {
    set found [mold::leaf::connectivity $scratch/beta3 sram6t_strap]
    list [lsort [dict get $found ports]] [dict get $found devices]
} -result {{VDD VSS} {}}

test leaf-strap-shorted {a strap with its supplies shorted shows one port} -body {
    set build $scratch/shorted
    file mkdir $build/mag
    set text [mold::files::read $scratch/beta3/mag/sram6t_strap.mag]
    mold::files::write $build/mag/sram6t_strap.mag [string map {"<< metal2 >>" "<< metal2 >>\nrect 0 0 448 4"} $text]
    llength [dict get [mold::leaf::connectivity $build sram6t_strap] ports]
} -result 1

cleanupTests
