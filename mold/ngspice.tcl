namespace eval mold::ngspice {
    variable kit ihp-sg13g2
    variable corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
}

proc mold::ngspice::kit_root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "the kit $kit is not in PDK_ROOT ($::env(PDK_ROOT))"
    }
    return $root
}

# The kit's start-up file loads its OSDI models through PDK_ROOT and PDK,
# and the machine's default PDK is another kit, so both are set here for
# every ngspice that mold starts.
proc mold::ngspice::environment {} {
    variable kit
    set root [kit_root]
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $root libs.tech ngspice osdi $model]
        if {![file isfile $path]} {
            error "the OSDI model $path is missing"
        }
    }
    set ::env(PDK) $kit
    return $root
}

proc mold::ngspice::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        error "corner '$corner' is not one of $corners"
    }
}

proc mold::ngspice::prepare {folder} {
    set root [environment]
    file mkdir $folder
    file copy -force [file join $root libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    return $root
}

# The errors that make a run worthless, as lines of its log. A warning
# that ngspice dropped an option counts, since the run then goes on
# without it, as with a seed that it cannot convert.
proc mold::ngspice::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
            || [regexp {simulation\(s\) aborted|Timestep too small|Unable to open|no such vector} $line]
            || [regexp -nocase {warning.*(non-existent node|nonexistent node|unknown node)} $line]
            || [regexp {^Warning: .*(node|ic) .*(not found|does not exist)} $line]
            || [regexp -nocase {^\s*warning\y.*\yoption\y.*(skipped|ignored|not supported|not be effective|found)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run a deck in its folder. Any error, a non-zero exit or a crash fails.
proc mold::ngspice::run {folder deck} {
    prepare $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message options]
    cd $here
    set text [expr {[file exists $log] ? [mold::files::read $log] : ""}]
    set found [errors $text]
    if {$status} {
        lappend found "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    if {[llength $found]} {
        error "ngspice failed in $folder: [lindex $found 0]; see $log"
    }
    return $text
}

# A bench deck of benches/ with the models, the netlist and the conditions,
# as signoff assembles it: the deck's own title and .end are dropped.
proc mold::ngspice::bench_deck {bench netlist corner vdd temp} {
    check_corner $corner
    set root [kit_root]
    set body [split [mold::files::read $bench] \n]
    set lines [list "* [file rootname [file tail $bench]] at $corner, $vdd V, $temp C"]
    lappend lines ".lib [file join $root libs.tech ngspice models cornerMOSlv.lib] $corner"
    lappend lines ".include [file normalize $netlist]"
    foreach line [lrange $body 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend lines $line
        }
    }
    lappend lines ".param vdd=$vdd" ".temp $temp" ".end"
    return [join $lines \n]\n
}
