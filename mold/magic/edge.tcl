# Sourced by magic after mold/magic/bitcell.tcl. The dummy cell of the edge
# ring keeps the bitcell's diffusion, poly and bit line wiring. Q goes to
# ground and QB to the supply, so that the inverters' off devices are held
# off and the others have source and drain on one rail. Its word line poly
# meets the poly of a bitcell beside it, so the leaf leaves the poly and
# its pad to the row: the word line in a bitcell row, and ground in an edge
# row, where the tiler ties the pad to the ground column.

proc draw_edge {size} {
    array set p [draw_core $size]
    set width $p(width)
    set height $p(height)
    set c [expr {$::contact / 2}]
    set d [expr {$::diff_contacted / 2}]
    set n_contact [expr {$p(n_bottom) + $d}]
    set p_contact [expr {$p(p_bottom) + $d}]
    set tap_contact [expr {$p(tap_bottom) + $d}]

    # Q to ground, QB to the supply
    rect m1 [expr {$p(x_q) - $c}] [expr {$n_contact - $c}] $p(x_vss) [expr {$n_contact + $c}]
    rect m1 $p(x_vss) [expr {$p_contact - $c}] [expr {$p(x_qb) + $c}] [expr {$p_contact + $c}]

    # Supply line on metal2 along the left side, fed from the rail. In the
    # edge columns of an array these lines join the rails of all rows.
    rect m2 0 0 0.21 $height
    rect m1 0 [expr {$tap_contact - 0.15}] 0.255 [expr {$tap_contact + 0.15}]
    rect v1 0.005 [expr {$tap_contact - 0.1}] 0.205 [expr {$tap_contact + 0.1}]

    pin WL m1 [expr {$p(pad) / 2}] $p(y_pc)
    pin BL m2 $p(x_q) [expr {$height / 2}]
    pin BLB m2 $p(x_qb) [expr {$height / 2}]
    pin VSS m2 $p(x_vss) [expr {$height / 2}]
    pin VDD m2 0.105 [expr {$height / 2}]
    return [list $width $height]
}
