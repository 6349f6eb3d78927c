# Sourced by magic after mold/magic/bitcell.tcl. The 8T leaves are not
# drawn yet; this is the estimate of their floorplan that the selector
# reads until they are. It follows the floorplan of the design: the read
# stack in a strip of its own above the pull-up, outside the n-well, with
# the n-well tie moved out of the row above the pull-up, and RBL on Metal2
# beside BLB.

# The estimated width and height of sram8t_bitcell in um. The size
# dictionary holds the 6T sizes and wread.
proc sram8t_estimate {size} {
    array set p [bitcell_plan $size]
    set contacted $::diff_contacted
    set pad [expr {$::contact + 2 * $::rule(Cnt.d)}]

    # RBL keeps the metal2 space from BLB and from the next cell's stack
    set width [expr {$p(x_qb) + $::rule(Mn.a) / 2 + 2 * $::rule(Mn.b) + $::rule(Mn.a)}]

    # The n-well tie rows give way to the read strip: the n-well's space to
    # the read diffusion, the strip, the gate end cap, the RWL pad and half
    # the poly space to the mirrored row.
    set tie_rows [expr {$p(height) - $p(p_top)}]
    set read_rows [expr {$::rule(NW.c) + max($contacted, [dict get $size wread]) + $::rule(Gat.c) + $pad + $::rule(Gat.b) / 2}]
    set height [expr {$p(height) - $tie_rows + $read_rows}]
    return [list [snap $width] [snap $height]]
}
