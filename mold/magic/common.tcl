# Drawing helpers for the leaves, sourced by magic. Lengths are in um and
# are snapped to the 5 nm grid before they reach the layout.

# The kit's layout rules that the leaves are drawn to, in um (um2 for an
# area), each by its name in the kit's layout rules document.
array set rule {
    Act.b 0.21
    Act.d 0.122
    Cnt.a 0.16
    Cnt.b 0.18
    Cnt.c 0.07
    Cnt.d 0.07
    Cnt.f 0.11
    Gat.b 0.18
    Gat.c 0.18
    Gat.d 0.07
    M1.b 0.18
    M1.c1 0.05
    M1.d 0.09
    Mn.a 0.20
    Mn.b 0.21
    Mn.c 0.005
    Vn.b 0.22
    NW.c 0.31
    NW.e 0.24
    pSD.c 0.18
    pSD.c1 0.03
    pSD.d 0.18
    pSD.d1 0.03
    pSD.i 0.30
    pSD.j 0.30
    pSD.k 0.25
}

# Magic's via contacts are squares of 0.20 um, from which it writes the
# kit's cuts of Vn.a.
set via 0.20

set contact $rule(Cnt.a)
set diff_contacted [expr {$rule(Cnt.a) + 2 * $rule(Cnt.c)}]

# The count of grid steps is divided by 200, which gives the double nearest
# to the grid value, so that a size prints without a tail of digits.
proc snap {value} {
    return [expr {round($value / 0.005) / 200.0}]
}

# a length rounded up or down to the grid
proc snap_up {value} {
    return [expr {ceil($value / 0.005 - 1e-6) / 200.0}]
}

proc snap_down {value} {
    return [expr {floor($value / 0.005 + 1e-6) / 200.0}]
}

proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A diffusion strip whose gates may be narrower than a contacted diffusion.
# The strip keeps the gate width for 0.07 um on each side of a gate, so that
# the gate poly end stays clear of the wider contact regions.
proc strip {layer left right bottom width gates half} {
    set full [expr {max($::diff_contacted, $width)}]
    rect $layer $left $bottom $right [expr {$bottom + $width}]
    if {$width >= $::diff_contacted} {
        return
    }
    set edges [list $left]
    foreach x $gates {
        lappend edges [expr {$x - $half - 0.07}] [expr {$x + $half + 0.07}]
    }
    lappend edges $right
    foreach {from to} $edges {
        rect $layer $from $bottom $to [expr {$bottom + $full}]
    }
}

proc pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
    port use [expr {$name in {VDD VSS} ? ($name eq "VDD" ? "power" : "ground") : "signal"}]
}

proc node {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
