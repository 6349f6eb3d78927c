Write trip started from Q = QB
.param vdd=1.2

* The node set starts the cell with Q and QB both at VDD/2, so the guard
* must refuse the sweep.
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 sram6t_bitcell
.nodeset v(xdut.q)={vdd/2} v(xdut.qb)={vdd/2}

.dc vbl {vdd} 0 -1m

.control
set wr_singlescale
run
wrdata write_trip.dat v(xdut.q) v(xdut.qb)
.endc
.end
