Write trip of sram8t_bitcell, bit line swept down
.param vdd=1.2

* The cell starts holding 1 on Q through the node set; the post script
* accepts the trip only if the sweep starts and ends in the intended states.
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.dc vbl {vdd} 0 -1m

.control
set wr_singlescale
run
wrdata write_trip.dat v(xdut.q) v(xdut.qb)
.endc
.end
