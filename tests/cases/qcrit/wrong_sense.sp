Critical charge with the pulse source turned round, a deliberate wrong sense
.param vdd=1.2
.param charge_fc=1 rise_ps=5 fall_ps=50

* The source pushes the pulse into Q, which already holds 1, so no charge
* flips the cell and the search must fail at its upper bracket.
vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xdut bl blb wl vdd 0 sram6t_bitcell
.ic v(xdut.q)={vdd} v(xdut.qb)=0
iqcrit 0 xdut.q exp(0 {charge_fc * 1e-15 / ((fall_ps - rise_ps) * 1e-12)} 20p {rise_ps * 1p} 20p {fall_ps * 1p})

.tran 0.5p 5n 0 2p

* Both pulses of the datasheet are searched and the post script reports the
* smaller charge. Each search first runs its brackets, which must hold and
* flip, then halves the bracket twelve times from 0.5 to 20 fC.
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
