Critical charge of sram8t_bitcell, double-exponential pulse at the node storing 1
.param vdd=1.2
.param charge_fc=1 rise_ps=5 fall_ps=50

* The source draws the pulse out of Q, which holds 1 in standby. Its
* integral is the amplitude times (fall - rise), so the amplitude is set
* from the charge.
vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
* The read port idles: RWL off and RBL precharged to VDD.
vrbl rbl 0 {vdd}
vrwl rwl 0 0
xdut bl blb rbl wl rwl vdd 0 sram8t_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0
iqcrit xdut.q 0 exp(0 {charge_fc * 1e-15 / ((fall_ps - rise_ps) * 1e-12)} 20p {rise_ps * 1p} 20p {fall_ps * 1p})

.tran 0.5p 5n 0 2p

* Both pulses of the datasheet are searched and the post script reports the
* smaller charge. Each search first runs its brackets, which must hold and
* flip, then halves the bracket twelve times from 0.5 to 20 fC. A charge
* close to the critical one leaves the cell near its metastable point for
* long at ss and -40 C, so each strike runs for 5 ns before its end state
* is read.
.control
set num_threads=1
set rises = ( 2 5 )
set falls = ( 20 50 )
foreach index 1 2
  alterparam rise_ps = $rises[$index]
  alterparam fall_ps = $falls[$index]
  set low = 0.5
  set high = 20
  foreach charge $low $high
    alterparam charge_fc = $charge
    reset
    run
    let difference = v(xdut.q) - v(xdut.qb)
    let final = difference[length(difference) - 1]
    echo mold qcrit: rise $rises[$index] fall $falls[$index] bracket $charge final $&final
    destroy all
  end
  repeat 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam charge_fc = $middle
    reset
    run
    let difference = v(xdut.q) - v(xdut.qb)
    let final = difference[length(difference) - 1]
    echo mold qcrit: rise $rises[$index] fall $falls[$index] step $middle final $&final
    if final < 0
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
end
.endc
.end
