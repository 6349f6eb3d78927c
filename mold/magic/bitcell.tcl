# Sourced by magic after mold/magic/common.tcl. The size dictionary holds
# pg, pd, pu and length in um. The bitcell and the edge leaf share the plan
# and everything drawn by draw_core, so that the edge has the bitcell's
# diffusion and poly.

proc bitcell_plan {size} {
    set l [dict get $size length]
    set wpg [dict get $size pg]
    set wpd [dict get $size pd]
    set wpu [dict get $size pu]

    # a gate narrower than a contacted diffusion needs 0.07 um of narrow
    # diffusion before the diffusion widens, hence 0.14 um beside it
    set q_side 0.15
    set vss_side 0.19

    set p(x_q) 0.525
    set p(x_pdl) [expr {$p(x_q) + $::contact / 2 + $q_side + $l / 2}]
    set p(x_vss) [expr {$p(x_pdl) + $l / 2 + $vss_side + $::contact / 2}]
    set p(x_pdr) [expr {$p(x_vss) + $::contact / 2 + $vss_side + $l / 2}]
    set p(x_qb) [expr {$p(x_pdr) + $l / 2 + $q_side + $::contact / 2}]

    # Columns abut unmirrored, and only the left side carries the word line
    # pad. The poly ends its end cap past the right diffusion and keeps the
    # poly space to the pad of the next cell, so that every cell's word line
    # poly is its own and an edge leaf beside it can tie its poly off.
    set p(poly_end) [expr {$p(x_qb) + $::diff_contacted / 2 + 0.18}]
    set p(width) [expr {$p(poly_end) + 0.18}]

    # Rows abut mirrored. At the lower edge the bit line contacts of two rows
    # meet in one diffusion, each contact 0.09 um and each via 0.11 um in
    # from the edge, half the contact and via spaces.
    set p(bl_contact) [expr {0.09 + $::contact / 2}]
    set p(bl_top) [expr {$p(bl_contact) + $::contact / 2 + 0.07}]
    set p(bl_via) 0.21

    # word line gate, pad and via stack above the bit line contact
    set p(y_pc) 0.575
    set p(y_wl) [expr {$p(y_pc) - $l / 2}]

    # The substrate tie sits half the diffusion space from the lower edge,
    # so that the ties of two mirrored rows keep that space.
    set p(tie_bottom) 0.105
    set p(tie_top) [expr {$p(y_wl) - 0.07}]
    set p(tie_half) 0.20

    # pull-down strip; its gate ends clear the word line poly
    set p(n_bottom) [expr {$p(y_wl) + $l + 0.18 + 0.18}]
    set p(n_top) [expr {$p(n_bottom) + max($::diff_contacted, $wpd)}]

    # two cross-coupling tracks between the strips
    set p(y1) [expr {$p(n_top) + 0.14}]
    set p(y2) [expr {$p(y1) + $::contact + 0.18}]
    set p(p_bottom) [expr {$p(y2) + $::contact + 0.14}]
    set p(p_top) [expr {$p(p_bottom) + max($::diff_contacted, $wpu)}]

    # n-well tie above the pull-up strip
    set p(tap_bottom) [expr {$p(p_top) + 0.33}]
    set p(tap_top) [expr {$p(tap_bottom) + $::diff_contacted}]
    set p(height) [expr {$p(tap_top) + 0.24}]
    set p(nwell_bottom) [expr {$p(p_bottom) - 0.31}]

    foreach key [array names p] {
        set p($key) [snap $p($key)]
    }
    return [array get p]
}

# Diffusion, poly, contacts, wells, the first metal and the bit line and
# ground lines, common to the bitcell and the edge leaf.
proc draw_core {size} {
    array set p [bitcell_plan $size]
    set l [dict get $size length]
    set half [expr {$l / 2}]
    set wpg [dict get $size pg]
    set wpd [dict get $size pd]
    set wpu [dict get $size pu]
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set width $p(width)
    set height $p(height)

    # access legs, bit line contact below, narrow gate, storage node above
    foreach x [list $p(x_q) $p(x_qb)] side {1 -1} {
        set outer [expr {$x - $side * $d}]
        set inner [expr {$outer + $side * $wpg}]
        rect ndiff [expr {$x - $d}] 0 [expr {$x + $d}] $p(bl_top)
        rect ndiff $outer $p(bl_top) $inner $p(n_bottom)
        rect ndc [expr {$x - $c}] [expr {$p(bl_contact) - $c}] [expr {$x + $c}] [expr {$p(bl_contact) + $c}]
    }

    # pull-down strip
    set left [expr {$p(x_q) - $d}]
    set right [expr {$p(x_qb) + $d}]
    strip ndiff $left $right $p(n_bottom) $wpd [list $p(x_pdl) $p(x_pdr)] $half
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        set y [expr {$p(n_bottom) + $d}]
        rect ndc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }

    # pull-up strip, gates at its lower edge
    strip pdiff $left $right $p(p_bottom) $wpu [list $p(x_pdl) $p(x_pdr)] $half
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        set y [expr {$p(p_bottom) + $d}]
        rect pdc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }

    # substrate tie under the ground contact
    # The tie is wider than a contact needs, for the diffusion area. A mask
    # hint widens the implant to the lower edge, where it meets the implant
    # of the mirrored row.
    set tie_contact [expr {$p(tie_bottom) + 0.07 + $c}]
    rect psd [expr {$p(x_vss) - $p(tie_half)}] $p(tie_bottom) [expr {$p(x_vss) + $p(tie_half)}] $p(tie_top)
    rect psc [expr {$p(x_vss) - $c}] [expr {$tie_contact - $c}] [expr {$p(x_vss) + $c}] [expr {$tie_contact + $c}]
    set implant [expr {$p(x_vss) - $p(x_q) - $d - 0.18}]
    set hint [list [expr {$p(x_vss) - $implant}] 0 [expr {$p(x_vss) + $implant}] $p(tie_top)]
    property MASKHINTS_PSD [join [lmap value $hint {format %.3f [snap $value]}]]

    # n-well and its tie along the top
    rect nwell 0 $p(nwell_bottom) $width $height
    rect nsd $left $p(tap_bottom) $right $p(tap_top)
    set y [expr {$p(tap_bottom) + $d}]
    rect nsc [expr {$p(x_vss) - $c}] [expr {$y - $c}] [expr {$p(x_vss) + $c}] [expr {$y + $c}]

    # word line poly with a contacted pad at its left end
    rect poly 0 $p(y_wl) $p(poly_end) [expr {$p(y_wl) + $l}]
    set pad [expr {$p(x_q) - 0.37}]
    rect poly 0 [expr {$p(y_pc) - 0.15}] [expr {$pad + 0.15}] [expr {$p(y_pc) + 0.15}]
    rect pc [expr {$pad - $c}] [expr {$p(y_pc) - $c}] [expr {$pad + $c}] [expr {$p(y_pc) + $c}]

    # The pad's metal1 encloses the contact only above and below, to keep
    # clear of the bit line pad, and is taller for the metal1 area.
    set x [expr {$p(x_q) - 0.42}]
    rect m1 [expr {$x - 0.105}] [expr {$p(y_pc) - 0.145}] [expr {$pad + $c}] [expr {$p(y_pc) + 0.245}]

    # inverter gates, pull-down to pull-up
    set bottom [expr {$p(n_bottom) - 0.18}]
    set top [expr {$p(p_bottom) + $wpu + 0.18}]
    foreach x [list $p(x_pdl) $p(x_pdr)] {
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }

    # cross-coupling pads, offset inward to clear the storage node columns
    set x1 [expr {$p(x_pdr) - 0.095}]
    set x2 [expr {$p(x_pdl) + 0.095}]
    foreach x [list $x1 $x2] y [list $p(y1) $p(y2)] {
        rect poly [expr {$x - 0.15}] [expr {$y - 0.07}] [expr {$x + 0.15}] [expr {$y + 0.23}]
        rect pc [expr {$x - $c}] $y [expr {$x + $c}] [expr {$y + $::contact}]
    }

    # storage node columns and cross-coupling wires
    set n_contact [expr {$p(n_bottom) + $d}]
    set p_contact [expr {$p(p_bottom) + $d}]
    foreach x [list $p(x_q) $p(x_qb)] {
        rect m1 [expr {$x - $c}] [expr {$n_contact - $c - 0.05}] [expr {$x + $c}] [expr {$p_contact + $c + 0.05}]
    }
    rect m1 [expr {$p(x_q) - $c}] $p(y1) [expr {$x1 + $c + 0.05}] [expr {$p(y1) + $::contact}]
    rect m1 [expr {$x2 - $c - 0.05}] $p(y2) [expr {$p(x_qb) + $c}] [expr {$p(y2) + $::contact}]

    # ground column from the substrate tie to the pull-down sources
    set x $p(x_vss)
    rect m1 [expr {$x - 0.105}] [expr {$tie_contact - $c - 0.05}] [expr {$x + 0.105}] [expr {$n_contact + $c}]
    rect m1 [expr {$x - $c - 0.05}] [expr {$n_contact - $c}] [expr {$x + $c + 0.05}] [expr {$n_contact + $c}]
    rect v1 [expr {$x - 0.1}] [expr {$p(y_pc) - 0.1}] [expr {$x + 0.1}] [expr {$p(y_pc) + 0.1}]

    # supply rail over the n-well tie, fed down to the pull-up sources
    set tap_contact [expr {$p(tap_bottom) + $d}]
    rect m1 0 [expr {$tap_contact - $c}] $width [expr {$tap_contact + $c}]
    rect m1 [expr {$x - $c - 0.05}] [expr {$p_contact - $c}] [expr {$x + $c + 0.05}] [expr {$p_contact + $c}]
    rect m1 [expr {$x - $c}] [expr {$p_contact - $c}] [expr {$x + $c}] [expr {$tap_contact + $c}]

    # bit line contacts up to metal2
    foreach x [list $p(x_q) $p(x_qb)] side {1 -1} {
        set far [expr {$x + $side * 0.245}]
        rect m1 [expr {min($x - $side * 0.105, $far)}] 0 [expr {max($x - $side * 0.105, $far)}] [expr {$p(bl_via) + 0.15}]
        rect v1 [expr {$x - 0.1}] [expr {$p(bl_via) - 0.1}] [expr {$x + 0.1}] [expr {$p(bl_via) + 0.1}]
    }

    # word line on metal3 across the cell
    rect m3 0 [expr {$p(y_pc) + 0.31}] $width [expr {$p(y_pc) + 0.60}]

    # vertical lines on metal2
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $height
    }

    property FIXED_BBOX [list 0 0 $width $height]
    return [array get p]
}

proc draw_bitcell {size} {
    array set p [draw_core $size]
    set width $p(width)
    set height $p(height)

    # word line pad up to metal3
    set x [expr {$p(x_q) - 0.42}]
    rect v1 [expr {$x - 0.1}] [expr {$p(y_pc) - 0.1}] [expr {$x + 0.1}] [expr {$p(y_pc) + 0.1}]
    rect m2 [expr {$x - 0.105}] [expr {$p(y_pc) - 0.145}] [expr {$x + 0.105}] [expr {$p(y_pc) + 0.60}]
    rect v2 [expr {$x - 0.1}] [expr {$p(y_pc) + 0.355}] [expr {$x + 0.1}] [expr {$p(y_pc) + 0.555}]

    # pins and probed nodes
    set tap_contact [expr {$p(tap_bottom) + $::diff_contacted / 2}]
    pin WL m3 [expr {$width / 2}] [expr {$p(y_pc) + 0.455}]
    pin BL m2 $p(x_q) [expr {$height / 2}]
    pin BLB m2 $p(x_qb) [expr {$height / 2}]
    pin VSS m2 $p(x_vss) [expr {$height / 2}]
    pin VDD m1 [expr {$width / 2 - 0.4}] $tap_contact
    node Q m1 $p(x_q) [expr {($p(y1) + $p(y2)) / 2 + 0.08}]
    node QB m1 $p(x_qb) [expr {($p(y1) + $p(y2)) / 2 + 0.08}]
    return [list $width $height]
}
