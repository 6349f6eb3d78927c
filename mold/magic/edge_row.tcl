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
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set half_via [expr {$::via / 2}]
    set stack_half [expr {$half_via + $::rule(Mn.c)}]
    set pad_half [expr {$c + $::rule(Cnt.d)}]
    set enclosure $::rule(M1.c1)
    set width $p(width)
    set height $p(nwell_bottom)
    set n_contact [expr {$p(n_bottom) + $d}]

    draw_lower [array get p] $size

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
    set tie_contact $p(tie_contact)
    rect m1 [expr {$x - $stack_half}] [expr {$tie_contact - $c - $enclosure}] [expr {$x + $stack_half}] [expr {$p(y1) + $::contact + $enclosure}]
    rect v1 [expr {$x - $half_via}] [expr {$p(y_pc) - $half_via}] [expr {$x + $half_via}] [expr {$p(y_pc) + $half_via}]

    # Q and QB on the strip to ground
    rect m1 [expr {$p(x_q) - $c - $enclosure}] [expr {$n_contact - $c}] [expr {$p(x_qb) + $c + $enclosure}] [expr {$n_contact + $c}]

    # The word line pad goes to ground on a bar a contact's height above the
    # pad's centre, which keeps the metal1 space to the bit line pads below.
    rect m1 0 $p(y_pc) $x [expr {$p(y_pc) + $::contact}]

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
