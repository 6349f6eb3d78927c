namespace eval mold::tile {
    # the most bitcell rows between two strap rows
    variable strap_pitch 8

    # LU.b of the kit: the farthest N+ area outside a well from a substrate
    # tie, in um
    variable latch_up_reach 20.0

    # magic's internal unit in um, as the leaves are written
    variable grid 0.005

    variable leaves {sram6t_bitcell sram6t_edge sram6t_strap}

    # the kit's standard-cell site, on whose grid the LEF size lies
    variable site CoreSite
}

# A count of rows or columns within the range that mold tile builds.
proc mold::tile::count {option text} {
    set row [dict get [mold::options::table tile] $option]
    mold::options::check $option $row $text
    return [scan $text %d]
}

# The array's name: a column for one column, else an array, square or not.
proc mold::tile::name {rows columns} {
    if {$columns == 1} {
        return sram6t_col$rows
    } elseif {$rows == $columns} {
        return sram6t_array$rows
    }
    return sram6t_array${rows}x$columns
}

# The rows of leaves from the bottom, each {kind orientation row}. The rows
# of bitcells come in groups of at most the strap pitch, each between two
# rows of edge leaves, and a strap row lies below, between and above the
# groups. A bitcell row is mirrored every other row, so that two rows share
# the bit line contacts at one side and the n-well at the other. Every edge
# row turns its bit line side to the group and its n-well side to the strap.
proc mold::tile::plan {rows {pitch ""}} {
    variable strap_pitch
    if {$pitch eq ""} {
        set pitch $strap_pitch
    }
    if {$rows % 2} {
        error "-rows: $rows is odd; rows come in mirrored pairs"
    }
    set plan [list {strap R0 -}]
    set row 0
    while {$row < $rows} {
        set size [expr {min($pitch, $rows - $row)}]
        lappend plan {edge MX -}
        for {set index 0} {$index < $size} {incr index} {
            lappend plan [list bitcell [expr {$index % 2 ? "MX" : "R0"}] $row]
            incr row
        }
        lappend plan {edge R0 -} {strap R0 -}
    }
    return $plan
}

# Width, height and labels of a leaf from its .mag, in magic's units.
proc mold::tile::leaf {path} {
    if {![file isfile $path]} {
        error "the leaf $path is missing; run mold leaf first"
    }
    set text [mold::files::read $path]
    if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> width height]} {
        error "$path gives no FIXED_BBOX from the origin"
    }
    set labels {}
    foreach {line layer x y name} [regexp -all -inline -line {^rlabel (\S+) ([0-9-]+) ([0-9-]+) \S+ \S+ \S+ (\S+)$} $text] {
        dict set labels $name [list $layer $x $y]
    }

    # lowest and highest edge of the substrate tie diffusion
    set tie {}
    if {[regexp {<< psubdiff >>\n((?:rect [^\n]*\n)+)} $text -> rects]} {
        set edges {}
        foreach {all bottom top} [regexp -all -inline -line {^rect -?[0-9]+ (-?[0-9]+) -?[0-9]+ (-?[0-9]+)$} $rects] {
            lappend edges $bottom $top
        }
        set tie [list [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges]]
    }
    return [dict create width $width height $height labels $labels tie $tie]
}

# The leaf rows of the plan with the y of their lower edges, and the array's
# height, in magic's units.
proc mold::tile::stack {plan heights} {
    set y 0
    set placed {}
    foreach entry $plan {
        lassign $entry kind orientation row
        lappend placed [list $kind $orientation $row $y]
        incr y [dict get $heights $kind]
    }
    return [list $placed $y]
}

# The LU.b reckoning on the strap ties alone, in um: the ties of the
# bitcells and edge leaves are left out. N+ lies at most half the distance
# between the facing edges of two strap ties from one of them, and the
# largest such half over the array is returned. The tie is given by its
# lower and upper edge within the strap row.
proc mold::tile::reach {plan heights tie} {
    variable grid
    set strap [dict get $heights strap]
    lassign $tie low high
    set span 0
    set largest 0
    foreach entry [lrange $plan 1 end] {
        set kind [lindex $entry 0]
        if {$kind eq "strap"} {
            set gap [expr {($strap - $high) + $span + $low}]
            set largest [expr {max($largest, $gap)}]
            set span 0
        } else {
            incr span [dict get $heights $kind]
        }
    }
    return [expr {$largest * $grid / 2.0}]
}

# The strap pitch of an array: the most rows, an even number up to the
# strap pitch, that keep the LU.b reckoning on the strap ties within reach.
# A tall bitcell gets straps more often.
proc mold::tile::pitch {rows heights tie} {
    variable strap_pitch
    variable latch_up_reach
    for {set pitch $strap_pitch} {$pitch >= 2} {incr pitch -2} {
        set reach [reach [plan $rows $pitch] $heights $tie]
        if {$reach <= $latch_up_reach} {
            return $pitch
        }
    }
    error [format "N+ lies up to %.2f um from a strap tie at a strap pitch of 2 rows, beyond LU.b's %.1f um; this bitcell is too tall to tile" \
        $reach $latch_up_reach]
}

# The array's ports in the order of every view.
proc mold::tile::ports {rows columns} {
    set ports {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend ports BL$column BLB$column
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend ports WL$row
    }
    return [concat $ports VDD VSS]
}

# The array's netlist: the LVS reference, typed out from the placement.
proc mold::tile::netlist {name plan rows columns} {
    set ports [ports $rows $columns]
    set lines [list \
        "* $name, generated by mold tile for $rows x $columns bitcells; do not edit" \
        "* The edge columns have bit lines of their own, which only the dummy cells touch." \
        ".subckt $name [join $ports]"]
    set index 0
    foreach entry $plan {
        lassign $entry kind orientation row
        for {set column -1} {$column <= $columns} {incr column} {
            set edge_column [expr {$column < 0 || $column == $columns}]
            if {$edge_column} {
                set side [expr {$column < 0 ? "LEFT" : "RIGHT"}]
                set bitlines [list DUMMY_BL_$side DUMMY_BLB_$side]
            } else {
                set bitlines [list BL$column BLB$column]
            }
            set at [expr {$column + 1}]
            if {$kind eq "strap"} {
                lappend lines "Xstrap_${index}_$at VDD VSS sram6t_strap"
            } elseif {$kind eq "bitcell" && !$edge_column} {
                lappend lines "Xbit_${row}_$column [join $bitlines] WL$row VDD VSS sram6t_bitcell"
            } else {
                # An edge leaf ends a bitcell row on its word line; the edge
                # rows have their word line strip tied to ground.
                set word_line [expr {$kind eq "bitcell" ? "WL$row" : "VSS"}]
                lappend lines "Xedge_${index}_$at [join $bitlines] $word_line VDD VSS sram6t_edge"
            }
        }
        incr index
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# A via from metal2 to metal3 centred on x and y, 0.20 um square as the
# one on the bitcell's word line pad.
proc mold::tile::via2 {x y} {
    variable grid
    set half [expr {round(0.10 / $grid)}]
    return "rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]"
}

# The array's .mag: the leaves placed by their boxes, the labels of the
# ports over the leaves' own and of each bitcell's QB, and the vias that tie
# the word line strip of each edge row to ground, in the top cell.
proc mold::tile::layout {placed leaves columns} {
    variable grid
    set bitcell [dict get $leaves sram6t_bitcell]
    set edge [dict get $leaves sram6t_edge]
    set strap [dict get $leaves sram6t_strap]
    set width [dict get $bitcell width]
    set lines [list magic "tech ihp-sg13g2" "magscale 1 2" "timestamp 0"]
    set labels {}
    set inner {}
    set ties {}
    set bars {}
    set index 0
    foreach entry $placed {
        lassign $entry kind orientation row y
        set height [dict get [dict get $leaves sram6t_$kind] height]
        for {set at 0} {$at < $columns + 2} {incr at} {
            set cell sram6t_$kind
            if {$kind eq "bitcell" && ($at == 0 || $at == $columns + 1)} {
                set cell sram6t_edge
            }
            set x [expr {$at * $width}]
            if {$orientation eq "MX"} {
                set transform "1 0 $x 0 -1 [expr {$y + $height}]"
            } else {
                set transform "1 0 $x 0 1 $y"
            }
            lappend lines "use $cell [string range $cell 7 end]_${index}_$at" "timestamp 0" "transform $transform" \
                "box 0 0 $width $height"
        }

        # An edge row carries the word line strip on metal3 with no word line
        # to drive it, so each of its leaves ties the strip to its ground line
        # on metal2 where the two cross. The bitcell's word line label marks
        # the middle of the strip.
        if {$kind eq "edge"} {
            set strip_y [lindex [dict get $bitcell labels WL] 2]
            if {$orientation eq "MX"} {
                set strip_y [expr {$height - $strip_y}]
            }
            set ground_x [lindex [dict get $edge labels VSS] 1]
            for {set at 0} {$at < $columns + 2} {incr at} {
                lappend ties [via2 [expr {$at * $width + $ground_x}] [expr {$y + $strip_y}]]
            }

            # The word line poly of an edge row runs through its leaves, so
            # a metal1 bar from each leaf's poly pad, which the leaf's WL
            # label marks, to its ground column ties the poly to ground. The
            # bar lies a contact's height above the pad's centre, where it
            # keeps the metal1 space to the bit line pads below.
            set pad_y [lindex [dict get $edge labels WL] 2]
            set bar [list $pad_y [expr {$pad_y + round(0.16 / $grid)}]]
            if {$orientation eq "MX"} {
                set bar [lmap value [lreverse $bar] {expr {$height - $value}}]
            }
            for {set at 0} {$at < $columns + 2} {incr at} {
                lappend bars "rect [expr {$at * $width}] [expr {$y + [lindex $bar 0]}] [expr {$at * $width + $ground_x}] [expr {$y + [lindex $bar 1]}]"
            }
        }

        # word line on metal3 over the left edge leaf, bit lines and supplies
        # on metal2 over the lowest strap
        if {$kind eq "bitcell"} {
            lassign [dict get $bitcell labels WL] layer label_x label_y
            if {$orientation eq "MX"} {
                set label_y [expr {$height - $label_y}]
            }
            lappend labels [list WL$row $layer $label_x [expr {$y + $label_y}] signal]

            # A bench reads each cell's state from QB by this name. The
            # label keeps the name where the layout no longer matches the
            # schematic, as under a planted short of Q to the bit line.
            lassign [dict get $bitcell labels QB] layer label_x label_y
            if {$orientation eq "MX"} {
                set label_y [expr {$height - $label_y}]
            }
            for {set column 0} {$column < $columns} {incr column} {
                lappend inner [list xbit_${row}_${column}_qb $layer [expr {($column + 1) * $width + $label_x}] \
                    [expr {$y + $label_y}]]
            }
        }
        if {$index == 0} {
            for {set column 0} {$column < $columns} {incr column} {
                foreach pin {BL BLB} {
                    lassign [dict get $bitcell labels $pin] layer label_x
                    lappend labels [list $pin$column $layer [expr {($column + 1) * $width + $label_x}] \
                        [expr {$height / 2}] signal]
                }
            }
            # The supplies are labelled on their metal2 lines below the
            # strap's vias, since the strap's own VSS label sits on a via
            # and its LEF pin would be that via alone.
            foreach pin {VDD VSS} use {power ground} {
                set label_x [lindex [dict get $strap labels $pin] 1]
                lappend labels [list $pin metal2 $label_x [expr {$height / 4}] $use]
            }
        }
        incr index
    }

    # magic reads the paint and the labels before the uses
    set text [concat [list "<< metal1 >>"] $bars [list "<< via2 >>"] $ties [list "<< labels >>"]]
    set number 0
    foreach label $labels {
        lassign $label name layer x y use
        lappend text "rlabel $layer $x $y $x $y 0 $name" "port [incr number] nsew $use default"
    }
    foreach label $inner {
        lassign $label name layer x y
        lappend text "rlabel $layer $x $y $x $y 0 $name"
    }
    set header [lrange $lines 0 3]
    return [join [concat $header $text [lrange $lines 4 end] [list "<< end >>"]] \n]\n
}

# The width and height in um of the kit's standard-cell site, from its LEF.
proc mold::tile::site_size {} {
    variable site
    set path [file join [mold::ngspice::kit_root] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    if {![file isfile $path]} {
        error "the kit's standard-cell LEF $path is missing"
    }
    set text [mold::files::read $path]
    if {![regexp -line -indices "^SITE\\s+$site\\s*\$" $text start]
        || ![regexp -line -indices -start [lindex $start 1] "^END\\s+$site\\s*\$" $text end]
        || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text [lindex $start 1] [lindex $end 0]] -> width height]} {
        error "$path gives no size for the site $site"
    }
    return [list $width $height]
}

# The LEF size in um: the drawn size rounded up to whole sites, so that the
# block takes whole rows and columns of sites beside standard cells.
proc mold::tile::lef_size {width height site} {
    variable grid
    lassign $site site_width site_height
    set size {}
    foreach drawn [list $width $height] step [list $site_width $site_height] {
        set steps [expr {round($step / $grid)}]
        set units [expr {round($drawn / $grid)}]
        lappend size [format %.3f [expr {(($units + $steps - 1) / $steps) * $steps * $grid}]]
    }
    return $size
}

# Magic's LEF of the array, with the size checked against the one asked
# for and a pin for every port. OpenROAD warns that NOWIREEXTENSIONATPIN
# is obsolete since LEF 5.6, which magic still writes, so it is dropped.
proc mold::tile::lef {path size ports} {
    if {![file isfile $path]} {
        error "magic wrote no LEF $path"
    }
    set text [mold::files::read $path]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || [list $width $height] ne $size} {
        error "the LEF $path does not give the block's size of [join $size { by }] um"
    }
    foreach port $ports {
        if {![regexp -line "^\\s*PIN $port\$" $text]} {
            error "the LEF $path has no pin $port"
        }
    }
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^\s*NOWIREEXTENSIONATPIN\y}]
    return [join $kept \n]
}

# The array's GDS and LEF, written by magic from the .mag in the folder
# and the leaves' GDS. The LEF's box is set after the GDS is written, so
# that only the LEF takes the size on the site grid.
proc mold::tile::write {folder name build found gds size} {
    variable leaves
    variable grid

    # Every leaf must come out of its GDS with the size of its .mag, or magic
    # would tile an empty cell of that name.
    set script [list {proc differs {box expected} {
        if {[llength $box] != 4} {return 1}
        foreach value $box other $expected {
            if {abs($value - $other) > 1e-6} {return 1}
        }
        return 0
    }}]
    foreach cell $leaves {
        lappend script "gds read [file join $build gds $cell.gds]"
    }
    foreach cell $leaves {
        set box [lmap value [list 0 0 [dict get $found $cell width] [dict get $found $cell height]] {
            expr {$value * $grid}
        }]
        lappend script "if {\[lsearch \[cellname list allcells\] $cell\] < 0} {puts \"leaf missing $cell\"; quit -noprompt}" \
            "load $cell" \
            "if {\[differs \[property FIXED_BBOX\] {$box}\]} {puts \"leaf size $cell \[property FIXED_BBOX\]\"; quit -noprompt}"
    }
    lappend script "load $name" "select top cell" "gds write $gds" \
        "property FIXED_BBOX {0 0 $size}" "lef write [file join $folder $name.lef] -hide" \
        "puts \"tile written\"" "quit -noprompt"
    mold::files::write [file join $folder write.tcl] [join $script \n]\n
    set log [file join $folder write.log]
    file delete [file join $folder $name.lef]
    set text [mold::leaf::magic $folder write.tcl $log]
    if {![regexp {tile written} $text] || ![file isfile $gds]} {
        if {[regexp -line {^leaf missing (\S+)} $text -> cell]} {
            error "magic read no cell $cell from [file join $build gds $cell.gds]; see $log"
        }
        if {[regexp -line {^leaf size (\S+) (.*)$} $text -> cell box]} {
            error "$cell has the box {$box} um in its GDS, not that of its .mag; draw the leaves again with mold leaf"
        }
        error "magic did not write $gds; see $log"
    }
}

proc mold::tile {args} {
    variable tile::leaves
    set options [mold::options::parse tile $args]
    if {[dict get $options -cell] ne "sram6t"} {
        error "-cell: [dict get $options -cell] has no leaves yet; mold tile tiles sram6t"
    }
    set rows [tile::count -rows [dict get $options -rows]]
    set columns [tile::count -cols [dict get $options -cols]]
    set plan [tile::plan $rows]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name [tile::name $rows $columns]
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name in $leaves} {
        error "-name: '$name' is not a name for an array; use lower-case letters, digits and underscores, and no leaf's name"
    }
    set build [file normalize [dict get $options -build]]

    # views of the array
    set views [dict create \
        gds [file join $build gds $name.gds] \
        netlist [file join $build cells $name.spice] \
        lef [file join $build lef $name.lef] \
        verilog [file join $build verilog $name.v]]

    # leaves as mold leaf wrote them
    set found {}
    set heights {}
    foreach cell $leaves {
        set leaf_gds [file join $build gds $cell.gds]
        if {![file isfile $leaf_gds]} {
            error "the leaf GDS $leaf_gds is missing; run mold leaf first"
        }
        dict set found $cell [tile::leaf [file join $build mag $cell.mag]]
        dict set heights [string range $cell 7 end] [dict get $found $cell height]
    }
    foreach cell [lrange $leaves 1 end] {
        if {[dict get $found $cell width] != [dict get $found sram6t_bitcell width]} {
            error "$cell is not as wide as sram6t_bitcell; draw the leaves again with mold leaf"
        }
    }
    if {[dict get $found sram6t_edge height] != [dict get $found sram6t_bitcell height]} {
        error "sram6t_edge is not as tall as sram6t_bitcell; draw the leaves again with mold leaf"
    }

    # latch-up reach on the strap ties alone
    set tie [dict get $found sram6t_strap tie]
    if {$tie eq ""} {
        error "sram6t_strap has no substrate tie in [file join $build mag sram6t_strap.mag]"
    }
    set plan [tile::plan $rows [tile::pitch $rows $heights $tie]]
    set reach [tile::reach $plan $heights $tie]

    # layout and LEF through magic, then the netlist and the model
    lassign [tile::stack $plan $heights] placed height
    set width [expr {($columns + 2) * [dict get $found sram6t_bitcell width]}]
    set size [tile::lef_size [expr {$width * $tile::grid}] [expr {$height * $tile::grid}] [tile::site_size]]

    # Every view is written into a temporary folder and renamed into place
    # once all are complete, so that a run that fails or is killed leaves
    # the array of an earlier run of this name as it was. The four views
    # wait in the folder's views/ under their own names, and the folder
    # becomes build/tile/NAME.
    set folder [file join $build tile $name]
    set work $folder.new
    set waiting [file join $work views]
    file delete -force $work
    file mkdir $waiting {*}[lmap view [dict values $views] {file dirname $view}]
    mold::files::write [file join $work $name.mag] [tile::layout $placed $found $columns]
    try {
        tile::write $work $name $build $found [file join $waiting $name.gds] $size
        set ports [tile::ports $rows $columns]
        mold::files::write [file join $waiting $name.lef] [tile::lef [file join $work $name.lef] $size $ports]
        mold::files::write [file join $waiting $name.spice] [tile::netlist $name $plan $rows $columns]
        mold::files::write [file join $waiting $name.v] [mold::verilog::array $name $rows $columns]
    } on error {message options} {
        # The magic script and its log, which the message names, stay.
        file delete -force $waiting {*}[glob -nocomplain -directory $work $name.*]
        return -options $options $message
    }

    # the complete array in place of the earlier one
    dict for {view path} $views {
        file rename -force [file join $waiting [file tail $path]] $path
    }
    file delete $waiting

    # The reckoned reach goes beside the .mag, for rules/latchup.py to
    # hold the drawn strap ties to it.
    mold::files::write [file join $work strap_reach.txt] [format "%.4f\n" $reach]
    set earlier $folder.old
    file delete -force $earlier
    if {[file exists $folder]} {
        file rename $folder $earlier
    }
    file rename $work $folder
    file delete -force $earlier

    set width_um [expr {$width * $tile::grid}]
    set height_um [expr {$height * $tile::grid}]
    set straps [llength [lsearch -all -index 0 $plan strap]]
    puts [format "%s: %d x %d bitcells, %s x %s um, %d strap rows, N+ at most %.2f um from a strap tie" \
        $name $rows $columns [mold::units::format_um $width_um] [mold::units::format_um $height_um] $straps $reach]
    return $name
}
