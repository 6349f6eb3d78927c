Standby current of sram8t_bitcell holding either value
.param vdd=1.2 state=1

* The supply, both precharged write bit lines and the precharged read bit
* line are counted, since all four are held at VDD in standby.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
.nodeset v(xdut.q)={state * vdd} v(xdut.qb)={(1 - state) * vdd}

.control
set num_threads=1
foreach state 1 0
  alterparam state = $state
  reset
  op
  let q = v(xdut.q)
  let qb = v(xdut.qb)
  let supply = i(vdd)
  let bl = i(vbl)
  let blb = i(vblb)
  let rbl = i(vrbl)
  echo mold leakage: state $state q $&q qb $&qb supply $&supply bl $&bl blb $&blb rbl $&rbl
  destroy all
end
.endc
.end
