Read of the farthest cell of sram6t_col16, both stored values
.param vdd=1.2
.param data=1
.param held=0

* The bit lines are precharged to VDD by ideal switches that open at 160 ps,
* before the wordline of row 15, the row farthest from the bit line pins,
* rises from 0 to VDD in 50 ps from 200 ps. Each bit line carries 5 fF for
* the column multiplexer and the sense amplifier. Row 15 stores data on Q
* and every other row the opposite value.
.param load=5f
vdd vdd 0 {vdd}
vss vss 0 0
vprecharge precharge 0 pwl(0 {vdd} 150p {vdd} 160p {held * vdd})
sbl vdd bl precharge 0 switch
sblb vdd blb precharge 0 switch
.model switch sw vt={vdd / 2} ron=10 roff=1e15
cbl bl 0 {load}
cblb blb 0 {load}
vwl15 wl15 0 pwl(0 0 200p 0 250p {vdd})
vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
xdut bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss sram6t_col16

.ic v(xdut.xbit_15_0.q)={data * vdd} v(xdut.xbit_15_0.qb)={(1 - data) * vdd}
.ic v(xdut.xbit_0_0.q)={(1 - data) * vdd} v(xdut.xbit_0_0.qb)={data * vdd}
.ic v(xdut.xbit_1_0.q)={(1 - data) * vdd} v(xdut.xbit_1_0.qb)={data * vdd}
.ic v(xdut.xbit_2_0.q)={(1 - data) * vdd} v(xdut.xbit_2_0.qb)={data * vdd}
.ic v(xdut.xbit_3_0.q)={(1 - data) * vdd} v(xdut.xbit_3_0.qb)={data * vdd}
.ic v(xdut.xbit_4_0.q)={(1 - data) * vdd} v(xdut.xbit_4_0.qb)={data * vdd}
.ic v(xdut.xbit_5_0.q)={(1 - data) * vdd} v(xdut.xbit_5_0.qb)={data * vdd}
.ic v(xdut.xbit_6_0.q)={(1 - data) * vdd} v(xdut.xbit_6_0.qb)={data * vdd}
.ic v(xdut.xbit_7_0.q)={(1 - data) * vdd} v(xdut.xbit_7_0.qb)={data * vdd}
.ic v(xdut.xbit_8_0.q)={(1 - data) * vdd} v(xdut.xbit_8_0.qb)={data * vdd}
.ic v(xdut.xbit_9_0.q)={(1 - data) * vdd} v(xdut.xbit_9_0.qb)={data * vdd}
.ic v(xdut.xbit_10_0.q)={(1 - data) * vdd} v(xdut.xbit_10_0.qb)={data * vdd}
.ic v(xdut.xbit_11_0.q)={(1 - data) * vdd} v(xdut.xbit_11_0.qb)={data * vdd}
.ic v(xdut.xbit_12_0.q)={(1 - data) * vdd} v(xdut.xbit_12_0.qb)={data * vdd}
.ic v(xdut.xbit_13_0.q)={(1 - data) * vdd} v(xdut.xbit_13_0.qb)={data * vdd}
.ic v(xdut.xbit_14_0.q)={(1 - data) * vdd} v(xdut.xbit_14_0.qb)={data * vdd}

.tran 1p 1.4n

* One run for each stored value with the bit lines released, and one with
* them held at VDD by the precharge, which gives the read current that the
* column draws from its supply. The post script reads the wordline, both
* bit lines, every cell's Q and QB, and the current that the column draws
* into VSS, which returns to ground through the 0 V source vss.
.control
set num_threads=1
set wr_singlescale
foreach value 1 0
  alterparam data = $value
  alterparam held = 0
  reset
  run
  wrdata column_{$value}.dat v(wl15) v(bl) v(blb) v(xdut.xbit_0_0.q) v(xdut.xbit_0_0.qb) v(xdut.xbit_1_0.q) v(xdut.xbit_1_0.qb) v(xdut.xbit_2_0.q) v(xdut.xbit_2_0.qb) v(xdut.xbit_3_0.q) v(xdut.xbit_3_0.qb) v(xdut.xbit_4_0.q) v(xdut.xbit_4_0.qb) v(xdut.xbit_5_0.q) v(xdut.xbit_5_0.qb) v(xdut.xbit_6_0.q) v(xdut.xbit_6_0.qb) v(xdut.xbit_7_0.q) v(xdut.xbit_7_0.qb) v(xdut.xbit_8_0.q) v(xdut.xbit_8_0.qb) v(xdut.xbit_9_0.q) v(xdut.xbit_9_0.qb) v(xdut.xbit_10_0.q) v(xdut.xbit_10_0.qb) v(xdut.xbit_11_0.q) v(xdut.xbit_11_0.qb) v(xdut.xbit_12_0.q) v(xdut.xbit_12_0.qb) v(xdut.xbit_13_0.q) v(xdut.xbit_13_0.qb) v(xdut.xbit_14_0.q) v(xdut.xbit_14_0.qb) v(xdut.xbit_15_0.q) v(xdut.xbit_15_0.qb) i(vss)
  destroy all
  alterparam held = 1
  reset
  run
  wrdata column_held_{$value}.dat v(wl15) v(bl) v(blb) v(xdut.xbit_0_0.q) v(xdut.xbit_0_0.qb) v(xdut.xbit_1_0.q) v(xdut.xbit_1_0.qb) v(xdut.xbit_2_0.q) v(xdut.xbit_2_0.qb) v(xdut.xbit_3_0.q) v(xdut.xbit_3_0.qb) v(xdut.xbit_4_0.q) v(xdut.xbit_4_0.qb) v(xdut.xbit_5_0.q) v(xdut.xbit_5_0.qb) v(xdut.xbit_6_0.q) v(xdut.xbit_6_0.qb) v(xdut.xbit_7_0.q) v(xdut.xbit_7_0.qb) v(xdut.xbit_8_0.q) v(xdut.xbit_8_0.qb) v(xdut.xbit_9_0.q) v(xdut.xbit_9_0.qb) v(xdut.xbit_10_0.q) v(xdut.xbit_10_0.qb) v(xdut.xbit_11_0.q) v(xdut.xbit_11_0.qb) v(xdut.xbit_12_0.q) v(xdut.xbit_12_0.qb) v(xdut.xbit_13_0.q) v(xdut.xbit_13_0.qb) v(xdut.xbit_14_0.q) v(xdut.xbit_14_0.qb) v(xdut.xbit_15_0.q) v(xdut.xbit_15_0.qb) i(vss)
  destroy all
end
.endc
.end
