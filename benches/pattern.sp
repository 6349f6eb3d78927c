Checkerboard and its inverse written and read on sram6t_array8
.param vdd=1.2
.param cycle=1n
.param edge=20p
.param load=5f

* Each cycle of 1 ns starts with the bit lines held at VDD by ideal
* precharge switches of 1 kOhm, which open from 150 ps to 800 ps. One word
* line rises from 0 to VDD in 50 ps from 250 ps and falls in 50 ps from
* 700 ps. In a write cycle ideal drivers of 1 kOhm force the bit lines to
* the data while the precharge is open. The cycles 0 to 7 write the
* checkerboard into rows 0 to 7, the cycles 8 to 15 read it, the cycles 16
* to 23 write its inverse and 24 to 31 read that. Each bit line carries
* 5 fF for the column multiplexer and the sense amplifier.
vdd vdd 0 {vdd}
.model switch sw vt={vdd / 2} ron=1k roff=1e15

* word lines, one each cycle, rows 0 to 7 in turn
vwl0 wl0 0 pulse(0 {vdd} {0 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl1 wl1 0 pulse(0 {vdd} {1 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl2 wl2 0 pulse(0 {vdd} {2 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl3 wl3 0 pulse(0 {vdd} {3 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl4 wl4 0 pulse(0 {vdd} {4 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl5 wl5 0 pulse(0 {vdd} {5 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl6 wl6 0 pulse(0 {vdd} {6 * cycle + 250p} 50p 50p 400p {8 * cycle})
vwl7 wl7 0 pulse(0 {vdd} {7 * cycle + 250p} 50p 50p 400p {8 * cycle})

* precharge
vprecharge precharge 0 pulse({vdd} 0 150p {edge} {edge} {650p - edge} {cycle})
sbl0 vdd bl0 precharge 0 switch
sblb0 vdd blb0 precharge 0 switch
sbl1 vdd bl1 precharge 0 switch
sblb1 vdd blb1 precharge 0 switch
sbl2 vdd bl2 precharge 0 switch
sblb2 vdd blb2 precharge 0 switch
sbl3 vdd bl3 precharge 0 switch
sblb3 vdd blb3 precharge 0 switch
sbl4 vdd bl4 precharge 0 switch
sblb4 vdd blb4 precharge 0 switch
sbl5 vdd bl5 precharge 0 switch
sblb5 vdd blb5 precharge 0 switch
sbl6 vdd bl6 precharge 0 switch
sblb6 vdd blb6 precharge 0 switch
sbl7 vdd bl7 precharge 0 switch
sblb7 vdd blb7 precharge 0 switch

* write drivers: enabled in the write cycles of both halves of the pattern
vwrite write 0 pulse(0 {vdd} 0 {edge} {edge} {8 * cycle - edge} {16 * cycle})
benable enable 0 v = v(write) * ({vdd} - v(precharge)) / {vdd}

* Data on Q of the even columns: high in the odd cycles, inverted from cycle
* 16 on. The odd columns take the complement, which gives the checkerboard.
* The data change at 800 ps of the cycle before, as the drivers let go, so
* that no other edge falls in the cycle.
vodd odd 0 pulse(0 {vdd} {cycle - 200p} {edge} {edge} {cycle - edge} {2 * cycle})
vinverse inverse 0 pwl(0 0 {16 * cycle - 200p} 0 {16 * cycle - 200p + edge} {vdd})
bdata data 0 v = v(odd) + v(inverse) - 2 * v(odd) * v(inverse) / {vdd}
bdatab datab 0 v = {vdd} - v(data)
sdbl0 data bl0 enable 0 switch
sdblb0 datab blb0 enable 0 switch
sdbl1 datab bl1 enable 0 switch
sdblb1 data blb1 enable 0 switch
sdbl2 data bl2 enable 0 switch
sdblb2 datab blb2 enable 0 switch
sdbl3 datab bl3 enable 0 switch
sdblb3 data blb3 enable 0 switch
sdbl4 data bl4 enable 0 switch
sdblb4 datab blb4 enable 0 switch
sdbl5 datab bl5 enable 0 switch
sdblb5 data blb5 enable 0 switch
sdbl6 data bl6 enable 0 switch
sdblb6 datab blb6 enable 0 switch
sdbl7 datab bl7 enable 0 switch
sdblb7 data blb7 enable 0 switch

cbl0 bl0 0 {load}
cblb0 blb0 0 {load}
cbl1 bl1 0 {load}
cblb1 blb1 0 {load}
cbl2 bl2 0 {load}
cblb2 blb2 0 {load}
cbl3 bl3 0 {load}
cblb3 blb3 0 {load}
cbl4 bl4 0 {load}
cblb4 blb4 0 {load}
cbl5 bl5 0 {load}
cblb5 blb5 0 {load}
cbl6 bl6 0 {load}
cblb6 blb6 0 {load}
cbl7 bl7 0 {load}
cblb7 blb7 0 {load}
xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd 0 sram6t_array8

* Every cell starts holding the inverse of the checkerboard, the first
* pattern written into it, so that every cell is written both ways.
.ic v(xdut.xbit_0_0.qb)=0 v(xdut.xbit_0_1.qb)={vdd} v(xdut.xbit_0_2.qb)=0 v(xdut.xbit_0_3.qb)={vdd} v(xdut.xbit_0_4.qb)=0 v(xdut.xbit_0_5.qb)={vdd} v(xdut.xbit_0_6.qb)=0 v(xdut.xbit_0_7.qb)={vdd}
.ic v(xdut.xbit_1_0.qb)={vdd} v(xdut.xbit_1_1.qb)=0 v(xdut.xbit_1_2.qb)={vdd} v(xdut.xbit_1_3.qb)=0 v(xdut.xbit_1_4.qb)={vdd} v(xdut.xbit_1_5.qb)=0 v(xdut.xbit_1_6.qb)={vdd} v(xdut.xbit_1_7.qb)=0
.ic v(xdut.xbit_2_0.qb)=0 v(xdut.xbit_2_1.qb)={vdd} v(xdut.xbit_2_2.qb)=0 v(xdut.xbit_2_3.qb)={vdd} v(xdut.xbit_2_4.qb)=0 v(xdut.xbit_2_5.qb)={vdd} v(xdut.xbit_2_6.qb)=0 v(xdut.xbit_2_7.qb)={vdd}
.ic v(xdut.xbit_3_0.qb)={vdd} v(xdut.xbit_3_1.qb)=0 v(xdut.xbit_3_2.qb)={vdd} v(xdut.xbit_3_3.qb)=0 v(xdut.xbit_3_4.qb)={vdd} v(xdut.xbit_3_5.qb)=0 v(xdut.xbit_3_6.qb)={vdd} v(xdut.xbit_3_7.qb)=0
.ic v(xdut.xbit_4_0.qb)=0 v(xdut.xbit_4_1.qb)={vdd} v(xdut.xbit_4_2.qb)=0 v(xdut.xbit_4_3.qb)={vdd} v(xdut.xbit_4_4.qb)=0 v(xdut.xbit_4_5.qb)={vdd} v(xdut.xbit_4_6.qb)=0 v(xdut.xbit_4_7.qb)={vdd}
.ic v(xdut.xbit_5_0.qb)={vdd} v(xdut.xbit_5_1.qb)=0 v(xdut.xbit_5_2.qb)={vdd} v(xdut.xbit_5_3.qb)=0 v(xdut.xbit_5_4.qb)={vdd} v(xdut.xbit_5_5.qb)=0 v(xdut.xbit_5_6.qb)={vdd} v(xdut.xbit_5_7.qb)=0
.ic v(xdut.xbit_6_0.qb)=0 v(xdut.xbit_6_1.qb)={vdd} v(xdut.xbit_6_2.qb)=0 v(xdut.xbit_6_3.qb)={vdd} v(xdut.xbit_6_4.qb)=0 v(xdut.xbit_6_5.qb)={vdd} v(xdut.xbit_6_6.qb)=0 v(xdut.xbit_6_7.qb)={vdd}
.ic v(xdut.xbit_7_0.qb)={vdd} v(xdut.xbit_7_1.qb)=0 v(xdut.xbit_7_2.qb)={vdd} v(xdut.xbit_7_3.qb)=0 v(xdut.xbit_7_4.qb)={vdd} v(xdut.xbit_7_5.qb)=0 v(xdut.xbit_7_6.qb)={vdd} v(xdut.xbit_7_7.qb)=0

* KLU and a largest step of 50 ps, chosen in doc/performance.md. A shunt of
* 1 TOhm from every node to ground lets KLU factor the matrix where the
* extraction leaves nodes that only capacitors hold, such as the unused metal3
* in the edge rows; at VDD it draws 1.2 pA, below any cell's leakage.
.option klu rshunt=1e12
.tran 1p {32 * cycle} 0 50p

* The post script reads the word lines, the bit lines and every cell's QB.
.control
set num_threads=1
set wr_singlescale
run
wrdata pattern.dat v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(xdut.xbit_0_0.qb) v(xdut.xbit_0_1.qb) v(xdut.xbit_0_2.qb) v(xdut.xbit_0_3.qb) v(xdut.xbit_0_4.qb) v(xdut.xbit_0_5.qb) v(xdut.xbit_0_6.qb) v(xdut.xbit_0_7.qb) v(xdut.xbit_1_0.qb) v(xdut.xbit_1_1.qb) v(xdut.xbit_1_2.qb) v(xdut.xbit_1_3.qb) v(xdut.xbit_1_4.qb) v(xdut.xbit_1_5.qb) v(xdut.xbit_1_6.qb) v(xdut.xbit_1_7.qb) v(xdut.xbit_2_0.qb) v(xdut.xbit_2_1.qb) v(xdut.xbit_2_2.qb) v(xdut.xbit_2_3.qb) v(xdut.xbit_2_4.qb) v(xdut.xbit_2_5.qb) v(xdut.xbit_2_6.qb) v(xdut.xbit_2_7.qb) v(xdut.xbit_3_0.qb) v(xdut.xbit_3_1.qb) v(xdut.xbit_3_2.qb) v(xdut.xbit_3_3.qb) v(xdut.xbit_3_4.qb) v(xdut.xbit_3_5.qb) v(xdut.xbit_3_6.qb) v(xdut.xbit_3_7.qb) v(xdut.xbit_4_0.qb) v(xdut.xbit_4_1.qb) v(xdut.xbit_4_2.qb) v(xdut.xbit_4_3.qb) v(xdut.xbit_4_4.qb) v(xdut.xbit_4_5.qb) v(xdut.xbit_4_6.qb) v(xdut.xbit_4_7.qb) v(xdut.xbit_5_0.qb) v(xdut.xbit_5_1.qb) v(xdut.xbit_5_2.qb) v(xdut.xbit_5_3.qb) v(xdut.xbit_5_4.qb) v(xdut.xbit_5_5.qb) v(xdut.xbit_5_6.qb) v(xdut.xbit_5_7.qb) v(xdut.xbit_6_0.qb) v(xdut.xbit_6_1.qb) v(xdut.xbit_6_2.qb) v(xdut.xbit_6_3.qb) v(xdut.xbit_6_4.qb) v(xdut.xbit_6_5.qb) v(xdut.xbit_6_6.qb) v(xdut.xbit_6_7.qb) v(xdut.xbit_7_0.qb) v(xdut.xbit_7_1.qb) v(xdut.xbit_7_2.qb) v(xdut.xbit_7_3.qb) v(xdut.xbit_7_4.qb) v(xdut.xbit_7_5.qb) v(xdut.xbit_7_6.qb) v(xdut.xbit_7_7.qb)
.endc
.end
