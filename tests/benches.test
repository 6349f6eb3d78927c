package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require mold

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases]

# The checks below hold the beta 2 cell, whatever sizing is selected, so
# they write its schematic with the leaf's own writer.
set sizing [mold::sizing::size [dict merge [mold::sizing::defaults] {-beta 2}]]
set schematic [file join $scratch sram6t_bitcell.spice]
mold::files::write $schematic [mold::schematic::bitcell $sizing]

# A deck of tests/cases at tt, 1.08 V, 27 C with extra parameters, run in
# its own folder; returns the folder.
proc case_run {name bench netlist parameters} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set deck [mold::ngspice::bench_deck $bench $netlist mos_tt 1.08 27]
    set lines [lmap {key value} $parameters {string cat ".param $key=$value"}]
    set deck [string map [list "\n.end\n" "\n[join $lines \n]\n.end\n"] $deck]
    mold::files::write [file join $folder run.sp] $deck
    mold::ngspice::run $folder [file join $folder run.sp]
    return $folder
}

# Qcrit against single strikes just below and above it. Q holds 1, so a
# pulse drawn from it must pull Q down before QB starts to rise.
set qcrit_folder [file join $scratch qcrit]
mold::bench::run qcrit $schematic mos_tt 1.08 27 $qcrit_folder
set qcrit [mold::measure::qcrit [mold::measure::log $qcrit_folder] 1.08]

proc strike {name factor} {
    global qcrit
    set charge [expr {$factor * [dict get $qcrit qcrit_fc]}]
    set folder [case_run $name [file join $::cases qcrit strike.sp] $::schematic \
        [list charge_fc $charge rise_ps [dict get $qcrit rise_ps] fall_ps [dict get $qcrit fall_ps]]]
    return [mold::table::read [file join $folder strike.dat] 3]
}

test qcrit-below {95 % of Qcrit does not flip the cell} -body {
    set rows [strike below 0.95]
    lassign [lindex $rows end] time q qb
    mold::measure::flipped [expr {$q - $qb}] 1.08 "the strike at 95 %"
} -result 0

test qcrit-above {105 % of Qcrit flips the cell, Q falling first} -body {
    set rows [strike above 1.05]
    lassign [lindex $rows end] time q qb
    set q_falls [mold::measure::crossing_time $rows 1 [expr {0.9 * 1.08}] fall]
    set qb_rises [mold::measure::crossing_time $rows 2 [expr {0.1 * 1.08}] rise]
    list [mold::measure::flipped [expr {$q - $qb}] 1.08 "the strike at 105 %"] [expr {$q_falls < $qb_rises}]
} -result {1 1}

test qcrit-wrong-sense {a pulse pushed into Q fails the search at its upper bracket} -body {
    set folder [case_run wrong_sense [file join $cases qcrit wrong_sense.sp] $schematic {}]
    mold::measure::qcrit [mold::measure::log $folder] 1.08
} -returnCodes error -match glob -result {the 2/20 ps pulse does not flip the cell at its upper bracket of 20 fC}

# Leakage against the currents of the devices alone, biased as in the cell
# holding 1 on Q. PDL and PGR with the gate at 0 and VDD across them, and PUR
# with the gate at VDD and VDD across it, carry the off currents. PDR and PUL
# are on with no voltage across them, but their gates see VDD, and their gate
# tunnelling is about a third of the total at tt, 27 C, so they are counted
# too. PGL has no voltage across it.
test leakage-devices {the standby current is the sum of the device currents within 5 %} -body {
    set figures [mold::bench::run leakage $schematic mos_tt 1.2 27 [file join $scratch leakage]]
    set folder [file join $scratch devices]
    mold::ngspice::prepare $folder
    set kit [mold::ngspice::kit_root]
    set pd [dict get $sizing pd]u
    set pu [dict get $sizing pu]u
    set pg [dict get $sizing pg]u
    set lines [list "currents of the devices of a cell holding 1" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        "vpdl pdl 0 1.2" "xpdl pdl 0 0 0 sg13_lv_nmos w=$pd l=0.13u" \
        "vpur pur 0 1.2" "xpur 0 pur pur pur sg13_lv_pmos w=$pu l=0.13u" \
        "vpgr pgr 0 1.2" "xpgr pgr 0 0 0 sg13_lv_nmos w=$pg l=0.13u" \
        "vpdr pdr 0 1.2" "xpdr 0 pdr 0 0 sg13_lv_nmos w=$pd l=0.13u" \
        "vpul pul 0 1.2" "xpul pul 0 pul pul sg13_lv_pmos w=$pu l=0.13u" \
        ".control" "op" "let off = -(i(vpdl) + i(vpur) + i(vpgr)) * 1e12" \
        "let gates = -(i(vpdr) + i(vpul)) * 1e12" "print off gates" ".endc" ".end"]
    mold::files::write [file join $folder devices.sp] [join $lines \n]\n
    set log [mold::ngspice::run $folder [file join $folder devices.sp]]
    if {![regexp -line {^off = (\S+)$} $log -> off] || ![regexp -line {^gates = (\S+)$} $log -> gates]} {
        error "the operating point printed no currents"
    }
    set expected [expr {$off + $gates}]
    set leakage [dict get $figures leakage_pa]
    expr {abs($leakage - $expected) < 0.05 * $expected ? "ok" : "bench $leakage pA, devices $expected pA"}
} -result ok

# Retention: 20 mV under the retention voltage one lobe of the hold
# butterfly is closed, and 20 mV over it both are open.
test drv-neighbours {the hold SNM is zero 20 mV under the retention voltage and positive 20 mV over it} -body {
    set drv [dict get [mold::bench::run drv $schematic mos_tt 1.08 27 [file join $scratch drv]] drv_mv]
    set under [mold::bench::snm $schematic mos_tt [expr {($drv - 20) / 1000.0}] 27 [file join $scratch drv_under]]
    set over [mold::bench::snm $schematic mos_tt [expr {($drv + 20) / 1000.0}] 27 [file join $scratch drv_over]]
    list [expr {[dict get $under hold_snm_mv] <= 0}] [expr {[dict get $over hold_snm_mv] > 0}]
} -result {1 1}

# Write power against the wiring capacitance that extraction adds at Q.
# The schematic with pre_layout=0, which leaves out the models' estimate of
# the wiring, is the cell without it. The rising node's wiring must be
# charged to VDD, and the coupling from Q to QB twice over, because QB falls
# by VDD while Q rises. The pass gate stops charging Q about a threshold under
# VDD, so the supply gives the top part of that charge through PU, and the
# slower edges add short-circuit current. The supply's extra energy is
# therefore near C VDD^2 with C the wiring at Q plus the coupling once more;
# the bounds of 0.6 and 1.25 catch an energy off by a factor of 2.
proc capacitance {netlist from {to ""}} {
    set total 0.0
    foreach line [split [mold::files::read $netlist] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        set ends [string tolower [list $a $b]]
        if {[string tolower $from] ni $ends || ($to ne "" && [string tolower $to] ni $ends)} {
            continue
        }
        if {![regexp {^([0-9.eE+-]+)(f?)$} $value -> number femto]} {
            error "unread capacitance '$value' in $netlist"
        }
        set total [expr {$total + $number * ($femto eq "f" ? 1e-15 : 1.0)}]
    }
    return $total
}

test write-power-wiring {the extra write energy of the extracted cell is near C VDD^2 of its wiring at Q} -body {
    set build [file join $scratch leaf]
    mold leaf -beta 2 -build $build
    set extracted [mold::leaf::extract $build]
    set bare [file join $scratch bare.spice]
    set lines [lmap line [split [mold::files::read $schematic] \n] {
        expr {[string match X* $line] ? "$line pre_layout=0" : $line}
    }]
    mold::files::write $bare [join $lines \n]
    set wiring [expr {[capacitance $extracted q] + [capacitance $extracted q qb]}]
    set energies {}
    foreach {name netlist} [list drawn $extracted bare $bare] {
        set folder [case_run write_$name [file join $root benches write.sp] $netlist {}]
        set figures [mold::measure::write [mold::table::read [file join $folder write.dat] 4] 1.08]
        lappend energies [expr {1e-15 * [dict get $figures write_energy_fj]}]
    }
    set ratio [expr {([lindex $energies 0] - [lindex $energies 1]) / ($wiring * 1.08 * 1.08)}]
    list [expr {$wiring > 0.5e-15}] [expr {$ratio > 0.6 && $ratio < 1.25 ? "ok" : "ratio $ratio"}]
} -result {1 ok}

cleanupTests
