namespace eval mold::bench {}

# Run a bench of benches/ on a netlist at one condition, in its own folder
# laid out as signoff lays out a run (run.sp, run.log), and take its figures
# with the code that the post script uses.
proc mold::bench::run {name netlist corner vdd temp folder} {
    set bench [file join $mold::root benches $name.sp]
    if {![file isfile $bench]} {
        error "no bench $bench"
    }
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder run.sp]
    mold::files::write $deck [mold::ngspice::bench_deck $bench $netlist $corner $vdd $temp]
    mold::ngspice::run $folder $deck
    return [mold::measure::bench $name $folder $vdd]
}

proc mold::bench::snm {netlist corner vdd temp folder} {
    return [run snm $netlist $corner $vdd $temp $folder]
}

# The write trip in V.
proc mold::bench::write_trip {netlist corner vdd temp folder} {
    return [expr {[dict get [run write_trip $netlist $corner $vdd $temp $folder] write_trip_mv] / 1000.0}]
}
