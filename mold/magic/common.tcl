# Drawing helpers for the leaves, sourced by magic. Lengths are in um and
# are snapped to the 5 nm grid before they reach the layout.

set contact 0.16
set diff_contacted 0.30

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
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
