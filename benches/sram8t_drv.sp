Retention voltage of sram8t_bitcell, hold butterflies over a rising supply
.param vdd=1.2
.param force_q=1m force_qb=1e15

* The hold butterfly of the snm bench is taken at 57 supplies from 40 to
* 600 mV in 10 mV steps, each curve in 200 steps.
vsweep sweep 0 0
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
rforce_q sweep xdut.q {force_q}
rforce_qb sweep xdut.qb {force_qb}

.control
set num_threads=1
set wr_singlescale
set supply = 0.04
repeat 57
  let step = $supply / 200
  alterparam vdd = $supply
  alterparam force_q = 1m
  alterparam force_qb = 1e15
  reset
  dc vsweep 0 $supply $&step
  wrdata drv_{$supply}_forward.dat v(xdut.qb)
  destroy all
  alterparam force_q = 1e15
  alterparam force_qb = 1m
  reset
  dc vsweep 0 $supply $&step
  wrdata drv_{$supply}_reverse.dat v(xdut.q)
  destroy all
  echo mold drv: supply $supply
  let next = $supply + 0.01
  set supply = "$&next"
end
.endc
.end
