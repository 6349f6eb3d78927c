Standby current of sram6t_bitcell holding either value
.param vdd=1.2 state=1

* The supply and both precharged bit lines are counted, since all three
* are held at VDD in standby.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
xdut bl blb wl vdd 0 sram6t_bitcell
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
  echo mold leakage: state $state q $&q qb $&qb supply $&supply bl $&bl blb $&blb
  destroy all
end
.endc
.end
