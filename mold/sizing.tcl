namespace eval mold::sizing {}

# The sizing options that a cell takes with -beta given and the others not.
proc mold::sizing::defaults {{cell sram6t}} {
    set defaults {-beta 2 -pu 1 -wpg 0.15um -l 0.13um}
    if {"-wread" in [mold::cells::get $cell sizing]} {
        lappend defaults -wread 0.3um
    }
    return $defaults
}

# The sizing that mold select wrote, as options. The file is read in an
# interpreter of its own, so that nothing of an earlier one stays.
proc mold::sizing::read {path {cell sram6t}} {
    if {![file isfile $path]} {
        error "no -beta given and $path is missing; run mold select -choose or give -beta"
    }
    set names [mold::cells::get $cell sizing]
    set child [interp create]
    try {
        if {[catch {$child eval [list source $path]} message]} {
            error "$path cannot be read: $message"
        }
        set options {}
        foreach option $names {
            set name [string range $option 1 end]
            if {![$child eval [list info exists $name]]} {
                error "$path sets no $name"
            }
            lappend options $option [$child eval [list set $name]]
        }
        foreach {name value} $options {
            if {[catch {mold::options::check $name [range_row $name] $value} message]} {
                error "$path: $message"
            }
        }
    } finally {
        interp delete $child
    }
    return $options
}

# The row of the option table that bounds a sizing option.
proc mold::sizing::range_row {name} {
    set table [mold::options::table sweep]
    if {$name eq "-wread"} {
        return [dict get $table -wread]
    }
    return [dict get [mold::options::table leaf] $name]
}

# A read stack width given for a cell that has none is refused.
proc mold::sizing::check_wread {cell wread} {
    if {$wread ne "" && "-wread" ni [mold::cells::get $cell sizing]} {
        error "-wread: $cell has no read stack; -wread is for sram8t"
    }
}

# The sizing from the ratios, each within its range, with every width
# snapped to the 5 nm grid. The options hold the cell's sizing options.
proc mold::sizing::size {options {cell sram6t}} {
    foreach name [mold::cells::get $cell sizing] {
        if {![dict exists $options $name]} {
            error "the sizing of $cell needs $name"
        }
        mold::options::check $name [range_row $name] [dict get $options $name]
    }
    set beta [expr {double([dict get $options -beta])}]
    set ratio_pu [expr {double([dict get $options -pu])}]
    set wpg [mold::units::parse -wpg [dict get $options -wpg] m 0.15um u]
    set length [mold::units::parse -l [dict get $options -l] m 0.13um u]
    set size [dict create cell $cell beta $beta ratio_pu $ratio_pu length [mold::units::snap $length]]
    foreach {name ratio} [list pg 1 pd $beta pu $ratio_pu] {
        dict set size $name [mold::units::snap [expr {$ratio * $wpg}]]
    }
    if {"-wread" in [mold::cells::get $cell sizing]} {
        dict set size wread [mold::units::snap [mold::units::parse -wread [dict get $options -wread] m 0.3um u]]
    }
    return $size
}

# Without -beta the whole sizing comes from the cell's sizing file, so that
# the cell is the one that was selected; with -beta the others default. The
# options given hold the cell's sizing options and -chosen, empty where not
# given.
proc mold::sizing::resolve {given {cell sram6t}} {
    set chosen [dict get $given -chosen]
    if {$chosen eq ""} {
        set chosen [file join $mold::root [mold::cells::get $cell sizing_file]]
    }
    set options [dict remove $given -chosen]
    if {[dict get $given -beta] eq ""} {
        foreach name [lrange [mold::cells::get $cell sizing] 1 end] {
            if {[dict exists $given $name] && [dict get $given $name] ne ""} {
                error "$name needs -beta; without it the whole sizing comes from $chosen"
            }
        }
        return [dict merge $options [read $chosen $cell]]
    }
    dict for {name value} [defaults $cell] {
        if {![dict exists $options $name] || [dict get $options $name] eq ""} {
            dict set options $name $value
        }
    }
    return $options
}
