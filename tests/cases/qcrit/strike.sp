One strike of a double-exponential pulse at the node storing 1
.param vdd=1.2
.param charge_fc=1 rise_ps=5 fall_ps=50

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 sram6t_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0
iqcrit xdut.q 0 exp(0 {charge_fc * 1e-15 / ((fall_ps - rise_ps) * 1e-12)} 20p {rise_ps * 1p} 20p {fall_ps * 1p})

.tran 0.5p 5n 0 2p

.control
set wr_singlescale
run
wrdata strike.dat v(xdut.q) v(xdut.qb)
.endc
.end
