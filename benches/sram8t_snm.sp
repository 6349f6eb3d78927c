SNM butterflies of sram8t_bitcell, hold and half-selected read
.param vdd=1.2
.param wordline=0 force_q=1m force_qb=1e15

* One cell gives both curves of a butterfly, so that a mismatch sample is
* the same cell in both. A storage node is forced through 1 mohm from the
* sweep and left free through 1e15 ohm; alterparam swaps the two.
vsweep sweep 0 0
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {wordline * vdd}
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
rforce_q sweep xdut.q {force_q}
rforce_qb sweep xdut.qb {force_qb}

.dc vsweep 0 {vdd} 2.5m

.control
set wr_singlescale

* hold, wordline off
run
wrdata hold_forward.dat v(xdut.qb)
alterparam force_q=1e15
alterparam force_qb=1m
reset
run
wrdata hold_reverse.dat v(xdut.q)

* half-selected read, write wordline on with both write bit lines at vdd
alterparam wordline=1
reset
run
wrdata read_reverse.dat v(xdut.q)
alterparam force_q=1m
alterparam force_qb=1e15
reset
run
wrdata read_forward.dat v(xdut.qb)
.endc
.end
