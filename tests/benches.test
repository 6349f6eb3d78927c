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

# Write power against a hand figure, VDD times the charge that the supply
# and BL give, at tt, 1.08 V, 27 C. That charge has two parts.
# - The switched charge: what the cell's capacitances take between the
#   start and end states, Q from 0 to VDD and QB from VDD to 0, from the
#   VDD-level sources and from Q's own charge, which the write draws from
#   them. It is a function of the states alone, so it comes from a second
#   circuit in which ideal sources ramp Q and QB. The ramp's sources also
#   carry the DC currents of the forced cell, which grow with the ramp's
#   length T, so the charge at T and at 2T gives the switched charge as
#   2 Q(T) - Q(2T).
# - The short-circuit share: the charge that passes from VDD and BL to
#   ground while the cell fights the write, read from meters in the source
#   legs of the two devices that hold the old state, PD on Q and PU on QB,
#   in a copy of the bench's write. Those meters also carry the legs' part
#   of the switched charge, which the ramps give in the same way and which
#   is taken off.
# The word line's driver is left out of both, as the bench leaves it out.
# The bounds of 0.85 and 1.15 leave out an energy off by a factor of 2 and
# one that counts the supply alone.

# A copy of a bitcell netlist with a meter in the ground leg of PD on Q and
# in the supply leg of PU on QB, found by their gates and terminals.
proc metered {netlist path} {
    set found {}
    set lines {}
    foreach line [split [mold::files::read $netlist] \n] {
        if {[regexp -nocase {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)( .*)$} $line -> name a gate b bulk model rest]} {
            set terminals [string toupper [list $a $b]]
            set gate [string toupper $gate]
            set leg ""
            if {$model eq "sg13_lv_nmos" && $gate eq "QB" && [lsort $terminals] eq {Q VSS}} {
                set leg leg_pd
                set rail VSS
            } elseif {$model eq "sg13_lv_pmos" && $gate eq "Q" && [lsort $terminals] eq {QB VDD}} {
                set leg leg_pu
                set rail VDD
            }
            if {$leg ne ""} {
                if {[dict exists $found $leg]} {
                    error "$netlist holds two devices for $leg"
                }
                dict set found $leg $name
                set a [expr {[string toupper $a] eq $rail ? $leg : $a}]
                set b [expr {[string toupper $b] eq $rail ? $leg : $b}]
                set line "$name $a $gate $b $bulk $model$rest"
            }
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend lines "vleg_pd leg_pd VSS 0" "vleg_pu VDD leg_pu 0"
        }
        lappend lines $line
    }
    if {[dict size $found] != 2} {
        error "$netlist holds the legs {[dict keys $found]}, both leg_pd and leg_pu expected"
    }
    mold::files::write $path [join $lines \n]
    return $path
}

# The charge that a set of sources gives, and the charge through both
# meters, from one time to another of a run of the metered cell.
proc charges {name netlist circuit sources window} {
    set folder [file join $::scratch power $name]
    mold::ngspice::prepare $folder
    set kit [mold::ngspice::kit_root]
    lassign $window from to
    set given [join [lmap source $sources {string cat "i($source)"}] " + "]
    set lines [concat [list "write power hand check: $name" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" ".include $netlist" ".temp 27" \
        "vdd vdd 0 1.08" "vbl bl 0 1.08" "vblb blb 0 0" "xdut bl blb wl vdd 0 sram6t_bitcell"] $circuit [list \
        ".control" "set num_threads=1" "tran 0.5p [expr {$to + 50}]p 0 2p" \
        "let sources = -($given)" "let legs = i(v.xdut.vleg_pd) + i(v.xdut.vleg_pu)" \
        "meas tran sources integ sources from=${from}p to=${to}p" "meas tran legs integ legs from=${from}p to=${to}p" \
        ".endc" ".end"]]
    mold::files::write [file join $folder deck.sp] [join $lines \n]\n
    set log [mold::ngspice::run $folder [file join $folder deck.sp]]
    set found {}
    foreach key {sources legs} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> value]} {
            error "the $name run printed no $key; see $folder"
        }
        dict set found $key $value
    }
    return $found
}

# The bench's write energy and the hand figure, in fJ.
proc write_hand {name netlist} {
    set folder [file join $::scratch power $name]
    mold::bench::run write $netlist mos_tt 1.08 27 [file join $folder bench]
    set bench [mold::measure::write [mold::table::read [file join $folder bench write.dat] 8] 1.08]
    set meters [metered $netlist [file join $folder metered.spice]]

    # switched charge from the ramps of T = 200 and 400 ps
    set ramps {}
    foreach length {200 400} {
        set end [expr {100 + $length}]
        set ramp [list "vwl wl 0 1.08" "vq q_force 0 pwl(0 0 100p 0 ${end}p 1.08)" "rq q_force xdut.q 1m" \
            "vqb qb_force 0 pwl(0 1.08 100p 1.08 ${end}p 0)" "rqb qb_force xdut.qb 1m"]
        dict set ramps $length [charges $name/ramp$length $meters $ramp {vdd vbl vq} [list 100 $end]]
    }
    set switched {}
    foreach key {sources legs} {
        dict set switched $key [expr {2 * [dict get $ramps 200 $key] - [dict get $ramps 400 $key]}]
    }

    # short-circuit share in a copy of the bench's write
    set write [charges $name/write $meters [list "vwl wl 0 pwl(0 0 100p 0 120p 1.08 620p 1.08 640p 0)" \
        ".ic v(xdut.q)=0 v(xdut.qb)=1.08"] {vdd vbl} {100 1100}]
    set short [expr {[dict get $write legs] - [dict get $switched legs]}]
    return [list [dict get $bench write_energy_fj] [expr {1e15 * 1.08 * ([dict get $switched sources] + $short)}]]
}

proc agrees {energies} {
    lassign $energies bench hand
    set ratio [expr {$bench / $hand}]
    expr {$ratio > 0.85 && $ratio < 1.15 ? "ok" : "bench $bench fJ, hand $hand fJ"}
}

set schematic_energies [write_hand schematic $schematic]

test write-power-hand {the write energy of the schematic is VDD times the switched charge and the short-circuit share within 15 %} -body {
    agrees $schematic_energies
} -result ok

# The drawn cell adds the wiring that extraction finds, which the ramps see
# as the bench does.
test write-power-hand-drawn {the write energy of the extracted cell agrees with its hand figure within 15 %} -body {
    set build [file join $scratch leaf]
    mold leaf -beta 2 -build $build
    set drawn [write_hand drawn [mold::leaf::extract $build]]
    list [agrees $drawn] [expr {[lindex $drawn 0] > [lindex $schematic_energies 0]}]
} -result {ok 1}

# The supply currents of the schematic's write, from the run that the hand
# figure above compared with.
test write-supply-currents {the write of the schematic draws its supply current from VDD, its peak above its average} -body {
    set figures [mold::measure::bench write [file join $scratch power schematic bench] 1.08]
    set average [dict get $figures supply_current_ua]
    set energy [dict get [mold::measure::write [mold::table::read [file join $scratch power schematic bench write.dat] 8] 1.08] supply_energy_fj]
    list [expr {$average > 0}] [expr {[dict get $figures supply_peak_ua] > $average}] \
        [expr {abs($average * 1.08 - $energy) < 1e-9 * $energy}]
} -result {1 1 1}

# The column's read on its schematic, the leaves typed out before the
# column, with the 0 V source that meters VSS as the bench places it.
test column-current-sense {the schematic column's read current flows out of the column into VSS} -body {
    set netlist [file join $scratch sram6t_col16_cells.spice]
    mold::files::write $netlist [join [lmap cell {sram6t_bitcell sram6t_edge sram6t_strap sram6t_edge_row sram6t_col16} {
        mold::files::read [file join $root cells $cell.spice]
    }] \n]
    set figures [mold::bench::run column $netlist mos_tt 1.08 27 [file join $scratch column]]
    expr {[dict get $figures read_current_ua] > 0}
} -result 1

test write-power-legs-missing {a netlist without the pull-down on Q cannot be metered} -body {
    set path [file join $scratch power no_pd.spice]
    mold::files::write $path [join [lsearch -all -inline -not [split [mold::files::read $schematic] \n] {XPDL *}] \n]
    metered $path [file join $scratch power no_pd_metered.spice]
} -returnCodes error -match glob -result {*holds the legs {leg_pu}, both leg_pd and leg_pu expected}

cleanupTests
