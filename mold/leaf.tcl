namespace eval mold::leaf {}

namespace eval mold::leaf {
    # each leaf with the procedure of mold/magic that draws it
    variable leaves {
        sram6t_bitcell draw_bitcell
        sram6t_edge draw_edge
        sram6t_strap draw_strap
        sram6t_edge_row draw_edge_row
    }
}

proc mold::leaf {args} {
    variable leaf::leaves
    set given [mold::options::parse leaf $args]
    if {[dict get $given -cell] ne "sram6t"} {
        return [mold::leaf::schematic_only [dict get $given -cell] $given]
    }
    mold::sizing::check_wread sram6t [dict get $given -wread]
    set kits [mold::options::bounds [dict get [mold::options::table leaf] -kit]]
    if {[dict get $given -kit] ni $kits} {
        error "-kit: '[dict get $given -kit]' is not a kit that mold draws for; it draws for [join $kits {, }]"
    }
    set options [dict merge $given [mold::sizing::resolve [dict filter $given key -beta -pu -wpg -l -chosen]]]
    set size [mold::sizing::size $options]
    set build [file normalize [dict get $options -build]]
    foreach folder {mag gds cells} {
        file mkdir [file join $build $folder]
    }

    # Every view is made in a staging folder and moved into place only when
    # every leaf is clean in magic's check, so that a failed sizing
    # leaves the earlier clean views as they were.
    set staging [file join $build leaf.new]
    file delete -force $staging
    file mkdir $staging
    foreach {cell draw} $leaves {
        mold::files::write [file join $staging $cell.spice] [mold::schematic::$cell $size]
    }
    set failures {}
    set extents {}
    foreach {cell draw} $leaves {
        if {[catch {mold::leaf::draw $cell $draw $size $build $staging} message]} {
            lappend failures $message
        } else {
            lappend extents $cell $message
        }
    }
    if {[llength $failures]} {
        file delete -force $staging
        error [join $failures "\n"]
    }
    foreach {cell draw} $leaves {
        foreach {name folder} [list $cell.mag mag $cell.gds gds $cell.spice cells] {
            file rename -force [file join $staging $name] [file join $build $folder $name]
        }
    }
    file delete -force $staging
    foreach {cell extent} $extents {
        lassign $extent width height
        puts "$cell: [mold::units::format_um $width] x [mold::units::format_um $height] um"
    }
    puts "sizing: beta [mold::format::number [dict get $size beta]], pg [mold::units::format_um [dict get $size pg]] um, pd [mold::units::format_um [dict get $size pd]] um, pu [mold::units::format_um [dict get $size pu]] um, l [mold::units::format_um [dict get $size length]] um"
    return $size
}

# A cell without leaves yet gets its bitcell schematic alone, which the
# benches of its configuration simulate.
proc mold::leaf::schematic_only {cell given} {
    set names [concat [mold::cells::get $cell sizing] -chosen]
    set options [mold::sizing::resolve [dict filter $given script {name value} {expr {$name in $names}}] $cell]
    set size [mold::sizing::size $options $cell]
    set path [file join [file normalize [dict get $given -build]] cells ${cell}_bitcell.spice]
    mold::files::write $path [[mold::cells::get $cell writer] $size]
    puts "${cell}_bitcell: schematic only in $path; the $cell leaves are not drawn yet"
    return $size
}

# Magic in batch mode with the kit's start-up file, running a script in
# its folder; the log's text is returned, and the caller judges it.
proc mold::leaf::magic {folder script log} {
    set root [mold::ngspice::kit_root]
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile [file join $root libs.tech magic ihp-sg13g2.magicrc] $script >& $log}
    cd $here
    return [expr {[file isfile $log] ? [mold::files::read $log] : ""}]
}

# One leaf drawn by magic into the staging folder, with its width and
# height in um. Any error in magic's rule check fails the leaf and removes
# its views. The script and the log stay in build/mag.
proc mold::leaf::draw {cell draw size build staging} {
    set script [file join $build mag $cell.tcl]
    mold::files::write $script [magic_script $cell $draw $size $staging]
    set log [file join $build mag $cell.log]
    set views [list [file join $staging $cell.mag] [file join $staging $cell.gds]]
    set text [magic $staging $script $log]
    if {![regexp {leaf drawn ([0-9.]+) ([0-9.]+) errors ([0-9]+)} $text -> width height errors]} {
        file delete {*}$views
        error "magic did not finish drawing $cell; see $log"
    }
    if {$errors != 0} {
        file delete {*}$views
        error "$cell has $errors errors in magic's rule check; see $log"
    }
    foreach view $views {
        if {![file isfile $view]} {
            error "magic wrote no $view; see $log"
        }
    }
    return [list $width $height]
}

proc mold::leaf::magic_script {cell draw size staging} {
    set library [file join $mold::root mold magic]
    return [join [list \
        "source [file join $library common.tcl]" \
        "source [file join $library bitcell.tcl]" \
        "source [file join $library edge.tcl]" \
        "source [file join $library strap.tcl]" \
        "source [file join $library edge_row.tcl]" \
        "drc off" \
        "cellname rename (UNNAMED) $cell" \
        "edit" \
        "set extent \[$draw [list [dict filter $size key pg pd pu length]]\]" \
        "drc on" \
        "drc check" \
        "drc catchup" \
        "set errors \[drc list count total\]" \
        "if {\$errors eq {}} {set errors 0}" \
        "select top cell" \
        "puts \[drc listall why\]" \
        "save $cell" \
        "gds write [file join $staging $cell.gds]" \
        "puts \"leaf drawn \[lindex \$extent 0\] \[lindex \$extent 1\] errors \$errors\"" \
        "quit -noprompt"] \n]\n
}

# A drawn leaf extracted by magic with its wiring capacitances into
# build/ext/CELL.spice, in magic's own order of ports.
proc mold::leaf::magic_extract {build cell} {
    set build [file normalize $build]
    set magic [file join $build mag $cell.mag]
    if {![file isfile $magic]} {
        error "$magic does not exist; run mold leaf first"
    }
    set folder [file join $build ext]
    file mkdir $folder
    set netlist [file join $folder $cell.spice]
    file delete $netlist
    set script [file join $folder $cell.tcl]
    mold::files::write $script [join [list \
        "path search [file join $build mag]" \
        "load $cell" \
        "select top cell" \
        "extract no resistance" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice cthresh 0" \
        "ext2spice subcircuit top on" \
        "ext2spice -o $netlist" \
        "puts \"extraction done\"" \
        "quit -noprompt"] \n]\n
    set log [file join $folder $cell.log]
    if {![regexp {extraction done} [magic $folder $script $log]] || ![file isfile $netlist]} {
        error "magic did not extract $cell; see $log"
    }
    return $netlist
}

# The ports and the devices of a leaf as magic extracts it. signoff's LVS
# refuses the strap row, whose schematic holds no device, so this stands in
# for it: the strap must show its two supplies apart and no device.
proc mold::leaf::connectivity {build cell} {
    set text [mold::files::read [magic_extract $build $cell]]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "the extraction of $cell holds no subcircuit $cell"
    }
    set devices [regexp -all -inline -line {^[XMRDQ]\S* .*$} $text]
    return [dict create ports [string toupper $ports] devices $devices]
}

# The drawn bitcell extracted into build/ext/sram6t_bitcell.spice, for
# benches that need the layout's loads outside signoff.
proc mold::leaf::extract {build} {
    set netlist [magic_extract $build sram6t_bitcell]

    # Magic orders the ports as it finds them; the benches connect them in
    # the schematic's order, so the ports are put in that order by name.
    set text [mold::files::read $netlist]
    set header {.subckt sram6t_bitcell BL BLB WL VDD VSS}
    if {![regexp -line {^\.subckt sram6t_bitcell (.*)$} $text line ports]
        || [lsort [string toupper $ports]] ne [lsort [lrange $header 2 end]]} {
        error "the extracted sram6t_bitcell has other ports than [lrange $header 2 end]; see $netlist"
    }
    set text [string map [list $line $header] $text]

    # The kit's models add estimated wiring capacitance unless pre_layout is
    # 0, which would count it twice beside the extracted capacitors.
    set lines {}
    foreach device [split $text \n] {
        if {[regexp {^X\S+ .* sg13_lv_[np]mos } $device]} {
            append device " pre_layout=0"
        }
        lappend lines $device
    }
    mold::files::write $netlist [join $lines \n]
    return $netlist
}

# A procedure of the Magic drawing code, run on a sizing in an interpreter
# of its own, so that the figures come from the code that draws the leaf.
proc mold::leaf::drawing {procedure size} {
    set library [file join $mold::root mold magic]
    set child [interp create]
    try {
        foreach part {common bitcell sram8t} {
            $child eval [list source [file join $library $part.tcl]]
        }
        return [$child eval [list $procedure [dict filter $size key pg pd pu length wread]]]
    } finally {
        interp delete $child
    }
}

# The drawn width and height of the bitcell in um, from the plan that the
# Magic script draws. The 8T has no leaf yet, and its size is the estimate
# of mold/magic/sram8t.tcl.
proc mold::leaf::extent {size} {
    if {[dict exists $size cell] && [dict get $size cell] eq "sram8t"} {
        return [drawing sram8t_estimate $size]
    }
    array set plan [drawing bitcell_plan $size]
    return [list $plan(width) $plan(height)]
}

# The slices of the bitcell's width and height, each {key size rule}.
proc mold::leaf::slices {size} {
    return [drawing bitcell_slices $size]
}
