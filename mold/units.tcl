namespace eval mold::units {
    variable prefixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1 k 1e3 M 1e6 G 1e9}
}

# A value with its unit, such as 0.15um or 3fC, in the base unit.
proc mold::units::parse {option text unit {example ""}} {
    if {$example eq ""} {
        set example 1$unit
    }
    variable prefixes
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^($number)(\[a-zA-Z\]*)\$" $text -> value suffix]} {
        error "$option: '$text' is not a number with its unit, as in $example"
    }
    if {$suffix eq ""} {
        error "$option: '$text' has no unit, as in $example"
    }
    if {[string range $suffix end-[expr {[string length $unit] - 1}] end] ne $unit} {
        error "$option: '$text' is not in $unit"
    }
    set prefix [string range $suffix 0 end-[string length $unit]]
    if {![dict exists $prefixes $prefix]} {
        error "$option: '$text' has an unknown prefix '$prefix'"
    }
    return [expr {$value * [dict get $prefixes $prefix]}]
}

# A plain positive number, such as a ratio.
proc mold::units::ratio {option text} {
    if {![string is double -strict $text] || $text <= 0} {
        error "$option: '$text' is not a positive number"
    }
    return [expr {double($text)}]
}

proc mold::units::snap {micrometres} {
    return [expr {round($micrometres / 0.005) * 0.005}]
}

proc mold::units::format_um {micrometres} {
    return [string trimright [string trimright [format %.3f $micrometres] 0] .]
}
