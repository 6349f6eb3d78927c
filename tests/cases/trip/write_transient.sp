Write of sram6t_bitcell with the bit line held near its trip
.param vdd=1.2 bl_level=0

* The wordline is on for 5 ns, ten times the longest flip delay that the
* architecture quotes, so that a cell close to its trip has time to flip.
vdd vdd 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {bl_level}
vwl wl 0 pwl(0 0 100p 0 120p {vdd} 5.12n {vdd} 5.14n 0)
xdut bl blb wl vdd 0 sram6t_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.tran 1p 6n
.meas tran q_end find v(xdut.q) at=5.9n
.meas tran qb_end find v(xdut.qb) at=5.9n
.end
