# Sourced by magic after mold/magic/bitcell.tcl. The edge row leaf is the
# half of the edge leaf next to the bitcells, cut at the n-well edge, where
# the strap row abuts it. It keeps the bitcell's lower diffusion, poly and
# bit line wiring at the positions of draw_core, and holds every device off
# at ground: the word line, both inverter gates and both storage nodes are
# tied to the ground column inside the leaf.

proc draw_edge_row {size} {
    array set p [bitcell_plan $size]
    set l [dict get $size length]
    set half [expr {$l / 2}]
    set wpg [dict get $size pg]
    set wpd [dict get $size pd]
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set half_via [expr {$::via / 2}]
    set stack_half [expr {$half_via + $::rule(Mn.c)}]
    set pad_half [expr {$c + $::rule(Cnt.d)}]
    set enclosure $::rule(M1.c1)
    set width $p(width)
    set height $p(nwell_bottom)
    set n_contact [expr {$p(n_bottom) + $d}]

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
        rect ndc [expr {$x - $c}] [expr {$n_contact - $c}] [expr {$x + $c}] [expr {$n_contact + $c}]
    }

    # substrate tie under the ground contact, with the implant hint of the bitcell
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
    set bottom [expr {$p(y_pc) - 0.145}]
    set top [expr {max($p(y_pc) + 0.245, $bottom + ceil($::rule(M1.d) / ($pad + $c) / 0.005) * 0.005)}]
    rect m1 0 $bottom [expr {$pad + $c}] $top

    # inverter gates, ending Gat.c past the strip
    set bottom [expr {$p(n_bottom) - $::rule(Gat.c)}]
    set top [expr {$p(n_top) + $::rule(Gat.c)}]
    foreach x [list $p(x_pdl) $p(x_pdr)] {
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }

    # The gates are joined by a poly bar above the strip, as tall as the
    # bitcell's cross-coupling pad, with its contact where the bitcell's
    # first cross-coupling contact sits but over the ground column.
    set bar_bottom [expr {$p(y1) - $::rule(Cnt.d)}]
    set bar_top [expr {$p(y1) + $::contact + $::rule(Cnt.d)}]
    rect poly [expr {$p(x_pdl) - $half}] $bar_bottom [expr {$p(x_pdr) + $half}] $bar_top
    rect poly [expr {$p(x_vss) - $pad_half}] $bar_bottom [expr {$p(x_vss) + $pad_half}] $bar_top
    rect pc [expr {$p(x_vss) - $c}] $p(y1) [expr {$p(x_vss) + $c}] [expr {$p(y1) + $::contact}]

    # ground column from the substrate tie past the strip to the gate contact
    set x $p(x_vss)
    rect m1 [expr {$x - $stack_half}] [expr {$tie_contact - $c - $enclosure}] [expr {$x + $stack_half}] [expr {$p(y1) + $::contact + $enclosure}]
    rect v1 [expr {$x - $half_via}] [expr {$p(y_pc) - $half_via}] [expr {$x + $half_via}] [expr {$p(y_pc) + $half_via}]

    # Q and QB on the strip to ground
    rect m1 [expr {$p(x_q) - $c - $enclosure}] [expr {$n_contact - $c}] [expr {$p(x_qb) + $c + $enclosure}] [expr {$n_contact + $c}]

    # The word line pad goes to ground on a bar a contact's height above the
    # pad's centre, which keeps the metal1 space to the bit line pads below.
    rect m1 0 $p(y_pc) $x [expr {$p(y_pc) + $::contact}]

    # bit line contacts up to metal2
    foreach x [list $p(x_q) $p(x_qb)] side {1 -1} {
        set far [expr {$x + $side * 0.245}]
        rect m1 [expr {min($x - $side * 0.105, $far)}] 0 [expr {max($x - $side * 0.105, $far)}] [expr {$p(bl_via) + 0.15}]
        rect v1 [expr {$x - $half_via}] [expr {$p(bl_via) - $half_via}] [expr {$x + $half_via}] [expr {$p(bl_via) + $half_via}]
    }

    # Vertical lines on metal2. The supply line along the left side touches
    # nothing here; it carries VDD from the strap to the edge columns.
    foreach x [list $p(x_q) $p(x_vss) $p(x_qb)] {
        rect m2 [expr {$x - $::rule(Mn.a) / 2}] 0 [expr {$x + $::rule(Mn.a) / 2}] $height
    }
    rect m2 0 0 0.21 $height

    pin BL m2 $p(x_q) [expr {$height / 2}]
    pin BLB m2 $p(x_qb) [expr {$height / 2}]
    pin VSS m2 $p(x_vss) [expr {$height / 2}]
    pin VDD m2 0.105 [expr {$height / 2}]
    property FIXED_BBOX [list 0 0 $width $height]
    return [list $width $height]
}
