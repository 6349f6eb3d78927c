Write of sram6t_bitcell, 0 to 1 on Q in a 1 ns cycle
.param vdd=1.2

* The write power counts the supply and both bit line drivers, each source
* that feeds the cell; the word line's driver is left out. The cycle starts
* when the wordline starts to rise at 100 ps. The supply current figures,
* the average and the peak over the cycle, take VDD alone.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 0
vwl wl 0 pwl(0 0 100p 0 120p {vdd} 620p {vdd} 640p 0)
xdut bl blb wl vdd 0 sram6t_bitcell
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 0.5p 1.2n 0 2p

.control
set num_threads=1
set wr_singlescale
run
wrdata write.dat v(xdut.q) v(xdut.qb) i(vdd) v(bl) i(vbl) v(blb) i(vblb)
.endc
.end
