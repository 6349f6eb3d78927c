package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

set scratch [file join $root build tests ngspice]
file delete -force $scratch
file mkdir $scratch
set schematic [file join $root cells sram6t_bitcell.spice]

# kit variable
test ngspice-pdk-default {the snm bench gives figures although PDK names another kit} -setup {
    set saved $::env(PDK)
    set ::env(PDK) sky130A
} -body {
    set figures [mold::bench::snm $schematic mos_tt 1.2 27 $scratch/pdk]
    list $::env(PDK) [expr {[dict get $figures hold_snm_mv] > 100}] [expr {[dict get $figures read_snm_mv] > 50}]
} -cleanup {
    set ::env(PDK) $saved
} -result {ihp-sg13g2 1 1}

test ngspice-kit-root-missing {a PDK_ROOT without the kit fails before any run} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    mold::bench::snm $schematic mos_tt 1.2 27 $scratch/nokit
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {the kit ihp-sg13g2 is not in PDK_ROOT*}

test ngspice-corner-unknown {an unknown corner is refused} -body {
    mold::bench::snm $schematic nokit 1.2 27 $scratch/corner
} -returnCodes error -result {corner 'nokit' is not one of mos_tt mos_ss mos_ff mos_sf mos_fs}

test ngspice-netlist-missing {a missing netlist fails the run} -body {
    mold::bench::snm [file join $scratch none.spice] mos_tt 1.2 27 $scratch/missing
} -returnCodes error -match glob -result {ngspice failed*}

# log reading
test ngspice-error-line {an error line in the log is found} -body {
    mold::ngspice::errors "Circuit: x\nError: unknown subckt: xdut bl sram6t\nok"
} -result {{Error: unknown subckt: xdut bl sram6t}}

test ngspice-missing-node {a warning about an initial condition on a missing node is an error} -body {
    mold::ngspice::errors "Warning : IC on non-existent node x1.q\nDone"
} -result {{Warning : IC on non-existent node x1.q}}

test ngspice-option-dropped {a warning that an option was dropped is an error} -body {
    mold::ngspice::errors "Circuit: mc\nWarning: Cannot convert 'option seed=3000000001' to seed value, skipped!\nDone"
} -result {{Warning: Cannot convert 'option seed=3000000001' to seed value, skipped!}}

test ngspice-option-unsupported {a warning that an option is not supported is an error} -body {
    mold::ngspice::errors "Warning: option SCALM is not supported."
} -result {{Warning: option SCALM is not supported.}}

test ngspice-clean-log {a clean log gives no error} -body {
    mold::ngspice::errors "Circuit: snm\nNo. of Data Rows : 481\nNote: Simulation executed from .control section"
} -result {}

cleanupTests
