namespace eval mold::column {
    # The hand figure and the bench agree when their ratio lies within
    # these bounds, which a factor of 2 either way falls outside.
    variable agreement {0.67 1.5}
}

# A SPICE value with an optional scale letter, such as 2.5f or 1.2e-15.
proc mold::column::value {text what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "$what: '$text' is not a number"
    }
    set letter [string tolower [string index $suffix 0]]
    if {$letter eq ""} {
        return [expr {double($number)}]
    }
    if {![dict exists $scales $letter]} {
        error "$what: '$text' has an unknown scale"
    }
    return [expr {$number * [dict get $scales $letter]}]
}

# The lines of an extracted netlist, with its continuation lines joined.
proc mold::column::lines {netlist} {
    if {![file isfile $netlist]} {
        error "the extracted netlist $netlist does not exist"
    }
    set joined {}
    foreach line [split [mold::files::read $netlist] \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    if {![regexp -line {^\.subckt } [join $joined \n]]} {
        error "$netlist holds no subcircuit"
    }
    return $joined
}

# Whether a node is a piece of the net: the net itself or NET__*, as the
# extraction splits it.
proc mold::column::on {node net} {
    return [expr {$node eq $net || [string match ${net}__* $node]}]
}

# The wiring capacitance of a net in F: every capacitor with a terminal on
# one of its pieces, whatever the other terminal.
proc mold::column::wiring {netlist net} {
    set total 0.0
    set found 0
    foreach line [lines $netlist] {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$netlist: the capacitor line '$line' has no value"
        }
        lassign $fields name first second text
        if {[on $first $net] || [on $second $net]} {
            set total [expr {$total + [value $text "$netlist: the capacitor $name"]}]
            incr found
        }
    }
    if {!$found} {
        error "$netlist holds no capacitor on the net $net"
    }
    return $total
}

# The drain or source diffusions on a net, each {area perimeter} in m2 and m.
proc mold::column::diffusions {netlist net} {
    set found {}
    foreach line [lines $netlist] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$} $line -> drain gate source body model parameters]} {
            continue
        }
        foreach node [list $drain $source] side {d s} {
            if {![on $node $net]} {
                continue
            }
            if {![regexp "(?:^| )a${side}=(\\S+)" $parameters -> area]
                || ![regexp "(?:^| )p${side}=(\\S+)" $parameters -> perimeter]} {
                error "$netlist: a device on $net gives no a$side and p$side: $line"
            }
            lappend found [list [value $area "$netlist: a$side"] [value $perimeter "$netlist: p$side"] $model]
        }
    }
    if {![llength $found]} {
        error "$netlist holds no device with its drain or source on $net"
    }
    return $found
}

# An operating point at the corner: the read current of the bitcell from
# the bit line on the side storing 0, and the junction capacitance of each
# diffusion at the precharged bit line, both from the kit's models.
proc mold::column::operating_point {schematic diffusions corner vdd temp folder} {
    set root [mold::ngspice::kit_root]
    set lines [list "Read current and bit line junctions of sram6t_bitcell" \
        ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] $corner" \
        ".include [file normalize $schematic]" \
        ".temp $temp" \
        "vdd vdd 0 $vdd" "vbl bl 0 $vdd" "vblb blb 0 $vdd" "vwl wl 0 $vdd" \
        "xcell bl blb wl vdd 0 sram6t_bitcell" \
        ".nodeset v(xcell.q)=$vdd v(xcell.qb)=0"]
    set index 0
    foreach diffusion $diffusions {
        lassign $diffusion area perimeter model
        set body [expr {$model eq "sg13_lv_pmos" ? "vdd" : "0"}]
        lappend lines "xjunction$index bl $body $body $body $model w=0.15u l=0.13u ad=$area pd=$perimeter as=$area ps=$perimeter pre_layout=0"
        incr index
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "print -i(vblb)" "let total = 0"
    for {set index 0} {$index < [llength $diffusions]} {incr index} {
        lappend lines "let total = total + @n.xjunction$index.n[lindex $diffusions $index 2]\[cjd\]"
    }
    lappend lines "print total" ".endc" ".end"
    file mkdir $folder
    set deck [file join $folder junction.sp]
    mold::files::write $deck [join $lines \n]\n
    set text [mold::ngspice::run $folder $deck]
    if {![regexp -line {^-i\(vblb\) = (\S+)} $text -> current]} {
        error "the operating point in $folder printed no read current"
    }
    if {![regexp -line {^total = (\S+)} $text -> junction]} {
        error "the operating point in $folder printed no junction capacitance"
    }
    return [list [value $current "the read current"] [value $junction "the junction capacitance"]]
}

# The hand figures of the column read: the bit line's capacitance, the read
# current, the time to the swing, and the differential after the delay if
# the current stayed as at the start.
proc mold::column::hand {netlist net schematic load corner vdd temp folder} {
    set wiring [wiring $netlist $net]
    set diffusions [diffusions $netlist $net]
    lassign [operating_point $schematic $diffusions $corner $vdd $temp $folder] current junction
    if {$current <= 0} {
        error [format "the read current %.3g A does not flow out of the bit line" $current]
    }
    set total [expr {$wiring + $junction + $load}]
    return [dict create wiring_ff [expr {1e15 * $wiring}] junction_ff [expr {1e15 * $junction}] \
        load_ff [expr {1e15 * $load}] total_ff [expr {1e15 * $total}] devices [llength $diffusions] \
        read_ua [expr {1e6 * $current}] \
        t_100mv_ps [expr {1e12 * $total * $mold::measure::column_swing / $current}] \
        bl_diff_mv [expr {1e3 * $current * $mold::measure::column_delay / $total}]]
}

# Whether a bench figure agrees with its hand figure.
proc mold::column::agrees {bench hand} {
    variable agreement
    if {$hand <= 0} {
        error "the hand figure $hand is not positive"
    }
    set ratio [expr {$bench / $hand}]
    lassign $agreement low high
    return [expr {$ratio >= $low && $ratio <= $high}]
}
