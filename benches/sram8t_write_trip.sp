Write trip of sram8t_bitcell, each bit line swept down in turn
.param vdd=1.2 state=1

* The cell starts holding 1 on Q through the node set for the sweep of BL,
* and 1 on QB for the sweep of BLB. The post script accepts each trip only
* if its sweep starts and ends in the intended states, and reports the
* smaller of the two.
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
.nodeset v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}

* The supply's value is read from an operating point, since a sweep's
* limits in the control section take numbers only.
.control
set wr_singlescale
op
let supply_value = v(vdd)
set supply = "$&supply_value"
destroy all
dc vbl $supply 0 -1m
wrdata write_trip.dat v(xdut.q) v(xdut.qb)
destroy all
alterparam state=0
reset
dc vblb $supply 0 -1m
wrdata write_trip_blb.dat v(xdut.qb) v(xdut.q)
.endc
.end
