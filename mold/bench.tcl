namespace eval mold::bench {}

# Run the snm bench on a netlist at one condition, in its own folder, and
# measure both butterflies with the code that the sign-off post script uses.
proc mold::bench::snm {netlist corner vdd temp folder} {
    file mkdir $folder
    set deck [file join $folder snm.sp]
    set bench [file join $mold::root benches snm.sp]
    mold::ngspice::write_file $deck [mold::ngspice::bench_deck $bench $netlist $corner $vdd $temp]
    foreach name {hold_forward hold_reverse read_forward read_reverse} {
        file delete [file join $folder $name.dat]
    }
    mold::ngspice::run $folder $deck
    return [mold::snm::figures $folder]
}

# Run the write_trip bench on a netlist at one condition and take the trip
# with the code that its post script uses, in V.
proc mold::bench::write_trip {netlist corner vdd temp folder} {
    file mkdir $folder
    set deck [file join $folder write_trip.sp]
    set bench [file join $mold::root benches write_trip.sp]
    mold::ngspice::write_file $deck [mold::ngspice::bench_deck $bench $netlist $corner $vdd $temp]
    file delete [file join $folder write_trip.dat]
    mold::ngspice::run $folder $deck
    set rows [mold::table::read [file join $folder write_trip.dat] 3]
    return [mold::trip::write_trip $rows $vdd]
}
