package require Tcl 8.6

namespace eval mold {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library [file dirname [file normalize [info script]]]
}

foreach part {files format cells units options sizing table snm trip measure ngspice bench schematic leaf workers sweep select mc supply tile verilog column pattern datasheet signoff} {
    source [file join $mold::library $part.tcl]
}

namespace eval mold {
    namespace ensemble create -subcommands {leaf sweep select mc tile signoff datasheet}
}

package provide mold 0.1
