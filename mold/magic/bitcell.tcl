# Sourced by magic after mold/magic/common.tcl. The size dictionary holds
# pg, pd, pu and length in um. The bitcell and the edge leaf share the plan
# and everything drawn by draw_core, so that the edge has the bitcell's
# diffusion and poly.

# The inner edge of the left access gate past the storage node column's
# centre: the leg is drawn from the outer edge of the contacted diffusion,
# and stops at its inner edge once PG is as wide as it.
proc access_inner {size} {
    return [expr {min([dict get $size pg], $::diff_contacted) - $::diff_contacted / 2}]
}

# The slices of the cell's width, each {key size rule what} with the key
# of the edge that the slice reaches, or an empty key where the edge is no
# position of the plan. Each size is a rule of the table in common.tcl, a
# sum of them, a device width or the length, or the larger of two such.
proc bitcell_width_slices {size} {
    set l [dict get $size length]
    set wpg [dict get $size pg]
    set c [expr {$::contact / 2}]
    set half_via [expr {$::via / 2}]
    set stack_half [expr {$half_via + $::rule(Mn.c)}]
    set pad_half [expr {$c + $::rule(Cnt.d)}]
    set contacted $::diff_contacted
    set d [expr {$contacted / 2}]

    # An access leg is the contacted diffusion wide at its bit line contact
    # and PG wide at its gate. A leg wider than the contact grows outward,
    # because its inner edge may come no nearer than Gat.d to the end cap of
    # the inverter gate, and the word line pad keeps Gat.d from its outer
    # edge.
    set reach [expr {max($wpg, $contacted)}]
    set inner [access_inner $size]
    set metal_reach [expr {2 * $stack_half + $::rule(Mn.a) / 2}]
    set poly_reach [expr {2 * $pad_half + $::rule(Gat.d) + $reach - $d}]

    # The ground column keeps three distances from each storage node
    # column: the poly pads' space, the gate and both contacts of a strip,
    # and the substrate tie's space to the access gate. A strip narrower
    # than a contact keeps the gate width for Gat.d past the gate, so its
    # contact sits Cnt.c further on.
    set narrow [expr {min([dict get $size pd], [dict get $size pu]) < $contacted}]
    set after_gate [expr {$narrow ? $::rule(Gat.d) + $::rule(Cnt.c) : $::rule(Cnt.f)}]
    set track [expr {2 * $c + $::rule(M1.b) + $::rule(M1.c1)}]
    set pads [expr {$pad_half + $::rule(Gat.b) / 2}]
    set gates [expr {$c + $::rule(Cnt.c) + $::rule(Gat.d) + $l + $after_gate + $c - $track}]
    set tie [expr {$inner + $::rule(pSD.j) + $::rule(pSD.c1) + $c + $::rule(Cnt.c) - $track}]
    set ground [snap_up [expr {max($pads, $gates, $tie)}]]
    set ground_rule "Cnt.a / 2 + Cnt.d + Gat.b / 2, or a strip's gate and contacts, or the substrate tie's pSD.j + pSD.c1 from the access gate"

    # Columns abut unmirrored, and only the left side carries the word line
    # stack. The cross-coupling tracks end a metal space from the storage
    # node columns, and their poly pads keep the poly space about the
    # ground column, so the cell is mirrored about it. The n-well encloses
    # the right diffusion by NW.c at the right edge, and the word line poly
    # runs to that edge, where it meets the pad of the next cell, so that
    # the poly of a row is one word line.
    return [list \
        [list stack $stack_half "via / 2 + Mn.c" "word line stack, left half of its metal2 pad"] \
        [list {} $stack_half "via / 2 + Mn.c" "word line stack, right half of its metal2 pad"] \
        [list {} [expr {max($::rule(Mn.b), $poly_reach - $metal_reach)}] "Mn.b, or the word line pad's Gat.d from a leg wider than the contact" "metal2 space to the bit line"] \
        [list x_q [expr {$::rule(Mn.a) / 2}] "Mn.a / 2" "bit line BL, left half"] \
        [list {} [expr {$c + $::rule(M1.b) + $::rule(M1.c1)}] "Cnt.a / 2 + M1.b + M1.c1" "storage node column to the end of the cross-coupling track"] \
        [list x2 $c "Cnt.a / 2" "cross-coupling contact, half"] \
        [list x_vss $ground $ground_rule "cross-coupling pad to the ground column"] \
        [list x1 $ground $ground_rule "ground column to the other pad"] \
        [list {} $c "Cnt.a / 2" "cross-coupling contact, half"] \
        [list x_qb [expr {$c + $::rule(M1.b) + $::rule(M1.c1)}] "Cnt.a / 2 + M1.b + M1.c1" "end of the other track to the storage node column QB"] \
        [list width [expr {$d + $::rule(NW.c)}] "Cnt.a / 2 + Cnt.c + NW.c" "diffusion and n-well to the right edge"]]
}

# The position that a list of slices reaches at a key.
proc slice_position {slices name} {
    set at 0.0
    foreach slice $slices {
        lassign $slice key length
        set at [expr {$at + $length}]
        if {$key eq $name} {
            return $at
        }
    }
    error "no slice reaches $name"
}

# Half the width of the substrate tie. It is as wide as Act.d asks of a
# tie of contacted height, but keeps pSD.j + pSD.c1 from the access gate,
# and never narrower than its contact needs.
proc bitcell_tie_half {size} {
    set slices [bitcell_width_slices $size]
    set contacted $::diff_contacted
    set inner [expr {[slice_position $slices x_q] + [access_inner $size]}]
    set room [expr {[slice_position $slices x_vss] - $inner - $::rule(pSD.j) - $::rule(pSD.c1)}]
    set wanted [snap_up [expr {$::rule(Act.d) / $contacted / 2}]]
    return [expr {max($contacted / 2, min($wanted, [snap_down $room]))}]
}

# The slices of the cell's width and height, as dictionary entries width
# and height.
proc bitcell_slices {size} {
    set l [dict get $size length]
    set wpd [dict get $size pd]
    set wpu [dict get $size pu]
    set contacted $::diff_contacted

    # A tie narrowed for the access gate grows in height for Act.d.
    set tie_height [expr {max($contacted, [snap_up [expr {$::rule(Act.d) / (2 * [bitcell_tie_half $size])}]])}]

    # Rows abut mirrored. At the lower edge the substrate tie sits half the
    # diffusion space in, since its implant may not pass the edge, and the
    # word line poly keeps Gat.d from it. Above the pull-up strip the n-well
    # tie keeps the implant's enclosure and space, and the well encloses it.
    set height [list \
        [list tie_bottom [expr {$::rule(Act.b) / 2}] "Act.b / 2" "substrate tie, half the diffusion space from the mirrored row's"] \
        [list {} $::rule(Cnt.c) "Cnt.c" "tie diffusion below its contact"] \
        [list {} $::contact "Cnt.a" "tie contact"] \
        [list tie_top [expr {$tie_height - $::contact - $::rule(Cnt.c)}] "Cnt.c, or more for Act.d of a narrowed tie" "tie diffusion above its contact"] \
        [list y_wl $::rule(Gat.d) "Gat.d" "word line poly to the tie diffusion"] \
        [list {} $l "length" "word line gate"] \
        [list {} $::rule(Gat.b) "Gat.b" "word line poly to the inverter gates"] \
        [list n_bottom $::rule(Gat.c) "Gat.c" "inverter gate end cap"] \
        [list n_top [expr {max($contacted, $wpd)}] "Cnt.a + 2 Cnt.c, or the PD width" "pull-down strip"] \
        [list y1 [expr {$::rule(Gat.d) + $::rule(Cnt.d)}] "Gat.d + Cnt.d" "strip to the first cross-coupling contact"] \
        [list {} $::contact "Cnt.a" "first cross-coupling contact"] \
        [list y2 $::rule(M1.b) "M1.b" "metal1 space between the cross-coupling tracks"] \
        [list {} $::contact "Cnt.a" "second cross-coupling contact"] \
        [list p_bottom [expr {$::rule(Cnt.d) + $::rule(Gat.d)}] "Cnt.d + Gat.d" "contact to the pull-up strip"] \
        [list p_top [expr {max($contacted, $wpu)}] "Cnt.a + 2 Cnt.c, or the PU width" "pull-up strip"] \
        [list tap_bottom [expr {max($::rule(pSD.c), $wpu - max($contacted, $wpu) + $::rule(pSD.i)) + $::rule(pSD.d1)}] \
            "pSD.c + pSD.d1, or pSD.i + pSD.d1 past the gates of a PU as wide as the strip" "implant enclosure and space to the n-well tie"] \
        [list tap_top $contacted "Cnt.a + 2 Cnt.c" "n-well tie"] \
        [list height $::rule(NW.e) "NW.e" "n-well enclosure of the tie"]]

    return [dict create width [bitcell_width_slices $size] height $height]
}

proc bitcell_plan {size} {
    set l [dict get $size length]
    set wpg [dict get $size pg]
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]

    # positions from the slices
    dict for {axis slices} [bitcell_slices $size] {
        set at 0.0
        foreach slice $slices {
            lassign $slice key length
            set at [expr {$at + $length}]
            if {$key ne ""} {
                set p($key) $at
            }
        }
    }

    # A leg wider than the contact reaches past it on the outer side, and
    # the word line pad keeps Gat.d from that edge.
    set p(leg_reach) [expr {max($wpg, $::diff_contacted) - $d}]
    set p(pad) [expr {$p(x_q) - $p(leg_reach) - $::rule(Gat.d) - $c - $::rule(Cnt.d)}]

    # At the lower edge the bit line contacts of two rows meet in one
    # diffusion, each contact half the contact space and each via half the
    # via space in from the edge.
    set p(bl_contact) [expr {$::rule(Cnt.b) / 2 + $c}]
    set p(bl_top) [expr {$p(bl_contact) + $c + $::rule(Cnt.c)}]
    set p(bl_via) [expr {$::rule(Vn.b) / 2 + $::via / 2}]
    set p(y_pc) [expr {$p(y_wl) + $l / 2}]

    # The implant of the substrate tie keeps pSD.d from the access
    # diffusion and pSD.j from the access gate, and reaches as high as pSD.k
    # asks.
    set p(tie_contact) [expr {$p(tie_bottom) + $::rule(Cnt.c) + $c}]
    set p(tie_half) [bitcell_tie_half $size]
    set p(implant_half) [expr {$p(x_vss) - $p(x_q) - max($d + $::rule(pSD.d), [access_inner $size] + $::rule(pSD.j))}]
    set p(implant_top) [expr {max($p(tie_top), [snap_up [expr {$::rule(pSD.k) / (2 * $p(implant_half))}]])}]
    set p(nwell_bottom) [expr {$p(p_bottom) - $::rule(NW.c)}]

    foreach key [array names p] {
        set p($key) [snap $p($key)]
    }

    # The gates sit the narrow diffusion's Gat.d beyond the contacted
    # diffusion's Cnt.c, on the storage node side of each strip. Their
    # centres are left off the grid, so that the edges of a gate of odd
    # length stay on it.
    set p(x_pdl) [expr {$p(x_q) + $c + $::rule(Cnt.c) + $::rule(Gat.d) + $l / 2}]
    set p(x_pdr) [expr {$p(x_qb) - $c - $::rule(Cnt.c) - $::rule(Gat.d) - $l / 2}]
    return [array get p]
}

# The bit line side of the cell, which the bitcell, the edge leaf and the
# edge row leaf share: the access legs with their bit line contacts up to
# metal2, the pull-down strip, the substrate tie and the word line poly with
# its pad.
proc draw_lower {plan size} {
    array set p $plan
    set l [dict get $size length]
    set half [expr {$l / 2}]
    set wpg [dict get $size pg]
    set wpd [dict get $size pd]
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set half_via [expr {$::via / 2}]
    set pad_half [expr {$c + $::rule(Cnt.d)}]
    set width $p(width)

    # access legs, bit line contact below, gate, storage node above
    foreach x [list $p(x_q) $p(x_qb)] side {1 -1} {
        set outer [expr {$x - $side * $p(leg_reach)}]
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

    # substrate tie under the ground contact
    # The tie is wider than a contact needs, for the diffusion area. A mask
    # hint widens the implant to the lower edge, where it meets the implant
    # of the mirrored row.
    set tie_contact $p(tie_contact)
    rect psd [expr {$p(x_vss) - $p(tie_half)}] $p(tie_bottom) [expr {$p(x_vss) + $p(tie_half)}] $p(tie_top)
    rect psc [expr {$p(x_vss) - $c}] [expr {$tie_contact - $c}] [expr {$p(x_vss) + $c}] [expr {$tie_contact + $c}]
    set implant $p(implant_half)
    set hint [list [expr {$p(x_vss) - $implant}] 0 [expr {$p(x_vss) + $implant}] $p(implant_top)]
    property MASKHINTS_PSD {*}[lmap value $hint {format %.3f [snap $value]}]

    # word line poly with a contacted pad at its left end
    rect poly 0 $p(y_wl) $width [expr {$p(y_wl) + $l}]
    set pad $p(pad)
    rect poly 0 [expr {$p(y_pc) - $pad_half}] [expr {$pad + $pad_half}] [expr {$p(y_pc) + $pad_half}]
    rect pc [expr {$pad - $c}] [expr {$p(y_pc) - $c}] [expr {$pad + $c}] [expr {$p(y_pc) + $c}]

    # The pad's metal1 encloses the contact only above and below, to keep
    # clear of the bit line pad, and is taller for the metal1 area.
    set bottom [expr {$p(y_pc) - 0.145}]
    set top [expr {max($p(y_pc) + 0.245, $bottom + ceil($::rule(M1.d) / ($pad + $c) / 0.005) * 0.005)}]
    rect m1 0 $bottom [expr {$pad + $c}] $top

    # bit line contacts up to metal2
    foreach x [list $p(x_q) $p(x_qb)] side {1 -1} {
        set far [expr {$x + $side * 0.245}]
        rect m1 [expr {min($x - $side * 0.105, $far)}] 0 [expr {max($x - $side * 0.105, $far)}] [expr {$p(bl_via) + 0.15}]
        rect v1 [expr {$x - $half_via}] [expr {$p(bl_via) - $half_via}] [expr {$x + $half_via}] [expr {$p(bl_via) + $half_via}]
    }
}

# Diffusion, poly, contacts, wells, the first metal and the bit line and
# ground lines, common to the bitcell and the edge leaf.
proc draw_core {size} {
    array set p [bitcell_plan $size]
    set l [dict get $size length]
    set half [expr {$l / 2}]
    set wpu [dict get $size pu]
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set half_via [expr {$::via / 2}]
    set stack_half [expr {$half_via + $::rule(Mn.c)}]
    set pad_half [expr {$c + $::rule(Cnt.d)}]
    set width $p(width)
    set height $p(height)

    draw_lower [array get p] $size

    # pull-up strip, gates at its lower edge
    set left [expr {$p(x_q) - $d}]
    set right [expr {$p(x_qb) + $d}]
    strip pdiff $left $right $p(p_bottom) $wpu [list $p(x_pdl) $p(x_pdr)] $half
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        set y [expr {$p(p_bottom) + $d}]
        rect pdc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }

    # n-well and its tie along the top
    rect nwell 0 $p(nwell_bottom) $width $height
    rect nsd $left $p(tap_bottom) $right $p(tap_top)
    set y [expr {$p(tap_bottom) + $d}]
    rect nsc [expr {$p(x_vss) - $c}] [expr {$y - $c}] [expr {$p(x_vss) + $c}] [expr {$y + $c}]

    # inverter gates, pull-down to pull-up
    set bottom [expr {$p(n_bottom) - $::rule(Gat.c)}]
    set top [expr {$p(p_bottom) + $wpu + $::rule(Gat.c)}]
    foreach x [list $p(x_pdl) $p(x_pdr)] {
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }

    # cross-coupling pads, offset inward to clear the storage node columns
    set x1 $p(x1)
    set x2 $p(x2)
    foreach x [list $x1 $x2] y [list $p(y1) $p(y2)] {
        rect poly [expr {$x - $pad_half}] [expr {$y - $::rule(Cnt.d)}] [expr {$x + $pad_half}] [expr {$y + $::contact + $::rule(Cnt.d)}]
        rect pc [expr {$x - $c}] $y [expr {$x + $c}] [expr {$y + $::contact}]
    }

    # storage node columns and cross-coupling wires
    set n_contact [expr {$p(n_bottom) + $d}]
    set p_contact [expr {$p(p_bottom) + $d}]
    foreach x [list $p(x_q) $p(x_qb)] {
        rect m1 [expr {$x - $c}] [expr {$n_contact - $c - $::rule(M1.c1)}] [expr {$x + $c}] [expr {$p_contact + $c + $::rule(M1.c1)}]
    }
    rect m1 [expr {$p(x_q) - $c}] $p(y1) [expr {$x1 + $c + $::rule(M1.c1)}] [expr {$p(y1) + $::contact}]
    rect m1 [expr {$x2 - $c - $::rule(M1.c1)}] $p(y2) [expr {$p(x_qb) + $c}] [expr {$p(y2) + $::contact}]

    # ground column from the substrate tie to the pull-down sources
    set tie_contact $p(tie_contact)
    set x $p(x_vss)
    rect m1 [expr {$x - $stack_half}] [expr {$tie_contact - $c - $::rule(M1.c1)}] [expr {$x + $stack_half}] [expr {$n_contact + $c}]
    rect m1 [expr {$x - $c - $::rule(M1.c1)}] [expr {$n_contact - $c}] [expr {$x + $c + $::rule(M1.c1)}] [expr {$n_contact + $c}]
    rect v1 [expr {$x - $half_via}] [expr {$p(y_pc) - $half_via}] [expr {$x + $half_via}] [expr {$p(y_pc) + $half_via}]

    # supply rail over the n-well tie, fed down to the pull-up sources
    set tap_contact [expr {$p(tap_bottom) + $d}]
    rect m1 0 [expr {$tap_contact - $c}] $width [expr {$tap_contact + $c}]
    rect m1 [expr {$x - $c - $::rule(M1.c1)}] [expr {$p_contact - $c}] [expr {$x + $c + $::rule(M1.c1)}] [expr {$p_contact + $c}]
    rect m1 [expr {$x - $c}] [expr {$p_contact - $c}] [expr {$x + $c}] [expr {$tap_contact + $c}]

    # word line on metal3 across the cell
    rect m3 0 [expr {$p(y_pc) + 0.31}] $width [expr {$p(y_pc) + 0.60}]

    # vertical lines on metal2
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        rect m2 [expr {$x - $::rule(Mn.a) / 2}] 0 [expr {$x + $::rule(Mn.a) / 2}] $height
    }

    property FIXED_BBOX [list 0 0 $width $height]
    return [array get p]
}

proc draw_bitcell {size} {
    array set p [draw_core $size]
    set width $p(width)
    set height $p(height)

    # word line pad up to metal3
    set x $p(stack)
    set half_via [expr {$::via / 2}]
    set stack_half [expr {$half_via + $::rule(Mn.c)}]
    rect v1 [expr {$x - $half_via}] [expr {$p(y_pc) - $half_via}] [expr {$x + $half_via}] [expr {$p(y_pc) + $half_via}]
    rect m2 [expr {$x - $stack_half}] [expr {$p(y_pc) - 0.145}] [expr {$x + $stack_half}] [expr {$p(y_pc) + 0.60}]
    rect v2 [expr {$x - $half_via}] [expr {$p(y_pc) + 0.355}] [expr {$x + $half_via}] [expr {$p(y_pc) + 0.555}]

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
