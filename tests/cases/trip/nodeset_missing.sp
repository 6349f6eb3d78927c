Write trip with a node set on a node that the cell does not have
.param vdd=1.2

* The node set names a node that the cell does not have, so the run
* must fail on ngspice's warning.
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 sram6t_bitcell
.nodeset v(xdut.qstore)={vdd} v(xdut.qb)=0

.dc vbl {vdd} 0 -1m

.control
set wr_singlescale
run
wrdata write_trip.dat v(xdut.q) v(xdut.qb)
.endc
.end
