# Sourced by magic after mold/magic/bitcell.tcl. The strap row has the
# bitcell's width and faces the n-well side of an edge leaf above and below.
# Each n-well band carries a tie under a supply strap, the middle a
# substrate tie under a ground strap. The bit lines and both supply lines
# of the edge leaf pass through on metal2.

proc strap_plan {size} {
    array set p [bitcell_plan $size]
    set tap $::diff_contacted
    set s(width) $p(width)
    set s(low_tap) $::rule(NW.e)
    set s(low_well) [expr {$s(low_tap) + $tap + $::rule(NW.e)}]
    set s(ground_tap) [expr {$s(low_well) + 0.31}]
    set s(high_well) [expr {$s(ground_tap) + $tap + 0.31}]
    set s(high_tap) [expr {$s(high_well) + $::rule(NW.e)}]
    set s(height) [expr {$s(high_tap) + $tap + $::rule(NW.e)}]
    foreach key {x_q x_vss x_qb} {
        set s($key) $p($key)
    }
    foreach key [array names s] {
        set s($key) [snap $s($key)]
    }
    return [array get s]
}

proc draw_strap {size} {
    array set s [strap_plan $size]
    set width $s(width)
    set height $s(height)
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set well_inset $::rule(NW.e)
    set inset 0.105

    # n-well bands with their ties and supply straps
    rect nwell 0 0 $width $s(low_well)
    rect nwell 0 $s(high_well) $width $height
    foreach bottom [list $s(low_tap) $s(high_tap)] {
        set y [expr {$bottom + $d}]
        rect nsd $well_inset $bottom [expr {$width - $well_inset}] [expr {$bottom + $::diff_contacted}]
        foreach x [list $s(x_q) $s(x_vss) $s(x_qb)] {
            rect nsc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
        rect m1 0 [expr {$y - 0.09}] $width [expr {$y + 0.09}]
        rect m1 0 [expr {$y - 0.15}] 0.255 [expr {$y + 0.15}]
        rect v1 0.005 [expr {$y - 0.1}] 0.205 [expr {$y + 0.1}]
    }

    # substrate tie under the ground strap
    # A mask hint takes the implant to both sides, where it meets the
    # implant of the next strap.
    set bottom $s(ground_tap)
    set y [expr {$bottom + $d}]
    rect psd $inset $bottom [expr {$width - $inset}] [expr {$bottom + $::diff_contacted}]
    foreach x [list $s(x_q) $s(x_qb)] {
        rect psc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    set hint [list 0 [expr {$bottom - 0.03}] $width [expr {$bottom + $::diff_contacted + 0.03}]]
    property MASKHINTS_PSD {*}[lmap value $hint {format %.3f [snap $value]}]
    rect m1 0 [expr {$y - 0.09}] $width [expr {$y + 0.09}]
    rect m1 [expr {$s(x_vss) - 0.105}] [expr {$y - 0.15}] [expr {$s(x_vss) + 0.105}] [expr {$y + 0.15}]
    rect v1 [expr {$s(x_vss) - 0.1}] [expr {$y - 0.1}] [expr {$s(x_vss) + 0.1}] [expr {$y + 0.1}]

    # lines on metal2 through the row
    rect m2 0 0 0.21 $height
    foreach x [list $s(x_q) $s(x_vss) $s(x_qb)] {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }

    pin VDD m2 0.105 [expr {$height / 2}]
    pin VSS m2 $s(x_vss) [expr {$height / 2}]
    property FIXED_BBOX [list 0 0 $width $height]
    return [list $width $height]
}
